"""Figures of the rhotank benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rhotank import measure
from rhotank.measure import MeasureError

TANK = ("v(ind_p)", "v(ind_n)")
FREQUENCY_CYCLES = 20
OUTPUT_CYCLES = 20
DIVIDER_CYCLES = 9
SETTLED_CYCLES = 20
DUTY_DRIFT_PCT = 0.5
KVCO_TUNE = (0.2, 0.4, 0.6, 0.8, 1.0)
IREF_UA = (45, 40)
SETTLING_BAND = 1e6
SETTLING_STILL = 50e-9
SETTLING_DRIFT = 0.1e6

# Terminal nets of every sg13_lv device whose nodes can leave the rails.
# Devices with all terminals between vss and vdd cannot exceed vdd, which is
# below the 1.5 V rating, so they are not listed. The core is extracted flat,
# so its inner nets go by the names labelled in its layout.
PAIR = "xdut.xcore.xpair_"
TANK_CELL = "xdut.xcore.xtank_"
STRESSED_DEVICES = {
    "MP": ("vdd", PAIR + "gate_p", "ind_p", "vdd"),
    "MN": ("ind_n", PAIR + "gate_n", "0", "0"),
    "MVP": ("vtune", TANK_CELL + "gate_vp", "vtune", "vtune"),
    "MVN": ("vtune", TANK_CELL + "gate_vn", "vtune", "vtune"),
    "MS0": (TANK_CELL + "unit_a0", TANK_CELL + "switch0", TANK_CELL + "unit_b0", "0"),
    "MS3": (TANK_CELL + "unit_a3", TANK_CELL + "switch3", TANK_CELL + "unit_b3", "0"),
}


def run_folder():
    """The bench's run folder, where the deck wrote its records."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    """The corner's supply voltage."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def load(name):
    return measure.read_wrdata(run_folder() / name)


def vector(data, name):
    if name not in data:
        raise MeasureError(f"record has no vector {name}; it has {', '.join(data)}")
    return data[name]


def tank_frequency(data, cycles=FREQUENCY_CYCLES):
    """Frequency of the differential tank voltage in hertz.

    The window is refused while its amplitude or period still drifts.
    """
    differential = vector(data, TANK[0]) - vector(data, TANK[1])
    measure.steady(data["time"], differential, level=0.0, cycles=cycles)
    return measure.frequency(data["time"], differential, level=0.0, cycles=cycles)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def osc(arguments):
    data = load("osc.txt")
    vdd = supply()
    time = data["time"]
    emit("freq_ghz", tank_frequency(data) / 1e9)

    # Least reach of either output towards both rails at the divider clock
    # input, at the centre and the lowest codes
    swings = {}
    for record, source in (("centre", data), ("lowest", load("osc_lowest.txt"))):
        tank_frequency(source)
        for name in ("out_p", "out_n"):
            swings[f"{record}_{name}"] = measure.rail_swing(
                source["time"], vector(source, f"v({name})"), vdd, OUTPUT_CYCLES,
                level=vdd / 2).reach
    least, where = measure.worst(swings, "min")
    emit("swing_pct", 100.0 * least / vdd)
    print(f"# least swing at {where}")

    # Divider output against its clock
    clock = measure.frequency(time, vector(data, "v(out_p)"), vdd / 2, OUTPUT_CYCLES)
    divided = measure.frequency(time, vector(data, "v(div_p)"), vdd / 2, DIVIDER_CYCLES)
    emit("divider_ratio", clock / divided)


def coverage(arguments):
    emit("freq_low_ghz", tank_frequency(load("coverage_low.txt")) / 1e9)
    emit("freq_high_ghz", tank_frequency(load("coverage_high.txt")) / 1e9)


def core(arguments):
    emit("freq_high_ghz", tank_frequency(load("core_high.txt")) / 1e9)


def kvco(arguments):
    frequencies = np.array([tank_frequency(load(f"kvco_tune{tune:.1f}.txt"))
                            for tune in KVCO_TUNE])
    slopes = np.abs(np.diff(frequencies) / np.diff(KVCO_TUNE)) / 1e6
    emit("kvco_min_mhz_v", slopes.min())
    emit("kvco_max_mhz_v", slopes.max())
    emit("vc_v", centre(frequencies))
    emit("tuning_range_mhz", abs(frequencies[-1] - frequencies[0]) / 1e6)


def centre(frequencies):
    """Tune voltage at which the frequency is midway between its ends.

    This is the centre of the swing-averaged C-V curve.
    """
    middle = 0.5 * (frequencies[0] + frequencies[-1])
    order = np.argsort(frequencies)
    if not np.all(np.diff(frequencies) < 0) and not np.all(np.diff(frequencies) > 0):
        raise MeasureError(f"frequency is not monotonic in tune: {frequencies}")
    return float(np.interp(middle, frequencies[order], np.array(KVCO_TUNE)[order]))


