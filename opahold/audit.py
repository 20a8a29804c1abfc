# ----------------------------------------------------------------------------
# audit.py    recomputation of the figures printed in reference notes
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import inspect
import math
import re
import sys
import tomllib
from pathlib import Path

from opahold import equations

FIXTURE      = Path(__file__).resolve().parents[1] / "tests" / "fixtures" / "reference_figures.toml"
COMMAND      = "python -m opahold.audit --write doc/reference_audit.md"
TOLERANCE    = 0.05

CONSISTENT   = "consistent"
INCONSISTENT = "inconsistent"
COMPARED     = "compared only"
VERDICTS     = (CONSISTENT, INCONSISTENT, COMPARED)

NO_FORMULA   = "none"
REQUIRED     = ("id", "note", "section", "quantity", "printed", "printed_text", "unit", "inputs", "formula")
OPTIONAL     = ("expected", "reason", "finding", "assumed", "unused_inputs")
TEXT_KEYS    = ("id", "note", "section", "quantity", "printed_text", "unit", "formula")

PREFIXES     = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
                (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))
SI_UNITS     = ("V", "A", "C", "F", "s", "Hz", "m", "ohm")


class AuditError(Exception):
    pass


# ----------------------------------------------------------------------------
# Formulas of the notes outside the engine
# ----------------------------------------------------------------------------

def error_fraction(bits, lsb_share):
    return equations.lsb_v(1.0, bits) * lsb_share


def error_charge_c(reference_v, cs_f, bits, lsb_share):
    return cs_f * equations.lsb_v(reference_v, bits) * lsb_share


def lsb_ratio(bits_low, bits_high):
    return equations.lsb_v(1.0, bits_low) / equations.lsb_v(1.0, bits_high)


def quantization_noise_db(bits):
    return -(6.02 * bits + 1.76)


def charge_sharing_drop_v(cboot_f, cp_f, vdd_v):
    return vdd_v * (1.0 - equations.boost_ratio(cboot_f, cp_f))


def charge_sharing_share(cboot_f, cp_f, vdd_v, vgs_v):
    return charge_sharing_drop_v(cboot_f, cp_f, vdd_v) / vgs_v


def cboot_rule_f(cs_f, ron_spread_ohm, ron_min_ohm, safety):
    return cs_f * ron_spread_ohm / ron_min_ohm * safety


def aspect_for_ron(mobility_m2_per_vs, cox_f_per_m2, ron_ohm, gate_v, threshold_v):
    unit_ron = equations.ron_square_law_ohm(mobility_m2_per_vs * cox_f_per_m2, 1.0, 1.0, gate_v - threshold_v)
    return unit_ron / ron_ohm


def width_for_ron_m(mobility_m2_per_vs, cox_f_per_m2, ron_ohm, length_m, gate_v, threshold_v):
    return aspect_for_ron(mobility_m2_per_vs, cox_f_per_m2, ron_ohm, gate_v, threshold_v) * length_m


def finger_width_m(fingers, finger_m):
    return fingers * finger_m


def charge_window_s(sample_rate_hz, fraction):
    return fraction / sample_rate_hz


def peak_current_a(cboot_f, vdd_v, period_s, fraction, peak_factor):
    return peak_factor * equations.drive_current_a(cboot_f, vdd_v, period_s, fraction)


def saturation_aspect(current_a, mobility_m2_per_vs, cox_f_per_m2, gate_v, threshold_v):
    return 2.0 * current_a / (mobility_m2_per_vs * cox_f_per_m2 * (gate_v - threshold_v) ** 2)


def saturation_width_m(current_a, mobility_m2_per_vs, cox_f_per_m2, length_m, gate_v, threshold_v):
    return saturation_aspect(current_a, mobility_m2_per_vs, cox_f_per_m2, gate_v, threshold_v) * length_m


def capacitance_share(coupling_f, cboot_f):
    return coupling_f / cboot_f


def time_constants_s(ron_ohm, cs_f, count):
    return count * ron_ohm * cs_f


def bandwidth_for_settling_hz(settling_s, factor):
    return factor / settling_s


def gain_bandwidth_hz(bandwidth_hz, open_loop_gain, margin):
    return bandwidth_hz * (1.0 + 1.0 / open_loop_gain) * margin


