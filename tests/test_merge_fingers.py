"""Tests of the finger merge of the core's extraction (layout/merge_fingers.py) on inputs from tests/cases/."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), *args],
                          capture_output=True, text=True)


def test_three_fingers_become_one_device_with_sums():
    with open(CASE) as fh:
        res, seen, n = merge_fingers.merge(fh.read().splitlines())
    assert (seen, n) == (4, 2)
    mos = [l for l in res if l.startswith("XM")]
    nmos = [l for l in mos if "sg13_lv_nmos" in l][0].split()
    p = dict(t.split("=") for t in nmos[6:])
    assert nmos[1:5] == ["a", "g", "b", "vss"]
    assert p["w"] == "6u" and p["l"] == "1u" and p["ng"] == "3"
    # drain a: 0.38 + 0.38 (as of the swapped finger) + 0.38 pF
    assert float(p["ad"]) == pytest.approx(1.14e-12)
    assert float(p["as"]) == pytest.approx(0.6e-12)
    assert float(p["pd"]) == pytest.approx(7.14e-6)


def test_capacitors_are_kept_as_they_are():
    with open(CASE) as fh:
        res, _, _ = merge_fingers.merge(fh.read().splitlines())
    assert "Cw0 a b 3.0e-15" in res and "C1 g vss 1.5f" in res


def test_missing_file_fails(tmp_path):
    res = run(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    assert res.returncode == 2
    assert not (tmp_path / "out.spice").exists()


def test_unknown_element_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt core a b\nR1 a b 1k\n.ends core\n")
    res = run(str(bad), str(tmp_path / "out.spice"))
    assert res.returncode == 2
    assert "not a capacitor" in res.stderr


def test_netlist_without_transistors_fails(tmp_path):
    bad = tmp_path / "empty.spice"
    bad.write_text(".subckt core a b\n.ends core\n")
    assert run(str(bad), str(tmp_path / "out.spice")).returncode == 2


def test_mim_capacitors_and_poly_resistors_are_kept_as_they_are():
    with open(os.path.join(ROOT, "tests", "cases", "extracted_passives.spice")) as fh:
        res, seen, n = merge_fingers.merge(fh.read().splitlines())
    assert (seen, n) == (2, 1)
    assert "X30 voutp zp cap_cmim l=60.2u w=60.2u" in res
    assert "X70 zp o1p vss rppd l=4.65u w=3.6u b=0" in res
    assert "Rfloat0 net_46_4_124_17 0 1e15" in res
    pmos = [l for l in res if l.startswith("XM")][0].split()
    assert pmos[1:5] == ["vdd", "o1p", "voutp", "vdd"] and "ng=2" in pmos   # drain and source in name order


def test_a_resistor_of_another_kind_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt core a b\nX1 a b vss nokit_res w=1u l=2u\n.ends core\n")
    res = run(str(bad), str(tmp_path / "out.spice"))
    assert res.returncode == 2
    assert "not a capacitor" in res.stderr
