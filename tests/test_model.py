"""Tests of the VCO model's equations and records"""

import math
import os

import numpy as np
import pytest

from rhotank import measure, model
from rhotank.measure import MeasureError

FREQUENCIES = np.linspace(1.6e9, 3.6e9, 41)
L = 8e-9
C = 0.5e-12
KELVIN = 300.0


def tank(capacitance, conductance=0.0):
    """Admittance of a lumped C with a parallel conductance."""
    return conductance + 1j * 2 * np.pi * FREQUENCIES * capacitance


# Series-R resonance

def test_lossless_lc_resonates_at_one_over_root_lc():
    expected = 1 / (2 * math.pi * math.sqrt(L * C))
    assert model.series_resonance(L, 0.0, C) == pytest.approx(expected, rel=1e-12)
    found = model.oscillation_frequency(FREQUENCIES, tank(C), L, 0.0)
    assert found == pytest.approx(expected, rel=2e-4)


@pytest.mark.parametrize("resistance", [5.0, 12.3, 40.0])
def test_lossy_lc_follows_the_series_r_formula(resistance):
    expected = math.sqrt(1 / (L * C) - (resistance / L) ** 2) / (2 * math.pi)
    assert model.series_resonance(L, resistance, C) == pytest.approx(expected, rel=1e-12)
    found = model.oscillation_frequency(FREQUENCIES, tank(C, 1e-3), L, resistance)
    assert found == pytest.approx(expected, rel=2e-4)


def test_series_r_lowers_the_resonance_by_the_expected_amount():
    # 12.3 ohm at Q = 10 lowers 2.45 GHz by about 1/(2 Q^2), 0.5%
    lossless = model.series_resonance(L, 0.0, C)
    lossy = model.series_resonance(L, 12.3, C)
    quality = 2 * math.pi * lossless * L / 12.3
    assert 1 - lossy / lossless == pytest.approx(1 / (2 * quality ** 2), rel=0.02)


def test_overdamped_inductor_has_no_resonance():
    with pytest.raises(MeasureError, match="no resonance"):
        model.series_resonance(L, 200.0, C)


def test_tank_capacitance_inverts_the_series_r_formula():
    frequency = model.series_resonance(L, 12.3, C)
    assert model.tank_capacitance(frequency, L, 12.3) == pytest.approx(C, rel=1e-9)


def test_coupling_lead_with_net_gain_pulls_the_frequency():
    # At the operating point the pair's net conductance is negative, and a
    # lead adds -Re(Y) tan(phi) of susceptance, so the frequency falls
    phase = np.full_like(FREQUENCIES, 0.05)
    plain = model.oscillation_frequency(FREQUENCIES, tank(C, -1e-3), L, 0.0)
    pulled = model.oscillation_frequency(FREQUENCIES, tank(C, -1e-3), L, 0.0, phase)
    added = 1e-3 * math.tan(0.05) / (2 * math.pi * plain)
    assert pulled == pytest.approx(model.series_resonance(L, 0.0, C + added), rel=5e-4)
    assert pulled < plain


def test_coupling_lead_does_nothing_once_the_loss_is_cancelled():
    # With Re(Y_core) = -Re(Y_L) the pair's net conductance is zero, as in
    # steady state, so the lead has no excess current to shrink
    resistance = 12.3
    coil = model.inductor_admittance(2 * np.pi * FREQUENCIES, L, resistance)
    core = tank(C) - coil.real
    phase = np.full_like(FREQUENCIES, 0.05)
    plain = model.oscillation_frequency(FREQUENCIES, core, L, resistance)
    led = model.oscillation_frequency(FREQUENCIES, core, L, resistance, phase)
    assert led == pytest.approx(plain, rel=1e-9)


def test_susceptance_without_a_root_fails():
    with pytest.raises(MeasureError, match="changes sign 0 times"):
        model.oscillation_frequency(FREQUENCIES, tank(5e-12), L, 0.0)


# Varactor

