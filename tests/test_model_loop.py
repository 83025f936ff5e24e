# ==============================================================================
# test_model_loop.py   modulator loop equations, errors and SQNR
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from measure.bitstream import DataError
from model.loop import LoopParameters, dc_mean, sampling_errors, settle, simulate, transfer
from model.tones import model_sndr, tone

IDEAL = LoopParameters.ideal()


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

def test_first_cycles_follow_the_difference_equations():
    u = np.array([0.1, -0.2, 0.15, 0.05, 0.0])
    bits, y1, y2 = simulate(IDEAL, u)

    # by hand, a1 = 0.25, a2 = 0.5, b2 = 0.25, Vref = 0.5
    h1, h2 = [0.0], [0.0]
    for n in range(4):
        d = 1 if h2[n] > 0 else -1
        assert bits[n] == d
        h1.append(h1[n] + 0.25 * (u[n] - d * 0.5))
        h2.append(h2[n] + 0.5 * h1[n] - 0.25 * d * 0.5)
    assert y1 == pytest.approx(h1, abs=1e-15)
    assert y2 == pytest.approx(h2, abs=1e-15)


def test_second_integrator_moves_an_eighth_volt_per_bit():
    _, y1, y2 = simulate(IDEAL, [0.0, 0.0])
    assert y1[0] == 0 and y2[1] - y2[0] == pytest.approx(0.125)


def test_ideal_sqnr_reaches_83_db():
    mean, phases = model_sndr(IDEAL)
    assert len(phases) == 4
    assert mean == pytest.approx(sum(phases) / 4)
    assert mean >= 83


def test_dac_weight_of_one_half_loses_the_sqnr():
    mean, _ = model_sndr(dataclasses.replace(IDEAL, b2=0.5))
    assert mean < 83
    assert mean < model_sndr(IDEAL)[0] - 3


def test_dc_mean_of_quarter_scale():
    assert dc_mean(IDEAL, 0.25, cycles=200, settling=8) == pytest.approx(0.25, abs=0.005)
    assert dc_mean(IDEAL, -0.25, cycles=200, settling=8) == pytest.approx(-0.25, abs=0.005)


def test_states_stay_inside_their_range():
    _, y1, y2 = simulate(IDEAL, np.full(200, 0.125))
    assert np.abs(y1).max() < 0.4 and np.abs(y2).max() < 0.4


def test_empty_input_fails():
    with pytest.raises(DataError):
        simulate(IDEAL, [])


# ------------------------------------------------------------------------------
# Finite gain
# ------------------------------------------------------------------------------

def test_finite_gain_leak_matches_the_closed_form():
    gain, cs, ci, cp, v = 50.0, 2e-12, 8e-12, 0.5e-12, 1e-3
    y = 0.0
    for _ in range(100):
        y = transfer(y, cs * v, cs, ci, cp, gain)

    # a pole of (Ci(A + 1) + Cp) / (Ci(A + 1) + Cp + Cs) towards A v
    pole = (ci * (gain + 1) + cp) / (ci * (gain + 1) + cp + cs)
    assert y == pytest.approx(gain * v * (1 - pole ** 100), rel=1e-12)
    assert y < 0.9 * 100 * (cs / ci) * v


def test_finite_gain_settles_at_gain_times_input():
    y = 0.0
    for _ in range(20000):
        y = transfer(y, 2e-12 * 1e-3, 2e-12, 8e-12, 0.5e-12, 50.0)
    assert y == pytest.approx(50 * 1e-3, rel=1e-9)


def test_infinite_gain_integrates_exactly():
    assert transfer(0.1, 2e-12 * 0.3, 2e-12, 8e-12, 1e-12, math.inf) == pytest.approx(0.1 + 0.25 * 0.3)


# ------------------------------------------------------------------------------
# Settling and slew
# ------------------------------------------------------------------------------

def test_large_step_moves_slew_rate_times_time():
    assert settle(0.0, 10.0, 10e-9, 11e6, 180e-9) == pytest.approx(11e6 * 180e-9)
    assert settle(0.0, -10.0, 10e-9, 11e6, 180e-9) == pytest.approx(-11e6 * 180e-9)


def test_small_step_settles_exponentially():
    assert settle(0.0, 0.05, 10e-9, 11e6, 30e-9) == pytest.approx(0.05 * (1 - math.exp(-3)))


