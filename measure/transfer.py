# ==============================================================================
# transfer.py          offset, gain error and INL of a DC transfer
# ==============================================================================

import numpy as np

from measure.bitstream import DataError

LEAST_POINTS = 3


def worst(values):
    """Index of the largest magnitude; the earlier one of two equal."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DataError("no values to pick from")
    return int(np.argmax(np.abs(values)))


def straight_line(inputs, estimates, vref):
    """Figures of the transfer, inputs and estimates in FS.

    The offset is the estimate at 0 FS, the gain error the slope of the
    least-squares line less one, and the INL the residual after that line
    with the largest magnitude, signed.
    """
    inputs = np.asarray(inputs, dtype=float)
    estimates = np.asarray(estimates, dtype=float)
    if inputs.shape != estimates.shape or inputs.ndim != 1:
        raise DataError("inputs and estimates differ in number")
    if inputs.size < LEAST_POINTS:
        raise DataError(f"{inputs.size} points, at least {LEAST_POINTS} needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(estimates))):
        raise DataError("a point is not a number")
    if np.unique(inputs).size != inputs.size:
        raise DataError("an input is given twice")
    zero = np.flatnonzero(inputs == 0)
    if zero.size != 1:
        raise DataError("the transfer has no point at 0 FS")

    slope, intercept = np.polyfit(inputs, estimates, 1)
    residuals = estimates - (slope * inputs + intercept)
    index = worst(residuals)
    return {
        "offset_fs":     float(estimates[zero[0]]),
        "offset_uv":     float(estimates[zero[0]] * vref * 1e6),
        "gain_error":    float(slope - 1),
        "inl_fs":        float(residuals[index]),
        "inl_uv":        float(residuals[index] * vref * 1e6),
        "inl_input_fs":  float(inputs[index]),
    }