def test_linear_cv_gives_its_bias_point_at_any_amplitude():
    voltages = np.linspace(-2, 2, 401)
    capacitance = 100e-15 + 20e-15 * voltages
    for amplitude in (0.0, 0.3, 0.8):
        found = model.describing_capacitance(voltages, capacitance, -0.4, amplitude)
        assert found == pytest.approx(100e-15 - 8e-15, rel=1e-4)


def test_step_cv_averages_both_levels_about_the_step():
    voltages = np.linspace(-2, 2, 4001)
    capacitance = np.where(voltages < 0, 40e-15, 140e-15)
    found = model.describing_capacitance(voltages, capacitance, 0.0, 1.0)
    assert found == pytest.approx(90e-15, rel=2e-3)


def test_swing_beyond_the_cv_sweep_fails():
    voltages = np.linspace(-1, 1, 201)
    with pytest.raises(MeasureError, match="leaves the C-V sweep"):
        model.describing_capacitance(voltages, np.ones_like(voltages), 0.5, 0.6)


def test_linear_cv_tank_gives_its_kvco():
    # f = 1 / (2 pi sqrt(L (C0 + k V))), so df/dV = -f k / (2 C)
    slope = -50e-15
    tune = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    frequencies = [model.oscillation_frequency(FREQUENCIES, tank(C + slope * v), L, 0.0)
                   for v in tune]
    middle = model.series_resonance(L, 0.0, C + slope * 0.6)
    expected = -middle * slope / (2 * (C + slope * 0.6))
    kvco = model.tuning_slopes(tune, frequencies)
    assert kvco[1:3].mean() == pytest.approx(expected, rel=0.01)


# Band overlap

@pytest.mark.parametrize("first, second, overlap", [
    ([2.40e9, 2.35e9], [2.37e9, 2.42e9], 30e6),
    ([2.40e9, 2.35e9], [2.41e9, 2.46e9], -10e6),
    ([2.40e9, 2.35e9], [2.30e9, 2.45e9], 50e6),
])
def test_overlap_is_the_same_in_both_orders(first, second, overlap):
    assert model.band_overlap(first, second) == pytest.approx(overlap, abs=1.0)
    assert model.band_overlap(second, first) == pytest.approx(overlap, abs=1.0)


def test_least_overlap_names_the_lower_code_of_the_pair():
    curves = np.array([[2.30e9, 2.26e9], [2.33e9, 2.28e9], [2.345e9, 2.32e9]])
    overlap, code = model.least_overlap(curves)
    assert code == 1
    assert overlap == pytest.approx(10e6, abs=1.0)


# Phase noise

def test_tank_noise_matches_leeson_with_unit_noise_factor():
    resistance, capacitance, amplitude, offset = 1e3, 1e-12, 1.0, 1e6
    frequency = 1 / (2 * math.pi * math.sqrt(L * capacitance))
    current = 4 * model.BOLTZMANN * KELVIN / resistance
    white = model.white_phase_noise(current, capacitance * amplitude, offset)
    quality = 2 * math.pi * frequency * resistance * capacitance
    power = amplitude ** 2 / (2 * resistance)
    textbook = model.leeson(1.0, KELVIN, power, frequency, quality, offset)
    assert model.dbc(white) == pytest.approx(model.dbc(textbook), abs=1e-9)


def test_tank_noise_against_a_worked_figure():
    # kT / (R C^2 A^2 (2 pi df)^2) with 1 kohm, 1 pF, 1 V and 1 MHz at 300 K
    white = model.white_phase_noise(4 * model.BOLTZMANN * KELVIN / 1e3, 1e-12, 1e6)
    assert model.dbc(white) == pytest.approx(-129.79, abs=0.01)


def test_white_noise_falls_20_db_per_decade():
    near = model.white_phase_noise(1e-23, 1e-12, 1e5)
    far = model.white_phase_noise(1e-23, 1e-12, 1e6)
    assert model.dbc(near) - model.dbc(far) == pytest.approx(20.0, abs=1e-9)


def test_frequency_noise_of_one_hertz_squared_per_hertz():
    # S_f = 1 Hz^2/Hz at 1 kHz offset: L = 1 / (2 * 1e6), -63 dBc/Hz
    assert model.dbc(model.frequency_noise_phase_noise(1.0, 1e3)) == pytest.approx(-63.01, abs=0.01)


