# ----------------------------------------------------------------------------
# test_spice.py    ngspice runner, figures and failures
# ----------------------------------------------------------------------------

import pytest

from opahold import spice
from opahold.spice import SpiceError

# The divider puts a at 2/3 of 3 V, and the pulse reaches 1 V at 2 ns.
GOOD_DECK = """* divider and pulse
V1 in 0 3
R1 in a 1k
R2 a 0 2k
VP p 0 pulse(0 1 1n 1n 1n 5n 20n)
RP p 0 1k
.control
tran 0.1n 20n
meas tran rise_s when v(p)=0.5 rise=1
let a_v = v(a)[0]
echo "a_v = $&a_v"
echo "rise_s = $&rise_s"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_figures_read_from_echo_lines():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nsfdr_db = 75.33\nspur_bin = 2\n"
    assert spice.figures(log) == {"sfdr_db": 75.33, "spur_bin": 2.0}


@pytest.mark.parametrize("line, message", [("sfdr_db = nan", "is nan"), ("sfdr_db = high", "no number")])
def test_unreadable_figure_fails(line, message):
    with pytest.raises(SpiceError, match=message):
        spice.figures(line)


def test_seed_is_added_once():
    assert spice.seeded("* t\nR1 a 0 1\n", 7).split("\n")[:2] == ["* t", ".option seed=7"]
    assert spice.seeded("* t\n.option seed=3\n", 7) == "* t\n.option seed=3\n"
    assert spice.seeded("* t\nR1 a 0 1\n", None) == "* t\nR1 a 0 1\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_good_deck_gives_its_figures(tmp_path):
    done = spice.run(GOOD_DECK, tmp_path)
    assert done.figures["a_v"] == pytest.approx(2.0, abs=1e-9)
    assert done.figures["rise_s"] == pytest.approx(1.5e-9, rel=1e-3)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert ".option seed=1" in (tmp_path / "run.sp").read_text()


def test_syntax_error_fails_with_the_log_tail(tmp_path):
    with pytest.raises(SpiceError, match="ngspice") as error:
        spice.run(GOOD_DECK.replace("R2 a 0 2k", "R2 a 0 2k 5k 7"), tmp_path)
    assert "\n" in str(error.value)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SpiceError, match="measure"):
        spice.run(GOOD_DECK.replace("v(p)=0.5", "v(p)=2"), tmp_path)


def test_deck_without_figures_fails(tmp_path):
    deck = GOOD_DECK.replace('echo "a_v = $&a_v"\necho "rise_s = $&rise_s"\n', "")
    with pytest.raises(SpiceError, match="printed no figure"):
        spice.run(deck, tmp_path)


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(SpiceError, match="no title"):
        spice.run("\n" + GOOD_DECK, tmp_path)


def test_missing_kit_root_fails(tmp_path):
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.run(GOOD_DECK, tmp_path, variables={"PATH": "/usr/bin:/usr/local/bin"})


def test_many_runs_keep_their_order(tmp_path):
    decks = [GOOD_DECK.replace("V1 in 0 3", f"V1 in 0 {volts}") for volts in (3, 6, 1.5)]
    done = spice.run_many(decks, tmp_path, count=2)
    assert [run.figures["a_v"] for run in done] == pytest.approx([2.0, 4.0, 1.0], abs=1e-9)
    assert len({run.folder for run in done}) == 3
