# ==============================================================================
# loop.py              second-order modulator loop, sample by sample
# ==============================================================================

import dataclasses
import math

import numpy as np

from measure.bitstream import DataError, sinc2_mean
from model.flicker import flicker_sequence

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
INFINITE = math.inf


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class LoopParameters:
    """Loop figures in SI units, voltages differential.

    Cs1 and Ci1 are the means of the two sides. The integrator-2 weights a2
    and b2 are the measured ratios (Cs2/Ci2 and Cd2/Ci2), and cs2 serves only
    its kT/C. noise_frequency and noise_density are OTA1's input-referred
    .noise spectrum, from which the flicker sequence is drawn. With noise off,
    kT/C and every OTA noise source are left out. The sampling errors are what
    Cs1 holds less the input, at the inputs sample_inputs, after the DAC has
    left the bottom plates at +vref or at -vref; without them the input is
    sampled exactly.
    """

    # clock and reference
    rate:            float = 2.56e6      # Hz
    osr:             int   = 128
    vref:            float = 0.5         # V, full scale
    t_settle:        float = 180e-9      # s, charge-transfer time of both integrators
    temperature:     float = 27.0        # C

    # integrator 1
    cs1:             float = 2e-12       # F
    ci1:             float = 8e-12       # F
    cp_top:          float = 0.0         # F, switched top-plate node of Cs1
    c_island:        float = 0.0         # F, summing-node island apart from Ci1
    gain1:           float = INFINITE    # V/V
    gbw1:            float = INFINITE    # Hz
    slew1:           float = INFINITE    # V/s, differential output
    vos1:            float = 0.0         # V, input-referred
    sample_inputs:   object = None       # V, array
    sample_high:     object = None       # V, held error after +vref, array
    sample_low:      object = None       # V, held error after -vref, array
    en1:             float = 0.0         # V/rtHz, thermal floor
    noise_frequency: object = None       # Hz, array
    noise_density:   object = None       # V^2/Hz, array

    # integrator 2
    a2:              float = 0.5
    b2:              float = 0.25
    cs2:             float = 0.5e-12     # F
    ci2:             float = 1e-12       # F
    cp2:             float = 0.0         # F, summing node apart from Cs2, Cd2, Ci2
    gain2:           float = INFINITE    # V/V
    gbw2:            float = INFINITE    # Hz
    slew2:           float = INFINITE    # V/s, differential output

    # comparator and noise
    vos_comp:        float = 0.0         # V
    noise:           bool  = True

    @classmethod
    def ideal(cls):
        """Infinite gain, instant settling, no offset and no noise."""
        return cls(noise=False)

    @classmethod
    def typical(cls):
        """Plausible typical-corner figures for a quick check, not simulated ones."""
        frequency = np.logspace(0, 8, 161)
        density = (60e-9) ** 2 * 1e3 / frequency + (8.7e-9) ** 2
        return cls(gain1=1500, gbw1=21e6, slew1=11e6, cp_top=60e-15, c_island=500e-15,
                   en1=8.7e-9, noise_frequency=frequency, noise_density=density,
                   gain2=400, gbw2=30e6, slew2=20e6, cp2=100e-15)

    # derived figures
    @property
    def a1(self):
        return self.cs1 / self.ci1

    @property
    def a1_loaded(self):
        """a1 as the first integrator sums it at its finite gain (see transfer())."""
        parasitic = self.cp_top + self.c_island
        return self.cs1 / (self.ci1 * (1 + 1 / self.gain1) + (parasitic + self.cs1) / self.gain1)

    @property
    def band(self):
        return self.rate / (2 * self.osr)

    @property
    def beta1(self):
        return self.ci1 / (self.ci1 + self.cs1 + self.cp_top + self.c_island)

    @property
    def beta2(self):
        return 1 / (1 + self.a2 + self.b2 + self.cp2 / self.ci2)

    # time constants, zero for an infinite GBW
    @property
    def tau1(self):
        return 1 / (2 * math.pi * self.beta1 * self.gbw1)

    @property
    def tau2(self):
        return 1 / (2 * math.pi * self.beta2 * self.gbw2)

    @property
    def kelvin(self):
        return self.temperature + KELVIN


# ------------------------------------------------------------------------------
# Integrator steps
# ------------------------------------------------------------------------------

def transfer(y, charge, switched, integrating, parasitic, gain):
    """Output after a complete charge transfer, the OTA input at -y/gain.

    charge is the sum of C v over the switched capacitors (their plates
    against the summing node held at zero in the sampling phase), switched
    their total, parasitic what else hangs on the summing node.
    """
    held = integrating * (1 + 1 / gain)
    return (y * (held + parasitic / gain) + charge) / (held + (parasitic + switched) / gain)


