"""Tests of rhotank.benches"""

import numpy as np
import pytest

from rhotank import benches
from rhotank.measure import MeasureError

FREQUENCY = 2.45e9


def tank_record(current, cycles=60, points=200):
    """A differential tank sine with a supply current drawn as a function of time."""
    time = np.arange(cycles * points + 1) / (points * FREQUENCY)
    phase = 2 * np.pi * FREQUENCY * time
    return {
        "time": time,
        "v(ind_p)": 0.6 + 0.5 * np.sin(phase),
        "v(ind_n)": 0.6 - 0.5 * np.sin(phase),
        "i(vdd)": -current(phase),
    }


def test_centre_of_falling_curve():
    frequencies = np.array([2.50, 2.49, 2.46, 2.43, 2.42]) * 1e9
    assert benches.centre(frequencies) == pytest.approx(0.6, abs=1e-9)


def test_centre_follows_an_offset_curve():
    frequencies = np.array([2.50, 2.495, 2.485, 2.46, 2.42]) * 1e9
    assert benches.centre(frequencies) == pytest.approx(0.8, abs=1e-9)


def test_centre_refuses_a_curve_that_turns():
    with pytest.raises(MeasureError):
        benches.centre(np.array([2.50, 2.48, 2.49, 2.45, 2.42]) * 1e9)


def test_average_current_ignores_ripple_at_the_tank_frequency():
    record = tank_record(lambda phase: 1.0e-3 + 0.4e-3 * np.sin(2 * phase + 0.3))
    assert benches.average_current(record, 40) == pytest.approx(1.0e-3, rel=1e-3)


def test_average_current_keeps_the_sign_of_the_supply():
    record = tank_record(lambda phase: 0.5e-3 + 0.0 * phase)
    assert benches.average_current(record, 40) == pytest.approx(0.5e-3, rel=1e-6)


def test_average_current_needs_enough_cycles():
    record = tank_record(lambda phase: 1.0e-3 + 0.0 * phase, cycles=10)
    with pytest.raises(MeasureError):
        benches.average_current(record, 40)


def write_start(path, step_ns, enable_ns=5.0, end_ns=66.0, points=100):
    """A tank record whose swing steps from 0.2 to 1.0 V at step_ns after enable."""
    time = np.arange(0.0, end_ns * 1e-9, 1.0 / (points * FREQUENCY))
    swing = np.where(time < (enable_ns + step_ns) * 1e-9, 0.2, 1.0)
    half = 0.25 * swing * np.sin(2 * np.pi * FREQUENCY * time)
    rows = np.column_stack([time, 0.6 + half, 0.6 - half])
    np.savetxt(path, rows, header="time v(ind_p) v(ind_n)", comments="")


def test_startup_iref_reads_each_record(tmp_path, monkeypatch, capsys):
    write_start(tmp_path / "startup_iref45.txt", 20.0)
    write_start(tmp_path / "startup_iref40.txt", 31.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benches.main(["startup_iref", "--enable", "5e-9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    period_ns = 1e9 / FREQUENCY
    assert float(figures["startup_iref45_ns"]) == pytest.approx(20.0, abs=period_ns)
    assert float(figures["startup_iref40_ns"]) == pytest.approx(31.0, abs=period_ns)


def test_startup_iref_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    write_start(tmp_path / "startup_iref45.txt", 20.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benches.main(["startup_iref", "--enable", "5e-9"]) != 0
    captured = capsys.readouterr()
    assert "startup_iref45_ns" in captured.out
    assert "iref 40 uA" in captured.err
