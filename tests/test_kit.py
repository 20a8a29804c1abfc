# ----------------------------------------------------------------------------
# test_kit.py    hv-device ratings, corners and MIM density from the kit
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from opahold import cli, kit
from opahold.kit import CornerSections, DeviceRating, Geometry, KitError, Source

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "kit"
NMOS  = "sg13_hv_nmos"
PMOS  = "sg13_hv_pmos"
SOA   = {"VGS_MAX": 3.0, "VGD_MAX": 3.0, "VGB_MAX": 3.0, "VDS_MAX": 3.0, "VDB_MAX": 1.6, "VSB_MAX": 1.6}

NMOS_GATE = "VGS ≤ 3,3V (Maximum) @ 27°C for LG ≥ 0,6 µm"
PMOS_GATE = "VGS ≤ 3,3V (Maximum) @ 27°C for LG ≥ 0,5 µm"


@pytest.fixture(scope="module")
def kit_files():
    return kit.files()


@pytest.fixture(scope="module")
def spec():
    return kit.spec_source()


@pytest.fixture(scope="module")
def sources(kit_files, spec):
    return {
        "spec":        spec,
        "header":      kit.read_source(kit_files.mos_corners, "hv MOS corner library"),
        "cards":       kit.read_source(kit_files.mos_cards, "hv MOS model cards"),
        "models":      kit.read_source(kit_files.mos_models, "hv MOS subcircuits"),
        "cap_corners": kit.read_source(kit_files.cap_corners, "capacitor corner library"),
        "cap_models":  kit.read_source(kit_files.cap_models, "capacitor models"),
    }


@pytest.fixture(scope="module")
def found():
    return {"ratings": kit.ratings(), "geometry": kit.geometry(), "mim": kit.mim_density()}


def altered(source, old, new):
    """A copy of the source with old replaced by new everywhere; old must be in it."""
    assert old in source.text, f"'{old}' is not in {source.name}"
    return Source(source.text.replace(old, new), source.name)


def case(name):
    return kit.read_source(CASES / name, "test case")


def figure(values, path):
    for key in path:
        values = values[key] if isinstance(values, dict) else getattr(values, key)
    return values


def rating_of(model, spec, sources):
    return kit.device_rating(model, spec, sources["header"], sources["cards"], sources["models"])


# ----------------------------------------------------------------------------
# Hand check against the printed values
# ----------------------------------------------------------------------------

# Each row holds a line as its source prints it and the figures the reader
# must return for that line.
PRINTED = [
    ("spec", NMOS_GATE, [(("ratings", NMOS, "gate_oxide_v"), 3.3),
                         (("ratings", NMOS, "rated_temp_c"), 27.0),
                         (("ratings", NMOS, "min_length_um"), 0.6)]),
    ("spec", PMOS_GATE, [(("ratings", PMOS, "gate_oxide_v"), 3.3),
                         (("ratings", PMOS, "rated_temp_c"), 27.0),
                         (("ratings", PMOS, "min_length_um"), 0.5)]),
    ("spec", "BVNPWhv                V              12 ",
     [(("ratings", NMOS, "junction_v"), 12.0)]),
    ("spec", "BVPNWhv                V               -12 ",
     [(("ratings", PMOS, "junction_v"), 12.0)]),
    ("header", "* Maximum drain-source voltage:         3.3",
     [(("ratings", NMOS, "drain_source_v"), 3.3), (("ratings", PMOS, "drain_source_v"), 3.3)]),
    ("header", "L = (0.45 - 10)um   nmos",
     [(("geometry", NMOS, "min_length_um"), 0.45), (("geometry", NMOS, "max_length_um"), 10.0)]),
    ("header", "L = (0.40 - 10)um   pmos",
     [(("geometry", PMOS, "min_length_um"), 0.40), (("geometry", PMOS, "max_length_um"), 10.0)]),
    ("header", "W = (0.30 - 10)um",
     [(("geometry", model, side), value) for model in (NMOS, PMOS)
      for side, value in (("min_width_um", 0.30), ("max_width_um", 10.0))]),
    ("cards", "+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0",
     [(("ratings", model, "soa", key), 3.0) for model in (NMOS, PMOS) for key in ("VGS_MAX", "VGD_MAX", "VGB_MAX")]),
    ("cards", "+ VDS_MAX = 3.0 VDB_MAX = 1.6 VSB_MAX = 1.6",
     [(("ratings", model, "soa", key), value) for model in (NMOS, PMOS)
      for key, value in (("VDS_MAX", 3.0), ("VDB_MAX", 1.6), ("VSB_MAX", 1.6))]),
    ("cap_corners", ".param cap_carea = 1.5E-15",
     [(("mim", "density_ff_per_um2"), 1.5), (("mim", "factors", "typ"), 1.0)]),
    ("cap_corners", ".param cap_carea = 0.9*1.5E-15", [(("mim", "factors", "bcs"), 0.9)]),
    ("cap_corners", ".param cap_carea = 1.1*1.5E-15", [(("mim", "factors", "wcs"), 1.1)]),
    ("cap_models", ".param sf=1E-6", [(("mim", "density_ff_per_um2"), 1.5)]),
]


