# ==============================================================================
# noise.py             in-band noise terms beside their budget lines
# ==============================================================================

import dataclasses
import math
import sys
import time

import numpy as np

from model.flicker import band_power, flicker_density
from model.loop import LoopParameters, ktc_variance, ota1_thermal_variance
from measure.sampling import deviations
from measure.sndr import POINTS, TONE_VOLTS
from model.tones import model_sndr, phase_powers

# Budget lines (V^2 in band, referred to the input)
BUDGET = {
    "quantization":  1.12e-10,
    "ktc":           8.2e-11,
    "ota1_thermal":  2.2e-11,
    "ota1_flicker":  4.5e-11,
    "loop_errors":   1.5e-11,
    "input_sampling": 1.0e-11,
}
ALLOWED = 3.125e-10                      # 80 dB below the -6 dBFS tone
SIGNAL  = TONE_VOLTS ** 2 / 2            # 31.25 mV^2

# A loop without noise sources leaves a deterministic pattern noise, which
# moves by up to 3 dB with tone phase and by about 10% with any small change
# of the loop. The two pattern terms therefore take eight phases; even so
# their difference scatters by a few 1e-11 V^2.
PATTERN_PHASES = tuple(math.pi * k / 8 for k in range(8))

# Peak-to-peak bend of the input sampling errors at which its noise stands
# far above that scatter while it still grows with the bend's square (the
# slow_cold bend scaled to 0.3, 0.8 and 2.8 mV gave 3.9e-11 to 4.3e-11 V^2)
MAGNIFIED_BEND = 1e-3                    # V
FLAT_BEND      = 1e-9                    # V, rounding of a straight line, far below int1_sample


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def mean_noise(parameters, seed, phases=PATTERN_PHASES):
    runs = phase_powers(parameters, seed, phases=phases)
    return sum(noise for _, noise in runs) / len(runs)


def quantization(parameters, seed=0):
    """In-band noise of the ideal loop, mean over the tone phases."""
    ideal = dataclasses.replace(LoopParameters.ideal(), rate=parameters.rate, osr=parameters.osr,
                                vref=parameters.vref)
    return mean_noise(ideal, seed)


def ktc(parameters):
    if not parameters.noise:
        return 0.0
    return ktc_variance(parameters.cs1, parameters.kelvin) / parameters.osr


def ota1_thermal(parameters):
    if not parameters.noise:
        return 0.0
    return ota1_thermal_variance(parameters) / parameters.osr


def ota1_flicker(parameters, points=POINTS):
    """Flicker integrated from the lowest bin of the record to the band edge."""
    p = parameters
    if not p.noise or p.noise_frequency is None:
        return 0.0
    frequency, flicker = flicker_density(p.noise_frequency, p.noise_density)
    return band_power(frequency, flicker, p.rate / points, p.band)


def straight_sampling(parameters):
    """The loop with each sampling-error curve replaced by its least-squares line."""
    p = parameters
    if p.sample_inputs is None:
        return p
    inputs = np.asarray(p.sample_inputs, dtype=float)
    lines = [curve - deviations(inputs, curve) for curve in (p.sample_high, p.sample_low)]
    return dataclasses.replace(p, sample_high=lines[0], sample_low=lines[1])


def quiet_straight(parameters):
    """The noise-free loop with straight sampling lines, the reference of the two terms below."""
    return straight_sampling(dataclasses.replace(parameters, noise=False))


def loop_errors(parameters, seed=0, quantization_noise=None, straight_noise=None):
    """In-band noise of a run with every non-ideality but no noise source, less quantization.

    The input sampling errors enter as their straight lines, whose offset,
    gain and DAC-level parts the loop handles like its other errors. Both
    runs are deterministic patterns, so the difference can come out slightly
    negative when the errors lie below its scatter.
    """
    if quantization_noise is None:
        quantization_noise = quantization(parameters, seed)
    if straight_noise is None:
        straight_noise = mean_noise(quiet_straight(parameters), seed)
    return straight_noise - quantization_noise


def input_sampling(parameters, seed=0, straight_noise=None):
    """In-band noise that the bend of the input sampling errors adds.

    The noise-free loop with the measured curves less the same loop with
    their straight lines, so that both runs share the linear part. A bend
    of tens of microvolts adds less than the scatter of two deterministic
    patterns, so a bend smaller than MAGNIFIED_BEND peak-to-peak is scaled
    up to it and its noise, which grows with the square of a small bend,
    scaled back down.
    """
    p = parameters
    if p.sample_inputs is None:
        return 0.0
    straight = quiet_straight(p)
    bends = [p.sample_high - straight.sample_high, p.sample_low - straight.sample_low]
    spread = max(float(np.ptp(bend)) for bend in bends)
    if spread < FLAT_BEND:
        return 0.0
    factor = max(1.0, MAGNIFIED_BEND / spread)
    if straight_noise is None:
        straight_noise = mean_noise(straight, seed)
    scaled = dataclasses.replace(straight, sample_high=straight.sample_high + factor * bends[0],
                                 sample_low=straight.sample_low + factor * bends[1])
    return (mean_noise(scaled, seed) - straight_noise) / factor ** 2


def terms(parameters, seed=0):
    """Each term and its budget line (V^2), with their totals."""
    quantization_noise = quantization(parameters, seed)
    straight_noise = mean_noise(quiet_straight(parameters), seed)
    values = {
        "quantization":  quantization_noise,
        "ktc":           ktc(parameters),
        "ota1_thermal":  ota1_thermal(parameters),
        "ota1_flicker":  ota1_flicker(parameters),
        "loop_errors":   loop_errors(parameters, seed, quantization_noise, straight_noise),
        "input_sampling": input_sampling(parameters, seed, straight_noise),
    }
    found = {name: (value, BUDGET[name]) for name, value in values.items()}
    found["total"] = (sum(values.values()), ALLOWED)
    return found


def report_lines(parameters, seed=0):
    """name = value lines of the SNDR and of every term beside its line."""
    mean, phases = model_sndr(parameters, seed)
    lines = [f"sndr_db = {mean:.2f}"]
    lines += [f"sndr_phase{index}_db = {value:.2f}" for index, value in enumerate(phases)]
    found = terms(parameters, seed)
    for name, (value, line) in found.items():
        lines.append(f"{name}_v2 = {value:.3e}")
        lines.append(f"{name}_budget_v2 = {line:.3e}")
    lines.append(f"sndr_from_terms_db = {10 * math.log10(SIGNAL / found['total'][0]):.2f}")
    return lines


# ------------------------------------------------------------------------------
# Quick check
# ------------------------------------------------------------------------------

def main():
    for name, parameters in (("ideal", LoopParameters.ideal()), ("typical", LoopParameters.typical())):
        start = time.perf_counter()
        lines = report_lines(parameters)
        print(f"# {name} loop, {time.perf_counter() - start:.1f} s")
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
