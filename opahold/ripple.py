# ----------------------------------------------------------------------------
# ripple.py    SFDR and stress under ripple on the supply
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import os
from pathlib import Path

from opahold import bench, netlist, sfdr, spice, stress, testbench, waveform, wells

RIPPLE_V        = 0.05
ASYNC_BINS      = 3
LOSS_ALLOWED_DB = 3.0
PORTS           = ("VOUT", "CLK")

REFERENCE       = "reference"
LOCKED          = "locked"
ASYNC           = "async"


class RippleError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    name:      str
    supply_v:  float
    ripple_v:  float
    ripple_hz: float

    def parameters(self):
        return {"supply_v": self.supply_v, "ripple_v": self.ripple_v, "ripple_hz": self.ripple_hz}


@dataclasses.dataclass(frozen=True)
class Spectrum:
    sfdr_db:   float
    spur_bin:  int
    alias_dbc: float


@dataclasses.dataclass(frozen=True)
class RippleResult:
    supply_v:      float
    spectra:       dict
    alias_bin:     int
    stress:        dict

    @property
    def drop_margin_db(self):
        return LOSS_ALLOWED_DB - (self.spectra[REFERENCE].sfdr_db - self.spectra[LOCKED].sfdr_db)

    @property
    def drop_margin_async_db(self):
        return LOSS_ALLOWED_DB - (self.spectra[REFERENCE].sfdr_db - self.spectra[ASYNC].sfdr_db)

    @property
    def stress_worst(self):
        return min(self.stress.values(), key=lambda result: result.margin_mv)

    @property
    def inner_runs(self):
        """The run of the least drop of VDDI and that of the largest excess, or None without VDDI."""
        found = {name: result.inner for name, result in self.stress.items() if result.inner is not None}
        if not found:
            return None
        return (min(found, key=lambda name: found[name].drop_v),
                max(found, key=lambda name: found[name].excess_v))

    @property
    def inner(self):
        """The least drop of VDDI and the largest excess over it, taken over the runs with ripple."""
        if self.inner_runs is None:
            return None
        drop_run, excess_run = self.inner_runs
        drop = self.stress[drop_run].inner
        return dataclasses.replace(self.stress[excess_run].inner, drop_v=drop.drop_v, drop_s=drop.drop_s)

    def lines(self):
        spectra = self.spectra
        found = [f"drop_margin_db = {self.drop_margin_db:.4f}",
                 f"drop_margin_async_db = {self.drop_margin_async_db:.4f}",
                 f"stress_margin_mv = {self.stress_worst.margin_mv:.3f}"]
        if self.inner is not None:
            found.append(self.inner.lines())
        found += [f"reference_sfdr_db = {spectra[REFERENCE].sfdr_db:.4f}",
                  f"locked_sfdr_db = {spectra[LOCKED].sfdr_db:.4f}",
                  f"async_sfdr_db = {spectra[ASYNC].sfdr_db:.4f}",
                  f"async_alias_dbc = {spectra[ASYNC].alias_dbc:.4f}",
                  f"supply_dc_v = {self.supply_v:.4f}"]
        return "\n".join(found)

    def notes(self):
        worst_run = min(self.stress, key=lambda name: self.stress[name].margin_mv)
        found = [f"ripple: supply {self.supply_v:.3f} V, ripple alias in bin {self.alias_bin}; largest spur in bin "
                 + ", ".join(f"{self.spectra[name].spur_bin} ({name})" for name in (REFERENCE, LOCKED, ASYNC))]
        found.append(self.stress[worst_run].worst.note(f"filtered, {worst_run} run"))
        if self.inner is not None:
            drop_run, excess_run = self.inner_runs
            found.append(self.inner.note(f"filtered, {drop_run} run", f"filtered, {excess_run} run"))
        return "\n".join(found)


# ============================================================================
# Runs
# ============================================================================

def supply_range(spec):
    supplies = [corner.vdd_v for corner in spec.corners]
    return min(supplies), max(supplies)


