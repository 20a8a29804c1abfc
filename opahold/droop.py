# ----------------------------------------------------------------------------
# droop.py    change of the held sample under a moving input
# ----------------------------------------------------------------------------

import dataclasses
import os
from pathlib import Path

import numpy as np

from opahold import bench, sfdr, testbench, waveform, wells

WAVEFORM      = "droop_wave.txt"
VECTORS       = {"VOUT": "v(vout)", "VIN": "v(vin)", "CLK": "v(clk)"}
GUARD_S       = sfdr.GUARD_S

# The hold step of the cell has settled within 5 ns of the hold edge at every
# locked corner, so the held value is taken from 8 ns on.
SETTLED_S     = 8e-9
STILL_V       = 1e-3
RAMP_SHARE    = 0.99


class DroopError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Droop:
    droop_mv:   float
    edge_s:     float
    settled_s:  float
    end_s:      float
    settled_v:  float
    end_v:      float
    ramp_v:     float

    def lines(self):
        return f"droop_mv = {self.droop_mv:.6g}"

    def notes(self):
        return (f"droop: hold from {self.edge_s * 1e9:.1f} ns, VOUT {self.settled_v:.7f} V at "
                f"{self.settled_s * 1e9:.1f} ns and {self.end_v:.7f} V at {self.end_s * 1e9:.1f} ns, "
                f"while VIN moved {self.ramp_v:.3f} V")


# ============================================================================
# Figure
# ============================================================================

def droop(time, vout, vin, clock, span_v):
    """The change of VOUT over the one hold in which VIN sweeps the input range."""
    for name, wave in (("VOUT", vout), ("VIN", vin), ("CLK", clock)):
        if len(wave) != len(time):
            raise DroopError(f"{name} has {len(wave)} points, the time axis {len(time)}")
    try:
        hold, track = waveform.clock_edges(time, clock)
    except waveform.WaveformError as error:
        raise DroopError(str(error)) from None

    def at(wave, moment):
        return float(np.interp(moment, time, wave))

    found = []
    for edge in hold:
        ends = track[track > edge]
        if ends.size:
            end = float(ends[0] - GUARD_S)
            found.append((float(edge), end, at(vin, end) - at(vin, edge)))
    ramps = [item for item in found if abs(item[2]) >= RAMP_SHARE * span_v]
    if len(ramps) != 1:
        raise DroopError(f"{len(ramps)} holds see VIN sweep {span_v:g} V, not one")
    edge, end, ramp = ramps[0]

    settled = edge + SETTLED_S
    if settled >= end:
        raise DroopError(f"the hold from {edge * 1e9:.1f} ns ends before the hold step has settled")
    if abs(at(vin, settled) - at(vin, edge)) > STILL_V:
        raise DroopError(f"VIN moves {abs(at(vin, settled) - at(vin, edge)) * 1e3:.1f} mV before "
                         f"{settled * 1e9:.1f} ns, while the hold step settles")
    settled_v, end_v = at(vout, settled), at(vout, end)
    return Droop(1e3 * abs(end_v - settled_v), edge, settled, end, settled_v, end_v, ramp)


def droop_of_table(path, span_v):
    try:
        time, columns = waveform.read(path)
    except waveform.WaveformError as error:
        raise DroopError(str(error)) from None
    absent = [name for name in VECTORS.values() if name not in columns]
    if absent:
        raise DroopError(f"{path} has no {', '.join(absent)}")
    return droop(time, *(columns[VECTORS[port]] for port in ("VOUT", "VIN", "CLK")), span_v)


def span(spec):
    return spec.sampler["vin_max_v"] - spec.sampler["vin_min_v"]


# ============================================================================
# Bench
# ============================================================================

def run_bench(deck, table_path, variables=None, root="."):
    variables = dict(os.environ if variables is None else variables)
    try:
        spec = testbench.read_spec()
        folder, _, _ = bench.environment(variables)
        (folder / WAVEFORM).unlink(missing_ok=True)
        bench.run(deck, table_path, variables, root, need_figures=False)
    except (bench.BenchError, testbench.TestbenchError, wells.WellsError) as error:
        raise DroopError(str(error)) from None
    return droop_of_table(Path(folder) / WAVEFORM, span(spec))
