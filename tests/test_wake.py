"""Tests of the wake measure's bias prints (scripts/wake.py): band excursions and the bias read at the
quiet instants, on waveforms with known kicks, and a missing and a garbled set of raw files."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import wake  # noqa: E402


def kicked_bias(t, t_on=200e-9, kicks=((520e-9, 30e-3, 20e-9),), period_kick=None):
    """0.42 V reached linearly 100 ns after t_on; each kick (time, height, width) a rectangle on top; and,
    if period_kick = (first, period, height, width), one such kick a period from `first` on."""
    out = []
    for x in t:
        v = 0.0 if x < t_on else 0.42 * min((x - t_on) / 100e-9, 1.0)
        for at, h, w in kicks:
            if at <= x < at + w:
                v += h
        if period_kick:
            first, per, h, w = period_kick
            if x >= first and (x - first) % per < w:
                v += h
        out.append(v)
    return out


def test_excursions_are_listed_with_their_ends():
    t = [k * 1e-9 for k in range(1000)]
    v = kicked_bias(t)
    exc = wake.excursions(t, v, 200e-9, 0.42, 0.0042)
    assert exc[0][0] == pytest.approx(200e-9)
    assert exc[0][1] == pytest.approx(300e-9, abs=1.5e-9)
    assert exc[-1][0] == pytest.approx(520e-9, abs=1e-12)
    assert exc[-1][1] == pytest.approx(540e-9, abs=1e-12)


def test_quiet_instants_skip_a_kick_between_them():
    t = [k * 0.5e-9 for k in range(2000)]
    # a 3 ns kick at every clk edge (every 50 ns) from 400 ns on: the raw band is left until the end
    v = kicked_bias(t, t_on=190e-9, kicks=(), period_kick=(400e-9, 50e-9, 12e-3, 3e-9))
    assert wake.settle_time(t, v, 0.0, 0.0042) > 900e-9
    quiet = [k * 50e-9 - 1e-9 for k in range(1, 21)]
    assert wake.quiet_settle(t, v, quiet, 0.0, 0.01) == pytest.approx(299e-9)


def test_quiet_settle_needs_readings():
    t = [k * 1e-9 for k in range(100)]
    with pytest.raises(ValueError):
        wake.quiet_settle(t, [0.4] * 100, [50e-9], 0.0, 0.01)


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wake.py"), str(folder)],
                          capture_output=True, text=True)


def test_missing_raw_files_fail(tmp_path):
    res = run(tmp_path)
    assert res.returncode != 0
    assert "no wake_*.raw" in res.stderr
    assert "wake_ns" not in res.stdout


def test_garbled_raw_file_fails(tmp_path):
    for case in wake.CASES:
        shutil.copy(os.path.join(CASES, "garbled.raw"), tmp_path / f"wake_{case}.raw")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "wake_ns" not in res.stdout
