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


# Prescaler count

COUNT_PERIOD = 625e-12
EDGE = 50e-12
CLEAR = 3e-9
OPEN = 5.23e-9
HOLD = 200e-9


def trapezoid(starts, high, level=VDD, edge=EDGE):
    """Corner points of pulses of the given high time, from a low level."""
    points = []
    for start in starts:
        points += [(start, 0.0), (start + edge, level),
                   (start + high, level), (start + high + edge, 0.0)]
    return points


def write_prescaler(path, edges=22, count=None, gate=None, end_cut=0.0, bits=None):
    """Record of the prescaler bench, drawn from its corner points.

    edges gated pulses pass from the third clock edge after the gate opens;
    count is what the bits and the high bit show at the read (edges unless
    given); gate gives the gate's corner points in place of the usual window.
    """
    count = edges if count is None else count
    close = OPEN + (edges + 0.5) * COUNT_PERIOD
    disable = close + HOLD + 2e-9
    end = disable + 68e-9 - end_cut
    clock_starts = list(np.arange(0.1e-9, close + 5e-9, COUNT_PERIOD))
    clock_starts += list(np.arange(disable, disable + 8e-9 - COUNT_PERIOD, COUNT_PERIOD))
    first = OPEN + 2 * COUNT_PERIOD
    passed = [start for start in clock_starts if first <= start < first + edges * COUNT_PERIOD]
    last = passed[-1] if passed else first
    high = COUNT_PERIOD / 2 - EDGE

    # Corner points of each vector
    corners = {
        "v(div2_clk)": [(0.0, 0.0)] + trapezoid(clock_starts, high),
        "v(gate)": gate or [(0.0, 0.0), (OPEN, 0.0), (OPEN + 100e-12, VDD),
                            (close, VDD), (close + 100e-12, 0.0)],
        "v(clear)": [(0.0, VDD), (CLEAR, VDD), (CLEAR + 100e-12, 0.0)],
        "v(enable)": [(0.0, VDD), (disable, VDD), (disable + 100e-12, 0.0)],
        "v(xdut.gated)": [(0.0, VDD), (CLEAR + 100e-12, VDD), (CLEAR + 200e-12, 0.0)]
                         + trapezoid(passed, high)
                         + [(disable + 100e-12, 0.0), (disable + 200e-12, VDD)],
        "i(vdd)": [(0.0, -1e-6), (first, -1e-6), (first + 1e-12, -200e-6),
                   (last + COUNT_PERIOD, -200e-6), (last + COUNT_PERIOD + 1e-12, -1e-6),
                   (disable + 20e-9, -1e-6), (disable + 20e-9 + 1e-12, -5e-9)],
    }
    values = bits if bits is not None else [VDD * ((count >> bit) & 1) for bit in range(5)]
    for bit, value in enumerate(values):
        name = f"v(count{bit})" if bit < 4 else "v(bit4)"
        corners[name] = [(0.0, 0.0), (last + 1e-9, 0.0), (last + 1.1e-9, value)]

    # Sample every vector on the union of their corners
    times = sorted({t for points in corners.values() for t, _ in points} | {end})
    time = np.array([t for t in times if t <= end])
    names = ["time", *corners]
    columns = [time] + [np.interp(time, *np.array(points).T) for points in corners.values()]
    write(path, names, *columns)


def test_prescaler_gives_a_known_count(tmp_path, monkeypatch, capsys):
    write_prescaler(tmp_path / "prescaler.txt", edges=22)
    status, figures, _ = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 0
    assert figures["gated_edges"] == 22
    assert figures["read_count"] == 22
    assert figures["count_error"] == 0
    assert figures["shortest_pulse_ps"] == pytest.approx(1e12 * (COUNT_PERIOD / 2 - EDGE), abs=1)
    assert figures["idd_ua"] == pytest.approx(200, rel=0.01)
    assert figures["disabled_edges"] == 0
    assert figures["disabled_na"] == pytest.approx(5, rel=1e-3)


def test_prescaler_reads_a_count_past_the_high_bit(tmp_path, monkeypatch, capsys):
    write_prescaler(tmp_path / "prescaler.txt", edges=35)
    status, figures, _ = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 0
    assert figures["read_count"] == 3
    assert figures["count_error"] == 0


@pytest.mark.parametrize("count, error", [(23, 1), (21, -1), (6, -16)])
def test_prescaler_catches_a_wrong_count(tmp_path, monkeypatch, capsys, count, error):
    write_prescaler(tmp_path / "prescaler.txt", edges=22, count=count)
    status, figures, _ = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 0
    assert figures["count_error"] == error


def test_prescaler_refuses_a_gate_that_closes_before_it_opens(tmp_path, monkeypatch, capsys):
    gate = [(0.0, VDD), (OPEN, VDD), (OPEN + 100e-12, 0.0),
            (OPEN + 15e-9, 0.0), (OPEN + 15.1e-9, VDD), (OPEN + 16e-9, VDD), (OPEN + 16.1e-9, 0.0)]
    write_prescaler(tmp_path / "prescaler.txt", gate=gate)
    status, figures, error = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 1
    assert "count_error" not in figures
    assert "gate" in error


def test_prescaler_refuses_a_window_that_does_not_wrap(tmp_path, monkeypatch, capsys):
    write_prescaler(tmp_path / "prescaler.txt", edges=16)
    status, _, error = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 1
    assert "does not wrap" in error


def test_prescaler_refuses_a_bit_between_the_rails(tmp_path, monkeypatch, capsys):
    write_prescaler(tmp_path / "prescaler.txt", bits=[0.0, VDD, VDD / 2, 0.0, VDD])
    status, figures, error = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 1
    assert "count_error" not in figures
    assert "v(count2)" in error


def test_prescaler_refuses_a_record_that_ends_before_the_read(tmp_path, monkeypatch, capsys):
    write_prescaler(tmp_path / "prescaler.txt", end_cut=100e-9)
    assert run(tmp_path, monkeypatch, capsys, "prescaler")[0] == 1


def test_prescaler_refuses_a_truncated_record(tmp_path, monkeypatch, capsys):
    write_prescaler(tmp_path / "prescaler.txt")
    lines = (tmp_path / "prescaler.txt").read_text().splitlines(keepends=True)
    (tmp_path / "prescaler.txt").write_text("".join(lines[: len(lines) // 2]).rstrip("\n")[:-1])
    status, figures, error = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 1
    assert "count_error" not in figures
    assert "cut short" in error


def test_prescaler_refuses_a_garbled_record(tmp_path, monkeypatch, capsys):
    write_prescaler(tmp_path / "prescaler.txt")
    lines = (tmp_path / "prescaler.txt").read_text().splitlines(keepends=True)
    fields = lines[200].split()
    fields[5] = "1.2x"
    lines[200] = " ".join(fields) + "\n"
    (tmp_path / "prescaler.txt").write_text("".join(lines))
    status, _, error = run(tmp_path, monkeypatch, capsys, "prescaler")
    assert status == 1
    assert "not a number" in error


def test_prescaler_refuses_a_missing_record(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, capsys, "prescaler")[0] == 1
