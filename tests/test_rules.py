"""Tests of layout/rules.py"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
MAKER = ROOT / "tests" / "cases" / "make_layouts.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load("rules", SCRIPT)
layouts = load("make_layouts", MAKER)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def read(name, folder):
    return rules.read_layers(layouts.write(name, folder))


def latchup(name, folder):
    return rules.latchup(*read(name, folder))


# LU.b

def test_nplus_15um_from_tie_passes(tmp_path):
    violations, farthest = latchup("tie_15", tmp_path)
    assert violations == []
    assert farthest == pytest.approx(16.0, abs=0.02)


def test_nplus_25um_from_tie_fails_at_its_far_edge(tmp_path):
    violations, farthest = latchup("tie_25", tmp_path)
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(26.0, abs=0.02)
    assert violations[0].x == pytest.approx(28.0, abs=0.02)
    assert farthest == violations[0].value


def test_long_strip_fails_only_beyond_the_reach(tmp_path):
    layers, dbu = read("tie_strip", tmp_path)
    violations, farthest = rules.latchup(layers, dbu)
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(31.0, abs=0.02)
    assert violations[0].x == pytest.approx(33.0, abs=0.02)

    # Check where the strip leaves the reach of the tie at x = 2 um
    nplus, ties = rules.derive_latchup(layers)
    beyond = nplus - rules.reach(ties, rules.TIE_REACH, dbu)
    assert beyond.bbox().left * dbu == pytest.approx(22.0, abs=0.02)
    assert beyond.bbox().right * dbu == pytest.approx(33.0)


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    assert latchup("nplus_in_nwell", tmp_path) == ([], None)


@pytest.mark.parametrize("name", ["tie_in_nwell", "tie_without_contact", "nplus_alone"])
def test_nplus_without_a_tie_fails(name, tmp_path):
    violations, farthest = latchup(name, tmp_path)
    assert len(violations) == 1
    assert violations[0].text == "no substrate tie in the layout"
    assert math.isinf(farthest)


def test_derivation_separates_nplus_from_tie(tmp_path):
    layers, dbu = read("tie_15", tmp_path)
    nplus, ties = rules.derive_latchup(layers)
    assert nplus.count() == 1 and nplus.area() * dbu ** 2 == pytest.approx(2.0)
    assert ties.count() == 1 and ties.area() * dbu ** 2 == pytest.approx(4.0)


def test_tie_in_a_subcell_is_flattened(tmp_path):
    violations, farthest = latchup("tie_in_subcell", tmp_path)
    assert violations == []
    assert farthest == pytest.approx(16.0, abs=0.02)


# Wide-line spacing

@pytest.mark.parametrize("name, layer, space", [
    ("m1_wide_020", "Metal1", 0.20),
    ("m1_wide_022", "Metal1", None),
    ("m1_wide_023", "Metal1", None),
    ("m1_narrow_020", "Metal1", None),
    ("m1_width_030", "Metal1", None),
    ("m1_run_08", "Metal1", None),
    ("m1_run_10", "Metal1", None),
    ("m3_wide_023", "Metal3", 0.23),
    ("m3_wide_025", "Metal3", None),
    ("m2_huge_050", "Metal2", 0.5),
    ("m2_huge_065", "Metal2", None),
    ("tm2_run_60", "TopMetal2", 4.0),
    ("tm2_run_40", "TopMetal2", None),
])
def test_wide_spacing(name, layer, space, tmp_path):
    layers, dbu = read(name, tmp_path)
    violations = rules.wide_spacing(layers, layer, dbu)
    if space is None:
        assert violations == []
    else:
        assert len(violations) == 1
        assert violations[0].layer == layer
        assert violations[0].value == pytest.approx(space)

    # Check that no other layer reports anything
    for other in {row[0] for row in rules.WIDE_SPACE} - {layer}:
        assert rules.wide_spacing(layers, other, dbu) == []


def test_wide_spacing_reports_location(tmp_path):
    layers, dbu = read("m1_wide_020", tmp_path)
    violation, = rules.wide_spacing(layers, "Metal1", dbu)
    assert (violation.x, violation.y) == pytest.approx((3.0, 0.6))


# Command line

def test_clean_layout_exits_zero(tmp_path):
    result = run(layouts.write("tie_15", tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "LU.b: 0 violations, farthest N+ point 16.00 um from a tie"
    assert lines[1:] == ["wide_space Metal1: 0 violations"] + [
        f"wide_space {layer}: 0 violations (no shapes)"
        for layer in ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]]


def test_latchup_violation_is_listed(tmp_path):
    result = run(layouts.write("tie_25", tmp_path))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == "LU.b: 1 violations, farthest N+ point 26.00 um from a tie"
    assert lines[1].startswith("  LU.b N+ Activ at (")
    assert lines[1].endswith("um: 26.00 um from a tie (max 20)")


def test_spacing_violation_is_listed(tmp_path):
    result = run(layouts.write("tm2_run_60", tmp_path))
    assert result.returncode == 1
    assert ("wide_space TopMetal2: 1 violations\n"
            "  wide_space TopMetal2 at (30.000, 8.000) um: space 4.000 um over 60.000 um "
            "beside a line wider than 5 um (min 5)\n") in result.stdout
    assert "LU.b: 0 violations, no N+ Activ outside NWell" in result.stdout


def test_nplus_without_tie_exits_nonzero(tmp_path):
    result = run(layouts.write("nplus_alone", tmp_path))
    assert result.returncode == 1
    assert result.stdout.startswith("LU.b: 1 violations, no substrate tie\n")


def test_top_cell_can_be_chosen(tmp_path):
    path = layouts.write("two_tops", tmp_path)
    assert run(path, "--cell", "TOP").returncode == 0
    assert run(path, "--cell", "OTHER").returncode == 0


# Failures to run

def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream")
    return path


@pytest.mark.parametrize("make, options, message", [
    (lambda folder: folder / "absent.gds", [], "absent.gds: no such file"),
    (garbled, [], "garbled.gds: not a readable layout"),
    (lambda folder: layouts.write("tie_15", folder), ["--cell", "NOPE"], "no cell named NOPE"),
    (lambda folder: layouts.write("empty", folder), [], "cell TOP contains none of Activ"),
    (lambda folder: layouts.write("two_tops", folder), [], "2 top cells (OTHER, TOP)"),
], ids=["missing_file", "garbled_file", "missing_cell", "empty_layout", "two_top_cells"])
def test_check_that_cannot_run_fails(make, options, message, tmp_path):
    result = run(make(tmp_path), *options)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


# Kit devices

def test_kit_nmos_and_ptap_read_correctly(tmp_path):
    # Draw apart from this process, because the kit library extends sys.path
    made = subprocess.run([sys.executable, str(MAKER), tmp_path, "kit_devices"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    path = tmp_path / "kit_devices.gds"
    assert made.returncode == 0 and path.is_file(), made.stdout + made.stderr

    # Check the derived N+ and tie of the kit devices
    layers, dbu = rules.read_layers(path, "KIT_NEAR")
    nplus, ties = rules.derive_latchup(layers)
    assert nplus.count() == 1 and ties.count() == 1
    nplus_width = nplus.bbox().width() * dbu

    violations, farthest = rules.latchup(layers, dbu)
    assert violations == []
    assert farthest == pytest.approx(10.0 + nplus_width, abs=0.02)
    violations, farthest = rules.latchup(*rules.read_layers(path, "KIT_FAR"))
    assert len(violations) == 1
    assert farthest == pytest.approx(25.0 + nplus_width, abs=0.02)
    violations, farthest = rules.latchup(*rules.read_layers(path, "KIT_ALONE"))
    assert len(violations) == 1 and math.isinf(farthest)
