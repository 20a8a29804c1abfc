# ----------------------------------------------------------------------------
# test_waveform.py    ngspice wrdata tables in their three forms
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from opahold import testbench, waveform
from opahold.waveform import WaveformError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "stress"
VECTORS = ("v(vout)", "v(clk)")


# ----------------------------------------------------------------------------
# Table with a header
# ----------------------------------------------------------------------------

def test_repeated_time_keeps_both_rows():
    time, voltages = waveform.read(CASES / "wave.txt")
    assert list(voltages) == ["v(g)", "v(vin)"]
    assert time.tolist() == [0.0, 1e-10, 1e-10, 2e-10]
    assert voltages["v(g)"].tolist() == [1.0, 3.0, 3.5, 3.5]


@pytest.mark.parametrize("name, message", [
    ("none.txt",      "none.txt does not exist"),
    ("empty.txt",     "empty.txt is empty"),
    ("ragged.txt",    "ragged.txt:3 has 2 columns, not the 3"),
    ("nan.txt",       "nan.txt:3 holds a NaN"),
    ("word.txt",      "word.txt:3 is not numeric"),
    ("backwards.txt", "backwards.txt:4 steps back in time"),
    ("no_time.txt",   "no_time.txt:1 is no header starting with time"),
    ("one_row.txt",   "one_row.txt holds 1 rows, fewer than 2"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read(CASES / name)


# ----------------------------------------------------------------------------
# Table named by the caller
# ----------------------------------------------------------------------------

def test_table_with_a_word_fails(tmp_path):
    table = tmp_path / "tb_settle_0.data"
    table.write_text(" 0.0 0.1 0.0\n 1e-9 abc 3.3\n")
    with pytest.raises(WaveformError, match=":2 is not numeric"):
        waveform.read_named(table, testbench.table_names("settle"))


def test_named_table_skips_blank_lines(tmp_path):
    table = tmp_path / "tb_settle_0.data"
    table.write_text(" 0.0 0.1 0.0\n\n 1e-9 0.2 3.3\n")
    columns = waveform.read_named(table, ("time", "vout", "clk"))
    assert {name: values.tolist() for name, values in columns.items()} == {
        "time": [0.0, 1e-9], "vout": [0.1, 0.2], "clk": [0.0, 3.3]}


def test_named_table_without_time_fails(tmp_path):
    table = tmp_path / "tb_settle_0.data"
    table.write_text(" 0.0 0.1\n 1e-9 0.2\n")
    with pytest.raises(WaveformError, match="no time column"):
        waveform.read_named(table, ("vout", "clk"))


def test_columns_in_memory_that_step_back_fail():
    with pytest.raises(WaveformError, match="the sfdr bench: time steps back at row 3"):
        waveform.checked({"time": [0.0, 2e-9, 1e-9], "vout": [0.1, 0.2, 0.3]}, "the sfdr bench")


# ----------------------------------------------------------------------------
# Table with a time column before each vector
# ----------------------------------------------------------------------------

def test_paired_table_gives_one_time(tmp_path):
    table = tmp_path / "sfdr_wave.txt"
    table.write_text(" 0.0 0.9 0.0 0.0\n 1e-9 0.91 1e-9 1.0\n")
    time, columns = waveform.read_paired(table, VECTORS)
    assert time.tolist() == [0.0, 1e-9]
    assert {name: values.tolist() for name, values in columns.items()} == {"v(vout)": [0.9, 0.91],
                                                                          "v(clk)": [0.0, 1.0]}


@pytest.mark.parametrize("text, message", [
    (" 0.0 0.9 0.0 0.0\n 1e-9 0.91 2e-9 1.0\n", ":2 has two different times"),
    (" 0.0 0.9 0.0 0.0\n 1e-9 0.91 1.0\n",       ":2 has 3 columns, not the 4 of time, v\\(vout\\), time, v\\(clk\\)"),
    (" 0.0 0.9 0.0 0.0\n\n 1e-9 0.91 1e-9 1.0\n", ":2 has 0 columns"),
])
def test_garbled_paired_table_fails(tmp_path, text, message):
    table = tmp_path / "sfdr_wave.txt"
    table.write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveform.read_paired(table, VECTORS)

