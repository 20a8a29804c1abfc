# ----------------------------------------------------------------------------
# hold.py    hold step and feedthrough of the held sample
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import os
from pathlib import Path

import numpy as np

from opahold import bench, ripple, sfdr, size, spice, testbench, waveform, wells

HOLD_WAVE          = "hold_wave.txt"
FEEDTHROUGH_WAVE   = "feedthrough_wave.txt"
VECTORS            = {"VOUT": "v(vout)", "VIN": "v(vin)", "CLK": "v(clk)"}

# ---- Hold step -------------------------------------------------------------
# The first two hold edges only charge CBOOT. The step is VOUT 20 ns after
# the hold edge less VOUT 1 ns before it, and the input stands still over
# that span.
WARMUP             = 2
GUARD_S            = sfdr.GUARD_S
AFTER_S            = 20e-9
STILL_V            = 1e-3
SUPPLY_STEP_V      = 0.1

# ---- Feedthrough -----------------------------------------------------------
FEEDTHROUGH_CYCLES = 15
POINTS_PER_CYCLE   = 64
AMPLITUDE_SHARE    = 0.01

NOMINAL            = "nominal"
SHIFTED            = "shifted"
FEEDTHROUGH        = "feedthrough"


class HoldError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    edge_s:  float
    level_v: float
    step_v:  float


@dataclasses.dataclass(frozen=True)
class HoldResult:
    feedthrough_db:  float
    spread_mv:       float
    middle_mv:       float
    per_volt_mv:     float
    supplies_v:      tuple
    steps:           tuple

    def lines(self):
        return "\n".join([f"feedthrough_rejection_db = {self.feedthrough_db:.4f}",
                          f"pedestal_spread_mv = {self.spread_mv:.6g}",
                          f"pedestal_mv = {self.middle_mv:.6g}",
                          f"pedestal_per_volt_mv = {self.per_volt_mv:.6g}"])

    def notes(self):
        levels = ", ".join(f"{step.step_v * 1e3:.3f} mV at {step.level_v:.3f} V" for step in self.steps)
        low, high = self.supplies_v
        return (f"hold: steps {levels}; mid-scale step per volt from supplies of {low:.3f} V and {high:.3f} V")


# ============================================================================
# Hold step
# ============================================================================

def hold_steps(time, vout, vin, clock, warmup=WARMUP):
    """The step of VOUT at each hold edge after the warm-up, with the input level it holds."""
    for name, wave in (("VOUT", vout), ("VIN", vin), ("CLK", clock)):
        if len(wave) != len(time):
            raise HoldError(f"{name} has {len(wave)} points, the time axis {len(time)}")
    try:
        hold, _ = waveform.clock_edges(time, clock)
    except waveform.WaveformError as error:
        raise HoldError(str(error)) from None

    def at(wave, moment):
        return float(np.interp(moment, time, wave))

    steps = []
    for edge in hold[warmup:]:
        before, after = edge - GUARD_S, edge + AFTER_S
        if after > time[-1]:
            break
        inside = vin[(time >= before) & (time <= after)]
        span = np.concatenate([inside, [at(vin, before), at(vin, after)]])
        moved = float(np.max(span) - np.min(span))
        if moved > STILL_V:
            raise HoldError(f"VIN moves {moved * 1e3:.1f} mV across the hold edge at {edge * 1e9:.1f} ns")
        steps.append(Step(float(edge), at(vin, edge), at(vout, after) - at(vout, before)))
    return steps


def pedestal(steps, levels, middle_v):
    """Spread of the step over the levels, and the step at mid-scale, both in mV."""
    expected = list(levels) + [middle_v]
    if len(steps) != len(expected):
        raise HoldError(f"the run gives {len(steps)} hold steps, not the {len(expected)} of "
                        f"{len(levels)} levels and mid-scale")
    for step, level in zip(steps, expected):
        if abs(step.level_v - level) > STILL_V:
            raise HoldError(f"the hold edge at {step.edge_s * 1e9:.1f} ns holds {step.level_v:.4f} V, "
                            f"not the level {level:.4f} V")
    values = [step.step_v for step in steps[:len(levels)]]
    return 1e3 * (max(values) - min(values)), 1e3 * steps[-1].step_v


def supply_pair(vdd_v, low_v, high_v, step_v=SUPPLY_STEP_V):
    """Two supplies step_v apart inside the supply range, one of them the corner's."""
    if vdd_v + step_v <= high_v + 1e-9:
        return vdd_v, vdd_v + step_v
    if vdd_v - step_v >= low_v - 1e-9:
        return vdd_v - step_v, vdd_v
    raise HoldError(f"no two supplies {step_v * 1e3:g} mV apart around {vdd_v:g} V lie in {low_v:g} V to {high_v:g} V")


def per_volt(low, high):
    """Change of the mid-scale step per volt of supply, from (supply, step in mV) pairs."""
    (low_v, low_mv), (high_v, high_mv) = low, high
    if not high_v > low_v:
        raise HoldError(f"the supplies {low_v:g} V and {high_v:g} V are not in rising order")
    return (high_mv - low_mv) / (high_v - low_v)


# ============================================================================
# Feedthrough
# ============================================================================

