# ==============================================================================
# estimate.py          input estimate from the bits and the first integrator
# ==============================================================================

import numpy as np

from measure.bitstream import DataError, sample, to_bits
from measure.post_dc import cycle_starts

# y1 is read this long before the clock falls, at the end of p1
P1_END = 2e-9


def input_estimate(decisions, y1_first, y1_last, a1, vref):
    """Input in FS that the decisions and the first integrator account for.

    The first integrator sums a1 (u - vref v) over the transfers, so
    u = vref mean(v) + (y1_last - y1_first) / (a1 N), exactly for any
    bitstream. decisions are the N values of v (+1 or -1) of the transfers
    between the two y1 samples, y1 in volts.
    """
    decisions = np.asarray(decisions, dtype=float)
    if decisions.ndim != 1 or decisions.size == 0:
        raise DataError("the estimate needs at least one decision")
    if not np.all(np.abs(decisions) == 1):
        raise DataError("decisions must be +1 or -1")
    if not a1 > 0 or not vref > 0:
        raise DataError(f"a1 {a1} and vref {vref} must be positive")
    if not (np.isfinite(y1_first) and np.isfinite(y1_last)):
        raise DataError("y1 is not a number")
    return float(decisions.mean() + (y1_last - y1_first) / (a1 * decisions.size * vref))


def run_estimate(wave, period, vdd, a1, vref, cycles):
    """Estimate over the first cycles after the integrators' release.

    y1 is taken at the end of p1 of the clock cycle in which the release
    falls and again cycles later. The transfer of cycle k uses the decision
    taken at its p1, which dout holds after the next rising clock, so the
    bits are read mid-cycle one cycle on.
    """
    time = wave["time"]
    rises, _ = cycle_starts(wave, period, vdd, cycles + 1)

    y1 = wave["v(xdut.y1p)"] - wave["v(xdut.y1n)"]
    first, last = sample(time, y1, rises[[0, -1]] + period / 2 - P1_END)
    bits = to_bits(sample(time, wave["v(dout)"], rises[1:] + period / 2), vdd)
    return input_estimate(bits, first, last, a1, vref)
