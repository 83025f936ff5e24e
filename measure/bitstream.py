# ==============================================================================
# bitstream.py         waveform reading, bit sampling and sinc2 mean
# ==============================================================================

import math

import numpy as np


class DataError(ValueError):
    """A waveform or bitstream that can't be measured."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path, columns, least_rows=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if not lines:
        raise DataError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} in the header")
    if len(rows) < least_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise DataError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise DataError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a field is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: the first column does not rise")
    return {name: data[:, header.index(name)] for name in columns}


def read_info(path, names):
    """Name and value pairs, one a line, as the decks write them."""
    found = {}
    try:
        with open(path) as stream:
            for line in stream:
                words = line.split()
                if len(words) == 2:
                    try:
                        found[words[0]] = float(words[1])
                    except ValueError:
                        raise DataError(f"{path}: {line.strip()!r} has no number") from None
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise DataError(f"{path}: no value for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Edges and samples
# ------------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def to_bits(levels, vdd):
    """Logic levels to +1 and -1 at half the supply."""
    return np.where(np.asarray(levels) > vdd / 2, 1.0, -1.0)


# ------------------------------------------------------------------------------
# Decimation
# ------------------------------------------------------------------------------

def sinc2_window(length):
    """Triangular weights, two equal boxcars convolved, at most length taps."""
    half = (length + 1) // 2
    if half < 1:
        raise DataError("no bits to weight")
    return np.convolve(np.ones(half), np.ones(half))


def sinc2_mean(bits, settle=8):
    """Mean of a +-1 bitstream in full-scale units, after the settling bits."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.abs(bits) == 1):
        raise DataError("a bitstream holds only +1 and -1")
    kept = bits[settle:]
    if len(kept) < 3:
        raise DataError(f"{len(bits)} bits leave too few after {settle} settling bits")
    weights = sinc2_window(len(kept))
    return float(np.dot(weights, kept[:len(weights)]) / weights.sum())


def peak(values):
    """Largest magnitude, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DataError("no values to take a peak of")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index