def resistor_noise_v(resistance_ohm, bandwidth_hz, temp_k):
    return math.sqrt(4.0 * equations.BOLTZMANN * temp_k * resistance_ohm * bandwidth_hz)


def ohm_drop_v(current_a, resistance_ohm):
    return current_a * resistance_ohm


def binary_array_f(unit_f, bits):
    return unit_f * (2 ** bits - 1)


FORMULAS = {
    "ktc_noise_v":               equations.ktc_noise_v,
    "hold_charge_c":             equations.hold_charge_c,
    "drive_current_a":           equations.drive_current_a,
    "mim_area_um2":              equations.mim_area_um2,
    "error_fraction":            error_fraction,
    "error_charge_c":            error_charge_c,
    "lsb_ratio":                 lsb_ratio,
    "quantization_noise_db":     quantization_noise_db,
    "charge_sharing_drop_v":     charge_sharing_drop_v,
    "charge_sharing_share":      charge_sharing_share,
    "cboot_rule_f":              cboot_rule_f,
    "aspect_for_ron":            aspect_for_ron,
    "width_for_ron_m":           width_for_ron_m,
    "finger_width_m":            finger_width_m,
    "charge_window_s":           charge_window_s,
    "peak_current_a":            peak_current_a,
    "saturation_aspect":         saturation_aspect,
    "saturation_width_m":        saturation_width_m,
    "capacitance_share":         capacitance_share,
    "time_constants_s":          time_constants_s,
    "bandwidth_for_settling_hz": bandwidth_for_settling_hz,
    "gain_bandwidth_hz":         gain_bandwidth_hz,
    "resistor_noise_v":          resistor_noise_v,
    "ohm_drop_v":                ohm_drop_v,
    "binary_array_f":            binary_array_f,
}


# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Figure:
    id:            str
    note:          str
    section:       str
    quantity:      str
    printed:       float
    printed_text:  str
    unit:          str
    inputs:        dict
    formula:       str
    expected:      str | None = None
    reason:        str | None = None
    finding:       str | None = None
    assumed:       dict = dataclasses.field(default_factory=dict)
    unused_inputs: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True)
class LeftOut:
    note:   str
    reason: str


@dataclasses.dataclass(frozen=True)
class Fixture:
    figures:  tuple
    left_out: tuple


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _numbers(name, table, where):
    if not isinstance(table, dict):
        raise AuditError(f"{where}: {name} is not a table")
    for key, value in table.items():
        if not is_number(value):
            raise AuditError(f"{where}: input {key} = {value!r} is not a number")
    return dict(table)


def _check_inputs(figure):
    if figure.formula == NO_FORMULA:
        if not figure.reason:
            raise AuditError(f"{figure.id}: a figure without a formula needs a reason")
        return
    if figure.formula not in FORMULAS:
        raise AuditError(f"{figure.id}: unknown formula {figure.formula!r}")

    parameters = inspect.signature(FORMULAS[figure.formula]).parameters
    needed     = {name for name, parameter in parameters.items() if parameter.default is inspect.Parameter.empty}
    missing    = sorted(needed - set(figure.inputs))
    unknown    = sorted(set(figure.inputs) - set(parameters))
    if missing:
        raise AuditError(f"{figure.id}: {figure.formula} lacks input {', '.join(missing)}")
    if unknown:
        raise AuditError(f"{figure.id}: {figure.formula} takes no input {', '.join(unknown)}")

    for name in figure.assumed:
        if name not in figure.inputs:
            raise AuditError(f"{figure.id}: assumed input {name} is not among the inputs")