def amplitude(time, values, frequency, start, stop):
    """Amplitude at frequency of a least-squares fit with offset and drift, on a uniform grid."""
    count = round((stop - start) * frequency) * POINTS_PER_CYCLE
    grid = np.linspace(start, stop, count, endpoint=False)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), grid - start])
    coefficients = np.linalg.lstsq(basis, np.interp(grid, time, values), rcond=None)[0]
    return float(math.hypot(coefficients[0], coefficients[1]))


def feedthrough(time, vout, vin, clock, frequency, amplitude_v, cycles=FEEDTHROUGH_CYCLES):
    """Input amplitude over the amplitude it leaves on VOUT in hold, in dB."""
    for name, wave in (("VOUT", vout), ("VIN", vin), ("CLK", clock)):
        if len(wave) != len(time):
            raise HoldError(f"{name} has {len(wave)} points, the time axis {len(time)}")
    stop = float(time[-1])
    start = stop - cycles / frequency
    if start < time[0]:
        raise HoldError(f"the run spans {(stop - time[0]) * 1e9:.1f} ns, shorter than {cycles} input cycles")

    window = time >= start
    high = float(np.max(clock))
    if high - float(np.min(clock)) < waveform.FLAT_SWING_V:
        raise HoldError("the clock never tracks, so VOUT holds no sample")
    if np.max(clock[window]) > high / 2:
        raise HoldError(f"the clock tracks within the last {cycles} input cycles")

    into = amplitude(time, vin, frequency, start, stop)
    if abs(into - amplitude_v) > AMPLITUDE_SHARE * amplitude_v:
        raise HoldError(f"VIN carries {into:.4f} V at {frequency:g} Hz, not the full-scale {amplitude_v:g} V")
    out = amplitude(time, vout, frequency, start, stop)
    if out <= 0:
        raise HoldError("VOUT carries nothing of the input, which no coupling can give")
    return 20 * math.log10(into / out)


# ============================================================================
# Tables
# ============================================================================

def read_ports(path):
    try:
        time, columns = waveform.read(path)
    except waveform.WaveformError as error:
        raise HoldError(str(error)) from None
    absent = [name for name in VECTORS.values() if name not in columns]
    if absent:
        raise HoldError(f"{path} has no {', '.join(absent)}")
    return time, *(columns[VECTORS[port]] for port in ("VOUT", "VIN", "CLK"))


def pedestal_of_table(path, spec):
    levels = [float(level) for level in size.inputs(spec)]
    middle = (spec.sampler["vin_min_v"] + spec.sampler["vin_max_v"]) / 2
    return pedestal(hold_steps(*read_ports(path)), levels, middle)


def feedthrough_of_table(path, spec):
    amplitude_v = (spec.sampler["vin_max_v"] - spec.sampler["vin_min_v"]) / 2
    return feedthrough(*read_ports(path), spec.sampler["input_hz"], amplitude_v)


# ============================================================================
# Bench
# ============================================================================

def _run(job):
    deck, table_path, variables, root = job
    bench.run(deck, table_path, variables, root, need_figures=False)


def run_bench(hold_deck, feedthrough_deck, table_path, variables=None, root="."):
    variables = dict(os.environ if variables is None else variables)
    try:
        folder, _, _ = bench.environment(variables)
        vdd = float(variables.get("SIGNOFF_VDD", ""))
    except bench.BenchError as error:
        raise HoldError(str(error)) from None
    except ValueError:
        raise HoldError(f"SIGNOFF_VDD is {variables.get('SIGNOFF_VDD')!r}, not a supply in V") from None
    try:
        spec = testbench.read_spec()
        hold_text = Path(hold_deck).read_text()
        feedthrough_text = Path(feedthrough_deck).read_text()
    except FileNotFoundError as error:
        raise HoldError(f"the deck {error.filename} does not exist") from None
    except testbench.TestbenchError as error:
        raise HoldError(str(error)) from None

    low, high = supply_pair(vdd, *ripple.supply_range(spec))
    shifted = low if high == vdd else high
    plan = ((NOMINAL, hold_text, hold_deck, {"supply_v": vdd}, HOLD_WAVE),
            (SHIFTED, hold_text, hold_deck, {"supply_v": shifted}, HOLD_WAVE),
            (FEEDTHROUGH, feedthrough_text, feedthrough_deck, {}, FEEDTHROUGH_WAVE))
    jobs = []
    for name, text, deck, values, wave in plan:
        copy, run_variables = bench.variant(text, values, folder / name, deck, variables)
        (folder / name / wave).unlink(missing_ok=True)
        jobs.append((copy, table_path, run_variables, root))
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), spice.workers())) as pool:
            list(pool.map(_run, jobs))
    except (bench.BenchError, wells.WellsError) as error:
        raise HoldError(str(error)) from None

    spread, middle = pedestal_of_table(folder / NOMINAL / HOLD_WAVE, spec)
    _, shifted_middle = pedestal_of_table(folder / SHIFTED / HOLD_WAVE, spec)
    slope = per_volt(*sorted([(vdd, middle), (shifted, shifted_middle)]))
    steps = hold_steps(*read_ports(folder / NOMINAL / HOLD_WAVE))
    rejection = feedthrough_of_table(folder / FEEDTHROUGH / FEEDTHROUGH_WAVE, spec)
    return HoldResult(rejection, spread, middle, slope, (low, high), tuple(steps))
