# ----------------------------------------------------------------------------
# sfdr.py    spectral figures of coherently sampled held values
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from opahold import waveform

GUARD_S          = 1e-9
SAMPLES          = 64
CYCLES           = 31
VECTORS          = ("v(vout)", "v(clk)")


class SfdrError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class SfdrResult:
    sfdr_db:   float
    spur_bin:  int
    spur_dbc:  float
    carrier_v: float

    def lines(self):
        return "\n".join([f"sfdr_db = {self.sfdr_db:.4f}",
                          f"spur_bin = {self.spur_bin}",
                          f"spur_dbc = {self.spur_dbc:.4f}",
                          f"carrier_v = {self.carrier_v:.4f}"])


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def bin_power(values):
    """Power of the tone in each bin of a rectangular-window FFT, in V squared."""
    count = len(values)

    # The Nyquist bin is not doubled, because its tone has no image.
    power = 2 * np.abs(np.fft.rfft(values)) ** 2 / count ** 2
    power[count // 2] /= 2
    return power


def sfdr(values, cycles=CYCLES):
    values = np.asarray(values, dtype=float)
    count = values.size
    if values.ndim != 1:
        raise SfdrError(f"the held values must be one row, not an array of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SfdrError("the held values hold a NaN or an infinity")
    if count < 4 or count % 2:
        raise SfdrError(f"the record length {count} is not an even number of at least 4")
    if not 0 < cycles < count // 2:
        raise SfdrError(f"the carrier bin {cycles} lies outside 1 to {count // 2 - 1}")
    if math.gcd(cycles, count) != 1:
        raise SfdrError(f"the carrier bin {cycles} and the record length {count} are not coprime")

    power = bin_power(values)
    bins = np.arange(1, count // 2 + 1)
    largest = bins[np.argmax(power[bins])]
    if largest != cycles:
        raise SfdrError(f"the largest bin is {largest}, not the carrier bin {cycles}: "
                        "the record is not coherent, or the cycle count is wrong")

    spurs = bins[bins != cycles]
    spur_bin = int(spurs[np.argmax(power[spurs])])
    carrier = power[cycles]
    spur = power[spur_bin]
    spur_dbc = 10 * math.log10(spur / carrier) if spur > 0 else -math.inf
    return SfdrResult(sfdr_db=-spur_dbc, spur_bin=spur_bin, spur_dbc=spur_dbc,
                      carrier_v=math.sqrt(2 * carrier))


# ----------------------------------------------------------------------------
# Held values
# ----------------------------------------------------------------------------

def rising_edges(time, clock):
    try:
        return waveform.clock_edges(time, clock)[1]
    except waveform.WaveformError as error:
        raise SfdrError(str(error)) from None


def held_values(time, vout, clock, guard=GUARD_S):
    edges = rising_edges(time, clock)
    moments = edges - guard
    moments = moments[moments >= time[0]]
    return np.interp(moments, time, vout)


def sfdr_of_file(path, samples=SAMPLES, cycles=CYCLES, guard=GUARD_S):
    try:
        time, columns = waveform.read_paired(path, VECTORS)
    except waveform.WaveformError as error:
        raise SfdrError(str(error)) from None
    vout, clock = (columns[vector] for vector in VECTORS)
    values = held_values(time, vout, clock, guard)
    if values.size < samples:
        raise SfdrError(f"{path} has {values.size} held values, fewer than the {samples} asked for")
    return sfdr(values[-samples:], cycles)
