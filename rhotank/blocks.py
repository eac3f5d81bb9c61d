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
HOLD = 200e-9
COUNT_BITS = ("v(count0)", "v(count1)", "v(count2)", "v(count3)", "v(bit4)")
LOGIC_MARGIN = 0.1
DISABLED_SETTLE = 2e-9
DISABLED_CYCLES = 8
DISABLED_SPAN = 2e-9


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


def single_edge(time, trace, level, edge, name):
    """Time of the one crossing of a logic input in the given direction."""
    times = measure.crossings(time, trace, level, edge)
    if len(times) != 1:
        raise MeasureError(f"{name} has {len(times)} {edge} crossings, expected exactly one")
    return float(times[0])


def average_over(time, current, edges):
    """Mean of current between the first and the last of edges.

    The integral runs over the simulator's own time points, because the
    current spikes at every clock edge are narrower than any even resampling
    would resolve.
    """
    start, stop = edges[0], edges[-1]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points) / (stop - start))


def prescaler(arguments):
    data = load("prescaler.txt")
    level = supply() / 2
    time = data["time"]

    # Find the clear release, the window and the read
    released = single_edge(time, vector(data, "v(clear)"), level, "fall", "clear")
    opened = single_edge(time, vector(data, "v(gate)"), level, "rise", "gate")
    closed = single_edge(time, vector(data, "v(gate)"), level, "fall", "gate")
    disabled = single_edge(time, vector(data, "v(enable)"), level, "fall", "enable")
    read = closed + HOLD
    if not released < opened < closed:
        raise MeasureError(
            f"the clear is released at {released * 1e9:.4g} ns and the gate opens at "
            f"{opened * 1e9:.4g} ns and closes at {closed * 1e9:.4g} ns, out of order")
    if not read < disabled:
        raise MeasureError(
            f"the block is disabled at {disabled * 1e9:.4g} ns, before the read at "
            f"{read * 1e9:.4g} ns")

    # Count the edges that passed the gate
    gated = vector(data, "v(xdut.gated)")
    rising = measure.crossings(time, gated, level, "rise")
    passed = rising[(rising > released) & (rising < read)]
    if len(passed) <= 16:
        raise MeasureError(
            f"{len(passed)} gated edges, so the window does not wrap the four low bits")
    falling = measure.crossings(time, gated, level, "fall")
    widths = [falling[falling > edge][0] - edge for edge in passed if (falling > edge).any()]
    if len(widths) != len(passed):
        raise MeasureError("the gated clock is still high at the read")

    # Read the bits, each within a tenth of the supply from a rail
    vdd = 2 * level
    modulus = 2 ** len(COUNT_BITS)
    count = 0
    for bit, name in enumerate(COUNT_BITS):
        value = float(np.interp(read, time, vector(data, name)))
        if LOGIC_MARGIN * vdd < value < (1 - LOGIC_MARGIN) * vdd:
            raise MeasureError(f"{name} is {value:.3f} V at the read, not at a logic level")
        if value > level:
            count += 2 ** bit
    error = (count - len(passed) + modulus // 2) % modulus - modulus // 2
    emit("gated_edges", len(passed))
    emit("read_count", count)
    emit("count_error", error)
    emit("shortest_pulse_ps", min(widths) * 1e12)

    # Average the supply current over whole gated periods
    current = -vector(data, "i(vdd)")
    emit("idd_ua", average_over(time, current, passed) * 1e6)

    # Count the gated edges while disabled with the input clock running
    clock = measure.crossings(time, vector(data, "v(div2_clk)"), level, "rise")
    running = clock[clock > disabled + DISABLED_SETTLE]
    if len(running) < DISABLED_CYCLES:
        raise MeasureError(
            f"{len(running)} input clock edges after the block is disabled, "
            f"{DISABLED_CYCLES} needed")
    emit("disabled_edges", np.count_nonzero(rising > disabled + DISABLED_SETTLE))

    # Take the disabled current once the input clock has stopped again
    quiet = time[-1] - DISABLED_SPAN
    if (running > quiet - DISABLED_SETTLE).any():
        raise MeasureError(
            f"the input clock still runs within {(DISABLED_SPAN + DISABLED_SETTLE) * 1e9:g} ns "
            f"of the end of the record")
    emit("disabled_na", average_over(time, current, [quiet, time[-1]]) * 1e9)


BENCHES = {"bias": bias, "buffer": buffer, "prescaler": prescaler}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhotank.blocks")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--enable", type=float, default=ENABLE,
                        help="enable edge in seconds (bias)")
    arguments = parser.parse_args(argv)
    return measure.exit_status(BENCHES[arguments.bench], arguments)


if __name__ == "__main__":
    sys.exit(main())
