"""Tests of layout/reduce.py"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

NETLIST = """* vco_core, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X3 a m1 vss rppd l=24u w=0.5u
X4 m1 m2 vss rppd l=24u w=0.5u
X5 m2 b vss rppd l=24u w=0.5u
X6 d d cap_cmim l=4.83u w=4.83u
C0 m1 vss 2f
C1 m2 vss 3f
C2 m1 m2 1f
C3 a b 4f
Rfloat0 m1 0 1e15
.ends cell
"""


def reduced(tmp_path, text=NETLIST):
    source = tmp_path / "cell.spice"
    target = tmp_path / "cell.reduced.spice"
    source.write_text(text)
    reduce.reduce(source, target)
    return [line.split() for line in target.read_text().splitlines()
            if line and not line.startswith(("*", "."))]


def test_fingers_merge_across_swapped_strips(tmp_path):
    lines = reduced(tmp_path)
    short = [fields for fields in lines if "l=0.13u" in fields]
    assert len(short) == 1
    fields = dict(field.split("=") for field in short[0][6:])
    assert fields["w"] == "4u" and fields["ng"] == "2"
    # X1 is turned round, so its as joins X0's ad
    assert float(fields["ad"].rstrip("p")) == pytest.approx(0.9)
    assert float(fields["as"].rstrip("p")) == pytest.approx(0.5)


def test_fingers_of_another_length_stay_apart(tmp_path):
    lines = reduced(tmp_path)
    assert sum(1 for fields in lines if fields[0].startswith("X") and "l=0.5u" in fields) == 1


def test_series_segments_join_and_move_their_capacitance(tmp_path):
    lines = reduced(tmp_path)
    resistors = [fields for fields in lines if "rppd" in fields]
    assert len(resistors) == 1
    assert {resistors[0][1], resistors[0][2]} == {"a", "b"}
    assert "l=72u" in resistors[0]
    capacitors = {fields[0]: fields[1:3] for fields in lines if fields[0].startswith("C")}
    assert capacitors["C0"] == ["a", "vss"]
    assert capacitors["C1"] == ["b", "vss"]
    assert capacitors["C3"] == ["a", "b"]
    assert not any(fields[0].startswith("Rfloat") for fields in lines)


def test_shorted_dummy_is_dropped(tmp_path):
    assert not any("cap_cmim" in fields for fields in reduced(tmp_path))


def test_unknown_line_fails(tmp_path):
    with pytest.raises(reduce.ReduceError):
        reduced(tmp_path, NETLIST.replace("C3 a b 4f", "L0 a b 1n"))


def test_garbled_size_fails(tmp_path):
    with pytest.raises(reduce.ReduceError):
        reduced(tmp_path, NETLIST.replace("w=1u l=0.5u", "w=1x l=0.5u"))


def test_missing_file_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "reduce.py:" in result.stderr
