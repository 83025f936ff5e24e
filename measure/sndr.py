# ==============================================================================
# sndr.py              SNDR of a bitstream with a coherent tone
# ==============================================================================

import math

import numpy as np

from measure.bitstream import DataError

# 7-term Blackman-Harris, sidelobes below -180 dB
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE = len(WINDOW_TERMS) - 1

POINTS        = 2 ** 16
TONE_BIN      = 67                       # prime, 2.62 kHz, 2nd and 3rd harmonics in band
TONE_VOLTS    = 0.25                     # -6 dBFS amplitude
PHASES        = tuple(math.pi * k / 4 for k in range(4))


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def window(length):
    """Periodic 7-term Blackman-Harris window."""
    angle = 2 * math.pi * np.arange(length) / length
    return sum((-1) ** m * term * np.cos(m * angle) for m, term in enumerate(WINDOW_TERMS))


def power_spectrum(signal):
    """One-sided power of each bin, in squared signal units.

    The window-weighted mean is taken out first, which clears the DC lobe of
    a periodic window exactly and leaves bin 0 empty. A plain mean would leave
    a lobe wherever the record is not stationary, as after the loop's start.
    Noise in the lowest bins goes partly with the lobe, about a tenth of a
    1/f spectrum counted from the lowest bin.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 64:
        raise DataError("a spectrum needs a row of at least 64 samples")
    if not np.all(np.isfinite(signal)):
        raise DataError("the signal holds a value that is not finite")
    weights = window(signal.size)
    level = np.dot(weights, signal) / weights.sum()
    spectrum = np.fft.rfft((signal - level) * weights)
    power = np.abs(spectrum) ** 2 / (signal.size * np.sum(weights ** 2))
    power[1:] *= 2
    if signal.size % 2 == 0:
        power[-1] /= 2
    return power


def band_powers(signal, tone_bin, band_bin):
    """Tone power and in-band noise plus distortion power, squared signal units.

    The tone takes the window's main lobe around its bin. Every other bin from
    1 to band_bin is noise, and the noise under the lobe is taken as the mean
    of the bins on either side of it.
    """
    power = power_spectrum(signal)
    if not 2 * LOBE < tone_bin <= band_bin - 2 * LOBE or band_bin >= power.size:
        raise DataError(f"tone bin {tone_bin} must lie inside the band of {band_bin} bins, "
                        f"clear of DC and the band edge by {2 * LOBE} bins")
    lobe = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    noise_bins = np.setdiff1d(np.arange(1, band_bin + 1), lobe)
    sides = np.concatenate([lobe[0] - 1 - np.arange(LOBE), lobe[-1] + 1 + np.arange(LOBE)])

    tone_power = float(power[lobe].sum())
    noise_power = float(power[noise_bins].sum() + lobe.size * power[sides].mean())
    return tone_power, noise_power


def sndr_db(signal, tone_bin, band_bin):
    tone_power, noise_power = band_powers(signal, tone_bin, band_bin)
    if noise_power <= 0:
        raise DataError("no noise in the band")
    return 10 * math.log10(tone_power / noise_power)


# ------------------------------------------------------------------------------
# Bitstream files
# ------------------------------------------------------------------------------

def read_bitstream(path):
    """Bits of a file as +1 and -1.

    The first line is `bits N`, then N lines each hold one bit, either all in
    +1/-1 (written 1, +1 or -1) or all in 1/0. Every line ends in a newline, so
    a file cut short in its last line is caught as well as a short count.
    """
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    if not text.strip():
        raise DataError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise DataError(f"{path}: truncated, the last line has no end")

    lines = text.splitlines()
    words = lines[0].split()
    if len(words) != 2 or words[0] != "bits" or not words[1].isdecimal():
        raise DataError(f"{path}: line 1 is {lines[0]!r}, not 'bits N'")
    count = int(words[1])
    rows = lines[1:]
    if len(rows) != count:
        raise DataError(f"{path}: truncated or padded, {len(rows)} bits where the header says {count}")

    values = {"1": 1.0, "+1": 1.0, "-1": -1.0, "0": 0.0}
    bits = np.empty(count)
    for number, row in enumerate(rows, start=2):
        word = row.strip()
        if word not in values:
            raise DataError(f"{path}: line {number} is {row!r}, not one of 1, +1, -1, 0")
        bits[number - 2] = values[word]
    if count == 0:
        raise DataError(f"{path}: no bits")
    if np.any(bits == 0) and np.any(bits == -1):
        raise DataError(f"{path}: mixes 0 and -1, so its coding is unclear")
    return np.where(bits > 0, 1.0, -1.0)


def write_bitstream(path, bits):
    """Writes +1 and -1 bits in the form that read_bitstream reads."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.abs(bits) == 1):
        raise DataError("a bitstream holds only +1 and -1")
    with open(path, "w") as stream:
        stream.write(f"bits {bits.size}\n")
        stream.writelines("+1\n" if bit > 0 else "-1\n" for bit in bits)