def tank(name):
    """Time and differential tank voltage of a record in the run folder."""
    data = load(name)
    return data["time"], vector(data, TANK[0]) - vector(data, TANK[1])


def settle(time, differential, start):
    """Amplitude settling time in seconds from start, as every start-up row takes it."""
    return measure.settle_time(time, differential, start, tolerance=0.1,
                               settled_cycles=SETTLED_CYCLES, level=0.0)


def startup_time(name, enable):
    """Start-up time in ns of one record, from the enable edge."""
    time, differential = tank(name)
    return settle(time, differential, enable) * 1e9


def startup(arguments):
    emit("startup_ns", startup_time("startup.txt", arguments.enable))


def startup_iref(arguments):
    # Measure every record, so that one refused window does not hide the other
    failures = []
    for current in IREF_UA:
        try:
            emit(f"startup_iref{current}_ns",
                 startup_time(f"startup_iref{current}.txt", arguments.enable))
        except MeasureError as error:
            print(f"error: iref {current} uA: {error}", file=sys.stderr)
            failures.append(current)
    if failures:
        raise MeasureError(f"no start-up figure at iref {', '.join(map(str, failures))} uA")


def settle_frequency(time, differential, start, stop=None):
    """Settling of the tank frequency after an event at start.

    Returns the time in seconds from start until every cycle stays within
    SETTLING_BAND of the final frequency, the final frequency, and the drift
    of its last stretch. Only whole cycles between start and stop (the end of
    the record by default) count. The frequency of each cycle comes from
    successive rising zero crossings of the differential, and the final value
    is the mean of the last FREQUENCY_CYCLES. The stretch is refused unless
    every cycle of its last SETTLING_STILL lies in the band, and unless the
    two halves of that tail agree within SETTLING_DRIFT, so that a final
    value which still creeps is not taken.
    """
    if stop is None:
        stop = time[-1]
    if not start < stop <= time[-1]:
        raise MeasureError(f"stretch from {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies "
                           f"outside the record, which ends at {time[-1] * 1e9:.4g} ns")

    # Take the frequency of every whole cycle in the stretch
    edges = measure.crossings(time, differential, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < FREQUENCY_CYCLES + 1:
        raise MeasureError(f"{len(edges)} rising crossings after {start * 1e9:.4g} ns, "
                           f"{FREQUENCY_CYCLES + 1} needed")
    final = FREQUENCY_CYCLES / (edges[-1] - edges[-1 - FREQUENCY_CYCLES])
    starts, ends = edges[:-1], edges[1:]
    deviation = 1.0 / (ends - starts) - final

    # Refuse a stretch whose tail is outside the band or still drifts
    still = starts >= stop - SETTLING_STILL
    if np.count_nonzero(still) < 2:
        raise MeasureError(f"fewer than two whole cycles in the last {SETTLING_STILL * 1e9:g} ns")
    tail = float(np.max(np.abs(deviation[still])))
    if tail > SETTLING_BAND:
        raise MeasureError(
            f"frequency not settled: {tail / 1e6:.3f} MHz from its final value within "
            f"the last {SETTLING_STILL * 1e9:g} ns, against {SETTLING_BAND / 1e6:g} MHz")
    early, late = np.array_split(deviation[still], 2)
    drift = float(abs(late.mean() - early.mean()))
    if drift > SETTLING_DRIFT:
        raise MeasureError(
            f"frequency still drifts: {drift / 1e6:.3f} MHz between the halves of the "
            f"last {SETTLING_STILL * 1e9:g} ns, against {SETTLING_DRIFT / 1e6:g} MHz")

    # Find the end of the last cycle outside the band
    outside = np.flatnonzero(np.abs(deviation) > SETTLING_BAND)
    settled = ends[outside[-1]] if outside.size else starts[0]
    return float(settled - start), float(final), drift


def settling(arguments):
    time, differential = tank("settling.txt")
    settled, final, drift = settle_frequency(time, differential, arguments.enable)
    emit("final_freq_ghz", final / 1e9)
    emit("tail_drift_mhz", drift / 1e6)
    emit("freq_settle_ns", settled * 1e9)


def bandstep(arguments):
    """Settling after the band step and after the step back, the later of the two."""
    time, differential = tank("bandstep.txt")
    step, stepped, _ = settle_frequency(time, differential, arguments.step, arguments.back)
    back, returned, _ = settle_frequency(time, differential, arguments.back)
    emit("settle_step_ns", step * 1e9)
    emit("settle_back_ns", back * 1e9)
    emit("freq_step_mhz", abs(stepped - returned) / 1e6)
    emit("settle_ns", max(step, back) * 1e9)


def average_current(data, cycles, names=("i(vdd)",)):
    """Supply current in amperes, averaged over whole tank periods.

    names lists the supply branches that are added up.
    """
    time = data["time"]
    differential = vector(data, TANK[0]) - vector(data, TANK[1])
    edges = measure.crossings(time, differential, 0.0, "rise")
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings, {cycles + 1} needed")
    start, stop = edges[-(cycles + 1)], edges[-1]
    current = -sum(vector(data, name) for name in names)
    fine = np.linspace(start, stop, 20 * cycles + 1)
    return float(np.trapezoid(np.interp(fine, time, current), fine) / (stop - start))


def current(arguments):
    # Macro and reference together, as the supply current row counts them
    data = load("current.txt")
    emit("idd_ma", average_current(data, FREQUENCY_CYCLES, ("i(vdd)", "i(vref)")) * 1e3)

    # The disabled record has no oscillation, so it is averaged over its span;
    # i(vdd) leaves out the reference, which has its own supply.
    disabled = load("current_disabled.txt")
    emit("disabled_ua", -float(np.mean(vector(disabled, "i(vdd)"))) * 1e6)


def duty(arguments):
    vdd = supply()
    duties = {}
    for record in ("centre", "lowest"):
        data = load(f"duty_{record}.txt")
        for name in ("out_p", "out_n"):
            time, trace = data["time"], vector(data, f"v({name})")
            duties[f"{record}_{name}"] = steady_duty(time, trace, vdd / 2)
    low, low_key = measure.worst(duties, "min")
    high, high_key = measure.worst(duties, "max")
    emit("duty_min_pct", low)
    emit("duty_max_pct", high)
    print(f"# least at {low_key}, greatest at {high_key}")


def steady_duty(time, trace, level, cycles=OUTPUT_CYCLES):
    """Duty cycle in percent over the last cycles, refused while it drifts.

    The buffer self-bias settles through its 100 kohm feedback resistor, so
    the first and second halves of the window must agree within
    DUTY_DRIFT_PCT.
    """
    rising = measure.crossings(time, trace, level, "rise")
    falling = measure.crossings(time, trace, level, "fall")
    whole = measure.duty_cycle(time, trace, level, cycles)
    half = cycles // 2
    if len(rising) < cycles + 1:
        raise MeasureError(f"{len(rising)} rising crossings, {cycles + 1} needed")
    early = measure.duty_from_crossings(rising[:len(rising) - half], falling, half)
    late = measure.duty_from_crossings(rising, falling, half)
    if abs(late - early) > DUTY_DRIFT_PCT:
        raise MeasureError(
            f"duty still drifts: {early:.3f}% over the first {half} cycles and "
            f"{late:.3f}% over the last {half}, against {DUTY_DRIFT_PCT}%")
    return whole


def pushing(arguments):
    points = []
    for record in ("low", "high"):
        data = load(f"pushing_{record}.txt")
        points.append((float(np.mean(vector(data, "v(vdd)"))), tank_frequency(data)))
    (supply_low, low), (supply_high, high) = points
    if supply_high - supply_low < 0.01:
        raise MeasureError(f"supply steps {supply_low:.3f} and {supply_high:.3f} V are too close")
    emit("pushing_mhz_v", abs(high - low) / (supply_high - supply_low) / 1e6)


def stress(arguments):
    largest = 0.0
    where = ""
    for record in ("stress_tune_high.txt", "stress_tune_low.txt"):
        data = load(record)
        zero = np.zeros_like(data["time"])
        nets = {"0": zero}
        for device, terminals in STRESSED_DEVICES.items():
            waves = [nets[n] if n in nets else vector(data, f"v({n})") for n in terminals]
            for i in range(4):
                for j in range(i + 1, 4):
                    value = float(np.max(np.abs(waves[i] - waves[j])))
                    if value > largest:
                        largest, where = value, f"{device} {record}"
    emit("vmax_v", largest)
    print(f"# largest at {where}")


BENCHES = {
    "osc": osc, "coverage": coverage, "core": core, "kvco": kvco, "startup": startup,
    "startup_iref": startup_iref, "settling": settling, "bandstep": bandstep, "current": current, "duty": duty, "pushing": pushing, "stress": stress,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhotank.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--enable", type=float, default=5e-9,
                        help="enable edge in seconds (startup, startup_iref, settling)")
    parser.add_argument("--step", type=float, default=20e-9,
                        help="band step in seconds (bandstep)")
    parser.add_argument("--back", type=float, default=320e-9,
                        help="step back in seconds (bandstep)")
    arguments = parser.parse_args(argv)
    return measure.exit_status(BENCHES[arguments.bench], arguments)


if __name__ == "__main__":
    sys.exit(main())