@pytest.mark.parametrize("source, printed, figures", PRINTED, ids=[row[1].strip() for row in PRINTED])
def test_figure_matches_printed_value(sources, found, source, printed, figures):
    assert printed in sources[source].text
    for path, value in figures:
        assert figure(found, path) == pytest.approx(value, rel=1e-12), path


# ----------------------------------------------------------------------------
# Voltage ratings
# ----------------------------------------------------------------------------

def test_ratings_of_the_kit(found):
    assert found["ratings"] == {
        NMOS: DeviceRating(NMOS, 3.3, 27.0, 0.6, 3.3, 12.0, SOA),
        PMOS: DeviceRating(PMOS, 3.3, 27.0, 0.5, 3.3, 12.0, SOA),
    }


@pytest.mark.parametrize("section, printed, length", [
    (("2.4", "HV-NMOS"), NMOS_GATE, 0.6),
    (("2.5", "HV-PMOS"), PMOS_GATE, 0.5),
])
def test_gate_line_read_under_its_heading(spec, section, printed, length):
    gate = kit.gate_rating(*spec, section)
    lines = spec.text.splitlines()
    assert (gate.volts, gate.temp_c, gate.length_um) == (3.3, 27.0, length)
    assert lines[gate.line - 1] == printed
    assert re.match(rf"^{section[0]}\s+{section[1]}$", lines[gate.line - 2])


@pytest.mark.parametrize("text, value", [("3,3", 3.3), ("3.3", 3.3), ("0,6", 0.6), ("-12", -12.0), ("27", 27.0)])
def test_number_with_either_decimal_mark(text, value):
    assert kit.number(text) == value


@pytest.mark.parametrize("text", ["3,3,3", "1,234.5", "3.", ",3", "3 3"])
def test_number_refuses_other_forms(text):
    with pytest.raises(ValueError):
        kit.number(text)


@pytest.mark.parametrize("printed, read", [("33V", 33), ("3V", 3)])
def test_misread_gate_voltage_fails_cross_check(spec, sources, printed, read):
    copy = altered(spec, "VGS ≤ 3,3V", f"VGS ≤ {printed}")
    with pytest.raises(KitError) as error:
        rating_of(NMOS, copy, sources)
    message = str(error.value)
    assert f"gate rating of {NMOS} is {read} V" in message
    assert f"{sources['header'].name} states a maximum drain-source voltage of 3.3 V" in message
    assert message.startswith(spec.name)


def test_decimal_point_accepted(spec, sources):
    copy = altered(spec, "VGS ≤ 3,3V", "VGS ≤ 3.3V")
    assert rating_of(PMOS, copy, sources).gate_oxide_v == 3.3


def test_unparsable_gate_voltage_names_line(spec, sources):
    line = kit.gate_rating(*spec, ("2.4", "HV-NMOS")).line
    copy = altered(spec, "VGS ≤ 3,3V", "VGS ≤ 3,,3V")
    with pytest.raises(KitError, match=rf"^{re.escape(spec.name)}, line {line}: cannot read volts"):
        rating_of(NMOS, copy, sources)


def test_garbled_junction_row_names_line(spec, sources):
    copy = altered(spec, "BVNPWhv                V              12 ", "BVNPWhv                V              1,2,0 ")
    with pytest.raises(KitError, match=r", line \d+: cannot read one value in V of BVNPWhv"):
        rating_of(NMOS, copy, sources)


def test_missing_section_heading_named(spec, sources):
    copy = altered(spec, "2.5   HV-PMOS\n", "2.5   HV-PMOS devices\n")
    with pytest.raises(KitError, match="0 section headings '2.5 HV-PMOS', one expected"):
        rating_of(PMOS, copy, sources)


