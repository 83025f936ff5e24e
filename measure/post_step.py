# ==============================================================================
# post_step.py         figures of the int1_step run
# ==============================================================================

import os
import sys

from measure.bitstream import DataError, crossings, read_info, read_table
from measure.runs import arguments, report, supply
from measure.settling import settle_time

COLUMNS = ["time", "v(p2)", "v(y1p)", "v(y1n)", "v(xdut.sump)", "v(xdut.sumn)", "v(vcmi)"]
HOLD = 1e-6


def measure(wave, vdd):
    time = wave["time"]
    rises = crossings(time, wave["v(p2)"], vdd / 2, rising=True)
    if rises.size == 0:
        raise DataError("p2 never rose")
    start = float(rises[-1])
    if start + HOLD > time[-1]:
        raise DataError("p2 was not held for 1 us before the run ended")

    y1 = wave["v(y1p)"] - wave["v(y1n)"]
    settle, step = settle_time(time, y1, start, start + HOLD)

    # summing-node dip below vcmi through the step
    after = time >= start - 50e-9
    dip = max(float((wave["v(vcmi)"] - wave[name])[after].max()) for name in ("v(xdut.sump)", "v(xdut.sumn)"))
    return {"settle_ns": settle * 1e9, "step_v": step, "sum_dip_v": dip}


def main(argv=None):
    args = arguments("int1_step figures").parse_args(argv)

    def work():
        wave = read_table(os.path.join(args.folder, "int1_step.dat"), COLUMNS)
        read_info(os.path.join(args.folder, "int1_step.info"), ["period_s"])
        return measure(wave, supply(args))

    return report("int1_step", work)


if __name__ == "__main__":
    sys.exit(main())