def test_slew_then_settle():
    step, tau, rate = 0.5, 10e-9, 11e6
    slewing = step / rate - tau
    expected = step - rate * tau * math.exp(-(60e-9 - slewing) / tau)
    assert settle(0.0, step, tau, rate, 60e-9) == pytest.approx(expected)


def test_slew_and_linear_pieces_meet():
    tau, rate = 10e-9, 11e6
    edge = rate * tau
    below, above = settle(0.0, edge * (1 - 1e-9), tau, rate, 25e-9), settle(0.0, edge * (1 + 1e-9), tau, rate, 25e-9)
    assert above == pytest.approx(below, rel=1e-6)


def test_loop_integrator_slews_through_the_whole_phase():
    slow = dataclasses.replace(IDEAL, gbw1=21e6, slew1=0.2e6)
    _, y1, _ = simulate(slow, [0.25, 0.25])
    assert y1[1] == pytest.approx(0.2e6 * 180e-9)


# ------------------------------------------------------------------------------
# Noise in the loop
# ------------------------------------------------------------------------------

def test_same_seed_same_bits():
    typical = LoopParameters.typical()
    first, _, _ = simulate(typical, tone(0.0, 4096), seed=7)
    again, _, _ = simulate(typical, tone(0.0, 4096), seed=7)
    other, _, _ = simulate(typical, tone(0.0, 4096), seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_noise_off_is_deterministic_across_seeds():
    quiet = dataclasses.replace(LoopParameters.typical(), noise=False)
    assert np.array_equal(simulate(quiet, tone(0.0, 4096), 1)[0], simulate(quiet, tone(0.0, 4096), 2)[0])


def test_thermal_noise_needs_a_finite_gbw():
    with pytest.raises(DataError):
        simulate(dataclasses.replace(IDEAL, noise=True, en1=10e-9), tone(0.0, 64))


# ------------------------------------------------------------------------------
# Input sampling
# ------------------------------------------------------------------------------

SAMPLED = np.linspace(-0.3, 0.3, 13)


def test_sampling_error_follows_the_previous_decision():
    u = np.array([0.1, -0.2, 0.15, 0.05, 0.0, 0.12, -0.07])
    errors = dataclasses.replace(IDEAL, sample_inputs=SAMPLED, sample_high=np.full(13, 0.01),
                                 sample_low=np.full(13, -0.03))
    bits, y1, _ = simulate(errors, u)

    # by hand: the bottom plates start from the last DAC level, +vref at first
    h1, h2, last = [0.0], [0.0], 1
    for n in range(6):
        v = u[n] + (0.01 if last > 0 else -0.03)
        d = 1 if h2[n] > 0 else -1
        assert bits[n] == d
        h1.append(h1[n] + 0.25 * (v - d * 0.5))
        h2.append(h2[n] + 0.5 * h1[n] - 0.25 * d * 0.5)
        last = d
    assert y1 == pytest.approx(h1, abs=1e-15)


def test_equal_sampling_errors_act_as_an_input_offset():
    u = tone(0.0, 4096)
    shift = 0.004 + 0.01 * SAMPLED ** 2
    errors = dataclasses.replace(IDEAL, sample_inputs=SAMPLED, sample_high=shift, sample_low=shift)
    expected = simulate(IDEAL, u + np.interp(u, SAMPLED, shift))[0]
    assert np.array_equal(simulate(errors, u)[0], expected)


def test_sampling_errors_interpolate_between_inputs():
    errors = dataclasses.replace(IDEAL, sample_inputs=np.array([-0.3, 0.0, 0.3]),
                                 sample_high=np.array([0.0, 2e-3, 0.0]), sample_low=np.zeros(3))
    high, low = sampling_errors(errors, np.array([-0.15, 0.15, 0.5]))
    assert high == pytest.approx([1e-3, 1e-3, 0.0])
    assert low == pytest.approx([0.0, 0.0, 0.0])


def test_bent_sampling_costs_the_sqnr():
    bend = 0.4 * SAMPLED ** 3
    bent = dataclasses.replace(IDEAL, sample_inputs=SAMPLED, sample_high=bend, sample_low=bend)
    assert model_sndr(bent)[0] < model_sndr(IDEAL)[0] - 10


def test_falling_sample_inputs_fail():
    errors = dataclasses.replace(IDEAL, sample_inputs=SAMPLED[::-1], sample_high=np.zeros(13),
                                 sample_low=np.zeros(13))
    with pytest.raises(DataError, match="rising"):
        simulate(errors, [0.0, 0.1])
