"""Figures of the rhotank crossing benches"""

import argparse
import sys

import numpy as np

from rhotank import measure
from rhotank.benches import emit, settle, tank
from rhotank.measure import MeasureError

OFF_WINDOW = 10e-9


def startup_again(arguments):
    time, differential = tank("startup_again.txt")

    # Check that the first start-up settled before the disable edge
    first = time < arguments.disable
    emit("first_startup_ns",
         settle(time[first], differential[first], arguments.enable) * 1e9)

    # Check that the tank stopped before the second edge
    off = (time >= arguments.reenable - OFF_WINDOW) & (time < arguments.reenable)
    if np.count_nonzero(off) < measure.MINIMUM_POINTS:
        raise MeasureError(f"too few points in the {OFF_WINDOW * 1e9:g} ns before the second edge")
    emit("off_pp_mv", float(np.ptp(differential[off])) * 1e3)

    emit("startup_ns", settle(time, differential, arguments.reenable) * 1e9)


BENCHES = {"startup_again": startup_again}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossings.crossings")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--enable", type=float, default=5e-9, help="first enable edge in seconds")
    parser.add_argument("--disable", type=float, help="disable edge in seconds (startup_again)")
    parser.add_argument("--reenable", type=float, help="second enable edge in seconds (startup_again)")
    arguments = parser.parse_args(argv)
    if arguments.bench == "startup_again" and (arguments.disable is None or arguments.reenable is None):
        parser.error("startup_again needs --disable and --reenable")
    return measure.exit_status(BENCHES[arguments.bench], arguments)


if __name__ == "__main__":
    sys.exit(main())
