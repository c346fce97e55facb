"""Tests of the settling measure (scripts/settle.py) on inputs from tests/cases/."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import settle  # noqa: E402
from rawfile import RawError, read_raw  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "settle.py"), *args],
                          capture_output=True, text=True)


def test_known_exponential_gives_its_exact_error():
    res = run(os.path.join(CASES, "settle_exp.raw"))
    assert res.returncode == 0, res.stderr
    line = [x for x in res.stdout.splitlines() if x.startswith("settle_err_pct = ")]
    assert len(line) == 1
    value = float(line[0].split("=")[1])
    t_end = 50.1e-9 + 100e-9 + 110 * 10e-9
    exact = 100 * (math.exp(-9) - math.exp(-(t_end - 50.1e-9) / 5e-9))
    assert value == pytest.approx(exact, rel=1e-3)


def test_sampling_instant_is_the_last_clock_fall():
    plot = read_raw(os.path.join(CASES, "settle_exp.raw"))[0]
    assert settle.last_falling_edge(plot.signal("time"), plot.signal("v(clk)")) == pytest.approx(50.1e-9, abs=1e-12)


def test_missing_raw_file_fails(tmp_path):
    res = run(str(tmp_path / "nothing.raw"))
    assert res.returncode != 0
    assert "missing" in res.stderr
    assert "settle_err_pct" not in res.stdout


def test_empty_raw_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    res = run(str(empty))
    assert res.returncode != 0
    assert "empty" in res.stderr


def test_garbled_raw_file_fails():
    res = run(os.path.join(CASES, "garbled.raw"))
    assert res.returncode != 0
    assert "settle_err_pct" not in res.stdout
    with pytest.raises(RawError):
        read_raw(os.path.join(CASES, "garbled.raw"))


def test_signal_not_in_file_fails():
    res = run(os.path.join(CASES, "settle_exp.raw"), "--outp", "v(nosuchnode)")
    assert res.returncode != 0
    assert "nosuchnode" in res.stderr


def test_short_hold_is_not_judged():
    plot = read_raw(os.path.join(CASES, "settle_exp.raw"))[0]
    t = plot.signal("time")
    cut = [x for x in t if x < 500e-9]
    vout = [p - n for p, n in zip(plot.signal("v(voutp)"), plot.signal("v(voutn)"))][: len(cut)]
    with pytest.raises(ValueError):
        settle.settle_error_pct(cut, vout, 50.1e-9)


def test_crossing_and_slewing_of_a_known_slew():
    plot = read_raw(os.path.join(CASES, "settle_slew.raw"))[0]
    t = plot.signal("time")
    vout = [p - n for p, n in zip(plot.signal("v(voutp)"), plot.signal("v(voutn)"))]
    t_fall = settle.last_falling_edge(t, plot.signal("v(clk)"))
    assert settle.last_crossing(t, vout, t_fall) == pytest.approx(79.08e-9, abs=0.1e-9)
    slope, length = settle.slewing(t, vout, t_fall)
    assert slope == pytest.approx(40e6, rel=0.01)
    assert length == pytest.approx(11.05e-9, abs=0.3e-9)


def test_a_linear_settle_hardly_slews():
    plot = read_raw(os.path.join(CASES, "settle_exp.raw"))[0]
    t = plot.signal("time")
    vout = [p - n for p, n in zip(plot.signal("v(voutp)"), plot.signal("v(voutn)"))]
    t_fall = settle.last_falling_edge(t, plot.signal("v(clk)"))
    # error 100 (e^(-t/5 ns)) % of 0.8 V falls below 0.05 % at 5 ln(2000) ns
    assert settle.last_crossing(t, vout, t_fall) == pytest.approx(5e-9 * math.log(2000), abs=0.1e-9)
    _, length = settle.slewing(t, vout, t_fall)
    assert length <= 1.0e-9


def test_the_run_prints_crossing_and_slewing_as_plain_text():
    res = run(os.path.join(CASES, "settle_slew.raw"))
    assert res.returncode == 0, res.stderr
    figures = [x for x in res.stdout.splitlines() if " = " in x]
    assert len(figures) == 1 and figures[0].startswith("settle_err_pct = ")
    assert "last crossing of 0.05 % of 0.8 V: 79.08 ns into hold" in res.stdout
