"""Tests of the input common-mode measure (scripts/transfer_cm.py): staircases with known held errors and known
output common modes, written here into temporary raw files at an input common mode off vcm, and a missing,
a garbled and a short record."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import transfer_cm  # noqa: E402
from rawfile import read_raw  # noqa: E402

LEVELS = [round(-0.4 + 0.1 * k, 3) for k in range(9)]
# held error of each level (V): largest, -300 uV, at the fourth level
ERRORS = [50e-6, -20e-6, 10e-6, -300e-6, 0.0, 120e-6, -80e-6, 30e-6, 200e-6]
# output common mode less vcm at each level (V): farthest, -7.5 mV, at the eighth level
OCM = [-1e-3, -2e-3, 0.5e-3, -3e-3, 1e-3, 2e-3, -4e-3, -7.5e-3, 3e-3]


def write_staircase(path, icm, levels=LEVELS, errors=ERRORS, ocm=OCM, extra_periods=1):
    """ASCII raw file: clk high 0..50 ns of each period, falling through half its swing at 50.1 ns + k*100 ns;
    the inputs sit at icm +- half the level, which steps 10 ns into each track; the outputs hold input + error
    about 0.6 V + ocm from 5 ns after each fall and sit at 0.6 V in track. `extra_periods` periods at the
    first level come first."""
    lv = [levels[0]] * extra_periods + list(levels)
    er = [errors[0]] * extra_periods + list(errors)
    oc = [ocm[0]] * extra_periods + list(ocm)
    times = []
    for k in range(len(lv)):
        base = k * 100e-9
        times += [base + x * 1e-9 for x in (0, 0.2, 10, 11, 20, 50, 50.1, 50.2, 55, 60, 90, 95, 99)]
    lines = ["Title: written by tests/test_transfer_cm.py: a staircase off vcm with known held errors",
             "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 6", f"No. Points: {len(times)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(clk)\tvoltage", "\t2\tv(voutp)\tvoltage", "\t3\tv(voutn)\tvoltage",
             "\t4\tv(vinp_src)\tvoltage", "\t5\tv(vinn_src)\tvoltage", "Values:"]
    for i, t in enumerate(times):
        k = int(round(t * 1e9) // 100)
        ph = t - k * 100e-9
        clk = 1.2 if ph <= 50.0e-9 else (0.0 if ph >= 50.2e-9 else 1.2 * (50.2e-9 - ph) / 0.2e-9)
        vin = lv[k] if ph >= 11e-9 or k == 0 else lv[k - 1]
        held = 55e-9 <= ph
        vout = lv[k] + er[k] if held else 0.0
        vo_cm = 0.6 + (oc[k] if held else 0.0)
        lines.append(f" {i}\t{t:.12e}")
        lines += [f"\t{clk:.12e}", f"\t{vo_cm + vout / 2:.15e}", f"\t{vo_cm - vout / 2:.15e}",
                  f"\t{icm + vin / 2:.15e}", f"\t{icm - vin / 2:.15e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "transfer_cm.py"), *args],
                          capture_output=True, text=True, env=env)


def worst_lines(stdout):
    err = [x for x in stdout.splitlines() if x.strip().startswith("worst held error")]
    cm = [x for x in stdout.splitlines() if x.strip().startswith("worst output common mode")]
    return err, cm


def test_known_staircases_give_the_worst_error_and_common_mode(tmp_path):
    hi = write_staircase(tmp_path / "transfer_cm_hi.raw", icm=0.7)
    lo = write_staircase(tmp_path / "transfer_cm_lo.raw", icm=0.5)
    res = run(str(hi), str(lo))
    assert res.returncode == 0, res.stderr
    err, cm = worst_lines(res.stdout)
    assert len(err) == 2 and len(cm) == 2
    assert all("-0.03750 % of 0.8 V, at input -100.00 mV" in x for x in err)
    assert all("-7.50 mV from vcm, at input +300.00 mV" in x for x in cm)
    assert "input common mode 700.0 to 700.0 mV (vcm +100.0 mV)" in res.stdout
    assert "input common mode 500.0 to 500.0 mV (vcm -100.0 mV)" in res.stdout
    assert len([x for x in res.stdout.splitlines() if x.strip().startswith("clk fall")]) == 18


def test_nothing_is_printed_as_a_named_figure(tmp_path):
    res = run(str(write_staircase(tmp_path / "transfer_cm_hi.raw", icm=0.7)))
    assert res.returncode == 0, res.stderr
    assert " = " not in res.stdout


def test_each_level_is_read_against_its_input_and_common_mode(tmp_path):
    plot = read_raw(str(write_staircase(tmp_path / "transfer_cm_lo.raw", icm=0.5)))[0]
    rows = transfer_cm.cm_rows(plot.signal("time"), plot.signal("v(clk)"), plot.signal("v(voutp)"),
                               plot.signal("v(voutn)"), plot.signal("v(vinp_src)"), plot.signal("v(vinn_src)"))
    assert [r[1] for r in rows] == pytest.approx(LEVELS, abs=1e-9)
    assert [r[3] for r in rows] == pytest.approx([e / 0.8 * 100 for e in ERRORS], abs=1e-9)
    assert [r[4] for r in rows] == pytest.approx([0.5] * 9, abs=1e-9)
    assert [r[6] for r in rows] == pytest.approx(OCM, abs=1e-9)


def test_default_files_are_read_from_the_run_folder(tmp_path):
    write_staircase(tmp_path / "transfer_cm_hi.raw", icm=0.7)
    write_staircase(tmp_path / "transfer_cm_lo.raw", icm=0.5)
    res = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode == 0, res.stderr
    assert res.stdout.count("worst held error") == 2


def test_missing_raw_file_fails(tmp_path):
    res = run(str(tmp_path / "nothing.raw"))
    assert res.returncode != 0
    assert "missing" in res.stderr
    assert "worst" not in res.stdout


def test_one_missing_of_two_fails(tmp_path):
    write_staircase(tmp_path / "transfer_cm_hi.raw", icm=0.7)
    res = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert res.returncode != 0
    assert "transfer_cm_lo.raw" in res.stderr and "missing" in res.stderr


def test_garbled_raw_file_fails():
    res = run(os.path.join(CASES, "garbled.raw"))
    assert res.returncode != 0
    assert "worst" not in res.stdout


def test_too_few_holds_fail(tmp_path):
    raw = write_staircase(tmp_path / "transfer_cm_hi.raw", icm=0.7, levels=LEVELS[:5], errors=ERRORS[:5],
                          ocm=OCM[:5], extra_periods=0)
    res = run(str(raw))
    assert res.returncode != 0
    assert "fewer than the 9 levels" in res.stderr


def test_signal_not_in_file_fails(tmp_path):
    raw = write_staircase(tmp_path / "transfer_cm_hi.raw", icm=0.7)
    res = run(str(raw), "--outn", "v(nosuchnode)")
    assert res.returncode != 0
    assert "nosuchnode" in res.stderr