def figure_of(entry, position):
    if not isinstance(entry, dict):
        raise AuditError(f"figure {position}: not a table")
    where = str(entry.get("id", f"figure {position}"))

    missing = [key for key in REQUIRED if key not in entry]
    unknown = [key for key in entry if key not in REQUIRED + OPTIONAL]
    if missing:
        raise AuditError(f"{where}: missing key {', '.join(missing)}")
    if unknown:
        raise AuditError(f"{where}: unknown key {', '.join(unknown)}")
    for key in TEXT_KEYS:
        if not isinstance(entry[key], str) or not entry[key]:
            raise AuditError(f"{where}: {key} is not a text")
    if not is_number(entry["printed"]):
        raise AuditError(f"{where}: printed = {entry['printed']!r} is not a number")

    expected = entry.get("expected")
    if expected is not None and expected not in VERDICTS:
        raise AuditError(f"{where}: expected {expected!r} is not one of {', '.join(VERDICTS)}")
    assumed = entry.get("assumed", {})
    if not isinstance(assumed, dict) or not all(isinstance(text, str) and text for text in assumed.values()):
        raise AuditError(f"{where}: assumed is not a table of input names and sentences")

    figure = Figure(id=entry["id"], note=entry["note"], section=entry["section"], quantity=entry["quantity"],
                    printed=float(entry["printed"]), printed_text=entry["printed_text"], unit=entry["unit"],
                    inputs=_numbers("inputs", entry["inputs"], where), formula=entry["formula"],
                    expected=expected, reason=entry.get("reason"), finding=entry.get("finding"),
                    assumed=dict(assumed),
                    unused_inputs=_numbers("unused_inputs", entry.get("unused_inputs", {}), where))
    _check_inputs(figure)
    return figure


def load(path=FIXTURE):
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AuditError(f"{path}: {error}") from error

    entries = data.get("figure")
    if not isinstance(entries, list) or not entries:
        raise AuditError(f"{path}: no [[figure]] entries")
    figures = tuple(figure_of(entry, position) for position, entry in enumerate(entries, 1))

    seen = set()
    for figure in figures:
        if figure.id in seen:
            raise AuditError(f"{figure.id}: id given twice")
        seen.add(figure.id)

    left_out = []
    for entry in data.get("left_out", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("note"), str) or not isinstance(entry.get("reason"), str):
            raise AuditError(f"{path}: a [[left_out]] entry needs a note and a reason")
        left_out.append(LeftOut(entry["note"], entry["reason"]))
    return Fixture(figures, tuple(left_out))


# ----------------------------------------------------------------------------
# Recomputation
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    figure:     Figure
    recomputed: float | None
    ratio:      float | None
    verdict:    str


def verdict_of(printed, recomputed):
    ratio = printed / recomputed
    return ratio, CONSISTENT if abs(ratio - 1.0) <= TOLERANCE else INCONSISTENT


def recompute(figure):
    if figure.formula == NO_FORMULA:
        return Result(figure, None, None, COMPARED)

    try:
        recomputed = float(FORMULAS[figure.formula](**figure.inputs))
    except (ArithmeticError, ValueError) as error:
        raise AuditError(f"{figure.id}: {figure.formula} fails on its inputs: {error}") from error
    if not math.isfinite(recomputed) or recomputed == 0.0:
        raise AuditError(f"{figure.id}: {figure.formula} gives {recomputed}, which no ratio can be taken of")

    ratio, verdict = verdict_of(figure.printed, recomputed)
    return Result(figure, recomputed, ratio, verdict)


def audit(fixture):
    results = tuple(recompute(figure) for figure in fixture.figures)
    for result in results:
        figure = result.figure
        if figure.expected is not None and result.verdict != figure.expected:
            raise AuditError(f"{figure.id}: expected {figure.expected}, recomputed as {result.verdict}")
        if result.verdict == INCONSISTENT and not figure.finding:
            raise AuditError(f"{figure.id}: inconsistent figure without a finding")
    return results


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def value_text(value, unit):
    if unit not in SI_UNITS:
        number = f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
        return number if unit == "1" else f"{number} {unit}"
    if value == 0.0:
        return f"0 {unit}"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def section_number(section):
    match = re.match(r"\d+(\.\d+)*", section)
    return match.group(0) if match else section


def heading_of(quantity):
    if len(quantity) > 1 and quantity[1].isupper():
        return quantity
    return quantity[0].upper() + quantity[1:]


def section_title(section):
    return section[len(section_number(section)):].strip()


def _letters(results):
    letters = {}
    for result in results:
        letters.setdefault(result.figure.note, chr(ord("A") + len(letters)))
    return letters


def _row(cells):
    return "| " + " | ".join(cells) + " |"


def _count_text(count, verdict):
    return f"{count} {'is' if count == 1 else 'are'} {verdict}"


