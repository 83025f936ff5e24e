# ==============================================================================
# test_bitstream.py    bitstream mean, peaks and waveform reading
# ==============================================================================

import pathlib

import numpy as np
import pytest

import make_mod_dc_case
from measure import post_dc
from measure.bitstream import DataError, crossings, peak, read_info, read_table, sinc2_mean, sinc2_window, to_bits

CASES = pathlib.Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Sinc2 mean
# ------------------------------------------------------------------------------

def test_constant_stream_is_full_scale():
    assert sinc2_mean(np.ones(100)) == 1.0
    assert sinc2_mean(-np.ones(100)) == -1.0


def test_quarter_scale_pattern():
    bits = np.tile([1, 1, -1, 1, -1, 1, 1, -1], 30)
    assert sinc2_mean(bits) == pytest.approx(0.25, abs=0.002)


def test_half_scale_is_not_quarter_scale():
    bits = np.tile([1, 1, 1, -1], 60)
    assert sinc2_mean(bits) == pytest.approx(0.5, abs=0.002)


def test_sign_flip_negates_the_mean():
    bits = np.tile([1, 1, -1, 1, -1, 1, 1, -1], 30)
    assert sinc2_mean(-bits) == pytest.approx(-sinc2_mean(bits))


def test_settling_bits_are_left_out():
    bits = np.concatenate([-np.ones(8), np.ones(100)])
    assert sinc2_mean(bits, settle=8) == 1.0
    assert sinc2_mean(bits, settle=0) < 1.0


# 48 bits of -1 then 144 of +1. Over these 192 bits the triangular window gives
# 0.7448, a rectangular one 0.5, a window one bit late 0.7552 and one bit early
# 0.7342, so the tolerance below tells each of them apart.
ASYMMETRIC = np.concatenate([-np.ones(48), np.ones(144)])


def test_asymmetric_stream_known_answer():
    assert sinc2_mean(ASYMMETRIC, settle=0) == pytest.approx(0.7448, abs=1e-3)


def test_settling_bits_mark_the_window_start():
    bits = np.concatenate([np.ones(8), ASYMMETRIC])
    assert sinc2_mean(bits, settle=8) == pytest.approx(0.7448, abs=1e-3)
    assert sinc2_mean(-bits, settle=8) == pytest.approx(-0.7448, abs=1e-3)


def test_eight_settling_bits_by_default():
    bits = np.concatenate([np.ones(8), ASYMMETRIC])
    assert sinc2_mean(bits) == pytest.approx(0.7448, abs=1e-3)


def test_window_is_triangular():
    weights = sinc2_window(7)
    assert list(weights) == [1, 2, 3, 4, 3, 2, 1]


def test_non_binary_stream_fails():
    with pytest.raises(DataError):
        sinc2_mean([1, 0, -1, 1, 1, 1, 1, 1, 1, 1, 1, 1])


def test_too_short_stream_fails():
    with pytest.raises(DataError):
        sinc2_mean(np.ones(9))


def test_three_bits_after_settling_are_enough():
    settling = np.ones(8)
    assert sinc2_mean(np.concatenate([settling, [1, -1, -1]])) == -0.5
    with pytest.raises(DataError):
        sinc2_mean(np.concatenate([settling, [1, -1]]))


# ------------------------------------------------------------------------------
# Levels, edges and peaks
# ------------------------------------------------------------------------------

def test_levels_to_bits():
    assert list(to_bits([0.0, 1.2, 0.59, 0.61], 1.2)) == [-1, 1, -1, 1]


def test_rising_and_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(crossings(time, signal, 0.5, rising=True)) == [0.5]
    assert list(crossings(time, signal, 0.5, rising=False)) == [2.5]


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_peak_takes_the_largest_magnitude_in_any_order(values):
    assert peak(values)[0] == pytest.approx(0.3)


def test_peak_of_unequal_positive_and_negative():
    assert peak([0.25, -0.2])[0] == pytest.approx(0.25)
    assert peak([-0.2, 0.25])[0] == pytest.approx(0.25)


# ------------------------------------------------------------------------------
# Reading files
# ------------------------------------------------------------------------------

def test_garbled_file_fails():
    with pytest.raises(DataError, match="not a number"):
        read_table(CASES / "garbled.dat", ["time", "v(dout)"])


def test_time_running_backwards_fails():
    with pytest.raises(DataError, match="does not rise"):
        read_table(CASES / "backwards.dat", ["time", "v(dout)"])


def test_missing_column_fails():
    with pytest.raises(DataError, match="no column"):
        read_table(CASES / "garbled.dat", ["time", "v(xdut.y1p)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        read_table(tmp_path / "absent.dat", ["time"])
    with pytest.raises(DataError):
        read_info(tmp_path / "absent.info", ["input_fs"])


def test_info_without_value_fails(tmp_path):
    (tmp_path / "mod_dc.info").write_text("period_s 3.9e-7\n")
    with pytest.raises(DataError, match="input_fs"):
        read_info(tmp_path / "mod_dc.info", ["input_fs", "period_s"])


# ------------------------------------------------------------------------------
# Whole post-processing on synthetic runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mod_dc")
    make_mod_dc_case.write_all(folder)
    return folder


def figures(capsys, folder):
    code = post_dc.main(["--folder", str(folder), "--vdd", "1.2"])
    text = capsys.readouterr().out
    found = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in found.items()}, text


def test_pattern_run(capsys, runs):
    code, found, _ = figures(capsys, runs / "mod_dc_pattern")
    assert code == 0
    assert found["mean_error_fs"] == pytest.approx(0.0, abs=0.002)
    assert found["int1_peak_v"] == pytest.approx(0.3)
    assert found["int2_peak_v"] == pytest.approx(0.2)
    assert found["power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert found["cycles"] == 200


def test_inverted_bitstream_is_caught(capsys, runs):
    code, found, _ = figures(capsys, runs / "mod_dc_inverted")
    assert code == 0
    assert found["mean_error_fs"] == pytest.approx(0.5, abs=0.002)


def test_asymmetric_run(capsys, runs):
    # dout changes 3 ns after each clock rise. Sampled at the rise it would
    # read the previous bit (0.7342), and a window starting one cycle late
    # would give 0.7552.
    code, found, _ = figures(capsys, runs / "mod_dc_asymmetric")
    assert code == 0
    assert found["mean_fs"] == pytest.approx(0.7448, abs=1e-3)
    assert found["cycles"] == 200


def test_truncated_run_fails(capsys, runs):
    code, found, text = figures(capsys, runs / "mod_dc_truncated")
    assert code == 1
    assert "Error" in text and not found


def test_short_run_fails(capsys, runs):
    assert post_dc.main(["--folder", str(runs / "mod_dc_pattern"), "--vdd", "1.2", "--cycles", "400"]) == 1
    assert "400 needed" in capsys.readouterr().out
