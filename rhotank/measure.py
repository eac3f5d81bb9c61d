"""Waveform measurements for the VCO benches"""

import argparse
import math
import numbers
import re
import sys
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import numpy as np

MINIMUM_POINTS = 3
PERIOD_SPREAD = 0.2


class MeasureError(ValueError):
    """A record or a waveform that cannot give the figure asked for."""


class Swing(NamedTuple):
    high: float
    low: float
    peak_to_peak: float


class RailSwing(NamedTuple):
    high: float
    low: float
    reach: float


class Drift(NamedTuple):
    amplitude: float
    period: float


def exit_status(action, *arguments):
    """Call action and give the exit status of a bench script.

    A MeasureError is printed as "error: ..." on stderr and gives 1.
    """
    try:
        action(*arguments)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of vector name to array, with the scale ("time", or
    "frequency" for an AC record) first. Lines that begin with '#' are
    skipped.
    """
    path = Path(path)

    # Read the file
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[: error.start].count(b"\n") + 1
        raise MeasureError(f"{path}, line {line}: not text") from None
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")

    names = None
    rows = []
    last_line = 0
    last_row_line = 0
    previous_time = None
    for number, line in enumerate(text.splitlines(), start=1):
        last_line = number
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        # Take the first line as the header
        if names is None:
            if _is_number(fields[0]):
                raise MeasureError(
                    f"{path}, line {number}: no header of vector names "
                    f"(write the file with set wr_vecnames)")
            if fields[0] != scale:
                raise MeasureError(
                    f"{path}, line {number}: first vector is {fields[0]!r}, "
                    f"not {scale!r}")
            if len(set(fields)) != len(fields):
                repeated = sorted({name for name in fields if fields.count(name) > 1})
                raise MeasureError(
                    f"{path}, line {number}: vector {', '.join(repeated)} named "
                    f"twice (write the file with set wr_singlescale)")
            names = fields
            continue

        # Check the row
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}, line {number}: {_plural(len(fields), 'field')}, but "
                f"the header names {_plural(len(names), 'vector')}")
        row = []
        for column, field in enumerate(fields, start=1):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path}, line {number}: field {column} ({field!r}) is not "
                    f"a number") from None
            if not math.isfinite(value):
                raise MeasureError(
                    f"{path}, line {number}: field {column} ({field!r}) is not "
                    f"finite")
            row.append(value)
        if previous_time is not None and row[0] <= previous_time:
            raise MeasureError(
                f"{path}, line {number}: {scale} {fields[0]} does not rise above "
                f"the row before ({previous_time:.9g})")
        previous_time = row[0]
        rows.append(row)
        last_row_line = number

    # Check the end of the record
    if names is None:
        raise MeasureError(f"{path}: no header of vector names")
    if last_row_line == last_line and not text.endswith(("\n", "\r")):
        raise MeasureError(
            f"{path}, line {last_line}: the last row has no line end, so the "
            f"file looks cut short")
    if len(rows) < MINIMUM_POINTS:
        raise MeasureError(
            f"{path}: {len(rows)} {scale} points, at least {MINIMUM_POINTS} needed")

    columns = np.array(rows, dtype=float).T
    return {name: columns[index] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on a rising or falling edge.

    A sample exactly at level counts as below it, so rising and falling
    crossings of one trace always alternate.
    """
    time, value = _trace(time, value)
    level = _finite(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Find the intervals that straddle the level
    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate within each interval
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(time, value, level=None, cycles=10):
    """Mean period in seconds over the last whole cycles."""
    time, value = _trace(time, value)
    level = _level(time, value, level)
    edges = _last_cycles(time, value, level, cycles)
    return (edges[-1] - edges[0]) / cycles


def frequency(time, value, level=None, cycles=10):
    """Mean frequency in hertz over the last whole cycles."""
    return 1.0 / period(time, value, level, cycles)


def duty_cycle(time, value, level=None, cycles=10):
    """High time over period in percent, over the last whole cycles."""
    time, value = _trace(time, value)
    level = _level(time, value, level)
    rising = _last_cycles(time, value, level, cycles)
    falling = crossings(time, value, level, "fall")
    return duty_from_crossings(rising, falling, cycles)


def duty_from_crossings(rising, falling, cycles):
    """Duty cycle in percent from lists of rising and falling crossing times.

    Every cycle between the last cycles + 1 rising crossings must hold exactly
    one falling crossing.
    """
    cycles = _count(cycles, "cycles")
    rising = _edges(rising, "rising")
    falling = _edges(falling, "falling")
    if len(rising) < cycles + 1:
        raise MeasureError(
            f"{len(rising)} rising crossings, but {cycles} whole cycles need "
            f"{cycles + 1}")
    rising = rising[-(cycles + 1):]

    # Check that the edges alternate
    first = np.searchsorted(falling, rising[:-1], side="right")
    last = np.searchsorted(falling, rising[1:], side="left")
    for k, count in enumerate(last - first):
        if count == 0:
            raise MeasureError(
                f"rising crossings at {rising[k]:.6g} s and {rising[k + 1]:.6g} s "
                f"have no falling crossing between them")
        if count > 1:
            raise MeasureError(
                f"{count} falling crossings lie between the rising crossings at "
                f"{rising[k]:.6g} s and {rising[k + 1]:.6g} s")

    high = falling[first] - rising[:-1]
    return 100.0 * high.sum() / (rising[-1] - rising[0])


def swing(time, value, cycles=10, level=None):
    """Least high level, greatest low level and least peak-to-peak per cycle.

    Extremes are taken from the samples, not fitted, so the bench's time step
    must resolve the peaks.
    """
    time, value = _trace(time, value)
    level = _level(time, value, level)
    edges = _last_cycles(time, value, level, cycles)
    highs, lows = _extremes(time, value, edges)
    return Swing(float(highs.min()), float(lows.max()), float((highs - lows).min()))


def rail_swing(time, value, vdd, cycles=10, level=None):
    """Least high, greatest low and least reach per cycle, clipped to the rails.

    The reach of a cycle is min(high, vdd) - max(low, 0), so overshoot past a
    rail gains nothing and a cycle that falls short of one rail reads short.
    Divide the reach by vdd for the swing as a share of the supply.
    """
    time, value = _trace(time, value)
    vdd = _finite(vdd, "vdd")
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd:g} must be positive")
    level = _level(time, value, level)
    edges = _last_cycles(time, value, level, cycles)
    highs, lows = _extremes(time, value, edges)

    # Clip each cycle to the rails
    highs = np.minimum(highs, vdd)
    lows = np.maximum(lows, 0.0)
    reach = np.maximum(highs - lows, 0.0)
    return RailSwing(float(highs.min()), float(lows.max()), float(reach.min()))


def steady(time, value, level=None, cycles=10, amplitude_drift=0.01,
           period_drift=1e-4):
    """Check that amplitude and period hold still over the last whole cycles.

    The cycles are split into a first and a second half, and the mean
    peak-to-peak and mean period of the second half are compared with the
    first. An odd count leaves the middle cycle out. Returns the relative
    drifts, positive for a growing amplitude or a lengthening period.
    """
    time, value = _trace(time, value)
    level = _level(time, value, level)
    cycles = _count(cycles, "cycles")
    if cycles < 2:
        raise MeasureError(f"cycles must be at least 2 to split in halves, not {cycles}")
    limits = {}
    for name, limit in (("amplitude_drift", amplitude_drift),
                        ("period_drift", period_drift)):
        limits[name] = _finite(limit, name)
        if not limits[name] > 0:
            raise MeasureError(f"{name} {limits[name]:g} must be positive")
    edges = _last_cycles(time, value, level, cycles)
    half = cycles // 2

    # Compare the halves
    highs, lows = _extremes(time, value, edges)
    amplitudes = highs - lows
    early_amplitude = amplitudes[:half].mean()
    late_amplitude = amplitudes[-half:].mean()
    early_period = (edges[half] - edges[0]) / half
    late_period = (edges[-1] - edges[-1 - half]) / half
    drift = Drift(float(late_amplitude / early_amplitude - 1.0),
                  float(late_period / early_period - 1.0))

    # Refuse a window that still drifts
    problems = []
    if abs(drift.amplitude) > limits["amplitude_drift"]:
        problems.append(
            f"mean peak-to-peak {early_amplitude:.6g} over the first {half} "
            f"cycles and {late_amplitude:.6g} over the last {half}, "
            f"{_percent(drift.amplitude)} apart against a limit of "
            f"{_percent(limits['amplitude_drift'])}")
    if abs(drift.period) > limits["period_drift"]:
        problems.append(
            f"mean period {early_period:.9g} s over the first {half} cycles "
            f"and {late_period:.9g} s over the last {half}, "
            f"{_percent(drift.period)} apart against a limit of "
            f"{_percent(limits['period_drift'])}")
    if problems:
        raise MeasureError("not steady: " + ", and ".join(problems))
    return drift


