# ==============================================================================
# runs.py              command line of the bench post-processing
# ==============================================================================

import argparse
import os

from measure.bitstream import DataError


def arguments(description):
    """The options every post script takes: its run folder and the supply."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    return parser


def supply(args):
    if args.vdd is None:
        raise DataError("no supply given (--vdd or SIGNOFF_VDD)")
    return float(args.vdd)


def report(bench, work):
    """Print the figures that work() returns as name = value, or one error line."""
    try:
        figures = work()
    except DataError as error:
        print(f"Error: {bench} post: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
