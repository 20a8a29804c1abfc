# ----------------------------------------------------------------------------
# test_size.py    sizing from the specification and the tables
# ----------------------------------------------------------------------------

import time
from pathlib import Path

import pytest

from opahold import lut, size
from opahold.size import SizeError

ROOT  = Path(__file__).resolve().parents[1]
SPEC  = ROOT / "blocks" / "bootstrap_switch" / "spec.toml"
CASES = ROOT / "tests" / "cases" / "size"

@pytest.fixture(scope="module")
def tables(corner_tables):
    return corner_tables


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

def test_committed_spec_reads_the_locked_rows():
    spec = size.read_spec(SPEC, ROOT)
    assert spec.rows == {"sfdr": 72.0, "ron_spread": 10.0, "settling": 20.0}
    assert [corner.name for corner in spec.corners] == ["tt", "ss_hot", "ff_hot"]
    assert (spec.corners[1].vdd_v, spec.corners[1].temp_c, spec.corners[1].cap) == (3.0, 125.0, "wcs")


@pytest.mark.parametrize("case, message", [
    ("no_cs.toml",     r"\[sampler\] cs_f is missing or not a number"),
    ("garbled.toml",   r"\[sampler\] vin_max_v is missing or not a number"),
    ("no_limits.toml", r"absent\.limits\.toml: no such file"),
])
def test_bad_spec_fails_naming_the_key(case, message):
    with pytest.raises(SizeError, match=message):
        size.read_spec(CASES / case, ROOT)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SizeError, match="no such file"):
        size.read_spec(tmp_path / "spec.toml", ROOT)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def test_sizes_meet_the_rows_they_were_sized_for(tables, tmp_path):
    spec = size.read_spec(SPEC, ROOT)
    width, cboot, figures, share_db = size.size(spec, lut.Tables(tables))
    for values in figures.values():
        assert values["sfdr_tracking_db"] >= share_db
        assert values["ron_spread_pct"] <= spec.rows["ron_spread"]
        assert values["settle_ns"] <= spec.rows["settling"]
    assert 2.0 <= width <= 40.0
    assert 0.3e-12 <= cboot <= 8.0e-12


def test_one_step_smaller_cboot_misses_a_row_at_that_width(tables):
    spec = size.read_spec(SPEC, ROOT)
    width, cboot, _, share_db = size.size(spec, lut.Tables(tables))
    factors = size.kit.mim_density().factors
    assert size.corner_figures(spec, lut.Tables(tables), width, cboot - 0.1e-12, factors, share_db) is None


def test_sizes_file_is_written_in_under_ten_seconds(tables, tmp_path):
    start = time.perf_counter()
    text = size.run(SPEC, tables, tmp_path / "sizes.toml")
    assert time.perf_counter() - start < 10.0
    assert (tmp_path / "sizes.toml").read_text() == text
    assert "[corner.ss_hot]" in text and "ms_width_um" in text
