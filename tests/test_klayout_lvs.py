# ----------------------------------------------------------------------------
# test_klayout_lvs.py    isolbox rings on the kit's KLayout LVS deck
# ----------------------------------------------------------------------------

import hashlib
import os
import re
import subprocess
from pathlib import Path

import pytest

from opahold import klayout_lvs, wells
from opahold.klayout_lvs import (MATCH, Isolbox, KlayoutLvsError, compare_schematic, deck_verdict,
                                 design_isolboxes, judge, parse_reader, run_deck)

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "klayout_lvs"
READER  = ROOT / "rules" / "lvs_isolbox.py"
NETLIST = CASES / "isolbox_netlist.spice"

DESIGN  = [Isolbox("DIB", "CB", "VDD", "VSS"), Isolbox("DIS", "BW", "VDD", "VSS")]


def case(name):
    return (CASES / name).read_text()


def reader_report(name):
    return parse_reader(case(name), CASES / name)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the deck cannot run"
    return Path(root)


# ----------------------------------------------------------------------------
# Compare schematic
# ----------------------------------------------------------------------------

def test_compare_schematic_moves_both_rings():
    text, boxes = compare_schematic(case("isolbox_netlist.spice"), NETLIST)
    lines = text.splitlines()
    assert boxes == DESIGN
    assert "DIS BW DIS_RING VSS isolbox l=16u w=14u" in lines
    assert "DIB CB DIB_RING VSS isolbox l=20u w=16u" in lines
    assert "MMS VOUT G VIN BW sg13_hv_nmos w=12u l=0.6u ng=2 m=1" in lines
    assert lines[1].startswith("* Written by opahold.klayout_lvs")
    assert not [line for line in lines if "isolbox" in line and " VDD " in line]


def test_compare_schematic_fails_on_a_garbled_isolbox_line():
    path = CASES / "isolbox_garbled.spice"
    with pytest.raises(KlayoutLvsError, match=r"isolbox_garbled\.spice:4: isolbox line not understood"):
        compare_schematic(path.read_text(), path)


def test_compare_schematic_fails_on_isolboxes_called_as_subcircuits():
    path = CASES / "isolbox_subcircuit.spice"
    with pytest.raises(KlayoutLvsError, match=r"isolbox_subcircuit\.spice:4: XDIS .*lvs_netlist"):
        compare_schematic(path.read_text(), path)


def test_compare_schematic_fails_without_isolboxes():
    path = CASES / "isolbox_ignored.spice"
    with pytest.raises(KlayoutLvsError, match=r"isolbox_ignored\.spice: no isolbox in \.subckt bootstrap_switch"):
        compare_schematic(path.read_text(), path)


def test_compare_schematic_fails_without_the_cell():
    path = CASES / "no_cell.spice"
    with pytest.raises(KlayoutLvsError, match=r"no_cell\.spice: no \.subckt bootstrap_switch"):
        compare_schematic(path.read_text(), path)