def supply_level(vdd_v, low_v, high_v, ripple_v=RIPPLE_V):
    """The DC level nearest the corner's supply at which the ripple stays inside the supply range."""
    if high_v - low_v < 2 * ripple_v:
        raise RippleError(f"the supply range {low_v:g} V to {high_v:g} V cannot hold {ripple_v * 1e3:g} mV of ripple "
                          "either side of a level")
    return min(max(vdd_v, low_v + ripple_v), high_v - ripple_v)


def runs(vdd_v, spec, samples=sfdr.SAMPLES):
    """Reference, locked and async runs, all at one DC level of the supply."""
    low, high = supply_range(spec)
    level = supply_level(vdd_v, low, high)
    rate = spec.sampler["sample_rate_hz"]

    # Three bins off the sample rate, the tone makes a whole number of cycles
    # in the record and aliases to the third bin of its spectrum.
    offset = rate + ASYNC_BINS * rate / samples
    return (Run(REFERENCE, level, 0.0, rate),
            Run(LOCKED, level, RIPPLE_V, rate),
            Run(ASYNC, level, RIPPLE_V, offset))


# ============================================================================
# Spectra
# ============================================================================

def spectrum(time, vout, clock, samples=sfdr.SAMPLES, cycles=sfdr.CYCLES, alias=ASYNC_BINS):
    try:
        values = sfdr.held_values(time, vout, clock)
        if values.size < samples:
            raise RippleError(f"the run gives {values.size} held values, fewer than the {samples} of its record")
        record = values[-samples:]
        result = sfdr.sfdr(record, cycles)
    except sfdr.SfdrError as error:
        raise RippleError(str(error)) from None
    power = sfdr.bin_power(record)
    alias_dbc = 10 * math.log10(power[alias] / power[cycles]) if power[alias] > 0 else -math.inf
    return Spectrum(result.sfdr_db, result.spur_bin, alias_dbc)


def spectrum_of_table(path, names):
    """The spectrum of one run's waveform table, with the column of each port named."""
    try:
        time, columns = waveform.read(path)
    except waveform.WaveformError as error:
        raise RippleError(str(error)) from None
    absent = [names[port] for port in PORTS if names[port] not in columns]
    if absent:
        raise RippleError(f"{path} has no {', '.join(absent)}")
    return spectrum(time, columns[names["VOUT"]], columns[names["CLK"]])


# ============================================================================
# Bench
# ============================================================================

def _run(job):
    deck, table_path, variables, root = job
    return stress.run_bench(deck, table_path, variables, root)


def run_bench(deck, table_path, variables=None, root="."):
    variables = dict(os.environ if variables is None else variables)
    try:
        folder, _, _ = bench.environment(variables)
        vdd = float(variables.get("SIGNOFF_VDD", ""))
    except bench.BenchError as error:
        raise RippleError(str(error)) from None
    except ValueError:
        raise RippleError(f"SIGNOFF_VDD is {variables.get('SIGNOFF_VDD')!r}, not a supply in V") from None
    try:
        deck_text = Path(deck).read_text()
        spec = testbench.read_spec()
    except FileNotFoundError:
        raise RippleError(f"the deck {deck} does not exist") from None
    except testbench.TestbenchError as error:
        raise RippleError(str(error)) from None

    planned = runs(vdd, spec)
    jobs = []
    for run in planned:
        copy, run_variables = bench.variant(deck_text, run.parameters(), folder / run.name, deck, variables)
        jobs.append((copy, table_path, run_variables, root))
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), spice.workers())) as pool:
            margins = list(pool.map(_run, jobs))
        cell = wells.read_table(table_path, root).cell
        cell_text = (folder / planned[0].name / stress.CELL_NETLIST).read_text()
        names = netlist.port_vectors(cell_text, deck_text, cell, deck, PORTS, stress.GROUND)
    except (stress.StressError, bench.BenchError, wells.WellsError, netlist.NetlistError) as error:
        raise RippleError(str(error)) from None

    spectra = {run.name: spectrum_of_table(folder / run.name / stress.WAVEFORM, names) for run in planned}
    stress_results = {run.name: result for run, result in zip(planned, margins) if run.ripple_v > 0}
    return RippleResult(planned[0].supply_v, spectra, ASYNC_BINS, stress_results)
