# ----------------------------------------------------------------------------
# test_bench.py    bench decks run on the netlist with wells
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from opahold import bench
from opahold.bench import BenchError

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"

# ----------------------------------------------------------------------------
# Stand-in for what signoff hands a command
# ----------------------------------------------------------------------------

HEADER = """* tt
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=3.3
"""

# The well at 1 V under a ring at VDD: the ring source delivers only the
# reverse leakage, and the ring node stands at VDD.
GOOD_DECK = """* ring at vdd
X1 w r 0 wells_cell
VW w 0 1
VR r 0 {vdd}
.control
op
echo "ring_v = $&v(r)"
echo "leak_a = $&vr#branch"
.endc
.end
"""


@pytest.fixture
def setting(signoff_folder):
    return signoff_folder(HEADER, CASES / "wells_cell.spice", CASES / "wells_cell.toml")


def run_deck(setting, text):
    folder, variables = setting
    (folder / "deck.sp").write_text(text)
    return bench.run(folder / "deck.sp", folder / "isolboxes.toml", variables, folder)


# ----------------------------------------------------------------------------
# Pure functions
# ----------------------------------------------------------------------------

def test_compose_puts_includes_under_the_title():
    text = bench.compose("* title\nX1 a b cell\n.end\n", "/run/header.spice", "cell.spice")
    assert text.split("\n")[:4] == ["* title", ".include /run/header.spice", ".include cell.spice", "X1 a b cell"]


# ----------------------------------------------------------------------------
# Initial state
# ----------------------------------------------------------------------------

LATCH_CELL = """.subckt bootstrap_switch VDD VSS CLK VIN VOUT
X0 VOUT G__1 VIN BW sg13_hv_nmos w=12u l=0.6u
X1 G__2 X__1 CB CB sg13_hv_nmos w=4u l=0.6u
X2 X__2 G__2 CB CB sg13_hv_nmos w=0.5u l=1u
.ends
"""
LATCH_DECK = "* latch\nXDUT vdd 0 clk vin vout bootstrap_switch\n.tran 0.1n 1u\n.end\n"
HOLD       = {"X": 3.0, "G": 0.0}


def table_root(tmp_path, case):
    (tmp_path / bench.DEVICES).parent.mkdir(parents=True)
    (tmp_path / bench.DEVICES).write_text((CASES / "benches" / case).read_text())
    return tmp_path


def test_initial_state_sets_every_piece_of_each_net():
    lines = bench.initial_lines(LATCH_DECK, LATCH_CELL, "bootstrap_switch", HOLD, "deck.sp")
    assert lines == [".ic v(xdut.x__1)=3 v(xdut.x__2)=3", ".ic v(xdut.g__1)=0 v(xdut.g__2)=0"]


def test_initial_state_goes_under_the_includes():
    lines = bench.initial_lines(LATCH_DECK, LATCH_CELL, "bootstrap_switch", HOLD, "deck.sp")
    text = bench.compose(LATCH_DECK, "header.spice", "cell.spice", lines)
    assert text.split("\n")[3:5] == lines


def test_deck_that_starts_from_zero_gets_no_initial_state():
    deck = LATCH_DECK.replace(".tran 0.1n 1u", ".tran 0.1n 1u 0 0.1n uic")
    assert bench.initial_lines(deck, LATCH_CELL, "bootstrap_switch", HOLD, "deck.sp") == []


def test_initial_state_on_a_net_the_cell_lacks_fails():
    with pytest.raises(BenchError, match="has no net KX"):
        bench.initial_lines(LATCH_DECK, LATCH_CELL, "bootstrap_switch", {"KX": 3.0}, "deck.sp")


def test_initial_state_without_an_instance_of_the_cell_fails():
    deck = LATCH_DECK.replace("bootstrap_switch", "inverter")
    with pytest.raises(BenchError, match="bootstrap_switch"):
        bench.initial_lines(deck, LATCH_CELL, "bootstrap_switch", HOLD, "deck.sp")


def test_device_table_gives_its_initial_state(tmp_path):
    assert bench.read_initial(table_root(tmp_path, "devices_initial.toml")) == HOLD


def test_device_table_without_initial_state_gives_none(tmp_path):
    assert bench.read_initial(table_root(tmp_path, "devices.toml")) == {}


def test_missing_device_table_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        bench.read_initial(tmp_path)


def test_garbled_device_table_fails(tmp_path):
    root = table_root(tmp_path, "devices_initial.toml")
    (root / bench.DEVICES).write_text((root / bench.DEVICES).read_text().replace("X = 3.0", "X = 3.0.0"))
    with pytest.raises(BenchError, match="devices.toml"):
        bench.read_initial(root)


def test_initial_state_without_a_finite_value_fails(tmp_path):
    root = table_root(tmp_path, "devices_initial.toml")
    (root / bench.DEVICES).write_text((root / bench.DEVICES).read_text().replace("X = 3.0", "X = inf"))
    with pytest.raises(BenchError, match="X is not a voltage"):
        bench.read_initial(root)


def test_initial_state_given_as_a_word_fails(tmp_path):
    root = table_root(tmp_path, "devices_initial.toml")
    (root / bench.DEVICES).write_text((root / bench.DEVICES).read_text().replace("X = 3.0", 'X = "high"'))
    with pytest.raises(BenchError, match="X is not a voltage"):
        bench.read_initial(root)


# ----------------------------------------------------------------------------
# Runs in ngspice
# ----------------------------------------------------------------------------

def test_good_deck_gives_its_figures(setting):
    table, found = run_deck(setting, GOOD_DECK)
    assert found["ring_v"] == pytest.approx(3.3, abs=1e-9)
    assert abs(found["leak_a"]) < 1e-9
    folder, _ = setting
    assert "Xwell_D1 W R S isolbox" in (folder / "run" / "cell_wells.spice").read_text()
    assert (folder / "run" / ".spiceinit").is_file()
    assert table.cell == "wells_cell"


def test_unknown_subcircuit_fails(setting):
    with pytest.raises(BenchError, match="ngspice"):
        run_deck(setting, GOOD_DECK.replace("VW w 0 1", "VW w 0 1\nX2 w r no_such_cell"))


def test_deck_without_figures_fails(setting):
    with pytest.raises(BenchError, match="printed no figure"):
        run_deck(setting, GOOD_DECK.replace('echo "ring_v = $&v(r)"\necho "leak_a = $&vr#branch"\n', ""))


def test_missing_well_table_fails(setting):
    folder, variables = setting
    (folder / "deck.sp").write_text(GOOD_DECK)
    with pytest.raises(Exception, match="make klayout-lvs writes it"):
        bench.run(folder / "deck.sp", folder / "none.toml", variables, folder)


def test_run_outside_signoff_fails(setting):
    folder, variables = setting
    del variables["SIGNOFF_NETLIST"]
    (folder / "deck.sp").write_text(GOOD_DECK)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST not set"):
        bench.run(folder / "deck.sp", folder / "isolboxes.toml", variables, folder)


def test_missing_deck_fails(setting):
    folder, variables = setting
    with pytest.raises(BenchError, match="does not exist"):
        bench.run(folder / "none.sp", folder / "isolboxes.toml", variables, folder)
