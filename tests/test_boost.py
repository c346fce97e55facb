"""Tests of the switch measures (scripts/boost.py): the device parse of a netlist (tests/cases/flip_devices.spice),
the even part of a resistance with a known curve, threshold crossings, and a missing raw file, which must fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import boost  # noqa: E402


def test_devices_of_the_named_subckt_only():
    ports, devs = boost.subckt_devices(os.path.join(CASES, "flip_devices.spice"))
    assert ports == ["vin", "g", "bp", "vdd", "vss"]
    assert devs == [("XSW", "vin", "g", "bp"), ("XB5", "g", "q", "y")]


def test_missing_subckt_fails():
    with pytest.raises(boost.BoostError):
        boost.subckt_devices(os.path.join(CASES, "flip_devices.spice"), cell="nokit_cell")


def test_port_and_inner_node_signals():
    ports, nets = ["vin", "g", "vss"], ["vinp", "0", "0"]
    assert boost.node_signal("vin", ports, nets, "XFA") == "v(vinp)"
    assert boost.node_signal("vss", ports, nets, "XFA") == "0"
    assert boost.node_signal("yp", ports, nets, "XFA") == "v(xfa.yp)"


def test_even_part_of_a_known_curve():
    # ron = 150 + 40 u - 300 u^2: mid-rail 150, ends 150 -/+ 8 - 12, so dR = +12 ohm
    lev = np.linspace(0.4, 0.8, 9)
    u = lev - 0.6
    c0, c1, c2 = boost.ron_fit(lev, 150 + 40 * u - 300 * u ** 2)
    assert c0 == pytest.approx(150)
    assert c1 == pytest.approx(40)
    assert -c2 * 0.04 == pytest.approx(12.0)


def test_crossing_both_directions_and_none():
    t = np.linspace(0, 10e-9, 101)
    y = np.concatenate([np.linspace(0, 1, 51), np.linspace(1, 0, 51)[1:]])
    assert boost.crossing(t, y, 0.5, 0.0, True) == pytest.approx(2.5e-9)
    assert boost.crossing(t, y, 0.5, 5e-9, False) == pytest.approx(7.5e-9)
    with pytest.raises(boost.BoostError):
        boost.crossing(t, y, 2.0, 0.0, True)


def test_missing_raw_fails(tmp_path):
    res = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "boost.py")], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2"),
                         capture_output=True, text=True)
    assert res.returncode == 2
    assert "=" not in res.stdout


def test_garbled_raw_fails(tmp_path):
    with open(os.path.join(CASES, "garbled.raw"), "rb") as src, open(tmp_path / "flip_boost.raw", "wb") as dst:
        dst.write(src.read())
    res = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "boost.py")], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2"),
                         capture_output=True, text=True)
    assert res.returncode == 2
