# ----------------------------------------------------------------------------
# power_up.py    first sample and junctions after power-up
# ----------------------------------------------------------------------------

import dataclasses
import os
from pathlib import Path

import numpy as np

from opahold import bench, netlist, sfdr, stress, waveform, wells

PORTS          = ("VDD", "CLK", "VIN", "VOUT")
GUARD_S        = sfdr.GUARD_S
LATER_PERIODS  = 10
GAP_MIN_V      = 1.0
SAME_INPUT_V   = 1e-3

# VDD counts as settled once it stays within 1 mV of its last value. A clock
# edge counts only once VDD has reached 0.1 V, as the clock swings between
# VSS and VDD, and edges at a smaller swing are numerical noise.
SETTLED_V      = 1e-3
MIN_SUPPLY_V   = 0.1


class PowerUpError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class FirstSample:
    error_mv:      float
    first_edge_s:  float
    gap_v:         float
    settled_s:     float
    held_s:        float
    held_v:        float
    later_s:       float
    later_v:       float

    def lines(self):
        return "\n".join([f"first_sample_error_mv = {self.error_mv:.6g}",
                          f"first_track_gap_v = {self.gap_v:.6g}"])

    def notes(self):
        return (f"VDD settled at {self.settled_s * 1e9:.1f} ns; first held value {self.held_v:.6f} V at "
                f"{self.held_s * 1e9:.1f} ns, ten periods later {self.later_v:.6f} V at {self.later_s * 1e9:.1f} ns; "
                f"VOUT {self.gap_v:.3f} V from VIN at the first track edge, {self.first_edge_s * 1e9:.1f} ns")


# ============================================================================
# Clock edges
# ============================================================================

def clock_edges(time, clock, supply):
    """Track and hold edges: the clock crossing half the supply, once the supply reaches MIN_SUPPLY_V."""
    phase = clock - supply / 2
    edges = []
    for upward in (True, False):
        moments = waveform.crossings(time, phase, upward)
        edges.append(moments[np.interp(moments, time, supply) >= MIN_SUPPLY_V])
    return edges


def settled_at(time, supply):
    outside = np.flatnonzero(np.abs(supply - supply[-1]) > SETTLED_V)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] + 1 >= time.size - 1:
        raise PowerUpError(f"VDD does not settle within {SETTLED_V * 1e3:g} mV before the end of the run")
    return float(time[outside[-1] + 1])


# ============================================================================
# First sample
# ============================================================================

def first_sample(time, vout, clock, supply, vin):
    """The first held value of a hold that starts after VDD settled, against the one ten periods later."""
    for name, wave in (("VOUT", vout), ("CLK", clock), ("VDD", supply), ("VIN", vin)):
        if len(wave) != len(time):
            raise PowerUpError(f"{name} has {len(wave)} points, the time axis {len(time)}")
        if not np.all(np.isfinite(wave)):
            raise PowerUpError(f"{name} holds a NaN or an infinity")
    track, hold = clock_edges(time, clock, supply)
    if track.size == 0:
        raise PowerUpError("the clock has no track edge")

    first = float(track[0])
    gap = abs(float(np.interp(first, time, vin) - np.interp(first, time, vout)))
    if gap <= GAP_MIN_V:
        raise PowerUpError(f"VOUT stands {gap:.3f} V from VIN at the first track edge, {first * 1e9:.1f} ns, "
                           f"not more than {GAP_MIN_V:g} V, so the run cannot show the start of the bootstrap")

    settled = settled_at(time, supply)
    holds = hold[hold >= settled]
    if holds.size < LATER_PERIODS + 1:
        raise PowerUpError(f"{holds.size} holds start after VDD settled at {settled * 1e9:.1f} ns, "
                           f"fewer than the {LATER_PERIODS + 1} the figure needs")

    def held(start):
        ends = track[track > start]
        if ends.size == 0:
            raise PowerUpError(f"the hold from {start * 1e9:.1f} ns has no track edge after it")
        moment = float(ends[0] - GUARD_S)
        return moment, float(np.interp(moment, time, vout)), float(np.interp(moment, time, vin))

    held_s, held_v, input_v = held(holds[0])
    later_s, later_v, later_input_v = held(holds[LATER_PERIODS])
    if abs(input_v - later_input_v) > SAME_INPUT_V:
        raise PowerUpError(f"VIN is {input_v:.4f} V at the first held value and {later_input_v:.4f} V ten periods "
                           "later, so the two are not at the same input")
    return FirstSample(1e3 * abs(held_v - later_v), first, gap, settled, held_s, held_v, later_s, later_v)


# ============================================================================
# Bench
# ============================================================================

def sample_of_waveform(path, names):
    """The first sample from a waveform table, with the column of each port named."""
    try:
        time, columns = waveform.read(path)
    except waveform.WaveformError as error:
        raise PowerUpError(str(error)) from None
    absent = [names[port] for port in PORTS if names[port] not in columns]
    if absent:
        raise PowerUpError(f"{path} has no {', '.join(absent)}")
    return first_sample(time, *(columns[names[port]] for port in ("VOUT", "CLK", "VDD", "VIN")))


def run_bench(deck, table_path, variables=None, root="."):
    variables = dict(os.environ if variables is None else variables)
    try:
        margins = stress.run_bench(deck, table_path, variables, root)
        folder, _, _ = bench.environment(variables)
        cell = wells.read_table(table_path, root).cell
        cell_text = (folder / stress.CELL_NETLIST).read_text()
        names = netlist.port_vectors(cell_text, Path(deck).read_text(), cell, deck, PORTS, stress.GROUND)
    except (stress.StressError, bench.BenchError, wells.WellsError, netlist.NetlistError) as error:
        raise PowerUpError(str(error)) from None
    return margins, sample_of_waveform(folder / stress.WAVEFORM, names)