def settle(start, target, tau, slew, time):
    """Output after time, slewing at slew and then settling with tau.

    A step of at most slew*tau settles exponentially. A larger one slews for
    |step|/slew - tau and then settles exponentially for the rest.
    """
    step = target - start
    if tau == 0:
        return start + math.copysign(min(abs(step), slew * time), step)
    if abs(step) <= slew * tau:
        return target - step * math.exp(-time / tau)
    slewing = abs(step) / slew - tau
    if slewing >= time:
        return start + math.copysign(slew * time, step)
    return target - math.copysign(slew * tau, step) * math.exp(-(time - slewing) / tau)


# ------------------------------------------------------------------------------
# Input sampling
# ------------------------------------------------------------------------------

def sampling_errors(parameters, u):
    """Held-voltage error of each input value after +vref and after -vref (V).

    Linear between the measured inputs and held at the end values beyond.
    """
    p = parameters
    if p.sample_inputs is None:
        return np.zeros(u.size), np.zeros(u.size)
    inputs = np.asarray(p.sample_inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise DataError("the sampling errors need rising inputs, at least two")
    return np.interp(u, inputs, p.sample_high), np.interp(u, inputs, p.sample_low)


# ------------------------------------------------------------------------------
# Noise per sample
# ------------------------------------------------------------------------------

def ktc_variance(capacitance, kelvin):
    """Sampling noise of both phases and both sides (V^2 a sample)."""
    return 4 * BOLTZMANN * kelvin / capacitance


def ota1_thermal_variance(parameters):
    """OTA1 thermal noise sampled on Cs1, referred to the input (V^2 a sample).

    Only the switched top-plate node of Cs1 scales the noise. The island's
    capacitance never exchanges charge with Cs1 and only lowers beta.
    """
    p = parameters
    if p.en1 == 0:
        return 0.0
    if math.isinf(p.gbw1):
        raise DataError("OTA1 thermal noise needs a finite GBW")
    return p.en1 ** 2 * (math.pi / 2) * p.beta1 * p.gbw1 * (1 + p.cp_top / p.cs1) ** 2


def noise_sources(parameters, length, seed):
    """Input noise of each integrator (V), one value a cycle."""
    p = parameters
    first, second = np.zeros(length), np.zeros(length)
    if not p.noise:
        return first, second

    # one stream a source, so each draw stays put when another source changes
    ktc1, ktc2, thermal, flicker = (np.random.default_rng(stream)
                                    for stream in np.random.SeedSequence(seed).spawn(4))
    first += ktc1.standard_normal(length) * math.sqrt(ktc_variance(p.cs1, p.kelvin))
    first += thermal.standard_normal(length) * math.sqrt(ota1_thermal_variance(p))
    if p.noise_frequency is not None:
        first += flicker_sequence(p.noise_frequency, p.noise_density, length, p.rate, flicker)
    second += ktc2.standard_normal(length) * math.sqrt(ktc_variance(p.cs2, p.kelvin))
    return first, second


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def simulate(parameters, u, seed=0):
    """Bits (+1 and -1) and the integrator outputs y1, y2 at the start of each cycle.

    u is the differential input in volts, one value a cycle, and both
    integrators start from zero.
    """
    p = parameters
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0:
        raise DataError("the input must be a non-empty row of volts")
    noise1, noise2 = noise_sources(p, u.size, seed)
    after_high, after_low = sampling_errors(p, u)
    inputs = (u + p.vos1 + noise1).tolist()
    samples2 = noise2.tolist()

    # integrator constants
    cd2, cs2_charge = p.b2 * p.ci2, p.a2 * p.ci2
    parasitic1 = p.cp_top + p.c_island
    tau1, tau2 = p.tau1, p.tau2

    bits, y1s, y2s = [], [], []
    y1 = y2 = 0.0
    d = 1.0
    for v, extra, high, low in zip(inputs, samples2, after_high.tolist(), after_low.tolist()):
        y1s.append(y1)
        y2s.append(y2)

        # Cs1 in p1, its bottom plates left at the last DAC level
        v += high if d > 0 else low

        # comparator at p1
        d = 1.0 if y2 + p.vos_comp > 0 else -1.0
        bits.append(d)

        # integrator 1: Cs1 from the input to the DAC reference
        target = transfer(y1, p.cs1 * (v - d * p.vref), p.cs1, p.ci1, parasitic1, p.gain1)
        y1_next = settle(y1, target, tau1, p.slew1, p.t_settle)

        # integrator 2: Cs2 delivers y1 sampled in p1, Cd2 the DAC
        target = transfer(y2, cs2_charge * (y1 + extra) - cd2 * d * p.vref,
                          cs2_charge + cd2, p.ci2, p.cp2, p.gain2)
        y2 = settle(y2, target, tau2, p.slew2, p.t_settle)
        y1 = y1_next

    return np.array(bits), np.array(y1s), np.array(y2s)


def dc_mean(parameters, level=0.25, cycles=200, settling=8, seed=0):
    """Sinc2 mean (FS) of the bits for a constant input of level FS."""
    bits, _, _ = simulate(parameters, np.full(cycles, level * parameters.vref), seed)
    return sinc2_mean(bits, settling)
