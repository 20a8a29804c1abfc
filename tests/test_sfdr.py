# ----------------------------------------------------------------------------
# test_sfdr.py    SFDR of held values, tables and the post script
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from opahold import cli
from opahold.sfdr import SfdrError, sfdr, sfdr_of_file

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases"

SAMPLES     = 64
CYCLES      = 31
PERIOD_S    = 1e-6


def tones(*parts, count=SAMPLES):
    index = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * cycles * index / count + 0.3 * cycles)
               for cycles, amplitude in parts)


def dbc(level):
    return 10 ** (level / 20)


# ----------------------------------------------------------------------------
# Pure function
# ----------------------------------------------------------------------------

def test_third_harmonic_at_minus_60_dbc():
    # A 1 V carrier at bin 31 and 1 mV at 93 cycles. The harmonic folds to
    # bin 93 - 64 = 29, and 20 log10(1 / 1e-3) gives an SFDR of 60 dB.
    result = sfdr(0.5 + tones((CYCLES, 1.0), (3 * CYCLES, 1e-3)), CYCLES)
    assert result.sfdr_db == pytest.approx(60, abs=0.5)
    assert result.spur_bin == 29
    assert result.spur_dbc == pytest.approx(-result.sfdr_db)
    assert result.carrier_v == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("level, passes", [(-71.9, False), (-72.1, True)])
def test_spur_on_either_side_of_72_db(level, passes):
    result = sfdr(tones((CYCLES, 0.4), (5, 0.4 * dbc(level))), CYCLES)
    assert (result.sfdr_db > 72) is passes
    assert result.spur_bin == 5


@pytest.mark.parametrize("low_bin, high_bin, larger", [(7, 20, 20), (7, 20, 7)])
def test_larger_of_two_spurs(low_bin, high_bin, larger):
    smaller = high_bin if larger == low_bin else low_bin
    result = sfdr(tones((CYCLES, 1.0), (larger, dbc(-65)), (smaller, dbc(-70))), CYCLES)
    assert result.spur_bin == larger
    assert result.sfdr_db == pytest.approx(65, abs=1e-6)


def test_nyquist_spur_is_not_doubled():
    # A tone at half the sample rate is a * (-1)^n, of power a^2 rather than
    # a^2 / 2, so 1 mV there stands 10 log10(0.5 / 1e-6) = 56.99 dB below 1 V.
    values = tones((CYCLES, 1.0)) + 1e-3 * (-1.0) ** np.arange(SAMPLES)
    result = sfdr(values, CYCLES)
    assert result.spur_bin == SAMPLES // 2
    assert result.sfdr_db == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=1e-6)


def test_wrong_cycle_count_fails():
    with pytest.raises(SfdrError, match="not the carrier bin 29"):
        sfdr(tones((CYCLES, 1.0)), 29)


@pytest.mark.parametrize("count, cycles, message", [
    (63, CYCLES, "not an even number"),
    (64, 30,     "not coprime"),
    (64, 32,     "outside"),
])
def test_record_shape_fails(count, cycles, message):
    with pytest.raises(SfdrError, match=message):
        sfdr(tones((cycles, 1.0), count=count), cycles)


def test_nan_in_values_fails():
    values = tones((CYCLES, 1.0))
    values[10] = np.nan
    with pytest.raises(SfdrError, match="NaN"):
        sfdr(values, CYCLES)


# ----------------------------------------------------------------------------
# wrdata table
# ----------------------------------------------------------------------------

# Four points a period, in the exact layout of ngspice wrdata. The clock is
# low while a value is held and high while the next is tracked.
def write_wrdata(path, held):
    rows = []
    for number, value in enumerate(held):
        start = number * PERIOD_S
        following = held[number + 1] if number + 1 < len(held) else value
        rows += [(start, value, 0.0),
                 (start + PERIOD_S / 2 - 1e-12, value, 0.0),
                 (start + PERIOD_S / 2, value, 1.0),
                 (start + PERIOD_S - 1e-12, following, 1.0)]
    path.write_text("".join(f"{time: .8e} {vout: .8e} {time: .8e} {clock: .8e} \n"
                            for time, vout, clock in rows))


def test_wrdata_table_matches_pure_function(tmp_path):
    signal = 0.9 + tones((CYCLES, 0.4), (2 * CYCLES, 0.4 * dbc(-63)), (11, 0.4 * dbc(-75)))
    held = np.concatenate([np.zeros(3), signal])
    table = tmp_path / "sfdr_wave.txt"
    write_wrdata(table, held)

    from_file = sfdr_of_file(table, SAMPLES, CYCLES)
    direct = sfdr(signal, CYCLES)
    assert from_file.spur_bin == direct.spur_bin == SAMPLES - 2 * CYCLES
    assert from_file.sfdr_db == pytest.approx(direct.sfdr_db, abs=0.01)
    assert from_file.carrier_v == pytest.approx(0.4, rel=1e-6)


def test_too_few_held_values_fail(tmp_path):
    table = tmp_path / "sfdr_wave.txt"
    write_wrdata(table, tones((CYCLES, 0.4))[:40])
    with pytest.raises(SfdrError, match="fewer than the 64"):
        sfdr_of_file(table)


def test_flat_clock_fails(tmp_path):
    table = tmp_path / "sfdr_wave.txt"
    table.write_text("".join(f"{time: .8e} {0.9: .8e} {time: .8e} {1.2: .8e} \n" for time in np.arange(200) * 1e-9))
    with pytest.raises(SfdrError, match="flat"):
        sfdr_of_file(table)


@pytest.mark.parametrize("name, message", [
    ("missing.txt",      "does not exist"),
    ("empty.txt",        "is empty"),
    ("vector_names.txt", "not numeric"),
    ("nan.txt",          "NaN"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(SfdrError, match=message):
        sfdr_of_file(CASES / name)


def test_command_prints_nothing_on_error(capsys):
    assert cli.main(["sfdr", str(CASES / "nan.txt")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "NaN" in output.err


def test_command_prints_four_figures(tmp_path, capsys):
    table = tmp_path / "sfdr_wave.txt"
    write_wrdata(table, tones((CYCLES, 0.4), (3, 0.4 * dbc(-80))))
    assert cli.main(["sfdr", str(table), "--samples", "64", "--cycles", "31"]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "sfdr_db = 80.0000", "spur_bin = 3", "spur_dbc = -80.0000", "carrier_v = 0.4000", ""]


# ----------------------------------------------------------------------------
# Figures of the sfdr bench on a real ngspice run
# ----------------------------------------------------------------------------

def run_figures(table):
    return subprocess.run([sys.executable, "-m", "opahold", "figures", "sfdr", str(table)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_bench_figures_read_ngspice_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "sample_hold.sp", tmp_path)
    spice = subprocess.run(["ngspice", "-b", "sample_hold.sp"], cwd=tmp_path, capture_output=True, text=True,
                           env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=120)
    assert spice.returncode == 0, spice.stdout + spice.stderr

    done = run_figures(tmp_path / "tb_sfdr.txt")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["sfdr_db"]
    assert float(figures["sfdr_db"]) > 90


def test_bench_figures_fail_without_table(tmp_path):
    done = run_figures(tmp_path / "tb_sfdr.txt")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "tb_sfdr.txt does not exist" in done.stderr