# Records

# A noise plot of two points as ngspice writes it with filetype=ascii, a
# resistor and a transistor at 3 and 4 nV/rtHz
NOISE_RECORD = """\
Title: rhotank model noise
Date: Fri Dec 25 11:01:49  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise_spectrum\tvoltage-density
\t3\tonoise_r.r1\tvoltage-density
\t4\tonoise_n.x1.nmos\tvoltage-density
Values:
 0\t2.400000000000000e+09
\t4.000000000000000e-12
\t5.000000000000000e-09
\t3.000000000000000e-09
\t4.000000000000000e-09

 1\t2.500000000000000e+09
\t4.000000000000000e-12
\t5.000000000000000e-09
\t3.000000000000000e-09
\t4.000000000000000e-09

"""


def noise_record(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_noise_record_gives_device_totals_in_volts_squared(tmp_path):
    plot, columns = model.read_raw(noise_record(tmp_path, "noise.raw", NOISE_RECORD))[0]
    noise = model.device_noise(columns)
    assert set(noise) == {"r.r1", "n.x1.nmos"}
    assert noise["r.r1"][0] == pytest.approx(9e-18)
    assert noise["n.x1.nmos"][1] == pytest.approx(16e-18)


@pytest.mark.parametrize("text, message", [
    ("\n".join(NOISE_RECORD.splitlines()[:17]) + "\n", "cut short"),
    (NOISE_RECORD.replace("\t4.000000000000000e-09\n", "\t4.0000x0e-09\n"), "not a number"),
    (None, "file not found"),
], ids=["cut_short", "garbled", "missing"])
def test_missing_or_garbled_noise_record_fails(tmp_path, text, message):
    path = tmp_path / "noise.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model.read_raw(path)


def test_admittance_record_needs_its_frequency_scale(tmp_path):
    record = tmp_path / "tank.txt"
    record.write_text("time y_re y_im\n1e9 1 2\n2e9 1 2\n3e9 1 2\n")
    with pytest.raises(MeasureError, match="not 'frequency'"):
        measure.read_wrdata(record, scale="frequency")


def test_garbled_admittance_record_fails(tmp_path):
    record = tmp_path / "tank.txt"
    record.write_text("frequency y_re y_im\n1e9 1 2\n2e9 1 2x\n3e9 1 2\n")
    with pytest.raises(MeasureError, match="is not a number"):
        measure.read_wrdata(record, scale="frequency")


# Netlist

def test_core_devices_are_grouped_by_their_nets():
    netlist = """
.subckt vco_core vdd vss ind_p ind_n vbn vtune vvar
X0 ind_p xpair_gate_p vdd vdd sg13_lv_pmos w=57.6u l=0.13u
X2 vtune xtank_gate_vp vtune vtune sg13_lv_pmos w=24u l=0.5u
X8 xtank_unit_a1 xtank_switch1 xtank_unit_b1 vss sg13_lv_nmos w=16u l=0.13u
X97 ind_p xpair_gate_p vss rppd l=38u w=0.5u
Rfloat0 net_0_29 0 1e15
.ends
"""
    groups = model.core_groups(netlist)
    assert groups == {"x0": "pair", "x2": "varactor", "x8": "switches", "x97": "pair",
                      "rfloat0": "switches"}
    assert model.noise_group("r.xdut.xcore.rfloat0", groups, {}) == "switches"
    assert model.noise_group("n.xdut.xcore.x2.nsg13_lv_pmos", groups, {}) == "varactor"
    assert model.noise_group("r.xdut.xcoil.r1", groups, {}) == "inductor"


def test_bias_devices_are_grouped_by_their_nets():
    # An extracted bias: names are lost, the inner node of a copy stack is unnamed
    netlist = """
.subckt vco_bias vdd vss iref en bias0 bias1 bias2 vbn vvar
X0 iref vbn vss vss sg13_lv_nmos w=2.16u l=0.13u ng=8
X1 pg vbn a_3_5# vss sg13_lv_nmos w=0.27u l=0.13u
X2 a_3_5# vbn c1 vss sg13_lv_nmos w=0.27u l=0.13u
X3 c1 b0n gsrc vss sg13_lv_nmos w=2u l=0.13u
X4 g1 b0n gsrc vss sg13_lv_nmos w=4u l=0.13u
X5 vraw vvar vss rppd w=0.5u l=3800u
X6 dlyn enb vss rppd w=0.5u l=114u
X7 vraw vraw dg dg sg13_lv_pmos w=24u l=0.5u ng=12
X8 iref dg vss vss sg13_lv_nmos w=15.5u l=8u ng=6
.ends
"""
    groups = model.bias_groups(netlist)
    assert groups == {"x0": "bias", "x1": "varactor", "x2": "varactor", "x3": "varactor",
                      "x4": "bias", "x5": "varactor", "x6": "bias", "x7": "varactor", "x8": "bias"}
    assert model.noise_group("n.xdut.xbias.x2.nsg13_lv_nmos", {}, groups) == "varactor"
    assert model.noise_group("n.xdut.xbias.x0.nsg13_lv_nmos", {}, groups) == "bias"


def test_unknown_bias_device_fails():
    with pytest.raises(MeasureError, match="not in the netlist"):
        model.noise_group("n.xdut.xbias.x77.nsg13_lv_nmos", {}, {"x0": "bias"})


def budget_paths(name, group):
    return [path for path, _, member in model.NOISE_PATHS if member(name, group)]


def test_noise_paths_take_each_device_by_its_mechanism():
    assert budget_paths("rtune", "varactor") == ["tune_line", "white"]
    assert budget_paths("n.xdut.xcore.x123.nr1", "varactor") == ["gate_resistors", "white"]
    assert budget_paths("n.xdut.xcore.x2.nsg13_lv_pmos", "varactor") == ["white"]
    assert budget_paths("n.xdut.xbias.xrf.nr1", "varactor") == ["vvar", "bias_common_mode", "white"]
    assert budget_paths("n.xdut.xcore.x97.nr1", "pair") == ["pair_common_mode", "white"]
    assert budget_paths("n.xdut.xbias.xmd.nsg13_lv_nmos", "bias") == ["vvar", "bias_common_mode", "white"]


def test_noise_paths_hold_one_term_each():
    assert {term for _, term, _ in model.NOISE_PATHS} == {"drive", "common", "white"}
    assert len({path for path, _, _ in model.NOISE_PATHS}) == len(model.NOISE_PATHS)


def test_unknown_core_device_fails():
    with pytest.raises(MeasureError, match="not in the netlist"):
        model.noise_group("n.xdut.xcore.x999.nsg13_lv_pmos", {"x0": "pair"}, {})


def test_deck_output_is_read_apart_from_the_notes(tmp_path, monkeypatch):
    # ngspice writes its notes to stderr, which must not split a line of stdout
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\nprintf 'model_op 1 -0.8837 '\n"
                    "echo 'Note: Starting dynamic gmin stepping' >&2\n"
                    "printf -- '-0.8837\\n'\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}:{os.environ['PATH']}")
    corner = type("Corner", (), {"folder": tmp_path})()
    text = model.run_deck(corner, "stub", "title\n.end\n")
    assert "model_op 1 -0.8837 -0.8837" in text


def test_deck_with_an_error_note_fails(tmp_path, monkeypatch):
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'Error: no such plot' >&2\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}:{os.environ['PATH']}")
    corner = type("Corner", (), {"folder": tmp_path})()
    with pytest.raises(MeasureError, match="ngspice failed on stub.sp"):
        model.run_deck(corner, "stub", "title\n.end\n")


def test_header_moves_to_typical_room_conditions():
    header = (".lib models/cornerMOSlv.lib mos_ss\n.lib models/cornerCAP.lib cap_wcs\n"
              ".temp -40\n.param vdd=1.08\n")
    moved = model.header_at(header, temperature=27, vdd=1.2, typical=True)
    assert "mos_tt" in moved and "cap_typ" in moved
    assert ".temp 27" in moved and ".param vdd=1.2" in moved
