# ----------------------------------------------------------------------------
# test_audit.py    recomputed figures of the reference notes
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from opahold import audit, cli
from opahold.audit import COMPARED, CONSISTENT, INCONSISTENT, AuditError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "audit"
DOCUMENT = ROOT / "doc" / "reference_audit.md"

# Hand checks of the three figures the client names
#   charge sharing  1.2 V x 0.2 pF / (0.8 pF + 0.2 pF)       = 0.240 V    printed 0.192 V
#   kT/C on 100 fF  sqrt(1.380649e-23 x 300 K / 100 fF)     = 203.5 uV   printed 12.6 uV
#   switch W/L      1 / (80e-4 x 1.7e-3 x 60 ohm x 0.8 V)   = 1532       printed 1230
NAMED = {
    "charge_sharing_drop": (0.240,    0.192 / 0.240),
    "ktc_noise_100f":      (203.5e-6, 12.6e-6 / 203.5e-6),
    "switch_aspect":       (1532.0,   1230.0 / 1532.0),
}


@pytest.fixture(scope="module")
def results():
    return {result.figure.id: result for result in audit.audit(audit.load())}


# ----------------------------------------------------------------------------
# Figures of the notes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(NAMED))
def test_named_figure_is_inconsistent(results, name):
    recomputed, ratio = NAMED[name]
    result = results[name]

    assert result.figure.expected == INCONSISTENT
    assert result.verdict == INCONSISTENT
    assert result.recomputed == pytest.approx(recomputed, rel=1e-3)
    assert result.ratio == pytest.approx(ratio, rel=1e-3)


def test_consistent_figure_passes(results):
    # 0.5 pF x 1.2 V / (0.3 x 100 ns) = 20 uA, as printed
    result = results["charge_current"]

    assert result.verdict == CONSISTENT
    assert result.recomputed == pytest.approx(20e-6, rel=1e-9)


def test_figure_without_inputs_is_compared_only(results):
    result = results["sar_sfdr"]

    assert result.verdict == COMPARED
    assert result.recomputed is None and result.ratio is None


def test_every_verdict_occurs(results):
    assert {result.verdict for result in results.values()} == set(audit.VERDICTS)


# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, verdict", [(1.0499, CONSISTENT), (1.0501, INCONSISTENT),
                                             (0.9501, CONSISTENT), (0.9499, INCONSISTENT)])
def test_five_percent_boundary(results, factor, verdict):
    figure  = results["charge_current"].figure
    shifted = dataclasses.replace(figure, printed=20e-6 * factor)

    assert audit.recompute(shifted).verdict == verdict


def test_expected_verdict_is_enforced(results):
    figure = dataclasses.replace(results["boot_charge"].figure, expected=CONSISTENT)

    with pytest.raises(AuditError, match=r"^boot_charge: expected consistent"):
        audit.audit(audit.Fixture((figure,), ()))


def test_inconsistent_figure_needs_a_finding(results):
    figure = dataclasses.replace(results["boot_charge"].figure, finding=None)

    with pytest.raises(AuditError, match=r"^boot_charge: inconsistent figure without a finding"):
        audit.audit(audit.Fixture((figure,), ()))


# ----------------------------------------------------------------------------
# Garbled fixtures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing_key",     r"^missing_unit: missing key unit"),
    ("unknown_formula", r"^unknown_formula: unknown formula 'leakage_drop_v'"),
    ("text_input",      r"^text_input: input current_a = '100nA' is not a number"),
    ("text_printed",    r"^text_printed: printed = '10uV' is not a number"),
    ("missing_input",   r"^missing_input: ohm_drop_v lacks input resistance_ohm"),
    ("unknown_key",     r"^misspelled_reason: unknown key reasons"),
])
def test_garbled_fixture_names_the_entry(case, message):
    with pytest.raises(AuditError, match=message):
        audit.load(CASES / f"{case}.toml")


def test_garbled_fixture_fails_the_command(capsys):
    assert audit.main(["--fixture", str(CASES / "unknown_formula.toml")]) == 1
    assert "unknown_formula" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Audit document
# ----------------------------------------------------------------------------

def test_document_equals_a_fresh_generation():
    assert DOCUMENT.read_text(encoding="utf-8") == audit.generate()


def test_document_names_its_generator():
    first = DOCUMENT.read_text(encoding="utf-8").splitlines()[0]

    assert "Generated" in first and audit.COMMAND in first


def test_cli_writes_the_same_document(tmp_path):
    output = tmp_path / "reference_audit.md"

    assert cli.main(["audit", "--write", str(output)]) == 0
    assert output.read_text(encoding="utf-8") == DOCUMENT.read_text(encoding="utf-8")
