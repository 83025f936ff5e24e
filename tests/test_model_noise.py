# ==============================================================================
# test_model_noise.py  noise terms, flicker sequence and their budget
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from model import noise
from measure.bitstream import DataError
from model.flicker import band_power, bin_powers, flicker_density, flicker_sequence, thermal_floor
from model.loop import LoopParameters, noise_sources, simulate
from measure.sndr import TONE_BIN as TONE
from measure.sndr import band_powers
from model.tones import tone

RATE = 2.56e6
POINTS = 2 ** 16
LOWEST = RATE / POINTS                   # 39.06 Hz
BAND = 10e3


def carried(parameters, seed=2, phase=0.3):
    """Bitstream noise over the noise drawn at the input plus quantization, in dB.

    The drawn sequence is measured with the same estimator as the bits, so the
    scatter of its realization drops out.
    """
    u = tone(phase)
    bits, _, _ = simulate(parameters, u, seed)
    drawn, _ = noise_sources(parameters, POINTS, seed)
    ideal, _, _ = simulate(LoopParameters.ideal(), u)
    vref = parameters.vref
    found = band_powers(bits, TONE, 256)[1]
    expected = band_powers((u + drawn) / vref, TONE, 256)[1] + band_powers(ideal, TONE, 256)[1]
    return 10 * math.log10(found / expected)


def one_over_f(at_1k, floor=0.0):
    """Density of at_1k V/rtHz at 1 kHz falling as 1/f, on a thermal floor."""
    frequency = np.logspace(0, 8, 161)
    return frequency, at_1k ** 2 * 1e3 / frequency + floor


# ------------------------------------------------------------------------------
# OTA1 thermal term
# ------------------------------------------------------------------------------

# en 10 nV/rtHz, GBW 20 MHz, Cs1 2 pF, Ci1 8 pF, Cp_top 0.5 pF, island 1.5 pF:
# beta = 8 / 12 and the top-plate factor (1 + 0.5/2)^2 = 1.5625
ROUGH = dataclasses.replace(LoopParameters.ideal(), noise=True, en1=10e-9, gbw1=20e6,
                            cp_top=0.5e-12, c_island=1.5e-12)
BY_HAND = 1e-16 * (math.pi / 2) * (8 / 12) * 20e6 * 1.5625 / 128


def test_thermal_term_by_hand():
    assert noise.ota1_thermal(ROUGH) == pytest.approx(BY_HAND, rel=1e-9)


def test_thermal_term_keeps_the_top_plate_factor():
    without = BY_HAND / 1.5625
    assert abs(noise.ota1_thermal(ROUGH) - without) > 0.5 * without


def test_thermal_term_does_not_take_the_island_as_the_factor():
    island = BY_HAND / 1.5625 * (1 + 1.5 / 2) ** 2
    assert abs(noise.ota1_thermal(ROUGH) - island) > 0.3 * island


def test_island_only_lowers_beta():
    larger = dataclasses.replace(ROUGH, c_island=5.5e-12)
    assert noise.ota1_thermal(larger) == pytest.approx(BY_HAND * (8 / 16) / (8 / 12), rel=1e-9)


def test_loop_draws_the_thermal_term():
    # kT/C 6.5e-11 V^2 beside a thermal term of about 1e-8 V^2
    loud = dataclasses.replace(ROUGH, en1=200e-9)
    first, _ = noise_sources(loud, POINTS, seed=3)
    expected = (noise.ota1_thermal(loud) + noise.ktc(loud)) * loud.osr
    assert np.var(first) == pytest.approx(expected, rel=0.02)


def test_loop_carries_the_thermal_noise():
    assert carried(dataclasses.replace(ROUGH, en1=200e-9)) == pytest.approx(0, abs=0.25)


# ------------------------------------------------------------------------------
# kT/C and flicker terms
# ------------------------------------------------------------------------------

def test_ktc_term_at_105_c_meets_its_line():
    hot = dataclasses.replace(LoopParameters.ideal(), noise=True, temperature=105)
    assert noise.ktc(hot) == pytest.approx(4 * 1.380649e-23 * 378.15 / 2e-12 / 128, rel=1e-9)
    assert noise.ktc(hot) == pytest.approx(noise.BUDGET["ktc"], rel=0.01)


def test_flicker_term_at_90_nv_meets_its_line():
    frequency, density = one_over_f(90e-9, floor=(11e-9) ** 2)
    parameters = dataclasses.replace(LoopParameters.ideal(), noise=True, noise_frequency=frequency,
                                     noise_density=density)
    expected = (90e-9) ** 2 * 1e3 * math.log(BAND / LOWEST)
    assert noise.ota1_flicker(parameters) == pytest.approx(expected, rel=1e-3)
    assert noise.ota1_flicker(parameters) == pytest.approx(noise.BUDGET["ota1_flicker"], rel=0.01)


def test_flicker_integral_of_one_over_f():
    frequency, density = one_over_f(60e-9)
    assert band_power(frequency, density, LOWEST, BAND) == pytest.approx(
        (60e-9) ** 2 * 1e3 * math.log(BAND / LOWEST), rel=1e-9)


def test_flicker_integral_of_a_sparse_power_law():
    frequency = np.array([1.0, 1e3, 1e6])
    density = 1e-12 * frequency ** -0.7
    exact = 1e-12 / 0.3 * (BAND ** 0.3 - LOWEST ** 0.3)
    assert band_power(frequency, density, LOWEST, BAND) == pytest.approx(exact, rel=1e-9)


# ------------------------------------------------------------------------------
# Thermal floor, minimum in either order
# ------------------------------------------------------------------------------