def settle_time(time, value, start, tolerance=0.1, settled_cycles=10,
                level=None, min_amplitude=1e-3):
    """Time from start until the per-cycle peak-to-peak amplitude settles.

    The settled amplitude is the mean over the last settled_cycles cycles.
    The result runs to the end of the last cycle whose amplitude lies outside
    (1 - tolerance, 1 + tolerance) times the settled amplitude.
    """
    time, value = _trace(time, value)
    start = _finite(start, "start")
    settled_cycles = _count(settled_cycles, "settled_cycles")
    tolerance = _finite(tolerance, "tolerance")
    if not 0.0 < tolerance < 1.0:
        raise MeasureError(f"tolerance {tolerance:g} must lie between 0 and 1")

    # Keep the record after the enable edge
    keep = time >= start
    if np.count_nonzero(keep) < MINIMUM_POINTS:
        raise MeasureError(
            f"start at {start:.6g} s leaves fewer than {MINIMUM_POINTS} points "
            f"of a record that ends at {time[-1]:.6g} s")
    time, value = time[keep], value[keep]
    level = _level(time, value, level)

    # Measure every whole cycle
    edges = crossings(time, value, level, "rise")
    if len(edges) < 2:
        raise MeasureError(
            f"no oscillation after {start:.6g} s: {len(edges)} rising crossings "
            f"of {level:.6g}")
    highs, lows = _extremes(time, value, edges)
    amplitude = highs - lows
    if len(amplitude) <= settled_cycles:
        raise MeasureError(
            f"{len(amplitude)} whole cycles after {start:.6g} s, but settling "
            f"against the last {settled_cycles} needs more")

    # Check the settled amplitude
    settled = amplitude[-settled_cycles:].mean()
    if settled < min_amplitude:
        raise MeasureError(
            f"no oscillation after {start:.6g} s: settled peak-to-peak "
            f"{settled:.3g} is below {min_amplitude:.3g}")
    outside = np.abs(amplitude - settled) >= tolerance * settled
    if outside[-settled_cycles:].any():
        tail = amplitude[-settled_cycles:]
        raise MeasureError(
            f"not settled: the last {settled_cycles} cycles range from "
            f"{tail.min():.4g} to {tail.max():.4g} peak-to-peak around "
            f"{settled:.4g}, more than {100 * tolerance:g}% apart")

    # When every whole cycle is in band, the time to the first rising crossing
    # is returned, because the stretch before it cannot be judged.
    late = np.flatnonzero(outside)
    if late.size == 0:
        return float(edges[0] - start)
    return float(edges[late[-1] + 1] - start)


def worst(values, pick):
    """Worst of several values and which one it was, as (value, key).

    values is a mapping (the key is its name) or a sequence (the key is its
    index). pick is "min" or "max". Ties go to the first.
    """
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', not {pick!r}")
    if isinstance(values, Mapping):
        items = list(values.items())
    else:
        items = list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick from")
    for key, value in items:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise MeasureError(f"value for {key!r} is not a number: {value!r}")
        if not math.isfinite(value):
            raise MeasureError(f"value for {key!r} is not finite: {value!r}")
    choose = min if pick == "min" else max
    key, value = choose(items, key=lambda item: item[1])
    return value, key


def _plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def _percent(fraction):
    return f"{100.0 * abs(fraction):.3g}%"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, not {value!r}")
    return int(value)


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if len(time) != len(value):
        raise MeasureError(
            f"time has {len(time)} points but value has {len(value)}")
    if len(time) < MINIMUM_POINTS:
        raise MeasureError(
            f"{len(time)} time points, at least {MINIMUM_POINTS} needed")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("time or value holds a value that is not finite")
    if not (np.diff(time) > 0).all():
        raise MeasureError("time does not strictly increase")
    return time, value


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.isfinite(edges).all():
        raise MeasureError(f"{name} crossings must be a list of finite times")
    if not (np.diff(edges) > 0).all():
        raise MeasureError(f"{name} crossings do not strictly increase")
    return edges


def _level(time, value, level):
    """Given level, or else the middle of the range over the last half of the record."""
    if level is not None:
        return _finite(level, "level")
    late = value[time >= 0.5 * (time[0] + time[-1])]
    return 0.5 * (late.min() + late.max())


def _last_cycles(time, value, level, cycles):
    """Rising crossings that bound the last whole cycles.

    Every cycle must last within PERIOD_SPREAD of the median, to catch a
    glitch that doubles an edge or a pulse that is missing.
    """
    cycles = _count(cycles, "cycles")
    edges = crossings(time, value, level, "rise")
    if len(edges) < cycles + 1:
        raise MeasureError(
            f"{len(edges)} rising crossings of {level:.6g}, but {cycles} whole "
            f"cycles need {cycles + 1}")
    edges = edges[-(cycles + 1):]

    # Check the cycle lengths
    lengths = np.diff(edges)
    middle = np.median(lengths)
    off = np.abs(lengths - middle) > PERIOD_SPREAD * middle
    if off.any():
        k = int(np.argmax(off))
        raise MeasureError(
            f"the cycle from {edges[k]:.6g} s to {edges[k + 1]:.6g} s lasts "
            f"{lengths[k]:.4g} s against a median of {middle:.4g} s, so an edge "
            f"is doubled or missing")
    return edges


