# ----------------------------------------------------------------------------
# waveform.py    ngspice wrdata tables read as checked columns
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np

TIME         = "time"
MIN_ROWS     = 2

# A clock swing under 1 uV is taken as flat, since numerical noise on a
# constant node would otherwise yield edges.
FLAT_SWING_V = 1e-6


class WaveformError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Form:
    header: bool
    paired: bool
    blanks: bool


# ---- Table forms -----------------------------------------------------------
# HEADED is written with wr_singlescale and wr_vecnames. NAMED is the CACE
# data file, one time column and no header, whose names the caller gives.
# PAIRED is written without wr_singlescale, so each vector has a time column
# of its own in front of it.
HEADED = Form(header=True,  paired=False, blanks=False)
NAMED  = Form(header=False, paired=False, blanks=True)
PAIRED = Form(header=False, paired=True,  blanks=False)


# ============================================================================
# Tables
# ============================================================================

def read(path):
    """Time and vectors of a table written with wr_singlescale and wr_vecnames."""
    return table(path, HEADED)


def read_named(path, names):
    """Columns of a single-scale table without header, named in order, time among them."""
    time, columns = table(path, NAMED, names)
    return {TIME: time} | columns


def read_paired(path, vectors):
    """Time and vectors of a table written without wr_singlescale."""
    return table(path, PAIRED, vectors)


def table(path, form, names=()):
    """Time and the other named columns of a wrdata table in the given form."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path} does not exist") from None
    except OSError as error:
        raise WaveformError(f"{path} cannot be read: {error.strerror}") from None
    if not text.strip():
        raise WaveformError(f"{path} is empty")

    numbered = [(number, line) for number, line in enumerate(text.rstrip().split("\n"), start=1)
                if line.strip() or not form.blanks]
    if form.header:
        names = header_names(numbered.pop(0)[1], path)
    columns, times = layout(form, names, path)
    if len(numbered) < MIN_ROWS:
        raise WaveformError(f"{path} holds {len(numbered)} rows, fewer than {MIN_ROWS}")

    values = numbers(numbered, columns, "the header" if form.header else ", ".join(columns), path)
    lines = [number for number, _ in numbered]
    bad = np.flatnonzero(~np.all(np.isfinite(values), axis=1))
    if bad.size:
        raise WaveformError(f"{path}:{lines[bad[0]]} holds a NaN or an infinity")

    time = values[:, times[0]]
    apart = np.flatnonzero(np.any(values[:, times[1:]] != time[:, None], axis=1))
    if apart.size:
        raise WaveformError(f"{path}:{lines[apart[0]]} has two different times, so the vectors are not of one analysis")
    step = step_back(time)
    if step is not None:
        raise WaveformError(f"{path}:{lines[step]} steps back in time, so it holds more than one analysis")

    transposed = np.ascontiguousarray(values.T)
    return transposed[times[0]], {name: transposed[index] for index, name in enumerate(columns) if index not in times}


def header_names(line, path):
    names = line.split()
    if not names or names[0].lower() != TIME:
        raise WaveformError(f"{path}:1 is no header starting with time; write it with wr_vecnames and wr_singlescale")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}:1 names {', '.join(repeated)} more than once")
    return names


def layout(form, names, path):
    """Name of each column in the file, and the places of its time columns."""
    if form.paired:
        columns = [name for vector in names for name in (TIME, vector)]
        return columns, list(range(0, len(columns), 2))
    if TIME not in names:
        raise WaveformError(f"{path}: no time column")
    return list(names), [list(names).index(TIME)]


def numbers(numbered, columns, described, path):
    """The rows as one array, failing at the first line that is no row of numbers."""
    rows = [line.split() for _, line in numbered]
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        values = None
    if values is not None and values.shape == (len(rows), len(columns)):
        return values

    for (number, line), fields in zip(numbered, rows):
        if len(fields) != len(columns):
            raise WaveformError(f"{path}:{number} has {len(fields)} columns, not the {len(columns)} of {described}")
        if not all(map(numeric, fields)):
            raise WaveformError(f"{path}:{number} is not numeric: {line.strip()[:80]}")
    raise WaveformError(f"{path} cannot be read as a table of numbers")


def numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ============================================================================
# Checks
# ============================================================================

def step_back(time):
    """Index of the first row that lies earlier than the one before it, or None."""
    # An exactly repeated time is kept with both of its rows, as a step at
    # that instant. ngspice prints a fixed number of digits, so two points
    # closer than that at a breakpoint can share a time and still differ,
    # and both values must stay in a peak.
    backwards = np.flatnonzero(np.diff(time) < 0)
    return int(backwards[0]) + 1 if backwards.size else None


def checked(columns, source):
    """Columns handed over in memory, as CACE hands its results, checked as a table is."""
    columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
    for name, values in columns.items():
        if values.size < MIN_ROWS:
            raise WaveformError(f"{source}: the column {name} holds {values.size} values, fewer than {MIN_ROWS}")
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{source}: the column {name} holds a NaN or an infinity")
    if TIME not in columns:
        raise WaveformError(f"{source}: no time column")
    step = step_back(columns[TIME])
    if step is not None:
        raise WaveformError(f"{source}: time steps back at row {step + 1}, so the table holds "
                            "more than one analysis")
    return columns


# ============================================================================
# Edges
# ============================================================================

def crossings(time, signal, upward):
    """Interpolated times at which the signal crosses zero in the given sense."""
    above = signal >= 0
    starts = np.flatnonzero((~above[:-1] & above[1:]) if upward else (above[:-1] & ~above[1:]))
    before, after = signal[starts], signal[starts + 1]
    return time[starts] + before / (before - after) * (time[starts + 1] - time[starts])


def clock_edges(time, clock):
    """Hold and track edges, where the clock crosses the middle of its swing."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < FLAT_SWING_V:
        raise WaveformError(f"the clock is flat, with a swing of {high - low:.3g} V")
    phase = clock - (low + high) / 2
    return crossings(time, phase, False), crossings(time, phase, True)