def test_floor_is_the_lowest_point_when_it_comes_last():
    assert thermal_floor([1.0, 10.0, 100.0], [9.0, 4.0, 1.0]) == (1.0, 100.0)


def test_floor_is_the_lowest_point_when_it_comes_first():
    assert thermal_floor([1.0, 10.0, 100.0], [1.0, 4.0, 9.0]) == (1.0, 1.0)


def test_flicker_is_the_excess_below_the_floor_only():
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    _, flicker = flicker_density(frequency, [9.0, 5.0, 2.0, 3.0, 6.0])
    assert flicker.tolist() == [7.0, 3.0, 0.0, 0.0, 0.0]


def test_floor_given_by_hand():
    _, flicker = flicker_density([1.0, 10.0, 100.0], [9.0, 5.0, 2.0], floor=1.0)
    assert flicker.tolist() == [8.0, 4.0, 0.0]


@pytest.mark.parametrize("frequency, density", [
    ([10.0, 1.0], [1.0, 2.0]),
    ([0.0, 1.0], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, -2.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0], [1.0]),
    ([1.0, 2.0], [1.0, math.nan]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(DataError):
        thermal_floor(frequency, density)


# ------------------------------------------------------------------------------
# Flicker sequence
# ------------------------------------------------------------------------------

def in_band(sequence):
    spectrum = np.fft.rfft(sequence)
    return 2 * np.sum(np.abs(spectrum[1:257]) ** 2) / sequence.size ** 2


def test_bin_powers_sum_to_the_band_integral():
    frequency, density = one_over_f(60e-9)
    expected = band_power(frequency, density, LOWEST, BAND)
    assert bin_powers(frequency, density, POINTS, RATE)[1:257].sum() == pytest.approx(expected, rel=1e-3)


def test_sequence_carries_the_band_integral():
    frequency, density = one_over_f(60e-9)
    expected = band_power(frequency, density, LOWEST, BAND)
    found = [in_band(flicker_sequence(frequency, density, POINTS, RATE, np.random.default_rng(seed)))
             for seed in range(48)]
    assert np.mean(found) == pytest.approx(expected, rel=0.06)


def test_sequence_repeats_with_its_seed():
    frequency, density = one_over_f(60e-9)
    first = flicker_sequence(frequency, density, 1024, RATE, np.random.default_rng(4))
    again = flicker_sequence(frequency, density, 1024, RATE, np.random.default_rng(4))
    assert np.array_equal(first, again)


def test_loop_carries_the_flicker_noise():
    frequency, density = one_over_f(1e-6)
    loud = dataclasses.replace(LoopParameters.ideal(), noise=True, noise_frequency=frequency,
                               noise_density=density)
    assert carried(loud) == pytest.approx(0, abs=0.25)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def test_budget_lines_and_their_room():
    assert noise.BUDGET == {"quantization": 1.12e-10, "ktc": 8.2e-11, "ota1_thermal": 2.2e-11,
                            "ota1_flicker": 4.5e-11, "loop_errors": 1.5e-11,
                            "input_sampling": 1.0e-11}
    assert noise.ALLOWED == pytest.approx(noise.SIGNAL / 1e8)
    assert sum(noise.BUDGET.values()) < noise.ALLOWED


def test_ideal_loop_has_quantization_only():
    found = noise.terms(LoopParameters.ideal())
    assert found["loop_errors"][0] == 0
    assert found["ktc"][0] == found["ota1_thermal"][0] == found["ota1_flicker"][0] == 0
    assert found["quantization"][0] == pytest.approx(found["total"][0])
    assert 8e-11 < found["quantization"][0] < 1.3e-10


def test_report_lines_are_name_value_pairs():
    lines = noise.report_lines(LoopParameters.typical())
    names = [line.split(" = ")[0] for line in lines]
    assert "sndr_db" in names and "ota1_thermal_v2" in names and "loop_errors_budget_v2" in names
    for line in lines:
        name, value = line.split(" = ")
        float(value)


# ------------------------------------------------------------------------------
# Input sampling
# ------------------------------------------------------------------------------

SAMPLED = np.linspace(-0.3, 0.3, 13)


def test_straight_sampling_errors_add_no_sampling_term():
    line = 2e-3 - 4e-3 * SAMPLED
    straight = dataclasses.replace(LoopParameters.ideal(), sample_inputs=SAMPLED, sample_high=line,
                                   sample_low=-line[::-1])
    assert noise.input_sampling(straight) == 0


def test_bent_sampling_errors_add_their_harmonics():
    # a cubic bend of 2 mV at full scale puts its third harmonic in the band
    bend = 2e-3 * (SAMPLED / 0.3) ** 3
    bent = dataclasses.replace(LoopParameters.ideal(), sample_inputs=SAMPLED, sample_high=bend,
                               sample_low=bend)
    assert noise.input_sampling(bent) > 1e-9
    assert noise.loop_errors(bent) < 1e-10


def test_small_bend_term_grows_with_its_square():
    # the smaller bend is scaled up and back, the larger one taken nearly as it is
    def term(volts):
        bend = volts * (SAMPLED / 0.3) ** 3
        bent = dataclasses.replace(LoopParameters.ideal(), sample_inputs=SAMPLED, sample_high=bend,
                                   sample_low=bend)
        return noise.input_sampling(bent)
    small, large = term(1e-4), term(1e-3)
    assert small > 0
    assert large / small == pytest.approx(100, rel=0.3)


def test_no_sampling_curves_no_sampling_term():
    assert noise.input_sampling(LoopParameters.typical()) == 0
