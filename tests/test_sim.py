# ----------------------------------------------------------------------------
# test_sim.py    CACE and plain ngspice paths of opahold sim
# ----------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from opahold import sfdr, sim, testbench, validate

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "sim"
DATASHEET = CASES / "tiny" / "cace" / "tiny.yaml"
LIMITS    = ROOT / "signoff" / "bootstrap_switch.limits.toml"
XSCHEM    = ROOT / "blocks" / "bootstrap_switch" / "xschem"

RON_OHM   = 189.162


def run_tiny(module, folder):
    return module.run(DATASHEET, "tt", folder, limits=LIMITS)


@pytest.fixture
def stand_in(monkeypatch):
    """CACE replaced by a module that leaves a given summary and exit code."""
    def use(summary, exit_code=0):
        monkeypatch.setattr(sim, "CACE_MODULE", "stand_in_cace")
        monkeypatch.syspath_prepend(str(CASES))
        monkeypatch.setenv("PYTHONPATH", os.pathsep.join([str(CASES), os.environ.get("PYTHONPATH", "")]))
        monkeypatch.setenv("STAND_IN_SUMMARY", str(CASES / summary))
        monkeypatch.setenv("STAND_IN_EXIT", str(exit_code))
    return use


# ----------------------------------------------------------------------------
# CACE path
# ----------------------------------------------------------------------------

def test_cace_path_gives_every_figure(tmp_path):
    report = run_tiny(sim, tmp_path)
    assert report["path"] == "cace"
    ron = report["figures"]["ron"]
    assert (ron["path"], ron["verdict"], ron["reason"]) == ("cace", "pass", None)
    assert ron["value"] == pytest.approx(RON_OHM, rel=1e-3)
    assert report["figures"]["gate"]["value"] == pytest.approx(3.3)
    assert json.loads((tmp_path / sim.REPORT).read_text()) == report
    assert "CACE ran every testbench" in (tmp_path / sim.PAGE).read_text()


def test_summary_rows_follow_the_datasheet():
    rows = sim.parse_summary((CASES / "summary_good.md").read_text())
    assert [(row["result"], row["status"]) for row in rows] == [("ron", "Pass"), ("gate", "Pass")]
    assert rows[0]["values"]["maximum"] == "189.162 ohm"


# ----------------------------------------------------------------------------
# Fallback to plain ngspice
# ----------------------------------------------------------------------------

def test_forced_cace_failure_runs_plain_path(tmp_path, patched_module):
    broken = patched_module("sim", "cace_call_broken.patch")
    report = run_tiny(broken, tmp_path / "out")
    assert report["path"] == "ngspice"
    for figure in report["figures"].values():
        assert figure["path"] == "ngspice"
        assert figure["reason"].startswith("CACE exited with 1")
        assert "cace_with_planted_fault" in figure["reason"]
    assert report["figures"]["ron"]["value"] == pytest.approx(RON_OHM, rel=1e-3)
    page = (tmp_path / "out" / sim.PAGE).read_text()
    assert "Plain ngspice ran every testbench" in page and "CACE exited with 1" in page


def test_parameter_without_cace_result_falls_back(tmp_path, stand_in):
    stand_in("summary_no_gate.md")
    report = run_tiny(sim, tmp_path)
    assert report["path"] == "cace and ngspice"
    assert report["figures"]["ron"]["path"] == "cace"
    gate = report["figures"]["gate"]
    assert gate["path"] == "ngspice" and "status Error" in gate["reason"]
    assert gate["value"] == pytest.approx(3.3)


@pytest.mark.parametrize("summary, words", [("summary_garbled.md", "cannot be read"),
                                            ("summary_nan.md",     "not finite"),
                                            ("summary_zero.md",    "gives pass"),
                                            ("summary_cut.md",     "holds 1 results")])
def test_garbled_cace_result_falls_back(tmp_path, stand_in, summary, words):
    stand_in(summary)
    report = run_tiny(sim, tmp_path)
    ron = report["figures"]["ron"]
    assert ron["path"] == "ngspice" and words in ron["reason"]
    assert ron["value"] == pytest.approx(RON_OHM, rel=1e-3)


