# ----------------------------------------------------------------------------
# test_study.py    schematic study of a candidate cell
# ----------------------------------------------------------------------------

import hashlib
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from opahold import cli, study, wells
from opahold.study import StudyError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "study"
CANDIDATE = ROOT / "blocks" / "bootstrap_switch" / "study" / "inner_supply_c31.toml"
DEVICES   = ROOT / "blocks" / "bootstrap_switch" / "devices.toml"

DECK = """* deck
XDUT vdd 0 clk vin vout bootstrap_switch
.tran 0.1n 1u
.end
"""


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def build_listing():
    build = ROOT / "build"
    if not build.is_dir():
        return set()
    return {(path, path.stat().st_mtime_ns) for path in build.rglob("*")
            if not path.is_relative_to(build / "study")}


# ----------------------------------------------------------------------------
# Inputs that stop the study
# ----------------------------------------------------------------------------

def test_missing_candidate_stops(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        study.prepare(CASES / "absent.toml", ["sfdr"], ["tt"], tmp_path / "study")
    assert not (tmp_path / "study").exists()


def test_garbled_candidate_stops(tmp_path):
    with pytest.raises(StudyError, match="cannot be read as TOML"):
        study.prepare(CASES / "garbled.toml", ["sfdr"], ["tt"], tmp_path / "study")
    assert not (tmp_path / "study").exists()


def test_unknown_bench_stops_and_names_the_benches(tmp_path):
    with pytest.raises(StudyError, match=r"no bench sfdrx .* the benches are .*power_up.*sfdr"):
        study.prepare(CANDIDATE, ["sfdr", "sfdrx"], ["tt"], tmp_path / "study")
    assert not (tmp_path / "study").exists()


def test_unknown_corner_stops(tmp_path):
    with pytest.raises(StudyError, match="no corner ss_cold"):
        study.prepare(CANDIDATE, ["sfdr"], ["tt", "ss_cold"], tmp_path / "study")


def test_empty_corner_list_stops(tmp_path):
    with pytest.raises(StudyError, match="at least one bench and one corner"):
        study.prepare(CANDIDATE, ["sfdr"], [], tmp_path / "study")


def test_command_names_the_missing_candidate(tmp_path, capsys):
    assert cli.main(["study", str(CASES / "absent.toml"), "sfdr", "--out", str(tmp_path / "study")]) == 1
    assert "absent.toml: no such file" in capsys.readouterr().err


def test_initial_state_on_an_unknown_net_stops():
    with pytest.raises(StudyError, match="names XQ, which is no net"):
        study.read_candidate(CASES / "initial_unknown_net.toml")


def test_initial_state_given_as_a_word_stops():
    with pytest.raises(StudyError, match="G is not a voltage"):
        study.read_candidate(CASES / "initial_word.toml")


def test_candidate_of_another_cell_stops(tmp_path):
    other = tmp_path / "other.toml"
    other.write_text((CASES / "two_wells.toml").read_text().replace('cell  = "bootstrap_switch"', 'cell  = "other"'))
    with pytest.raises(StudyError, match="the cell is other"):
        study.prepare(other, ["sfdr"], ["tt"], tmp_path / "study")


def test_folder_not_written_by_a_study_is_left_alone(tmp_path):
    folder = tmp_path / "study"
    folder.mkdir()
    (folder / "notes.txt").write_text("kept")
    with pytest.raises(StudyError, match="was not written by opahold study"):
        study.prepare(CANDIDATE, ["sfdr"], ["tt"], folder)
    assert (folder / "notes.txt").read_text() == "kept"


# ----------------------------------------------------------------------------
# Isolbox table
# ----------------------------------------------------------------------------

def test_isolbox_table_reads_back_with_the_drawn_sides(tmp_path):
    devices = tmp_path / "devices.toml"
    shutil.copyfile(CASES / "two_wells.toml", devices)
    cell, _, table, _ = study.read_candidate(devices)
    (tmp_path / "isolboxes.toml").write_text(study.isolbox_table(cell, table, devices, "devices.toml"))

    read = wells.read_table(tmp_path / "isolboxes.toml", tmp_path)
    by_name = {isolbox.name: isolbox for isolbox in read.isolboxes}
    assert (by_name["DIS"].well, by_name["DIS"].ring, by_name["DIS"].substrate) == ("BW", "VIN", "VSS")
    assert by_name["DIS"].area_um2 == pytest.approx(224.0)
    assert by_name["DIB"].perimeter_um == pytest.approx(72.0)
    assert by_name["DIB"].sides() == pytest.approx((20.0, 16.0))


def test_isolbox_table_follows_the_device_table(tmp_path):
    devices = tmp_path / "devices.toml"
    shutil.copyfile(CASES / "two_wells.toml", devices)
    cell, _, table, _ = study.read_candidate(devices)
    (tmp_path / "isolboxes.toml").write_text(study.isolbox_table(cell, table, devices, "devices.toml"))
    devices.write_text(devices.read_text().replace("w     = 14.0", "w     = 15.0"))
    with pytest.raises(wells.WellsError, match="written for another"):
        wells.read_table(tmp_path / "isolboxes.toml", tmp_path)


def test_device_table_without_isolbox_stops(tmp_path):
    plain = tmp_path / "plain.toml"
    text = (CASES / "two_wells.toml").read_text()
    plain.write_text(text[:text.index('name  = "DIS"')].removesuffix("[[device]]\n"))
    with pytest.raises(StudyError, match="holds no isolbox"):
        study.prepare(plain, ["sfdr"], ["tt"], tmp_path / "study")
    assert not (tmp_path / "study").exists()


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_study_configuration_keeps_the_benches_and_drops_the_layout():
    config, cell, schematic, benches, _ = study.read_config(ROOT)
    written = tomllib.loads(study.study_config(config, cell, schematic))
    assert written["include"] == config["include"]
    assert written["cell"] == [{"name": cell, "schematic": schematic, "ports": config["cell"][0]["ports"]}]
    assert written["bench"] == config["bench"]
    assert written["spice"] == config["spice"]
    assert "fault" not in written and "rebuilt" not in written


def test_signoff_command_runs_the_schematic_without_mismatch():
    command = study.signoff_command(["sfdr", "stress"], ["tt", "ss_hot"], cores=2)
    assert command == ["signoff", "sim", "signoff/bootstrap_switch.toml", "sfdr", "stress", "--schematic",
                       "--samples", "0", "--corner", "tt,ss_hot", "-j", "2"]


# ----------------------------------------------------------------------------
# Study folders
# ----------------------------------------------------------------------------

def test_two_studies_write_only_in_their_own_folders(tmp_path):
    before_devices, before_build = digest(DEVICES), build_listing()
    first = study.prepare(CANDIDATE, ["sfdr"], ["tt"], tmp_path / "first")
    second = study.prepare(CANDIDATE, ["stress"], ["ff_hot"], tmp_path / "second")
    assert digest(DEVICES) == before_devices
    assert build_listing() == before_build

    for folder in (first, second):
        cell = (folder / "build/netlist/bootstrap_switch.spice").read_text()
        assert ".subckt bootstrap_switch " in cell and "isolbox" not in cell.lower()
        assert "MCR" in cell
        assert digest(folder / "blocks/bootstrap_switch/devices.toml") == digest(CANDIDATE)
        assert ".ic" not in (folder / "build/netlist/tb/tb_sfdr.spice").read_text()
        assert wells.read_table(folder / wells.TABLE, folder).isolboxes

    # A second run of the same study clears its own folder first.
    (first / "stale.txt").write_text("old")
    study.prepare(CANDIDATE, ["sfdr"], ["tt"], first)
    assert not (first / "stale.txt").exists()


def test_signoff_reads_the_study_configuration(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    folder = study.prepare(CANDIDATE, ["sfdr"], ["tt"], tmp_path / "study")
    done = subprocess.run(["signoff", "validate", "signoff/bootstrap_switch.toml"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
