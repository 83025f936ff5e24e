# ==============================================================================
# test_transfer.py     offset, gain error and INL of a DC transfer
# ==============================================================================

import numpy as np
import pytest

from measure.bitstream import DataError
from measure.transfer import straight_line, worst

LEVELS = np.array([-0.6, -0.3, 0.0, 0.3, 0.6])
VREF = 0.5

# Residual orthogonal to a constant and to the input, so that the
# least-squares line leaves it whole; largest at 0 FS
BOW = np.array([1.0, -3.0, 4.0, -3.0, 1.0])


def transfer(offset, gain_error, bow):
    return offset + (1 + gain_error) * LEVELS + bow * BOW


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_line_and_bow():
    figures = straight_line(LEVELS, transfer(3e-5, -2e-4, 1e-5), VREF)
    assert figures["offset_fs"] == pytest.approx(3e-5 + 4e-5, abs=1e-12)
    assert figures["offset_uv"] == pytest.approx(35.0, abs=1e-6)
    assert figures["gain_error"] == pytest.approx(-2e-4, abs=1e-12)
    assert figures["inl_fs"] == pytest.approx(4e-5, abs=1e-12)
    assert figures["inl_uv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["inl_input_fs"] == 0.0


def test_straight_transfer_has_no_inl():
    figures = straight_line(LEVELS, transfer(-1e-4, 5e-4, 0.0), VREF)
    assert abs(figures["inl_fs"]) < 1e-12
    assert figures["offset_fs"] == pytest.approx(-1e-4, abs=1e-12)


def test_negative_bow_keeps_its_sign():
    figures = straight_line(LEVELS, transfer(0.0, 0.0, -2e-5), VREF)
    assert figures["inl_fs"] == pytest.approx(-8e-5, abs=1e-12)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 0, 4, 1, 3]])
def test_point_order_does_not_matter(order):
    estimates = transfer(1e-5, 1e-4, 3e-6)
    expected = straight_line(LEVELS, estimates, VREF)
    assert straight_line(LEVELS[order], estimates[order], VREF) == pytest.approx(expected, rel=1e-9, abs=1e-12)


# ------------------------------------------------------------------------------
# Worst-of pick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [([1e-5, -3e-5, 2e-5], 1), ([-3e-5, 1e-5, 4e-5], 2),
                                           ([4e-5, -1e-5, -3e-5], 0), ([-2e-5, 2e-5], 0)])
def test_worst_is_the_largest_magnitude(values, index):
    assert worst(values) == index
    assert worst(values[::-1]) == (len(values) - 1 - index if abs(values[0]) != abs(values[-1]) else 0)


def test_worst_of_nothing_fails():
    with pytest.raises(DataError):
        worst([])


# ------------------------------------------------------------------------------
# Missing or garbled points
# ------------------------------------------------------------------------------

def test_point_at_zero_missing_fails():
    keep = LEVELS != 0
    with pytest.raises(DataError, match="0 FS"):
        straight_line(LEVELS[keep], transfer(0, 0, 1e-5)[keep], VREF)


@pytest.mark.parametrize("inputs, estimates", [
    (LEVELS[:2], transfer(0, 0, 0)[:2]),
    (LEVELS, transfer(0, 0, 0)[:4]),
    (LEVELS, np.where(LEVELS == 0.3, np.nan, transfer(0, 0, 0))),
    (np.array([-0.6, -0.3, 0.0, 0.3, 0.3]), transfer(0, 0, 0)),
    (LEVELS.reshape(5, 1), transfer(0, 0, 0).reshape(5, 1)),
])
def test_garbled_points_fail(inputs, estimates):
    with pytest.raises(DataError):
        straight_line(inputs, estimates, VREF)
