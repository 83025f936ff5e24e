# ==============================================================================
# test_estimate.py     input estimate from the bits and y1
# ==============================================================================

import numpy as np
import pytest

from measure.bitstream import DataError
from measure.estimate import input_estimate, run_estimate
from model.loop import LoopParameters, simulate

PERIOD = 390.625e-9
VDD = 1.2


def ideal_run(level, cycles, vos1=0.0, vos_comp=0.0):
    """Decisions and y1 at the start of each cycle of the ideal loop, and the true input in FS."""
    loop = LoopParameters(noise=False, vos1=vos1, vos_comp=vos_comp)
    bits, y1, _ = simulate(loop, np.full(cycles, level * loop.vref))
    return loop, bits, y1, level + vos1 / loop.vref


# ------------------------------------------------------------------------------
# Known answers on the ideal loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level", [-0.6, -0.25, 0.0, 0.13, 0.6])
@pytest.mark.parametrize("cycles", [20, 61, 200])
def test_ideal_loop_with_offsets_is_exact(level, cycles):
    loop, bits, y1, truth = ideal_run(level, cycles, vos1=2.1e-3, vos_comp=-1.3e-3)
    transfers = cycles - 1
    estimate = input_estimate(bits[:transfers], y1[0], y1[transfers], loop.a1, loop.vref)
    assert estimate == pytest.approx(truth, abs=1e-12)


def test_mean_alone_misses_where_the_estimate_holds():
    loop, bits, y1, truth = ideal_run(0.3, 41, vos1=1e-3)
    assert abs(bits[:40].mean() - truth) > 1e-3
    assert input_estimate(bits[:40], y1[0], y1[40], loop.a1, loop.vref) == pytest.approx(truth, abs=1e-12)


def largest_swing(y1, least=20):
    """End index after which y1 has moved most from its start."""
    return least + int(np.argmax(np.abs(y1[least:] - y1[0])))


def test_wrong_a1_fails():
    loop, bits, y1, truth = ideal_run(0.37, 80, vos1=1e-3)
    end = largest_swing(y1)
    wrong = input_estimate(bits[:end], y1[0], y1[end], 2 * loop.a1, loop.vref)
    assert abs(wrong - truth) > 1e-3


def test_wrong_sign_fails():
    loop, bits, y1, truth = ideal_run(0.37, 80)
    end = largest_swing(y1)
    assert abs(input_estimate(-bits[:end], y1[0], y1[end], loop.a1, loop.vref) - truth) > 0.1
    assert abs(input_estimate(bits[:end], y1[end], y1[0], loop.a1, loop.vref) - truth) > 1e-3


def test_y1_one_cycle_late_fails():
    loop, bits, y1, truth = ideal_run(0.37, 80)
    end = next(end for end in range(40, 79) if bits[end] != bits[0])
    late = input_estimate(bits[:end], y1[0], y1[end + 1], loop.a1, loop.vref)
    shifted = input_estimate(bits[1:end + 1], y1[0], y1[end], loop.a1, loop.vref)
    assert abs(late - truth) > 1e-3
    assert abs(shifted - truth) > 1e-3


@pytest.mark.parametrize("decisions", [[], [1, 0, 1], [[1, -1], [1, 1]], [1, -1, 2]])
def test_bad_decisions_fail(decisions):
    with pytest.raises(DataError):
        input_estimate(decisions, 0.0, 0.1, 0.25, 0.5)


@pytest.mark.parametrize("a1, vref, first", [(0, 0.5, 0.0), (0.25, -0.5, 0.0), (0.25, 0.5, np.nan)])
def test_bad_scale_or_y1_fails(a1, vref, first):
    with pytest.raises(DataError):
        input_estimate([1, -1, 1], first, 0.1, a1, vref)


# ------------------------------------------------------------------------------
# Estimate from waveforms
# ------------------------------------------------------------------------------

def waveform(bits, y1, release_cycle=3, points=400, lag=1):
    """A mod_dc record of the loop: y1 held through p1 and moved in p2, dout lag cycles behind."""
    cycles = len(bits)
    start = PERIOD / 4
    time = np.arange((release_cycle + cycles + 1) * points) * PERIOD / points
    phase = (time - start) / PERIOD
    cycle = np.floor(phase).astype(int)
    clk = np.where((phase - cycle) < 0.5, VDD, 0.0)
    clk[time < start] = 0.0
    index = np.clip(cycle - release_cycle, 0, cycles - 1)
    settled = np.where((phase - cycle) < 0.5, y1[index], y1[np.clip(index + 1, 0, cycles - 1)])
    settled[cycle < release_cycle] = 0.0
    held = np.where(cycle - release_cycle >= lag, bits[np.clip(cycle - release_cycle - lag, 0, cycles - 1)], -1)
    reset = np.where(time < start + (release_cycle + 0.01) * PERIOD, VDD, 0.0)
    return {
        "time": time, "v(clk)": clk, "v(dout)": np.where(held > 0, VDD, 0.0),
        "v(xdut.int_rst)": reset, "v(xdut.y1p)": 0.6 + settled / 2, "v(xdut.y1n)": 0.6 - settled / 2,
    }


def test_waveform_estimate_is_exact():
    loop, bits, y1, truth = ideal_run(0.27, 70, vos1=1.5e-3)
    wave = waveform(bits, y1)
    assert run_estimate(wave, PERIOD, VDD, loop.a1, loop.vref, 60) == pytest.approx(truth, abs=1e-12)


def test_waveform_with_dout_a_cycle_later_fails():
    loop, bits, y1, truth = ideal_run(0.27, 70, vos1=1.5e-3)
    wave = waveform(bits, y1, lag=2)
    estimates = [run_estimate(wave, PERIOD, VDD, loop.a1, loop.vref, cycles) for cycles in range(40, 61)]
    assert max(abs(estimate - truth) for estimate in estimates) > 1e-3


def test_short_record_fails():
    loop, bits, y1, _ = ideal_run(0.27, 30)
    with pytest.raises(DataError, match="whole cycles"):
        run_estimate(waveform(bits, y1), PERIOD, VDD, loop.a1, loop.vref, 60)


def test_record_never_released_fails():
    loop, bits, y1, _ = ideal_run(0.27, 30)
    wave = waveform(bits, y1)
    wave["v(xdut.int_rst)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(DataError, match="released"):
        run_estimate(wave, PERIOD, VDD, loop.a1, loop.vref, 20)
