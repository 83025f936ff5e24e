# ==============================================================================
# sampling.py          input held on Cs1 against the input level
# ==============================================================================

import os
import sys

import numpy as np

from measure.bitstream import DataError, crossings, read_info, read_table, sample
from measure.runs import arguments, report, supply

COLUMNS = ["time", "v(p1)", "v(p2)", "v(inp_src)", "v(inn_src)", "v(xdut.xnet.botp)",
           "v(xdut.xnet.botn)", "v(xdut.xnet.topp)", "v(xdut.xnet.topn)"]
GATES = ["v(xdut.xnet.gn)", "v(xdut.xnet.gp)"]

# Cs1 floats from the p1d fall to the p2 rise. The held voltage is read as p2
# passes a tenth of the supply, where the transfer switch is still off.
HELD_EDGE = 0.1

# An input switch device is taken as off once its gate is this far inside the
# rail, short of the threshold with its source at the lower reference.
GATE_OFF = 0.3

LEAST_LEVELS = 3


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def samples(wave, vdd, release, vref):
    """Input, held voltage and previous DAC level of each p1 after release.

    Volts, differential. The previous level is the sign of the bottom plates
    as p1 rises, before the input switch closes on them.
    """
    time = wave["time"]
    p1_rises = crossings(time, wave["v(p1)"], vdd / 2, rising=True)
    p2_rises = crossings(time, wave["v(p2)"], HELD_EDGE * vdd, rising=True)
    p2_rises = p2_rises[p2_rises > release]
    if p2_rises.size == 0:
        raise DataError("p2 never rose after the release")

    held = (wave["v(xdut.xnet.botp)"] - wave["v(xdut.xnet.topp)"]
            - wave["v(xdut.xnet.botn)"] + wave["v(xdut.xnet.topn)"])
    inputs = wave["v(inp_src)"] - wave["v(inn_src)"]
    bottom = wave["v(xdut.xnet.botp)"] - wave["v(xdut.xnet.botn)"]

    rows = []
    for edge in p2_rises:
        earlier = p1_rises[p1_rises < edge]
        if earlier.size == 0:
            raise DataError(f"no p1 before the p2 rise at {edge * 1e9:.1f} ns")
        level = float(sample(time, bottom, earlier[-1]))
        if abs(level) < vref / 2:
            raise DataError(f"the bottom plates held {level:.3f} V, no reference level, "
                            f"as p1 rose at {earlier[-1] * 1e9:.1f} ns")
        rows.append((float(sample(time, inputs, edge)), float(sample(time, held, edge)),
                     1.0 if level > 0 else -1.0))
    return np.array(rows)


def curves(rows):
    """Inputs and held-voltage errors after +vref and after -vref.

    The network is symmetric, so a sample of u after -vref is read as the
    sample of -u after +vref with the opposite sign, and the curve after
    -vref is the mirror of the one after +vref. Returns (inputs, errors
    after +vref, errors after -vref), sorted by input. Every mirrored input
    must come once, and the inputs must lie symmetric about zero.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise DataError("samples are rows of input, held voltage and previous level")
    if not np.all(np.abs(rows[:, 2]) == 1):
        raise DataError("a sample has a previous level other than +1 or -1")
    inputs = rows[:, 2] * rows[:, 0]
    errors = rows[:, 2] * (rows[:, 1] - rows[:, 0])
    order = np.argsort(inputs)
    inputs, errors = inputs[order], errors[order]
    if inputs.size < LEAST_LEVELS:
        raise DataError(f"{inputs.size} levels, at least {LEAST_LEVELS} needed")
    if np.any(np.diff(inputs) < 1e-6):
        raise DataError("an input level is sampled twice")
    if not np.allclose(inputs, -inputs[::-1], atol=1e-6):
        raise DataError("the sampled levels do not lie symmetric about zero")
    return inputs, errors, -errors[::-1]


def deviations(inputs, errors):
    """The errors less their least-squares line."""
    slope, intercept = np.polyfit(inputs, errors, 1)
    return errors - (slope * inputs + intercept)


def residual(inputs, errors):
    """Largest deviation of the errors from their least-squares line, signed."""
    left = deviations(inputs, errors)
    return float(left[np.argmax(np.abs(left))])


def figures(inputs, after_high, after_low, vref):
    """Sampling error figures in microvolts.

    spread_uv is the larger peak-to-peak deviation of the two curves from
    their straight lines, and inl_uv the largest deviation in magnitude.
    dc_inl_uv weights the two curves by how often each level precedes a
    sample at a DC input, (1 + u/vref)/2 after +vref, as the loop's mean does.
    """
    share = (1 + inputs / vref) / 2
    at_dc = share * after_high + (1 - share) * after_low
    high, low = deviations(inputs, after_high), deviations(inputs, after_low)
    return {
        "error_max_uv": float(np.max(np.abs(np.concatenate([after_high, after_low])))) * 1e6,
        "spread_uv":    float(max(np.ptp(high), np.ptp(low))) * 1e6,
        "inl_uv":       float(max(np.max(np.abs(high)), np.max(np.abs(low)))) * 1e6,
        "dc_inl_uv":    residual(inputs, at_dc) * 1e6,
        "levels":       float(inputs.size),
    }


def gate_stress(wave, vdd):
    """Largest voltage across a device of the boosted gates (V).

    gn lies across the NMOS switch from gate to bulk and across its
    pull-down, vdd - gp across the PMOS switch from bulk to gate and across
    its pull-up.
    """
    return float(max(np.max(wave["v(xdut.xnet.gn)"]), np.max(vdd - wave["v(xdut.xnet.gp)"])))


def gate_off_time(wave, vdd, release):
    """Least time from both input switch gates off to the next p2 rise (s)."""
    time = wave["time"]
    p2_rises = crossings(time, wave["v(p2)"], HELD_EDGE * vdd, rising=True)
    p2_rises = p2_rises[p2_rises > release]
    falls = crossings(time, wave["v(xdut.xnet.gn)"], GATE_OFF, rising=False)
    rises = crossings(time, wave["v(xdut.xnet.gp)"], vdd - GATE_OFF, rising=True)
    margins = []
    for edge in p2_rises:
        fall, rise = falls[falls < edge], rises[rises < edge]
        if fall.size == 0 or rise.size == 0:
            raise DataError(f"the input switch gates never turned off before p2 rose at {edge * 1e9:.1f} ns")
        margins.append(edge - max(fall[-1], rise[-1]))
    if not margins:
        raise DataError("p2 never rose after the release")
    return float(min(margins))


def read(folder, vdd, columns=COLUMNS):
    """Curves, reference and waveform of one int1_sample run folder."""
    wave = read_table(os.path.join(folder, "int1_sample.dat"), columns)
    info = read_info(os.path.join(folder, "int1_sample.info"), ["release_s", "vref_v"])
    rows = samples(wave, vdd, info["release_s"], info["vref_v"])
    return curves(rows), info, wave


def main(argv=None):
    args = arguments("int1_sample figures").parse_args(argv)

    def work():
        vdd = supply(args)
        (inputs, after_high, after_low), info, wave = read(args.folder, vdd, COLUMNS + GATES)
        found = figures(inputs, after_high, after_low, info["vref_v"])
        found["gate_stress_v"] = gate_stress(wave, vdd)
        found["gate_off_ns"] = gate_off_time(wave, vdd, info["release_s"]) * 1e9
        return found

    return report("int1_sample", work)


if __name__ == "__main__":
    sys.exit(main())