def render(results, fixture):
    letters  = _letters(results)
    counts   = {verdict: sum(result.verdict == verdict for result in results) for verdict in VERDICTS}
    wrong    = [result for result in results if result.verdict == INCONSISTENT]
    compared = [result for result in results if result.verdict == COMPARED]
    lines    = []

    lines += [f"Generated by `{COMMAND}` from tests/fixtures/reference_figures.toml. Edit the fixture or the generator, not this file.",
              "",
              "# Audit of the figures in the reference notes",
              "",
              "## 1 Notes audited",
              "",
              "The audit recomputes every figure of the client's reference notes that bears on the sampling switch "
              "or its sizing. The notes are listed below with the letter that stands for each in the later tables.",
              "",
              _row(["Letter", "Note", "Figures"]),
              _row(["---", "---", "---:"])]
    for note, letter in letters.items():
        lines.append(_row([letter, note, str(sum(result.figure.note == note for result in results))]))
    for left in fixture.left_out:
        lines += ["", f"The note *{left.note}* carries no audited figure. {left.reason}"]

    lines += ["",
              "## 2 Method",
              "",
              "Each figure is recomputed from the inputs its note prints, converted to SI units, with the sizing "
              "equations of the engine or, where the engine has no such equation, with a formula of the audit itself. "
              f"The ratio is the printed value over the recomputed one. A figure whose ratio lies within "
              f"{TOLERANCE:.0%} of unity is consistent and any other is inconsistent. A figure whose note does not "
              "print the inputs it rests on is compared only and stands as printed. Where a note leaves out an input "
              "that the physics needs, the paragraph of the figure states the value taken.",
              "",
              "## 3 Results",
              "",
              f"Of the {len(results)} figures, {_count_text(counts[CONSISTENT], CONSISTENT)}, "
              f"{_count_text(counts[INCONSISTENT], INCONSISTENT)} and {_count_text(counts[COMPARED], COMPARED)}. "
              "The table lists them in the order of the notes, with the note letter and section number.",
              "",
              _row(["Id", "Note and section", "Quantity", "Printed", "Recomputed", "Ratio", "Verdict"]),
              _row(["---", "---", "---", "---:", "---:", "---:", "---"])]
    for result in results:
        figure = result.figure
        lines.append(_row([f"`{figure.id}`", f"{letters[figure.note]} {section_number(figure.section)}", figure.quantity,
                           value_text(figure.printed, figure.unit),
                           "" if result.recomputed is None else value_text(result.recomputed, figure.unit),
                           "" if result.ratio is None else f"{result.ratio:.4g}", result.verdict]))

    lines += ["",
              "## 4 Inconsistent figures",
              "",
              "Each paragraph below names a figure whose printed value does not follow from its own inputs and "
              "says where the note goes wrong. The recomputed value and the ratio stand in the table of section 3."]
    for number, result in enumerate(wrong, 1):
        figure  = result.figure
        opening = (f"The note *{figure.note}*, in section {section_number(figure.section)} "
                   f"\"{section_title(figure.section)}\", prints `{figure.printed_text}` for the {figure.quantity}.")
        assumed = "".join(f" {text}" for text in figure.assumed.values())
        lines += ["", f"### 4.{number} {heading_of(figure.quantity)}", "", f"{opening} {figure.finding}{assumed}"]

    lines += ["",
              "## 5 Figures compared only",
              "",
              "The figures below cannot be recomputed from the inputs their notes print. Each stands as printed in "
              "the table of section 3 for comparison with the project's own results, for the reason given here.",
              "",
              _row(["Id", "Reason"]),
              _row(["---", "---"])]
    for result in compared:
        lines.append(_row([f"`{result.figure.id}`", result.figure.reason]))
    return "\n".join(lines) + "\n"


def generate(path=FIXTURE):
    fixture = load(path)
    return render(audit(fixture), fixture)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(fixture_path, output):
    fixture = load(fixture_path)
    results = audit(fixture)
    text    = render(results, fixture)
    if output is None:
        print(text, end="")
        return
    Path(output).write_text(text, encoding="utf-8")
    print(f"audit: {len(results)} figures written to {output}")


def parser():
    top = argparse.ArgumentParser(prog="python -m opahold.audit", description="Audit of the figures in the reference notes.")
    top.add_argument("--fixture", default=str(FIXTURE), help="figures copied from the notes (default %(default)s)")
    top.add_argument("--write", metavar="FILE", default=None, help="write the audit document instead of printing it")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        run(arguments.fixture, arguments.write)
    except AuditError as error:
        print(f"opahold audit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
