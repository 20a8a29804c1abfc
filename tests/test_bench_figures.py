# ----------------------------------------------------------------------------
# test_bench_figures.py    figures that the bench decks compute in ngspice
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
BENCHES  = ROOT / "blocks" / "bootstrap_switch" / "benches"
VDD      = 3.3

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# A stand-in for the cell whose inner nodes follow known waveforms, and a
# plain capacitor for the kit's MIM, so that the deck runs without the kit.
LOAD = """
.subckt cap_cmim plus minus w=1 l=1 m=1
c1 plus minus 1p
.ends
"""

def stand_in(nodes):
    lines = [".subckt bootstrap_switch VDD VSS CLK VIN VOUT",
             "rout VOUT VSS 1k"]
    for name, source in nodes.items():
        lines.append(f"v{name} {name} VSS {source}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

def dips(level, *events):
    """PWL at level with a dip of the given depth at each given time in ns."""
    points = [(0.0, level)]
    for time, depth in sorted(events):
        points += [(time - 10, level), (time, level - depth), (time + 10, level)]
    return "pwl(" + " ".join(f"{t}n {v:.4f}" for t, v in points) + ")"

def run_bench(tmp_path, bench, nodes):
    deck = (BENCHES / bench).read_text()
    title, body = deck.split("\n", 1)
    text = "\n".join([title, f".param vdd={VDD}", LOAD, stand_in(nodes), body])
    (tmp_path / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return run, figures

# ----------------------------------------------------------------------------
# Junction bench
# ----------------------------------------------------------------------------

QUIET = {"nw": f"dc {VDD}", "ct": f"dc {VDD}", "g": "dc 0", "cb": "dc 1.0",
         "n1": "dc 1.0", "x": "dc 1.0", "bw": "dc 0"}

@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_junctions_reports_larger_of_two_excursions(tmp_path, first, second):
    # The dip of 0.5 V at 100 ns falls inside the first two periods and must
    # not count, so the larger of the two later dips, 0.30 V, is the figure.
    nodes = dict(QUIET, nw=dips(VDD, (100, 0.5), (500, first), (900, second)))
    run, figures = run_bench(tmp_path, "junctions.sp", nodes)
    assert run.returncode == 0, run.stdout[-2000:]
    assert figures["vdd_over_nw_v"] == pytest.approx(0.30, abs=1e-4)

def test_junctions_excursion_just_after_the_window_opens_counts(tmp_path):
    nodes = dict(QUIET, nw=dips(VDD, (215, 0.25)))
    _, figures = run_bench(tmp_path, "junctions.sp", nodes)
    assert figures["vdd_over_nw_v"] == pytest.approx(0.25, abs=1e-4)

def test_junctions_reverse_bias_reads_negative(tmp_path):
    # CB at 1.0 V under a ring at 3.3 V: 2.3 V of reverse bias, by hand.
    _, figures = run_bench(tmp_path, "junctions.sp", QUIET)
    assert figures["cb_over_ring_v"] == pytest.approx(1.0 - VDD, abs=1e-4)
    assert figures["cb_over_n1_v"] == pytest.approx(0.0, abs=1e-4)

def test_junctions_missing_node_gives_no_figure(tmp_path):
    nodes = {name: source for name, source in QUIET.items() if name != "nw"}
    run, figures = run_bench(tmp_path, "junctions.sp", nodes)
    assert "vdd_over_nw_v" not in figures
    assert "error" in (run.stdout + run.stderr).lower()
