# ==============================================================================
# test_settling.py     settling-time measurement on known responses
# ==============================================================================

import math

import numpy as np
import pytest

import make_int1_step_case
from measure import post_step
from measure.bitstream import DataError
from measure.settling import settle_time

TAU = 20e-9


def rc_step(height=0.25, start=10e-9, stop=2e-6, step=0.05e-9):
    time = np.arange(0, stop, step)
    signal = np.where(time < start, 0.0, height * (1 - np.exp(-(time - start) / TAU)))
    return time, signal, start


def test_rc_settles_in_6_91_tau():
    time, signal, start = rc_step()
    settle, step = settle_time(time, signal, start, start + 1.5e-6)
    assert settle == pytest.approx(math.log(1000) * TAU, rel=2e-3)
    assert step == pytest.approx(0.25, rel=1e-6)


def test_falling_step_settles_alike():
    time, signal, start = rc_step(height=-0.25)
    settle, step = settle_time(time, signal, start, start + 1.5e-6)
    assert settle == pytest.approx(math.log(1000) * TAU, rel=2e-3)
    assert step < 0


def test_twice_the_time_constant_is_caught():
    time, signal, start = rc_step()
    slow = np.where(time < start, 0.0, 0.25 * (1 - np.exp(-(time - start) / (2 * TAU))))
    assert settle_time(time, slow, start, start + 1.5e-6)[0] == pytest.approx(2 * math.log(1000) * TAU, rel=2e-3)


def test_ringing_counts_its_last_excursion():
    time = np.arange(0, 1e-6, 0.05e-9)
    signal = 0.25 * (1 - np.exp(-time / 40e-9) * np.cos(2 * np.pi * time / 50e-9))
    settle, _ = settle_time(time, signal, 0.0, 0.9e-6)
    envelope = math.log(1000) * 40e-9
    assert envelope - 50e-9 < settle <= envelope + 1e-9


def test_window_outside_run_fails():
    time, signal, start = rc_step(stop=0.5e-6)
    with pytest.raises(DataError):
        settle_time(time, signal, start, start + 1e-6)


def test_no_step_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(DataError):
        settle_time(time, np.zeros_like(time), 0.1e-6, 0.9e-6)


# ------------------------------------------------------------------------------
# Whole post-processing on synthetic runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("int1_step")
    make_int1_step_case.write_all(folder)
    return folder


def test_step_run_gives_rc_settling_and_dip(capsys, steps):
    assert post_step.main(["--folder", str(steps / "int1_step_rc"), "--vdd", "1.2"]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["settle_ns"]) == pytest.approx(math.log(1000) * 15, rel=5e-3)
    assert float(found["step_v"]) == pytest.approx(0.25, rel=1e-3)
    assert float(found["sum_dip_v"]) == pytest.approx(0.12, rel=1e-6)


def test_step_run_without_hold_fails(capsys, steps):
    assert post_step.main(["--folder", str(steps / "int1_step_short"), "--vdd", "1.2"]) == 1
    assert "held for 1 us" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["int1_step_deep_p", "int1_step_deep_n"])
def test_dip_takes_the_deeper_summing_node(capsys, steps, case):
    assert post_step.main(["--folder", str(steps / case), "--vdd", "1.2"]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["sum_dip_v"]) == pytest.approx(0.15, rel=1e-6)
