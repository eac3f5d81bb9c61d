"""Figures of the block benches"""

import argparse
import sys

import numpy as np

from rhotank import measure
from rhotank.benches import emit, load, steady_duty, supply, vector
from rhotank.measure import MeasureError

ENABLE = 5e-9
SETTLE_BAND = 0.01
FINAL_SPAN = 20e-9
FINAL_STILL = 0.1
DUTY_CYCLES = 20


def settle(time, value, start, band=SETTLE_BAND, span=FINAL_SPAN):
    """Time from start until value last leaves a band around its final value.

    The final value is the mean over the last span of the record. The band is
    a fraction of its magnitude. The record is refused while it still moves,
    that is when its last span spreads over more than FINAL_STILL of the band.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < measure.MINIMUM_POINTS:
        raise MeasureError(f"{len(time)} time points and {len(value)} values")
    if not start < time[-1] - span:
        raise MeasureError(
            f"the record ends at {time[-1] * 1e9:.4g} ns, too soon after the "
            f"edge at {start * 1e9:.4g} ns to take a final value over "
            f"{span * 1e9:g} ns")

    # Take the final value over the last span
    tail = time >= time[-1] - span
    final = float(np.mean(value[tail]))
    width = band * abs(final)
    if not width > 0:
        raise MeasureError(f"final value {final:.6g} gives no band")
    spread = float(np.ptp(value[tail]))
    if spread > FINAL_STILL * width:
        raise MeasureError(
            f"not settled: the last {span * 1e9:g} ns span {1e3 * spread:.4g} mV "
            f"around {final:.6g}, more than {100 * FINAL_STILL:g}% of the "
            f"{1e3 * width:.4g} mV band")

    # Find the last exit from the band after the edge
    after = time >= start
    if np.count_nonzero(after) < measure.MINIMUM_POINTS:
        raise MeasureError(f"fewer than {measure.MINIMUM_POINTS} points after {start:.6g} s")
    time, deviation = time[after], np.abs(value[after] - final)
    if not (deviation > width).any():
        raise MeasureError(
            f"the value never leaves the band around {final:.6g} after "
            f"{start:.6g} s, so the record holds no step")
    entries = measure.crossings(time, deviation, width, "fall")
    return float(entries[-1] - start), final


def cycle_duties(time, trace, level, cycles=DUTY_CYCLES):
    """Duty cycle in percent of each of the last whole cycles."""
    rising = measure.crossings(time, trace, level, "rise")
    falling = measure.crossings(time, trace, level, "fall")
    if len(rising) < cycles + 1:
        raise MeasureError(f"{len(rising)} rising crossings, {cycles + 1} needed")
    starts = rising[-(cycles + 1):]
    return np.array([
        measure.duty_from_crossings(starts[k:k + 2], falling, 1)
        for k in range(cycles)])


def bias(arguments):
    data = load("bias.txt")
    settled, final = settle(data["time"], vector(data, "v(vbn)"), arguments.enable)
    emit("vbn_final_v", final)
    emit("settle_ns", settled * 1e9)


def buffer(arguments):
    data = load("buffer.txt")
    level = supply() / 2
    time, trace = data["time"], vector(data, "v(clk)")

    # Refuse a window whose self-bias still drifts
    duty = steady_duty(time, trace, level, DUTY_CYCLES)
    errors = np.abs(cycle_duties(time, trace, level) - 50.0)
    emit("duty_pct", duty)
    emit("duty_error_pct", float(errors.max()))


BENCHES = {"bias": bias, "buffer": buffer}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhotank.blocks")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--enable", type=float, default=ENABLE,
                        help="enable edge in seconds (bias)")
    arguments = parser.parse_args(argv)
    return measure.exit_status(BENCHES[arguments.bench], arguments)


if __name__ == "__main__":
    sys.exit(main())