def test_missing_card_parameter():
    with pytest.raises(KitError, match=r"card_no_vdb.lib, card sg13g2_hv_nmos_psp on line 2: VDB_MAX given 0 times"):
        kit.soa_limits(*case("card_no_vdb.lib"), "sg13g2_hv_nmos_psp")


def test_garbled_header_line():
    with pytest.raises(KitError, match=r"header_garbled.lib, line 3: cannot read a range"):
        kit.valid_geometry(*case("header_garbled.lib"))


# ----------------------------------------------------------------------------
# Geometry, MIM density and corner sections
# ----------------------------------------------------------------------------

def test_geometry_of_the_kit(found):
    assert found["geometry"] == {
        NMOS: Geometry(NMOS, 0.45, 10.0, 0.30, 10.0),
        PMOS: Geometry(PMOS, 0.40, 10.0, 0.30, 10.0),
    }


def test_mim_density_of_the_kit(found):
    assert found["mim"].density_ff_per_um2 == 1.5
    assert found["mim"].factors == {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def test_cap_area_expression_names_line(sources):
    copy = altered(sources["cap_corners"], "cap_carea = 0.9*1.5E-15", "cap_carea = 0.9*cap_norm")
    with pytest.raises(KitError, match=r"cornerCAP.lib, line \d+: cap_carea = 0.9\*cap_norm is no product of numbers"):
        kit.mim_density_of(copy, sources["cap_models"])


@pytest.mark.parametrize("family, corner, mismatch", [
    *[("mos", corner, True) for corner in ("tt", "ss", "ff", "sf", "fs")],
    *[(family, corner, True) for family in ("cap", "res") for corner in ("typ", "bcs", "wcs")],
    ("dio", "tt", False),
])
def test_corner_sections_in_their_library(kit_files, family, corner, mismatch):
    sections = kit.corner_sections(family, corner)
    library = getattr(kit_files, f"{family}_corners")
    nominal = f"{family}_{corner}"
    assert sections == CornerSections(library, nominal, f"{nominal}_mismatch" if mismatch else None)
    assert re.search(rf"^\.LIB {nominal}\s*$", library.read_text(), re.MULTILINE)


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="cornerMOShv.lib: no mos corner 'tn'"):
        kit.corner_sections("mos", "tn")


def test_unclosed_section_fails():
    with pytest.raises(KitError, match=r"sections_unclosed.lib: .LIB mos_ss has no .ENDL"):
        kit.library_sections(*case("sections_unclosed.lib"))


# ----------------------------------------------------------------------------
# Kit folder, files and tools
# ----------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.ratings("nokit")


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.ratings()


def test_missing_file_named(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match=r"models/cornerMOShv.lib: no such file \(the hv MOS corner library\)"):
        kit.ratings(root=tmp_path)
    with pytest.raises(KitError, match=r"SG13G2_os_process_spec.pdf: no such file"):
        kit.spec_source(root=tmp_path)


def test_missing_pdftotext_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="pdftotext is not on PATH"):
        kit.spec_source()


def test_prepared_folder_runs_ngspice(kit_files, tmp_path):
    sections = kit.corner_sections("mos", "tt")
    variables = kit.prepare_run(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == kit_files.spiceinit.read_text()
    assert variables == {"PDK_ROOT": str(kit_files.folder.parent), "PDK": "ihp-sg13g2",
                         "SPICE_USERINIT_DIR": str(tmp_path)}

    (tmp_path / "run.sp").write_text(f"""* hv nmos at tt
.lib {sections.library} {sections.nominal}
X1 d g 0 0 sg13_hv_nmos w=1u l=0.45u
VD d 0 3.3
VG g 0 3.3
.control
op
echo "drain_a = $&vd#branch"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env={**os.environ, **variables},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    current = re.search(r"^drain_a = (\S+)$", result.stdout, re.MULTILINE)
    assert current, result.stdout
    assert -float(current.group(1)) > 1e-5


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_kit_command_prints_facts(capsys):
    assert cli.main(["kit"]) == 0
    output = capsys.readouterr().out
    assert re.search(r"sg13_hv_pmos\s+3.3 V\s+27 C\s+0.5 um\s+3.3 V\s+12 V", output)
    assert "cap_carea 1.5 fF/um2, corner factors typ 1, bcs 0.9, wcs 1.1" in output
    assert re.search(r"mos\s+fs\s+mos_fs\s+mos_fs_mismatch\s+cornerMOShv.lib", output)


def test_kit_command_unknown_kit(capsys):
    assert cli.main(["kit", "--kit", "nokit"]) == 1
    assert "opahold kit: " in capsys.readouterr().err
