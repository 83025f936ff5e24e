# ==============================================================================
# post_dc.py           figures of the mod_dc run from its waveforms
# ==============================================================================

import os
import sys

import numpy as np

from measure.bitstream import DataError, crossings, peak, read_info, read_table, sample, sinc2_mean, to_bits
from measure.runs import arguments, report, supply

COLUMNS = ["time", "v(clk)", "v(dout)", "v(xdut.int_rst)", "v(xdut.y1p)", "v(xdut.y1n)",
           "v(xdut.y2p)", "v(xdut.y2n)", "i(vsup)"]


def release_time(time, reset, vdd):
    """First fall of the integrator reset after it was asserted."""
    falls = crossings(time, reset, vdd / 2, rising=False)
    rises = crossings(time, reset, vdd / 2, rising=True)
    if reset[0] > vdd / 2:
        rises = np.concatenate([[time[0]], rises])
    falls = falls[falls > rises[0]] if rises.size else np.array([])
    if falls.size == 0:
        raise DataError("the integrator reset was never released")
    return float(falls[0])


def cycle_starts(wave, period, vdd, count):
    """Rising clock edges of the first count whole cycles after the release.

    The first is the edge of the cycle in which the release falls.
    """
    time = wave["time"]
    release = release_time(time, wave["v(xdut.int_rst)"], vdd)
    rises = crossings(time, wave["v(clk)"], vdd / 2, rising=True)
    rises = rises[rises > release - period / 4]
    whole = rises[rises + period <= time[-1]]
    if len(whole) < count:
        raise DataError(f"{len(whole)} whole cycles after release, {count} needed")
    return whole[:count], release


def measure(wave, info, vdd, cycles, settle):
    time = wave["time"]
    period = info["period_s"]
    whole, release = cycle_starts(wave, period, vdd, cycles)
    end = whole[-1] + period

    # bitstream, dout taken mid-cycle
    bits = to_bits(sample(time, wave["v(dout)"], whole + period / 2), vdd)
    mean = sinc2_mean(bits, settle)

    # integrator swings, continuous and at the ends of phases
    inside = (time >= release) & (time <= end)
    y1 = wave["v(xdut.y1p)"] - wave["v(xdut.y1n)"]
    y2 = wave["v(xdut.y2p)"] - wave["v(xdut.y2n)"]
    ends = np.concatenate([whole - 2e-9, whole + period / 2 - 2e-9])
    ends = ends[ends > release]

    # supply power after release, bias current included
    current = -wave["i(vsup)"][inside]
    charge = np.trapezoid(current, time[inside])
    power = vdd * charge / (time[inside][-1] - time[inside][0])

    return {
        "mean_fs": mean,
        "mean_error_fs": abs(mean - info["input_fs"]),
        "int1_peak_v": peak(y1[inside])[0],
        "int1_phase_peak_v": peak(sample(time, y1, ends))[0],
        "int2_peak_v": peak(y2[inside])[0],
        "int2_phase_peak_v": peak(sample(time, y2, ends))[0],
        "power_mw": power * 1e3,
        "release_us": release * 1e6,
        "cycles": float(len(whole)),
    }


def main(argv=None):
    parser = arguments("mod_dc figures")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--settle", type=int, default=8)
    args = parser.parse_args(argv)

    def work():
        wave = read_table(os.path.join(args.folder, "mod_dc.dat"), COLUMNS)
        info = read_info(os.path.join(args.folder, "mod_dc.info"), ["input_fs", "period_s"])
        return measure(wave, info, supply(args), args.cycles, args.settle)

    return report("mod_dc", work)


if __name__ == "__main__":
    sys.exit(main())
