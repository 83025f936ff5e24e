# ==============================================================================
# post_comp_step.py    figures of the compensation settling run
# ==============================================================================

import os
import sys

from measure.bitstream import DataError, crossings, read_info, read_table
from measure.runs import arguments, report, supply
from measure.settling import settle_time

COLUMNS = ["time", "v(p2)", "v(y1p)", "v(y1n)", "v(p2r)", "v(y1pr)", "v(y1nr)"]
HOLD = 1e-6

# figure suffix and column suffix of each copy
COPIES = (("", ""), ("_ref", "r"))


def measure(wave, vdd):
    time = wave["time"]
    figures = {}
    for name, column in COPIES:
        rises = crossings(time, wave[f"v(p2{column})"], vdd / 2, rising=True)
        if rises.size == 0:
            raise DataError(f"p2{column} never rose")
        start = float(rises[-1])
        if start + HOLD > time[-1]:
            raise DataError(f"p2{column} was not held for 1 us before the run ended")
        y1 = wave[f"v(y1p{column})"] - wave[f"v(y1n{column})"]
        settle, step = settle_time(time, y1, start, start + HOLD)
        figures[f"settle{name}_ns"] = settle * 1e9
        figures[f"step{name}_v"] = step
    return figures


def main(argv=None):
    args = arguments("compensation settling figures").parse_args(argv)

    def work():
        wave = read_table(os.path.join(args.folder, "comp_step.dat"), COLUMNS)
        read_info(os.path.join(args.folder, "comp_step.info"), ["period_s"])
        return measure(wave, supply(args))

    return report("change_comp_step", work)


if __name__ == "__main__":
    sys.exit(main())
