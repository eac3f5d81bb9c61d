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


def write_chirp(path, final_hz, offset_hz, tau_ns, drift_hz=0.0, enable_ns=5.0, end_ns=605.0, points=40):
    """A tank record whose frequency falls to final_hz from final_hz + offset_hz with tau_ns.

    drift_hz is added as a linear ramp over the whole record.
    """
    time = np.arange(0.0, end_ns * 1e-9, 1.0 / (points * final_hz))
    after = np.clip(time - enable_ns * 1e-9, 0.0, None)
    tau = tau_ns * 1e-9
    ramp = drift_hz / (end_ns * 1e-9)
    phase = 2 * np.pi * (final_hz * time + offset_hz * tau * (1.0 - np.exp(-after / tau))
                         + 0.5 * ramp * time ** 2)
    half = 0.25 * np.sin(phase)
    np.savetxt(path, np.column_stack([time, 0.6 + half, 0.6 - half]),
               header="time v(ind_p) v(ind_n)", comments="")


def run_bench(tmp_path, monkeypatch, capsys, argv):
    """Exit status, printed figures and error text of a bench run on tmp_path."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = benches.main(argv)
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, figures, captured.err


def settling_figures(tmp_path, monkeypatch, capsys, offset_hz, tau_ns, drift_hz=0.0):
    write_chirp(tmp_path / "settling.txt", FREQUENCY, offset_hz, tau_ns, drift_hz)
    return run_bench(tmp_path, monkeypatch, capsys, ["settling", "--enable", "5e-9"])


def test_settling_time_of_an_exponential_approach(tmp_path, monkeypatch, capsys):
    status, figures, _ = settling_figures(tmp_path, monkeypatch, capsys, 20e6, 75.0)
    assert status == 0
    # 20 MHz falls to 1 MHz after the time constant times ln 20
    assert float(figures["freq_settle_ns"]) == pytest.approx(75.0 * np.log(20.0), abs=2.0)
    assert float(figures["final_freq_ghz"]) == pytest.approx(FREQUENCY / 1e9, abs=1e-5)


def test_settling_time_doubles_with_the_time_constant(tmp_path, monkeypatch, capsys):
    status, figures, _ = settling_figures(tmp_path, monkeypatch, capsys, 20e6, 150.0)
    assert status == 0
    # The final value is the record's own, which still holds 20 MHz times exp(-596 / 150)
    residual = 20.0 * np.exp(-596.0 / 150.0)
    assert float(figures["freq_settle_ns"]) == pytest.approx(150.0 * np.log(20.0 / (1.0 + residual)), abs=2.0)


def test_settling_from_below_is_measured_alike(tmp_path, monkeypatch, capsys):
    status, figures, _ = settling_figures(tmp_path, monkeypatch, capsys, -20e6, 75.0)
    assert status == 0
    assert float(figures["freq_settle_ns"]) == pytest.approx(75.0 * np.log(20.0), abs=2.0)


def test_settling_refuses_a_record_that_ends_outside_the_band(tmp_path, monkeypatch, capsys):
    status, _, error = settling_figures(tmp_path, monkeypatch, capsys, 100e6, 200.0)
    assert status != 0
    assert "not settled" in error


def test_settling_refuses_a_final_value_that_still_creeps(tmp_path, monkeypatch, capsys):
    # 2 MHz over the record leaves about 0.08 MHz between the halves of the last 50 ns
    status, _, error = settling_figures(tmp_path, monkeypatch, capsys, 20e6, 75.0, drift_hz=5e6)
    assert status != 0
    assert "still drifts" in error


def test_settling_fails_on_a_truncated_record(tmp_path, monkeypatch, capsys):
    write_chirp(tmp_path / "settling.txt", FREQUENCY, 20e6, 75.0, end_ns=10.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benches.main(["settling", "--enable", "5e-9"]) != 0
    assert "crossings" in capsys.readouterr().err


def write_band_steps(path, low_hz, high_hz, step_tau_ns, back_tau_ns, offset_hz=20e6,
                     step_ns=20.0, back_ns=320.0, end_ns=620.0, points=40):
    """A tank record stepped from low_hz to high_hz at step_ns and back at back_ns.

    After each step the frequency approaches its new value from offset_hz
    beyond it, with its own time constant.
    """
    dt = 1.0 / (points * high_hz)
    time = np.arange(0.0, end_ns * 1e-9, dt)
    step, back = step_ns * 1e-9, back_ns * 1e-9
    frequency = np.full_like(time, low_hz)
    up = (time >= step) & (time < back)
    frequency[up] = high_hz + offset_hz * np.exp(-(time[up] - step) / (step_tau_ns * 1e-9))
    down = time >= back
    frequency[down] = low_hz - offset_hz * np.exp(-(time[down] - back) / (back_tau_ns * 1e-9))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1]) * dt])
    half = 0.25 * np.sin(phase)
    np.savetxt(path, np.column_stack([time, 0.6 + half, 0.6 - half]),
               header="time v(ind_p) v(ind_n)", comments="")


def bandstep_figures(tmp_path, monkeypatch, capsys, step_tau_ns, back_tau_ns, **record):
    write_band_steps(tmp_path / "bandstep.txt", 2.29e9, 2.33e9, step_tau_ns, back_tau_ns, **record)
    status, figures, error = run_bench(tmp_path, monkeypatch, capsys,
                                       ["bandstep", "--step", "20e-9", "--back", "320e-9"])
    return status, {name: float(value) for name, value in figures.items()}, error


def test_bandstep_reads_each_step(tmp_path, monkeypatch, capsys):
    status, figures, _ = bandstep_figures(tmp_path, monkeypatch, capsys, 30.0, 20.0)
    assert status == 0
    # 20 MHz falls to 1 MHz after the time constant times ln 20
    assert figures["settle_step_ns"] == pytest.approx(30.0 * np.log(20.0), abs=2.0)
    assert figures["settle_back_ns"] == pytest.approx(20.0 * np.log(20.0), abs=2.0)
    assert figures["freq_step_mhz"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("step_tau, back_tau", [(30.0, 20.0), (20.0, 30.0)])
def test_bandstep_takes_the_slower_step(tmp_path, monkeypatch, capsys, step_tau, back_tau):
    status, figures, _ = bandstep_figures(tmp_path, monkeypatch, capsys, step_tau, back_tau)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(30.0 * np.log(20.0), abs=2.0)


def test_bandstep_refuses_a_step_that_has_not_settled(tmp_path, monkeypatch, capsys):
    status, _, error = bandstep_figures(tmp_path, monkeypatch, capsys, 30.0, 150.0, offset_hz=100e6)
    assert status != 0
    assert "not settled" in error


def test_bandstep_fails_on_a_record_cut_before_the_step_back(tmp_path, monkeypatch, capsys):
    status, _, error = bandstep_figures(tmp_path, monkeypatch, capsys, 30.0, 20.0, end_ns=300.0)
    assert status != 0
    assert "outside the record" in error
