# ----------------------------------------------------------------------------
# test_wells.py    drawn isolboxes added to the cell's netlist
# ----------------------------------------------------------------------------

import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from opahold import cli
from opahold.wells import Isolbox, WellsError, add_wells, read_table, write_wells

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
NETLIST = CASES / "extracted_cell.spice"
KIT     = "ihp-sg13g2"


def table_in(folder, text=None, layout=b"drawn cell"):
    """The case table in folder, with the hash of a layout file written beside it."""
    (folder / "layout.gds").write_bytes(layout)
    digest = hashlib.sha256(layout).hexdigest()
    text = (CASES / "isolboxes.toml").read_text() if text is None else text
    path = folder / "isolboxes.toml"
    path.write_text(text.replace("SHA256", digest))
    return path


def cell_lines(text):
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return lines[start:end + 1]


# ----------------------------------------------------------------------------
# Sides from area and perimeter
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("area, perimeter, sides", [
    (224.0, 60.0, (16.0, 14.0)),
    (320.0, 72.0, (20.0, 16.0)),
    (100.0, 40.0, (10.0, 10.0)),
])
def test_sides_by_hand(area, perimeter, sides):
    # 16 um by 14 um: 224 um2 and 2 * (16 + 14) = 60 um.
    isolbox = Isolbox("D", "W", "R", "S", area, perimeter)
    assert isolbox.sides() == pytest.approx(sides, abs=1e-9)


def test_area_too_large_for_perimeter_fails():
    # A 60 um perimeter encloses at most 15 um by 15 um, 225 um2.
    with pytest.raises(WellsError, match="no rectangle"):
        Isolbox("D", "W", "R", "S", 226.0, 60.0).sides()


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_reads_both_isolboxes(tmp_path):
    table = read_table(table_in(tmp_path), tmp_path)
    assert [isolbox.name for isolbox in table.isolboxes] == ["DIS", "DIB"]
    assert table.isolboxes[1].well == "CB"


def test_missing_table_fails(tmp_path):
    with pytest.raises(WellsError, match="does not exist"):
        read_table(tmp_path / "isolboxes.toml", tmp_path)


@pytest.mark.parametrize("change, message", [
    (("area_um2     = 224.0", "area_um2     = \"wide\""), "garbles"),
    (("ring         = \"VDD\"\n", ""),                     "lacks or garbles 'ring'"),
    (("[[isolbox]]", "[[isolbox]"),                         "cannot be read"),
    (("cell   = \"bootstrap_switch\"\n", ""),               "has no cell"),
])
def test_garbled_table_fails(tmp_path, change, message):
    text = (CASES / "isolboxes.toml").read_text().replace(*change, 1)
    with pytest.raises(WellsError, match=message):
        read_table(table_in(tmp_path, text), tmp_path)


def test_table_of_another_layout_fails(tmp_path):
    path = table_in(tmp_path)
    (tmp_path / "layout.gds").write_bytes(b"drawn cell, changed since")
    with pytest.raises(WellsError, match="another layout.gds"):
        read_table(path, tmp_path)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_both_wells_enter_the_cell(tmp_path):
    table = read_table(table_in(tmp_path), tmp_path)
    lines = cell_lines(add_wells(NETLIST.read_text(), table))
    assert lines[-3:] == ["Xwell_DIS bw VDD VSS isolbox l=16.000u w=14.000u",
                          "Xwell_DIB cb VDD VSS isolbox l=20.000u w=16.000u",
                          ".ends bootstrap_switch"]
    assert "+ l=0.6u pre_layout=0" in lines


def test_missing_well_net_fails(tmp_path):
    table = read_table(table_in(tmp_path), tmp_path)
    text = re.sub(r"\bcb\b", "cbx", NETLIST.read_text())
    with pytest.raises(WellsError, match="well net CB of isolbox DIB"):
        add_wells(text, table)


def test_missing_ring_net_fails(tmp_path):
    text = (CASES / "isolboxes.toml").read_text().replace("ring         = \"VDD\"", "ring         = \"VDDA\"", 1)
    table = read_table(table_in(tmp_path, text), tmp_path)
    with pytest.raises(WellsError, match="ring net VDDA of isolbox DIS"):
        add_wells(NETLIST.read_text(), table)


@pytest.mark.parametrize("line, message", [
    ("X9 isolbox l=3u w=3u\n",  "instance without nodes"),
    ("Z1 bw cb 2\n",            "not an element"),
    ("Cw9 bw\n",                "not an element"),
])
def test_garbled_netlist_line_fails(tmp_path, line, message):
    table = read_table(table_in(tmp_path), tmp_path)
    text = NETLIST.read_text().replace("Cw0", line + "Cw0", 1)
    with pytest.raises(WellsError, match=message):
        add_wells(text, table)


@pytest.mark.parametrize("change, message", [
    ((".subckt bootstrap_switch", ".subckt other_cell"), "no .subckt bootstrap_switch"),
    ((".ends bootstrap_switch", ""),                      "has no .ends"),
    (("X3 bw", "Xwell_DIS bw"),                           "already has an instance Xwell_DIS"),
])
def test_netlist_without_a_place_for_wells_fails(tmp_path, change, message):
    table = read_table(table_in(tmp_path), tmp_path)
    with pytest.raises(WellsError, match=message):
        add_wells(NETLIST.read_text().replace(*change), table)


def test_command_writes_netlist_and_fails_cleanly(tmp_path, capsys, monkeypatch):
    table = table_in(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["wells", str(NETLIST), "out.spice", "--table", str(table)]) == 0
    assert "Xwell_DIB" in (tmp_path / "out.spice").read_text()
    assert cli.main(["wells", str(tmp_path / "none.spice"), "out.spice", "--table", str(table)]) == 1
    assert "none.spice does not exist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Pin order in ngspice
# ----------------------------------------------------------------------------

# The p-well is the anode of the kit's well diode and the ring its cathode.
# With the well 0.7 V above the ring, microamperes flow; with the ring 0.7 V
# above the well, only leakage. Swapped pins give the reverse.
PIN_DECK = """* isolbox pins
.lib cornerDIO.lib dio_tt
.include cell.spice
X1 w r 0 wells_cell
VW w 0 {well}
VR r 0 {ring}
.param well=0.7 ring=0
.control
op
echo "forward_a = $&vw#branch"
alterparam well=0
alterparam ring=0.7
reset
op
echo "reverse_a = $&vr#branch"
.endc
.end
"""


def test_well_pins_in_kit_order(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    shutil.copy(Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "plain.spice").write_text((CASES / "wells_cell.spice").read_text())
    write_wells(tmp_path / "plain.spice", table_in(tmp_path, (CASES / "wells_cell.toml").read_text()), tmp_path / "cell.spice", tmp_path)
    (tmp_path / "pins.sp").write_text(PIN_DECK)

    run = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=os.environ | {"PDK": KIT, "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if line.endswith(tuple("0123456789"))
                   and line.split(" = ")[0] in ("forward_a", "reverse_a"))
    assert abs(float(figures["forward_a"])) > 1e-6
    assert abs(float(figures["reverse_a"])) < 1e-9