def test_cace_exit_two_without_a_miss_falls_back(tmp_path, stand_in):
    stand_in("summary_good.md", exit_code=2)
    report = run_tiny(sim, tmp_path)
    assert report["path"] == "ngspice" and report["cace"]["exit_code"] == 2
    assert "marks none" in report["figures"]["ron"]["reason"]


def test_garbled_table_fails_on_both_paths(tmp_path):
    tiny = tmp_path / "tiny"
    shutil.copytree(CASES / "tiny", tiny)
    bench = tiny / "cace" / "templates" / "tb_tiny.sch"
    text = bench.read_text()
    table = "CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data"
    assert table in text
    bench.write_text(text.replace("let points", f"echo 5e-09 garbled 0 >> {table}\nlet points"))
    with pytest.raises(sim.SimError, match="is not numeric"):
        sim.run(tiny / "cace" / "tiny.yaml", "tt", tmp_path / "out", limits=LIMITS)
    assert not (tmp_path / "out" / sim.REPORT).exists()


# ----------------------------------------------------------------------------
# Missing tools
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["xschem", "ngspice"])
def test_missing_tool_stops_without_report(tmp_path, missing):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("xschem", "ngspice"):
        if tool != missing:
            (tools / tool).symlink_to(shutil.which(tool))
    out = tmp_path / "out"
    out.mkdir()
    (out / sim.REPORT).write_text("{}\n")
    done = subprocess.run([sys.executable, "-m", "opahold", "sim", str(DATASHEET), "--out", str(out)],
                          cwd=ROOT, env=dict(os.environ, PATH=str(tools)), capture_output=True, text=True)
    assert done.returncode == 1
    assert f"{missing} is not on PATH" in done.stderr
    assert not (out / sim.REPORT).exists() and not (out / sim.PAGE).exists()


# ----------------------------------------------------------------------------
# Placeholders
# ----------------------------------------------------------------------------

def test_placeholders_are_substituted_or_refused():
    assert sim.substitute("V1 a 0 CACE\\{vdd\\} CACE\\{t=27\\}", {"vdd": 3.3}, "bench") == "V1 a 0 3.3 27"
    with pytest.raises(sim.SimError, match="no value for CACE{corner}"):
        sim.substitute(".lib x CACE\\{corner\\}", {}, "bench")
    with pytest.raises(sim.SimError, match="expression"):
        sim.substitute("V1 a 0 CACE[CACE\\{vdd\\} / 2]", {"vdd": 3.3}, "bench")


# ----------------------------------------------------------------------------
# Signoff form
# ----------------------------------------------------------------------------

def test_signoff_form_of_sfdr_netlists_without_cell_or_models(tmp_path):
    netlist = testbench.netlist(XSCHEM / "tb_sfdr.sch", tmp_path / "tb_sfdr.spice", XSCHEM / "bootstrap_switch.sym")
    lines = netlist.read_text().lower().splitlines()
    assert not any(line.startswith(".subckt bootstrap_switch") for line in lines)
    assert not any(line.startswith((".lib", ".include", ".temp")) for line in lines)
    assert "xdut vdd 0 clk vin vout bootstrap_switch" in lines
    assert any(line.startswith("vdd vdd 0 {vdd}") for line in lines)
    assert "wrdata tb_sfdr.txt v(vout) v(clk)" in lines


# ----------------------------------------------------------------------------
# Settling start and CACE units
# ----------------------------------------------------------------------------

def step_columns(start_error_v):
    """A hand-made settle record: ideal clock, and VOUT that settles with a 1 ns time constant."""
    spec = testbench.read_spec()
    time = np.arange(0, (validate.WARMUP + 2) * validate.PERIOD_S, 0.01e-9)
    phase = np.mod(time, validate.PERIOD_S)
    clock = np.where(phase >= validate.HALF_S, 3.3, 0.0)
    low, high = testbench.settle_levels(spec)[:2]
    vout = np.full_like(time, low + start_error_v)
    for period, (start, end) in ((validate.WARMUP, (low + start_error_v, high)), (validate.WARMUP + 1, (high, low))):
        edge = period * validate.PERIOD_S + validate.HALF_S
        after = time >= edge
        vout[after] = end + (start - end) * np.exp(-(time[after] - edge) / 1e-9)
    return {"time": time, "vout": vout, "clk": clock}


