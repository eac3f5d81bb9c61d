"""Figures of the rhotank crossing benches"""

import argparse
import sys

import numpy as np

from rhotank import measure
from rhotank.benches import emit, settle, tank
from rhotank.measure import MeasureError

OFF_WINDOW = 10e-9
FINAL_CYCLES = 20
FREQUENCY_BAND = 1e6
STILL_WINDOW = 50e-9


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


def settling(arguments):
    """Time from enable until the tank frequency stays within the band of its final value.

    The frequency of each cycle comes from successive rising zero crossings of
    the differential. The final value is the mean over the last FINAL_CYCLES,
    and the record is refused unless every cycle of its last STILL_WINDOW lies
    in the band. tail_drift_mhz is the change of the mean frequency from the
    first to the second half of that stretch, so that a final value that
    still creeps can be seen.
    """
    time, differential = tank("settling.txt")
    final = measure.frequency(time, differential, level=0.0, cycles=FINAL_CYCLES)

    # Take the frequency of every cycle after enable
    edges = measure.crossings(time, differential, 0.0, "rise")
    edges = edges[edges >= arguments.enable]
    if len(edges) < FINAL_CYCLES + 1:
        raise MeasureError(f"{len(edges)} rising crossings after enable, "
                           f"{FINAL_CYCLES + 1} needed")
    starts, ends = edges[:-1], edges[1:]
    deviation = 1.0 / (ends - starts) - final

    # Refuse a record whose last stretch still moves
    still = starts >= time[-1] - STILL_WINDOW
    if not still.any():
        raise MeasureError(f"no whole cycle in the last {STILL_WINDOW * 1e9:g} ns")
    tail = float(np.max(np.abs(deviation[still])))
    halves = np.array_split(deviation[still], 2)
    drift = float(halves[1].mean() - halves[0].mean()) if len(halves[0]) else 0.0
    if tail > FREQUENCY_BAND:
        raise MeasureError(
            f"frequency still moves: {tail / 1e6:.3f} MHz from its final value within "
            f"the last {STILL_WINDOW * 1e9:g} ns, against {FREQUENCY_BAND / 1e6:g} MHz")

    # Find the end of the last cycle outside the band
    outside = np.flatnonzero(np.abs(deviation) > FREQUENCY_BAND)
    settled = ends[outside[-1]] if outside.size else starts[0]
    emit("final_freq_ghz", final / 1e9)
    emit("tail_deviation_mhz", tail / 1e6)
    emit("tail_drift_mhz", abs(drift) / 1e6)
    emit("record_after_enable_ns", (time[-1] - arguments.enable) * 1e9)
    emit("freq_settle_ns", (settled - arguments.enable) * 1e9)


BENCHES = {"startup_again": startup_again, "settling": settling}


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
