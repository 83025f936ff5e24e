# ==============================================================================
# flicker.py           OTA1 flicker spectrum, band power and sequence
# ==============================================================================

import numpy as np

from measure.bitstream import DataError


# ------------------------------------------------------------------------------
# Spectrum from .noise
# ------------------------------------------------------------------------------

def checked_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise DataError("a noise spectrum needs two equal columns of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise DataError("a noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError("noise frequencies must be positive and rise")
    if np.any(density < 0):
        raise DataError("a noise density is negative")
    return frequency, density


def thermal_floor(frequency, density):
    """Lowest density of the spectrum (V^2/Hz), and its frequency."""
    frequency, density = checked_spectrum(frequency, density)
    lowest = int(np.argmin(density))
    return float(density[lowest]), float(frequency[lowest])


def flicker_density(frequency, density, floor=None):
    """Density less its thermal floor, below the floor's frequency only.

    The input-referred density of an OTA rises again towards its GBW, so the
    excess above the floor is counted as flicker only below the minimum.
    """
    frequency, density = checked_spectrum(frequency, density)
    lowest, corner = thermal_floor(frequency, density)
    if floor is None:
        floor = lowest
    flicker = np.clip(density - floor, 0.0, None)
    flicker[frequency >= corner] = 0.0
    return frequency, flicker


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def cumulative(frequency, density, points):
    """Integral of the density from its first frequency to each point (V^2).

    Between two positive points the density is a power law (a straight line
    in log-log), elsewhere a straight line, so a pure 1/f spectrum integrates
    exactly. Below the first point the first segment is extended, above the
    last point the last value is held.
    """
    frequency, density = checked_spectrum(frequency, density)
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if np.any(points <= 0):
        raise DataError("integration limits must be positive")

    # whole segments
    low, high = frequency[:-1], frequency[1:]
    start, stop = density[:-1], density[1:]
    whole = segment_integral(low, start, high, stop, high)
    before = np.concatenate([[0.0], np.cumsum(whole)])

    # partial segment of each point
    index = np.clip(np.searchsorted(frequency, points, side="right") - 1, 0, len(low) - 1)
    partial = segment_integral(low[index], start[index], high[index], stop[index], points)
    result = before[index] + partial

    beyond = points > frequency[-1]
    result[beyond] = before[-1] + density[-1] * (points[beyond] - frequency[-1])
    return result


def segment_integral(low, start, high, stop, point):
    """Integral from low to point of the segment (low, start) to (high, stop)."""
    low, start, high, stop, point = np.broadcast_arrays(*(np.asarray(x, dtype=float)
                                                          for x in (low, start, high, stop, point)))
    result = np.empty(point.shape)

    # power law between positive points
    positive = (start > 0) & (stop > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(positive, np.log(stop / start) / np.log(high / low), 0.0)
        ratio = point / low
        inverse = positive & (np.abs(slope + 1) < 1e-9)
        power = positive & ~inverse
        result[inverse] = (start * low * np.log(ratio))[inverse]
        result[power] = (start * low / (slope + 1) * (ratio ** (slope + 1) - 1))[power]

    # straight line where an end is zero
    line = ~positive
    span = point - low
    result[line] = (start * span + (stop - start) * span ** 2 / (2 * (high - low)))[line]
    return result


def band_power(frequency, density, low, high):
    """Integral of the density from low to high (V^2)."""
    if not 0 < low < high:
        raise DataError(f"band {low:.4g} to {high:.4g} Hz is empty")
    edges = cumulative(frequency, density, [low, high])
    return float(edges[1] - edges[0])


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def bin_powers(frequency, density, length, rate):
    """Expected power of each rfft bin of a record (V^2), bin 0 empty.

    Each bin takes the integral over its own width, except that the first bin
    starts at its own frequency, so the power of bins 1 to K is the integral
    from the lowest bin to K bins, to within half a bin at the top.
    """
    step = rate / length
    centres = np.arange(length // 2 + 1) * step
    edges = np.concatenate([[step], centres[1:] + step / 2])
    edges[-1] = min(edges[-1], rate / 2)
    integral = cumulative(frequency, density, edges)
    powers = np.zeros(centres.size)
    powers[1:] = np.diff(integral)
    return powers


def flicker_sequence(frequency, density, length, rate, generator):
    """Gaussian noise (V) shaped to the density, one value a sample.

    White Gaussian noise is transformed, each bin scaled to its expected
    power, and transformed back.
    """
    if length < 4:
        raise DataError(f"a record of {length} samples is too short")
    powers = bin_powers(frequency, density, length, rate)
    spectrum = np.fft.rfft(generator.standard_normal(length))

    # one side carries half of each bin's power, the Nyquist bin all of it
    scale = np.sqrt(powers * length / 2)
    if length % 2 == 0:
        scale[-1] = np.sqrt(powers[-1] * length)
    return np.fft.irfft(spectrum * scale, n=length)
