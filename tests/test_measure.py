"""Tests of rhotank.measure"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhotank import measure
from rhotank.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 2.45e9
PERIOD = 1.0 / FREQUENCY


def case(name):
    return measure.read_wrdata(CASES / name)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rhotank.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(number) for name, number in lines}


# Reading wrdata files

def test_read_gives_every_vector_in_header_order():
    data = case("sine_2g45.txt")
    assert list(data) == ["time", "v(out_p)", "v(out_n)"]
    assert all(len(column) == len(data["time"]) for column in data.values())
    assert data["time"][0] == 0.0
    assert data["v(out_p)"][0] == pytest.approx(0.922108844)


@pytest.mark.parametrize("name, line, words", [
    ("truncated_row.txt", 53, "1 field, but the header names 3 vectors"),
    ("truncated_number.txt", 53, "cut short"),
    ("garbled_field.txt", 32, "field 2 ('5.9x234567e-01') is not a number"),
    ("garbled_nan.txt", 32, "field 3 ('nan') is not finite"),
    ("time_repeated.txt", 32, "does not rise"),
    ("no_header.txt", 2, "no header"),
])
def test_broken_record_names_file_and_line(name, line, words):
    with pytest.raises(MeasureError) as caught:
        case(name)
    message = str(caught.value)
    assert name in message
    assert f"line {line}:" in message
    assert words in message


def test_record_with_too_few_points_raises():
    with pytest.raises(MeasureError, match="too_few_points.txt: 2 time points"):
        case("too_few_points.txt")


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError, match="empty.txt: file is empty"):
        measure.read_wrdata(empty)


def test_header_without_single_time_scale_raises(tmp_path):
    record = tmp_path / "two_scales.txt"
    record.write_text(" time v(out_p) time v(out_n)\n 0 0 0 0\n 1 1 1 1\n 2 0 2 0\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        measure.read_wrdata(record)


# Crossings

def test_crossings_interpolate_between_samples():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.0, 0.0, 2.0, 0.0]
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.25])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.5, 3.75])


def test_sample_on_level_gives_one_crossing():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.5, 1.0, 0.5, 0.0]
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([3.0])


def test_touching_the_level_is_no_crossing():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.5, 0.0, 0.2]
    assert len(measure.crossings(time, value, 0.5, "rise")) == 0
    assert len(measure.crossings(time, value, 0.5, "fall")) == 0


# Frequency

@pytest.mark.parametrize("vector", ["v(out_p)", "v(out_n)"])
def test_sine_frequency_within_a_tenth_of_a_percent(vector):
    data = case("sine_2g45.txt")
    result = measure.frequency(data["time"], data[vector], cycles=30)
    assert result == pytest.approx(FREQUENCY, rel=1e-3)
    assert measure.period(data["time"], data[vector], 0.6, 30) == pytest.approx(PERIOD, rel=1e-3)


def test_period_needs_one_more_crossing_than_cycles():
    data = case("sine_2g45.txt")
    with pytest.raises(MeasureError, match="but 45 whole cycles need 46"):
        measure.period(data["time"], data["v(out_p)"], 0.6, 45)


# Duty cycle

def test_square_duty_is_40_percent():
    data = case("square_duty40.txt")
    assert measure.duty_cycle(data["time"], data["v(out_p)"], 0.6) == pytest.approx(40.0, abs=0.01)


def test_inverted_square_duty_is_60_percent():
    data = case("square_duty40.txt")
    assert measure.duty_cycle(data["time"], data["v(out_n)"]) == pytest.approx(60.0, abs=0.01)


def test_swapped_crossing_lists_read_60_percent():
    data = case("square_duty40.txt")
    rising = measure.crossings(data["time"], data["v(out_p)"], 0.6, "rise")
    falling = measure.crossings(data["time"], data["v(out_p)"], 0.6, "fall")
    assert measure.duty_from_crossings(rising, falling, 10) == pytest.approx(40.0, abs=0.01)
    assert measure.duty_from_crossings(falling, rising, 10) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("name", ["square_doubled_edge.txt", "square_missing_pulse.txt"])
def test_doubled_edge_or_missing_pulse_raises(name):
    data = case(name)
    with pytest.raises(MeasureError, match="doubled or missing"):
        measure.duty_cycle(data["time"], data["v(out_p)"], 0.6)
    with pytest.raises(MeasureError, match="doubled or missing"):
        measure.frequency(data["time"], data["v(out_p)"], 0.6)


def test_crossing_lists_that_do_not_alternate_raise():
    rising = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError, match="no falling crossing between"):
        measure.duty_from_crossings(rising, [0.4, 2.4], 3)
    with pytest.raises(MeasureError, match="2 falling crossings lie between"):
        measure.duty_from_crossings(rising, [0.4, 1.3, 1.6, 2.4], 3)


# Swing

def test_square_swing_spans_the_supply():
    data = case("square_duty40.txt")
    result = measure.swing(data["time"], data["v(out_p)"], 10)
    assert result.high == pytest.approx(1.2)
    assert result.low == pytest.approx(0.0)
    assert result.peak_to_peak == pytest.approx(1.2)


def test_sine_swing_within_sampling_error():
    data = case("sine_2g45.txt")
    result = measure.swing(data["time"], data["v(out_p)"], 10)
    assert result.high == pytest.approx(1.1, rel=0.015)
    assert result.low == pytest.approx(0.1, abs=0.015)
    assert result.peak_to_peak == pytest.approx(1.0, rel=0.015)


def test_swing_reports_the_weakest_cycle():
    time = np.linspace(0.0, 12.0, 1201)
    amplitude = np.where(((time > 7.0) & (time < 7.5)) | ((time > 9.5) & (time < 10.0)), 0.8, 1.0)
    value = amplitude * np.sin(2 * np.pi * time - 0.1)
    result = measure.swing(time, value, 10, 0.0)
    assert result.high == pytest.approx(0.8, rel=1e-3)
    assert result.low == pytest.approx(-0.8, rel=1e-3)
    assert result.peak_to_peak == pytest.approx(1.8, rel=1e-3)


# Swing against the rails

def pulses(low, high, cycles=12):
    """Pulse train of unit period between low and high, rising at 0.25 and falling at 0.75."""
    time = np.linspace(0.0, cycles, 100 * cycles + 1)
    phase = time % 1.0
    shape = np.clip((phase - 0.25) / 0.1, 0.0, 1.0) - np.clip((phase - 0.75) / 0.1, 0.0, 1.0)
    return time, low + (high - low) * shape


@pytest.mark.parametrize("low, high, percent", [
    (0.0, 1.2, 100.0),
    (-0.1, 1.3, 100.0),
    (0.15, 1.35, 87.5),
    (0.3, 0.9, 50.0),
])
def test_rail_swing_counts_only_what_lies_between_the_rails(low, high, percent):
    time, value = pulses(low, high)
    result = measure.rail_swing(time, value, 1.2)
    assert 100.0 * result.reach / 1.2 == pytest.approx(percent, abs=1e-9)
    assert result.high == pytest.approx(min(high, 1.2))
    assert result.low == pytest.approx(max(low, 0.0))


def test_rail_swing_reports_the_weakest_cycle():
    time, value = pulses(-0.1, 1.3)
    value = np.where((time > 7.3) & (time < 7.9), np.minimum(value, 1.0), value)
    value = np.where((time > 4.8) & (time < 5.28), np.maximum(value, 0.3), value)
    result = measure.rail_swing(time, value, 1.2, 10)
    assert result.high == pytest.approx(1.0)
    assert result.low == pytest.approx(0.3)
    assert result.reach == pytest.approx(0.9)


def test_rail_swing_of_sine_within_sampling_error():
    data = case("sine_2g45.txt")
    result = measure.rail_swing(data["time"], data["v(out_p)"], 1.2)
    assert result.reach == pytest.approx(1.0, rel=0.015)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan"), "1.2 V", None])
def test_rail_swing_refuses_a_bad_supply(vdd):
    time, value = pulses(0.0, 1.2)
    with pytest.raises(MeasureError, match="vdd"):
        measure.rail_swing(time, value, vdd)


# Steady state

def tone(cycles=21.5, step=2e-12, grow=0.0, chirp=0.0):
    """Sine about 0.6 V whose amplitude and frequency move linearly by the given fractions."""
    duration = cycles * PERIOD
    time = np.arange(0.0, duration, step)
    phase = 2 * math.pi * FREQUENCY * (time + chirp * time**2 / (2 * duration)) + 1.0
    return time, 0.6 + 0.5 * (1 + grow * time / duration) * np.sin(phase)


@pytest.mark.parametrize("step", [2e-12, PERIOD / 170])
def test_steady_sine_passes_with_drifts_near_zero(step):
    drift = measure.steady(*tone(step=step), cycles=20)
    assert abs(drift.amplitude) < 1e-4
    assert abs(drift.period) < 1e-7


@pytest.mark.parametrize("grow", [0.005, -0.005])
def test_slow_amplitude_change_passes(grow):
    drift = measure.steady(*tone(grow=grow), cycles=20)
    assert drift.amplitude == pytest.approx(grow / 2 * 20 / 21.5, rel=0.05)


@pytest.mark.parametrize("grow", [0.05, -0.05])
def test_growing_or_decaying_sine_is_refused(grow):
    with pytest.raises(MeasureError, match="peak-to-peak .* apart against a limit of 1%") as caught:
        measure.steady(*tone(grow=grow), cycles=20)
    assert "period" not in str(caught.value)


@pytest.mark.parametrize("chirp", [2e-5, -2e-5])
def test_slow_chirp_passes(chirp):
    drift = measure.steady(*tone(chirp=chirp), cycles=20)
    assert drift.period == pytest.approx(-chirp / 2 * 20 / 21.5, rel=0.05)


@pytest.mark.parametrize("chirp", [1e-3, -1e-3])
def test_chirp_up_or_down_is_refused(chirp):
    with pytest.raises(MeasureError, match="mean period .* apart against a limit of 0.01%") as caught:
        measure.steady(*tone(chirp=chirp), cycles=20)
    assert "peak-to-peak" not in str(caught.value)


def test_steady_names_both_drifts_when_both_fail():
    with pytest.raises(MeasureError, match="peak-to-peak .*, and mean period"):
        measure.steady(*tone(grow=0.05, chirp=1e-3), cycles=20)


def test_steady_limits_can_be_widened():
    drift = measure.steady(*tone(grow=0.05, chirp=1e-3), cycles=20,
                           amplitude_drift=0.05, period_drift=1e-3)
    assert drift.amplitude > 0 and drift.period < 0


def test_steady_leaves_the_middle_of_an_odd_count_out():
    drift = measure.steady(*tone(grow=0.05), cycles=3, amplitude_drift=0.05)
    assert drift.amplitude == pytest.approx(0.05 * 2 / 21.5, rel=0.1)


@pytest.mark.parametrize("limits", [
    {"cycles": 1},
    {"amplitude_drift": 0.0},
    {"period_drift": -1e-4},
    {"period_drift": float("nan")},
])
def test_steady_refuses_bad_settings(limits):
    with pytest.raises(MeasureError):
        measure.steady(*tone(), **limits)


# Input that every waveform measurement refuses

def square_case(name):
    data = case(name)
    return data["time"], data["v(out_p)"]


BAD_INPUTS = {
    "too few cycles": lambda: (*square_case("square_duty40.txt"), 20),
    "missing pulse": lambda: (*square_case("square_missing_pulse.txt"), 10),
    "doubled edge": lambda: (*square_case("square_doubled_edge.txt"), 10),
    "not finite": lambda: ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, float("nan"), 1.0], 1),
    "time repeated": lambda: ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0], 1),
    "lengths differ": lambda: ([0.0, 1.0, 2.0], [0.0, 1.0], 1),
    "too few points": lambda: ([0.0, 1.0], [0.0, 1.0], 1),
    "two-dimensional": lambda: ([[0.0, 1.0, 2.0]], [[0.0, 1.0, 0.0]], 1),
    "no whole count": lambda: (*square_case("square_duty40.txt"), 2.5),
}


@pytest.mark.parametrize("measurement", [
    lambda time, value, cycles: measure.swing(time, value, cycles, 0.6),
    lambda time, value, cycles: measure.rail_swing(time, value, 1.2, cycles, 0.6),
    lambda time, value, cycles: measure.period(time, value, 0.6, cycles),
    lambda time, value, cycles: measure.steady(time, value, 0.6, max(cycles, 2)),
], ids=["swing", "rail_swing", "period", "steady"])
@pytest.mark.parametrize("bad", BAD_INPUTS, ids=list(BAD_INPUTS))
def test_bad_input_is_refused(measurement, bad):
    with pytest.raises(MeasureError):
        measurement(*BAD_INPUTS[bad]())


# Settling

def settle_record(stop=None):
    data = case("settle_2g45.txt")
    time = data["time"]
    difference = data["v(out_p)"] - data["v(out_n)"]
    if stop is None:
        return time, difference
    keep = time < stop
    return time[keep], difference[keep]


def test_settle_time_within_one_period():
    expected = 5e-9 + 0.8e-9 * math.log(9) - 1e-9
    result = measure.settle_time(*settle_record(), 1e-9)
    assert abs(result - expected) < PERIOD


def test_record_that_never_settles_raises():
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(*settle_record(7e-9), 1e-9)


def test_record_with_too_few_cycles_raises():
    with pytest.raises(MeasureError, match="whole cycles after"):
        measure.settle_time(*settle_record(4e-9), 1e-9)


def test_record_without_oscillation_raises():
    with pytest.raises(MeasureError, match="no oscillation"):
        measure.settle_time(*settle_record(0.9e-9), 0.0)


# Worst value

@pytest.mark.parametrize("values, pick, expected", [
    ({"out_p": 47.0, "out_n": 52.0}, "min", (47.0, "out_p")),
    ({"out_p": 52.0, "out_n": 47.0}, "min", (47.0, "out_n")),
    ({"out_p": 53.0, "out_n": 48.0}, "max", (53.0, "out_p")),
    ({"out_p": 48.0, "out_n": 53.0}, "max", (53.0, "out_n")),
    ([0.95, 0.91], "min", (0.91, 1)),
    ([0.91, 0.95], "min", (0.91, 0)),
])
def test_worst_picks_value_and_which_one(values, pick, expected):
    assert measure.worst(values, pick) == expected


@pytest.mark.parametrize("values, pick", [
    ({}, "min"),
    ([], "max"),
    ({"out_p": 50.0, "out_n": float("nan")}, "min"),
    ({"out_p": float("inf"), "out_n": 50.0}, "max"),
    ({"out_p": "50", "out_n": 50.0}, "max"),
    ({"out_p": 50.0}, "mean"),
])
def test_worst_rejects_bad_input(values, pick):
    with pytest.raises(MeasureError):
        measure.worst(values, pick)


# Command line

def test_command_prints_frequency():
    result = run("frequency", CASES / "sine_2g45.txt", "v(out_p)", "--cycles", 30)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["freq_ghz"] == pytest.approx(2.45, rel=1e-3)


def test_command_prints_duty_of_each_output_and_the_worst():
    result = run("duty", CASES / "square_duty40.txt", "v(out_p)", "v(out_n)")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["duty_out_p_pct"] == pytest.approx(40.0, abs=0.01)
    assert printed["duty_out_n_pct"] == pytest.approx(60.0, abs=0.01)
    assert printed["duty_min_pct"] == pytest.approx(40.0, abs=0.01)
    assert printed["duty_max_pct"] == pytest.approx(60.0, abs=0.01)


def test_command_prints_swing_as_share_of_vdd():
    result = run("swing", CASES / "sine_2g45.txt", "v(out_p)", "v(out_n)", "--vdd", 1.2)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["swing_pct"] == pytest.approx(100 / 1.2, rel=0.015)
    assert printed["swing_rail_pct"] == pytest.approx(100 / 1.2, rel=0.015)


def test_command_clips_swing_to_the_rails():
    result = run("swing", CASES / "square_off_rails.txt", "v(out_p)", "v(out_n)", "--vdd", 1.2)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["swing_pct"] == pytest.approx(100.0)
    assert printed["swing_rail_pct"] == pytest.approx(87.5)


def test_command_without_vdd_prints_no_share():
    result = run("swing", CASES / "square_off_rails.txt", "v(out_p)")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert "swing_pct" not in printed and "swing_rail_pct" not in printed


def test_command_refuses_a_negative_vdd_before_printing():
    result = run("swing", CASES / "sine_2g45.txt", "v(out_p)", "--vdd", -1.2)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vdd -1.2 must be positive" in result.stderr


def test_command_prints_settle_time_of_the_difference():
    result = run("settle", CASES / "settle_2g45.txt", "v(out_p)", "--minus", "v(out_n)",
                 "--start", 1e-9)
    assert result.returncode == 0, result.stderr
    expected = 1e9 * (4e-9 + 0.8e-9 * math.log(9))
    assert abs(figures(result.stdout)["settle_ns"] - expected) < 1e9 * PERIOD


@pytest.mark.parametrize("name, vector, words", [
    ("garbled_field.txt", "v(out_p)", "garbled_field.txt, line 32"),
    ("sine_2g45.txt", "v(out)", "no vector 'v(out)'"),
    ("square_doubled_edge.txt", "v(out_p)", "doubled or missing"),
])
def test_command_fails_with_message_on_stderr(name, vector, words):
    result = run("duty", CASES / name, vector)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr
