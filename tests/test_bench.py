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
