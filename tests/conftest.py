# ----------------------------------------------------------------------------
# conftest.py    shared tables, folders and fixtures of the tests
# ----------------------------------------------------------------------------

import hashlib
import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from opahold import bench, lut

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CASES  = ROOT / "tests" / "cases"

# Header of the tt corner as signoff writes it, for the benches that run on
# the stand-in cell.
TT_HEADER = """* tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=3.3
"""

# Few bias points off the axes that sizing reads, so that the tables of the
# three locked corners build in seconds.
CORNER_GRID = lut.Grid(lengths_um=(), vds_v=(0.01, 0.4, 1.6), vsb_v=(0.0, 1.6), ron_vsb_step_v=1.6)


@pytest.fixture(scope="session")
def corner_tables(tmp_path_factory):
    """Small tables of both devices at tt, ss and ff, at 27 C and 125 C."""
    folder = tmp_path_factory.mktemp("corner_lut")
    lut.build(folder, workers=2, grid=CORNER_GRID, corners=("tt", "ss", "ff"), temperatures=(27.0, 125.0))
    return folder


@pytest.fixture
def patched_module(tmp_path):
    """Imports a copy of an opahold module with a planted fault of tests/faults applied."""
    def load(name, patch):
        package = tmp_path / "opahold"
        package.mkdir(exist_ok=True)
        shutil.copy(ROOT / "opahold" / f"{name}.py", package / f"{name}.py")
        subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, check=True,
                       capture_output=True, text=True)
        module_spec = importlib.util.spec_from_file_location(f"{name}_with_fault", package / f"{name}.py")
        module = importlib.util.module_from_spec(module_spec)
        module_spec.loader.exec_module(module)
        return module
    return load


@pytest.fixture
def signoff_folder(tmp_path):
    """A folder set out as signoff hands it to a command, with a cell and its isolbox table."""
    def set_out(header, cell, table):
        run = tmp_path / "run"
        run.mkdir()
        (tmp_path / "header.spice").write_text(header)
        (tmp_path / "cells.spice").write_text(Path(cell).read_text())
        (tmp_path / "layout.gds").write_bytes(b"drawn cell")
        digest = hashlib.sha256(b"drawn cell").hexdigest()
        (tmp_path / "isolboxes.toml").write_text(Path(table).read_text().replace("SHA256", digest))
        (tmp_path / bench.DEVICES).parent.mkdir(parents=True)
        shutil.copyfile(CASES / "benches" / "devices.toml", tmp_path / bench.DEVICES)
        variables = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                         SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="3.3")
        assert variables.get("PDK_ROOT"), "PDK_ROOT is not set"
        return tmp_path, variables
    return set_out


@pytest.fixture
def stand_in_bench(signoff_folder):
    """The signoff folder of a bench on the stand-in cell at tt."""
    return signoff_folder(TT_HEADER, CASES / "benches" / "stand_in_cell.spice",
                          CASES / "benches" / "stand_in_cell.toml")


@pytest.fixture
def wave_file(tmp_path):
    """Writes columns to a table as ngspice writes it with wr_singlescale and wr_vecnames."""
    def write(name, columns):
        names = list(columns)
        rows = [" ".join(names)]
        rows += [" ".join(f"{columns[column][index]:.12e}" for column in names)
                 for index in range(len(columns[names[0]]))]
        path = tmp_path / name
        path.write_text("\n".join(rows) + "\n")
        return path
    return write


@pytest.fixture
def garbled():
    """Puts a letter into the first number of one line of a table."""
    def garble(path, line):
        lines = path.read_text().split("\n")
        lines[line] = lines[line].replace("e", "x", 1)
        path.write_text("\n".join(lines))
        return path
    return garble