def _extremes(time, value, edges):
    """Greatest and least sample in each cycle between successive edges."""
    first = np.searchsorted(time, edges[:-1], side="left")
    last = np.searchsorted(time, edges[1:], side="right")
    highs = np.array([value[i:j].max() for i, j in zip(first, last)])
    lows = np.array([value[i:j].min() for i, j in zip(first, last)])
    return highs, lows


# Command line

def _label(name):
    """Vector name as a word for an output line (v(out_p) gives out_p)."""
    inner = re.fullmatch(r"v\((.+)\)", name)
    if inner:
        name = inner.group(1)
    return re.sub(r"\W+", "_", name).strip("_")


def _vector(data, name, path):
    if name not in data:
        raise MeasureError(
            f"{path}: no vector {name!r} (the file holds {', '.join(data)})")
    return data[name]


def _print(name, number):
    print(f"{name} = {number:.7g}")


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m rhotank.measure",
        description="Measure a waveform in an ngspice wrdata file and print "
                    "'name = number' lines.")
    parser.add_argument("figure", choices=["frequency", "duty", "swing", "settle"])
    parser.add_argument("file", help="wrdata file (set wr_singlescale, set wr_vecnames)")
    parser.add_argument("vectors", nargs="+", metavar="VECTOR",
                        help="vector name, for example v(out_p); duty and swing "
                             "take several and print the worst too")
    parser.add_argument("--minus", metavar="VECTOR",
                        help="vector to subtract, for a differential waveform")
    parser.add_argument("--level", type=float,
                        help="crossing level (default: middle of the range over "
                             "the last half of the record)")
    parser.add_argument("--cycles", type=int, default=10,
                        help="whole cycles at the end of the record (default 10)")
    parser.add_argument("--vdd", type=float,
                        help="supply, to print the least swing as a share of it, "
                             "also with each cycle clipped to 0 and vdd")
    parser.add_argument("--start", type=float, default=0.0,
                        help="enable edge for settle, in seconds (default 0)")
    parser.add_argument("--tolerance", type=float, default=0.1,
                        help="settle band as a fraction of the settled amplitude "
                             "(default 0.1)")
    parser.add_argument("--settled-cycles", type=int, default=10,
                        help="cycles that give the settled amplitude (default 10)")
    return parser


def main(argv=None):
    parser = _parser()
    arguments = parser.parse_args(argv)
    if arguments.figure in ("frequency", "settle") and len(arguments.vectors) > 1:
        parser.error(f"{arguments.figure} takes one VECTOR")
    if arguments.minus and len(arguments.vectors) > 1:
        parser.error("--minus takes one VECTOR")

    try:
        data = read_wrdata(arguments.file)
        time = data["time"]
        traces = {}
        for name in arguments.vectors:
            trace = _vector(data, name, arguments.file)
            if arguments.minus:
                trace = trace - _vector(data, arguments.minus, arguments.file)
            traces[_label(name)] = trace

        # Print the figure
        if arguments.figure == "frequency":
            (trace,) = traces.values()
            seconds = period(time, trace, arguments.level, arguments.cycles)
            _print("freq_ghz", 1e-9 / seconds)
            _print("period_ps", 1e12 * seconds)

        elif arguments.figure == "duty":
            duties = {label: duty_cycle(time, trace, arguments.level, arguments.cycles)
                      for label, trace in traces.items()}
            for label, duty in duties.items():
                _print(f"duty_{label}_pct", duty)
            _print("duty_min_pct", worst(duties, "min")[0])
            _print("duty_max_pct", worst(duties, "max")[0])

        elif arguments.figure == "swing":
            swings = {label: swing(time, trace, arguments.cycles, arguments.level)
                      for label, trace in traces.items()}
            rails = {}
            if arguments.vdd is not None:
                rails = {label: rail_swing(time, trace, arguments.vdd,
                                           arguments.cycles, arguments.level).reach
                         for label, trace in traces.items()}
            for label, result in swings.items():
                _print(f"swing_{label}_high_v", result.high)
                _print(f"swing_{label}_low_v", result.low)
                _print(f"swing_{label}_pp_v", result.peak_to_peak)
            highs = {label: result.high for label, result in swings.items()}
            lows = {label: result.low for label, result in swings.items()}
            spans = {label: result.peak_to_peak for label, result in swings.items()}
            least = worst(spans, "min")[0]
            _print("swing_high_v", worst(highs, "min")[0])
            _print("swing_low_v", worst(lows, "max")[0])
            _print("swing_pp_v", least)
            if rails:
                _print("swing_pct", 100.0 * least / arguments.vdd)
                _print("swing_rail_pct", 100.0 * worst(rails, "min")[0] / arguments.vdd)

        else:
            (trace,) = traces.values()
            seconds = settle_time(time, trace, arguments.start,
                                  arguments.tolerance, arguments.settled_cycles,
                                  arguments.level)
            _print("settle_ns", 1e9 * seconds)

    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
