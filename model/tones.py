# ==============================================================================
# tones.py             model SNDR over the tone phases
# ==============================================================================

import math

import numpy as np

from measure.sndr import PHASES, POINTS, TONE_BIN, TONE_VOLTS, band_powers
from model.loop import simulate


def tone(phase, points=POINTS, amplitude=TONE_VOLTS, bin_number=TONE_BIN):
    return amplitude * np.sin(2 * math.pi * bin_number * np.arange(points) / points + phase)


def phase_powers(parameters, seed=0, points=POINTS, phases=PHASES):
    """Tone and noise power (V^2 at the input) of the run at each tone phase.

    The phases are spread over half a period because the ideal loop is odd,
    so a phase and its opposite give the same pattern. Each phase has its own
    noise seed, seed plus its index.
    """
    band_bin = points // (2 * parameters.osr)
    results = []
    for index, phase in enumerate(phases):
        bits, _, _ = simulate(parameters, tone(phase, points), seed + index)
        signal, noise = band_powers(bits, TONE_BIN, band_bin)
        results.append((signal * parameters.vref ** 2, noise * parameters.vref ** 2))
    return results


def model_sndr(parameters, seed=0, points=POINTS):
    """Mean SNDR in dB over the four tone phases, and each phase's SNDR."""
    phases = [10 * math.log10(signal / noise) for signal, noise in phase_powers(parameters, seed, points)]
    return sum(phases) / len(phases), phases
