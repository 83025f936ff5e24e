# ==============================================================================
# settling.py          settling time of a step to a final value
# ==============================================================================

import numpy as np

from measure.bitstream import DataError


def settle_time(time, signal, start, end, fraction=1e-3):
    """Time from start until the signal stays within fraction of its step.

    The final value is the signal at end, and the step is taken from start.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise DataError(f"the window {start:.4g} to {end:.4g} s lies outside the run")
    final = float(np.interp(end, time, signal))
    step = final - float(np.interp(start, time, signal))
    band = fraction * abs(step)
    if band == 0:
        raise DataError("the signal made no step")

    inside = (time >= start) & (time <= end)
    t, error = time[inside], np.abs(signal[inside] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= t.size:
        raise DataError("the signal had not settled by the end of the window")

    # interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    crossing = t[last] + (e0 - band) * (t[last + 1] - t[last]) / (e0 - e1)
    return float(crossing - start), step
