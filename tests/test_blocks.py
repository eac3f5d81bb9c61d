"""Tests of rhotank.blocks"""

import math

import numpy as np
import pytest

from rhotank import blocks

FREQUENCY = 2.45e9
PERIOD = 1.0 / FREQUENCY
VDD = 1.2
ENABLE = 5e-9


def write(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def write_bias(path, tau, end=150e-9, initial=0.30, final=0.50):
    """vbn stepping at enable towards final with one time constant."""
    time = np.arange(0.0, end, 10e-12)
    value = np.where(time < ENABLE, initial,
                     final + (initial - final) * np.exp(-(time - ENABLE) / tau))
    write(path, ["time", "v(vbn)"], time, value)


def write_clock(path, duty, cycles=30, drift=0.0, edge=40e-12):
    """Trapezoid clock whose high time at vdd/2 is duty times the period.

    drift adds to the duty, in percent points, evenly over the record.
    """
    points = []
    for cycle in range(cycles):
        start = cycle * PERIOD
        high = (duty + drift * cycle / cycles) / 100.0 * PERIOD
        points += [(start, 0.0), (start + edge, VDD),
                   (start + high, VDD), (start + high + edge, 0.0)]
    corners = np.array(points)
    time = np.arange(0.0, cycles * PERIOD, 1e-12)
    write(path, ["time", "v(clk)"], time, np.interp(time, *corners.T))


def run(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = blocks.main([bench])
    captured = capsys.readouterr()
    lines = [line.split(" = ") for line in captured.out.splitlines()]
    return status, {name: float(number) for name, number in lines}, captured.err


# Bias settling

def test_bias_gives_the_one_percent_time_of_an_exponential(tmp_path, monkeypatch, capsys):
    tau = 3e-9
    write_bias(tmp_path / "bias.txt", tau)
    status, figures, _ = run(tmp_path, monkeypatch, capsys, "bias")
    assert status == 0
    expected = tau * math.log(0.20 / (0.01 * 0.50)) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.02)
    assert figures["vbn_final_v"] == pytest.approx(0.50, rel=1e-6)


def test_bias_takes_a_falling_step_too(tmp_path, monkeypatch, capsys):
    write_bias(tmp_path / "bias.txt", 2e-9, initial=0.70)
    status, figures, _ = run(tmp_path, monkeypatch, capsys, "bias")
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(2 * math.log(40), abs=0.02)


def test_bias_refuses_a_record_that_has_not_settled(tmp_path, monkeypatch, capsys):
    write_bias(tmp_path / "bias.txt", 40e-9)
    status, figures, error = run(tmp_path, monkeypatch, capsys, "bias")
    assert status == 1
    assert "settle_ns" not in figures
    assert "not settled" in error


def test_bias_refuses_a_record_without_a_step(tmp_path, monkeypatch, capsys):
    write_bias(tmp_path / "bias.txt", 1e-9, initial=0.50)
    status, _, error = run(tmp_path, monkeypatch, capsys, "bias")
    assert status == 1
    assert "no step" in error


def test_bias_refuses_a_short_record(tmp_path, monkeypatch, capsys):
    write_bias(tmp_path / "bias.txt", 1e-9, end=20e-9)
    assert run(tmp_path, monkeypatch, capsys, "bias")[0] == 1


def test_bias_refuses_a_truncated_record(tmp_path, monkeypatch, capsys):
    write_bias(tmp_path / "bias.txt", 3e-9)
    text = (tmp_path / "bias.txt").read_text()
    (tmp_path / "bias.txt").write_text(text[: len(text) // 2].rstrip("\n")[:-3])
    status, _, error = run(tmp_path, monkeypatch, capsys, "bias")
    assert status == 1
    assert "cut short" in error


def test_bias_refuses_a_missing_record(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys, "bias")[0] == 1


# Buffer duty cycle

@pytest.mark.parametrize("duty, error", [(50.0, 0.0), (47.5, 2.5), (40.0, 10.0)])
def test_buffer_gives_the_duty_error(tmp_path, monkeypatch, capsys, duty, error):
    write_clock(tmp_path / "buffer.txt", duty)
    status, figures, _ = run(tmp_path, monkeypatch, capsys, "buffer")
    assert status == 0
    assert figures["duty_pct"] == pytest.approx(duty, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(error, abs=0.01)


def test_buffer_swapped_edges_give_the_same_error(tmp_path, monkeypatch, capsys):
    write_clock(tmp_path / "buffer.txt", 60.0)
    status, figures, _ = run(tmp_path, monkeypatch, capsys, "buffer")
    assert status == 0
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(10.0, abs=0.01)


def test_buffer_refuses_a_drifting_window(tmp_path, monkeypatch, capsys):
    write_clock(tmp_path / "buffer.txt", 48.0, drift=4.0)
    status, figures, error = run(tmp_path, monkeypatch, capsys, "buffer")
    assert status == 1
    assert "duty_error_pct" not in figures
    assert "drifts" in error


def test_buffer_refuses_a_short_record(tmp_path, monkeypatch, capsys):
    write_clock(tmp_path / "buffer.txt", 50.0, cycles=15)
    assert run(tmp_path, monkeypatch, capsys, "buffer")[0] == 1


def test_buffer_refuses_a_garbled_record(tmp_path, monkeypatch, capsys):
    write_clock(tmp_path / "buffer.txt", 50.0)
    lines = (tmp_path / "buffer.txt").read_text().splitlines(keepends=True)
    lines[500] = "2.04e-10 0.6x\n"
    (tmp_path / "buffer.txt").write_text("".join(lines))
    status, _, error = run(tmp_path, monkeypatch, capsys, "buffer")
    assert status == 1
    assert "not a number" in error


def test_buffer_refuses_a_record_without_the_clock(tmp_path, monkeypatch, capsys):
    time = np.arange(0.0, 30 * PERIOD, 1e-12)
    write(tmp_path / "buffer.txt", ["time", "v(out)"], time, np.zeros_like(time))
    assert run(tmp_path, monkeypatch, capsys, "buffer")[0] == 1