def test_schematic_step_names_a_missing_netlist(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    assert klayout_lvs.main(["schematic", str(missing), str(tmp_path / "compare.spice")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"{missing}: no such file" in error
    assert not (tmp_path / "compare.spice").exists()


# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

def test_judge_passes_a_match_with_both_rings_on_vdd():
    pairs = judge(DESIGN, reader_report("reader_match.txt"))
    assert [(box.name, item.well, item.rings, item.substrate) for box, item in pairs] == [
        ("DIB", "CB", ("VDD",), "VSS"), ("DIS", "BW", ("VDD",), "VSS")]


def test_judge_gives_the_same_result_for_either_order():
    assert judge(DESIGN, reader_report("reader_match.txt")) == \
        judge(list(reversed(DESIGN)), reader_report("reader_match_swapped.txt"))


@pytest.mark.parametrize("name, message", [
    ("reader_mismatch.txt",        "the deck's compare gives nomatch, not match"),
    ("reader_port_error.txt",      "the deck logs Port mismatch '$21' vs. 'VOUT'"),
    ("reader_ring_unnamed.txt",    "ring of DIS is drawn on the unnamed net $18, the design gives VDD"),
    ("reader_ring_other.txt",      "ring of DIB is drawn on VSS, the design gives VDD"),
    ("reader_ring_none.txt",       "ring of DIS is tied to no net, the design gives VDD"),
    ("reader_ring_two.txt",        "ring of DIB is on 2 nets (G, VDD), the design gives VDD"),
    ("reader_missing_isolbox.txt", "isolbox DIB of the design is not drawn"),
])
def test_judge_fails(name, message):
    with pytest.raises(KlayoutLvsError) as error:
        judge(DESIGN, reader_report(name))
    assert message in str(error.value)


def test_judge_fails_when_the_deck_says_no_match():
    verdict = deck_verdict(CASES / "deck_mismatch.txt")
    with pytest.raises(KlayoutLvsError, match="the deck says ERROR : Netlists don't match"):
        judge(DESIGN, reader_report("reader_match.txt"), verdict=verdict)


def test_deck_verdict_of_a_match():
    assert deck_verdict(CASES / "deck_match.txt") == MATCH


def test_deck_verdict_fails_without_a_verdict_line():
    with pytest.raises(KlayoutLvsError, match=r"reader_match\.txt: 0 verdict lines"):
        deck_verdict(CASES / "reader_match.txt")


@pytest.mark.parametrize("name, message", [
    ("reader_garbled.txt",   r"reader_garbled\.txt:4: isolbox line has no Bn"),
    ("reader_cut_short.txt", r"reader_cut_short\.txt: no end line"),
])
def test_reader_file_that_is_garbled_fails(name, message):
    with pytest.raises(KlayoutLvsError, match=message):
        reader_report(name)


def judge_step(tmp_path, reader, log="deck_match.txt"):
    layout = tmp_path / "cell.gds"
    layout.write_bytes(b"stand-in for a GDS file")
    output = tmp_path / "isolboxes.toml"
    status = klayout_lvs.main(["judge", "--netlist", str(NETLIST), "--log", str(CASES / log),
                               "--reader", str(reader), "--layout", str(layout), "--output", str(output)])
    return status, layout, output


def test_judge_step_names_a_missing_reader_file(tmp_path, capsys):
    missing = tmp_path / "lvs_isolbox.txt"
    status, _, output = judge_step(tmp_path, missing)
    assert status == 1
    assert f"{missing}: no such file (reader file)" in capsys.readouterr().err
    assert not output.exists()


def test_judge_step_writes_the_isolbox_table(tmp_path):
    status, layout, output = judge_step(tmp_path, CASES / "reader_match_swapped.txt")
    assert status == 0
    digest = hashlib.sha256(layout.read_bytes()).hexdigest()
    assert output.read_text() == f"""\
# isolboxes.toml    drawn isolboxes of the cell from the kit's KLayout LVS deck
# Written by opahold.klayout_lvs; remade by make klayout-lvs.
cell   = "bootstrap_switch"
layout = "{layout}"
sha256 = "{digest}"

[[isolbox]]
name         = "DIB"
well         = "CB"
ring         = "VDD"
substrate    = "VSS"
area_um2     = 320.0
perimeter_um = 72.0

[[isolbox]]
name         = "DIS"
well         = "BW"
ring         = "VDD"
substrate    = "VSS"
area_um2     = 224.0
perimeter_um = 60.0
"""
    assert [box.name for box in wells.read_table(output).isolboxes] == ["DIB", "DIS"]


def test_judge_step_writes_no_table_on_a_failure(tmp_path):
    status, _, output = judge_step(tmp_path, CASES / "reader_match.txt", log="deck_mismatch.txt")
    assert status == 1
    assert not output.exists()


# ----------------------------------------------------------------------------
# Isolbox table
# ----------------------------------------------------------------------------

def test_isolbox_table_with_an_unknown_net_fails(tmp_path):
    _, _, output = judge_step(tmp_path, CASES / "reader_match.txt")
    text = re.sub(r"\bCB\b", "CBX", case("isolbox_netlist.spice"))
    with pytest.raises(wells.WellsError, match="the well net CB of isolbox DIB is not in .subckt bootstrap_switch"):
        wells.add_wells(text, wells.read_table(output))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('ring         = "VDD"\n', "", 1), "isolbox 1 lacks or garbles 'ring'"),
    (lambda text: text.replace("area_um2     = 320.0", "area_um2     = 320,0"), "isolboxes.toml cannot be read"),
    (lambda text: text.split("\n[[isolbox]]")[0], "lists no isolbox"),
])
def test_isolbox_table_that_is_garbled_fails(tmp_path, edit, message):
    _, _, output = judge_step(tmp_path, CASES / "reader_match.txt")
    output.write_text(edit(output.read_text()))
    with pytest.raises(wells.WellsError, match=message):
        wells.read_table(output)


def test_isolbox_table_that_is_missing_fails(tmp_path):
    with pytest.raises(wells.WellsError, match=r"isolboxes\.toml does not exist"):
        wells.read_table(tmp_path / "isolboxes.toml")


# ----------------------------------------------------------------------------
# Deck and reader on a drawn cell
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("isolbox_tie")
    tied, cut = folder / "tied.gds", folder / "cut.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_root() / "ihp-sg13g2" / "libs.tech" / "klayout"))
    run = subprocess.run(["klayout", "-zz", "-r", str(CASES / "isolbox_tie.py"),
                          "-rd", f"tied={tied}", "-rd", f"cut={cut}"],
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and tied.is_file() and cut.is_file(), run.stdout + run.stderr
    return {"tied": tied, "cut": cut}


def deck_and_reader(layout, folder):
    netlist = CASES / "isolbox_tie.spice"
    text, _ = compare_schematic(netlist.read_text(), netlist, cell="isolbox_tie")
    schematic = folder / "compare.spice"
    schematic.write_text(text)
    verdict = run_deck(layout, schematic, folder, cell="isolbox_tie", timeout=120)

    output = folder / "lvs_isolbox.txt"
    run = subprocess.run(["klayout", "-zz", "-r", str(READER), "-rd", f"lvsdb={folder / 'isolbox_tie.lvsdb'}",
                          "-rd", f"output={output}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    _, _, _, found = design_isolboxes(netlist.read_text(), netlist, cell="isolbox_tie")
    return list(found.values()), parse_reader(output.read_text(), output), verdict


def test_drawn_ring_tied_to_vdd_is_found_on_vdd(drawn, tmp_path):
    design, report, verdict = deck_and_reader(drawn["tied"], tmp_path)
    assert verdict == MATCH
    assert report.compare == "match"
    [(box, item)] = judge(design, report, cell="isolbox_tie", verdict=verdict)
    assert (box.name, item.partner, item.well, item.rings, item.substrate) == ("DIS", "IS", "BW", ("VDD",), "VSS")
    assert (item.area, item.perimeter) == (64.0, 32.0)


def test_drawn_ring_without_its_tie_fails(drawn, tmp_path):
    design, report, verdict = deck_and_reader(drawn["cut"], tmp_path)
    assert verdict == MATCH
    with pytest.raises(KlayoutLvsError, match="ring of DIS is tied to no net, the design gives VDD"):
        judge(design, report, cell="isolbox_tie", verdict=verdict)
