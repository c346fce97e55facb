"""Tests of the bias start-up measure (scripts/startup.py): ramps with known exponential settles, a loop that
never starts, written here into temporary raw files, and a missing and a garbled raw file."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

FINAL = {"vbn": 0.42, "vbp": 0.68, "vbc": 0.42, "vbref": 0.42}
TAU = {"vbn": 10e-9, "vbp": 15e-9, "vbc": 20e-9, "vbref": 5e-9}   # vbc is the slowest: 20 ns * ln 50
RECORD_AFTER = 5e-6


def write_raw(path, times, columns, title):
    names = ["v(vdd)", "v(pda)", "v(vbn)", "v(vbp)", "v(vbc)", "v(vbref)"]
    lines = [f"Title: written by tests/test_startup.py: {title}", "Date: none",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{i + 1}\t{n}\tvoltage" for i, n in enumerate(names)]
    lines.append("Values:")
    for i, t in enumerate(times):
        lines.append(f" {i}\t{t:.12e}")
        lines += [f"\t{columns[n][i]:.15e}" for n in names]
    path.write_text("\n".join(lines) + "\n")


def ramp_case(folder, tr, stuck=None):
    """Supply 0 -> 1.2 V in tr, then each net settles as final (1 - 0.5 exp(-(t - tr)/tau)); a net named in
    `stuck` sits at 0.16 V throughout."""
    times = sorted(set([k * tr / 50 for k in range(51)] + [tr + k * 1e-9 for k in range(1, 400)]
                       + [tr + 400e-9 + k * 10e-9 for k in range(int((RECORD_AFTER - 400e-9) / 10e-9) + 1)]))
    cols = {"v(vdd)": [1.2 * min(t / tr, 1.0) for t in times], "v(pda)": [0.0] * len(times)}
    for net, f in FINAL.items():
        if net == stuck:
            cols[f"v({net})"] = [0.16] * len(times)
        else:
            cols[f"v({net})"] = [f * min(t / tr, 1.0) * 0.5 if t < tr
                                 else f * (1 - 0.5 * math.exp(-(t - tr) / TAU[net])) for t in times]
    write_raw(folder / f"startup_ramp{int(round(tr * 1e9))}.raw", times, cols, f"ramp of {tr * 1e9:.0f} ns")


def ref_case(folder):
    times = [k * 1e-9 for k in range(3000)]
    cols = {"v(vdd)": [1.2] * len(times), "v(pda)": [1.2 if t < 200e-9 else 0.0 for t in times]}
    for net, f in FINAL.items():
        cols[f"v({net})"] = [0.0 if t < 200e-9 else f * (1 - math.exp(-(t - 200e-9) / TAU[net])) for t in times]
    write_raw(folder / "startup_ref.raw", times, cols, "woken reference")


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "startup.py"), str(folder)],
                          capture_output=True, text=True)


def figure(stdout):
    line = [x for x in stdout.splitlines() if x.startswith("bias_ns = ")]
    assert len(line) == 1
    return float(line[0].split("=")[1])


def all_cases(folder, stuck_in=None):
    ref_case(folder)
    for tr in (100e-9, 1e-6, 10e-6):
        ramp_case(folder, tr, stuck="vbc" if stuck_in == tr else None)


def test_known_settles_give_the_slowest_net(tmp_path):
    all_cases(tmp_path)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout) == pytest.approx(20 * math.log(50), rel=2e-3)
    assert "lower bound" not in res.stdout


def test_a_loop_that_never_starts_fails_the_row(tmp_path):
    all_cases(tmp_path, stuck_in=10e-6)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout) >= 0.99 * RECORD_AFTER * 1e9
    assert "never in its band" in res.stdout
    assert "lower bound" in res.stdout


def test_missing_ramp_file_fails(tmp_path):
    all_cases(tmp_path)
    os.remove(tmp_path / "startup_ramp1000.raw")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "missing" in res.stderr
    assert "bias_ns" not in res.stdout


def test_garbled_reference_fails(tmp_path):
    all_cases(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled.raw"), tmp_path / "startup_ref.raw")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "bias_ns" not in res.stdout


def test_supply_that_never_ends_its_ramp_fails(tmp_path):
    all_cases(tmp_path)
    times = [k * 1e-9 for k in range(100)]
    cols = {"v(vdd)": [-0.1] * 100, "v(pda)": [0.0] * 100}
    cols.update({f"v({n})": [0.0] * 100 for n in FINAL})
    write_raw(tmp_path / "startup_ramp100.raw", times, cols, "no supply")
    res = run(tmp_path)
    assert res.returncode != 0
    assert "bias_ns" not in res.stdout