def test_settling_time_of_a_hand_made_step():
    spec = testbench.read_spec()
    columns = step_columns(0.0)
    found = testbench.figures("settle", columns, 3.3, spec=spec)

    # The edge of the ideal clock sits half a sample after the step of VOUT.
    expected_ns = math.log((3.2 - 0.1) / testbench.settle_band_v(spec)) + 0.005
    assert found["settle_ns"] == pytest.approx(expected_ns, abs=0.02)
    cace = testbench.cace_results("settle", {key: list(value) for key, value in columns.items()}, {"vdd": "3.3"})
    assert cace["settle_ns"][0] == pytest.approx(found["settle_ns"] * 1e-9)
    assert sim.in_unit(cace["settle_ns"][0], "ns") == pytest.approx(found["settle_ns"])


def test_step_from_the_wrong_level_fails():
    with pytest.raises(testbench.TestbenchError, match="before the step from 0.1 V"):
        testbench.figures("settle", step_columns(0.5), 3.3)


def test_ron_spread_goes_to_cace_as_a_fraction():
    assert sim.in_unit(0.0257, "%") == pytest.approx(2.57)
    assert testbench.BY_KEY["ron_spread_pct"].scale == 1e-2


def test_sfdr_record_length_follows_the_form():
    spec = testbench.read_spec()
    assert testbench.sine(spec, testbench.CACE_SAMPLES).split()[2] == "1210937.5"
    assert testbench.sine(spec, testbench.SIGNOFF_SAMPLES).split()[2] == f"{spec.sampler['input_hz']:.8g}"
    assert testbench.SIGNOFF_SAMPLES == sfdr.SAMPLES


# ----------------------------------------------------------------------------
# Plots of the raw data
# ----------------------------------------------------------------------------

def raw_folder(folder, held_text=None):
    index = np.arange(testbench.CACE_SAMPLES)
    held = 1.65 + 1.55 * np.sin(2 * np.pi * testbench.CYCLES * index / testbench.CACE_SAMPLES)
    (folder / sim.RON_TABLE).write_text("vin_v,ron_ohm\n0.1,165.6\n1.65,170.8\n3.2,172.2\n")
    (folder / sim.HELD_TABLE).write_text(held_text or "sample,vout_v\n" + "".join(
        f"{number},{value:.9g}\n" for number, value in enumerate(held)))
    return [sim.RON_TABLE, sim.HELD_TABLE]


def test_raw_tables_are_drawn(tmp_path):
    drawn = sim.draw(raw_folder(tmp_path), tmp_path, "tt")
    assert drawn == [sim.RON_PLOT, sim.SPECTRUM_PLOT]
    for name in drawn:
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("text, words", [("sample,vout_v\n0,1.6\n1,x\n", "cannot be read"),
                                         ("sample\n0\n1\n", "columns"),
                                         ("sample,vout_v\n0,1.6\n1,1.7\n2,1.6\n", "record length")])
def test_garbled_held_values_are_not_drawn(tmp_path, text, words):
    with pytest.raises(sim.SimError, match=words):
        sim.draw(raw_folder(tmp_path, text), tmp_path, "tt")
    assert not (tmp_path / sim.SPECTRUM_PLOT).exists()


@pytest.mark.parametrize("value, unit, expected", [(5.4e-9, "ns", 5.4), (0.0257, "%", 2.57), (0.2, "mV", 200.0),
                                                   (72.0, "dB", 72.0), (169.9, "ohm", 169.9), (3.3, "", 3.3)])
def test_units_of_the_plain_path_by_hand(value, unit, expected):
    assert sim.in_unit(value, unit) == pytest.approx(expected)


@pytest.mark.parametrize("unit", ["mdB", "furlong", "xV"])
def test_unknown_unit_of_the_plain_path_fails(unit):
    with pytest.raises(sim.SimError, match="none that the plain path converts"):
        sim.in_unit(1.0, unit)
