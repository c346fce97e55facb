"""Tests of the sample-accuracy measure (scripts/transfer.py): a staircase with known held errors, written
here into a temporary raw file, and a missing, an empty and a garbled raw file (tests/cases/garbled.raw)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import transfer  # noqa: E402

LEVELS = [round(-0.4 + 0.1 * k, 3) for k in range(9)]
# held error of each level (V): largest, -300 uV, at the fourth level
ERRORS = [50e-6, -20e-6, 10e-6, -300e-6, 0.0, 120e-6, -80e-6, 30e-6, 200e-6]


def write_staircase(path, levels=LEVELS, errors=ERRORS, extra_periods=1):
    """ASCII raw file: clk high 0..50 ns of each period, falling through half its swing at 50.1 ns + k*100 ns;
    the input steps 10 ns into each track; the output holds input + error from 5 ns after each fall and is
    reset to 0 in track. `extra_periods` periods at the first level come first."""
    lv = [levels[0]] * extra_periods + list(levels)
    er = [errors[0]] * extra_periods + list(errors)
    n_per = len(lv)
    times = []
    for k in range(n_per):
        base = k * 100e-9
        times += [base + x * 1e-9 for x in (0, 0.2, 10, 11, 20, 50, 50.1, 50.2, 55, 60, 90, 95, 99)]
    rows = []
    for t in times:
        k = int(round(t * 1e9) // 100)
        ph = t - k * 100e-9
        clk = 1.2 if ph <= 50.0e-9 else (0.0 if ph >= 50.2e-9 else 1.2 * (50.2e-9 - ph) / 0.2e-9)
        # input level of period k from 11 ns into its track (period 0 and earlier: the first level)
        vin = lv[k] if ph >= 11e-9 or k == 0 else lv[k - 1]
        vout = lv[k] + er[k] if 55e-9 <= ph else 0.0
        rows.append((t, clk, vout, vin))
    lines = ["Title: written by tests/test_transfer.py: a staircase with known held errors",
             "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 6", f"No. Points: {len(rows)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(clk)\tvoltage", "\t2\tv(voutp)\tvoltage", "\t3\tv(voutn)\tvoltage",
             "\t4\tv(vinp_src)\tvoltage", "\t5\tv(vinn_src)\tvoltage", "Values:"]
    for i, (t, clk, vout, vin) in enumerate(rows):
        lines.append(f" {i}\t{t:.12e}")
        lines += [f"\t{clk:.12e}", f"\t{0.6 + vout / 2:.15e}", f"\t{0.6 - vout / 2:.15e}",
                  f"\t{0.6 + vin / 2:.15e}", f"\t{0.6 - vin / 2:.15e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "transfer.py"), *args],
                          capture_output=True, text=True)


def figure(stdout):
    line = [x for x in stdout.splitlines() if x.startswith("err_pct = ")]
    assert len(line) == 1
    return float(line[0].split("=")[1])


def test_known_staircase_gives_the_worst_level(tmp_path):
    raw = write_staircase(tmp_path / "transfer.raw")
    res = run(str(raw))
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout) == pytest.approx(300e-6 / 0.8 * 100, rel=1e-6)
    assert len([x for x in res.stdout.splitlines() if x.startswith("clk fall")]) == 9


def test_each_level_is_read_against_the_input_it_sampled(tmp_path):
    from rawfile import read_raw
    plot = read_raw(str(write_staircase(tmp_path / "transfer.raw")))[0]
    t = plot.signal("time")
    vin = [p - n for p, n in zip(plot.signal("v(vinp_src)"), plot.signal("v(vinn_src)"))]
    vout = [p - n for p, n in zip(plot.signal("v(voutp)"), plot.signal("v(voutn)"))]
    rows = transfer.level_errors(t, vin, vout, plot.signal("v(clk)"))
    assert [round(r[1], 6) for r in rows] == pytest.approx(LEVELS, abs=1e-9)
    assert [r[3] for r in rows] == pytest.approx([e / 0.8 * 100 for e in ERRORS], abs=1e-9)


def test_too_few_holds_fail(tmp_path):
    raw = write_staircase(tmp_path / "transfer.raw", levels=LEVELS[:5], errors=ERRORS[:5], extra_periods=0)
    res = run(str(raw))
    assert res.returncode != 0
    assert "fewer than the 9 levels" in res.stderr
    assert "err_pct" not in res.stdout


def test_a_record_without_a_staircase_fails(tmp_path):
    raw = write_staircase(tmp_path / "transfer.raw", levels=[0.1] * 9)
    res = run(str(raw))
    assert res.returncode != 0
    assert "span" in res.stderr


def test_missing_raw_file_fails(tmp_path):
    res = run(str(tmp_path / "nothing.raw"))
    assert res.returncode != 0
    assert "missing" in res.stderr
    assert "err_pct" not in res.stdout


def test_empty_raw_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    res = run(str(empty))
    assert res.returncode != 0
    assert "empty" in res.stderr


def test_garbled_raw_file_fails():
    res = run(os.path.join(CASES, "garbled.raw"))
    assert res.returncode != 0
    assert "err_pct" not in res.stdout


def test_signal_not_in_file_fails(tmp_path):
    raw = write_staircase(tmp_path / "transfer.raw")
    res = run(str(raw), "--inp", "v(nosuchnode)")
    assert res.returncode != 0
    assert "nosuchnode" in res.stderr
