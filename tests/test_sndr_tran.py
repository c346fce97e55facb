"""Tests of the held-sample reader (scripts/sndr_tran.py) on small raw files written by the tests."""
import math
import os
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sndr_tran  # noqa: E402
from rawfile import RawError  # noqa: E402

NAMES = ["time", "v(clk)", "v(voutp)", "v(voutn)", "v(vinp_src)", "v(vinn_src)"]
T0 = 37.3e-9        # first clk fall at half swing; deliberately not a round time
PERIOD = 100e-9
VDD = 1.08


def held_value(k, n=16, m=7, h3=0.0):
    """The differential value held after fall k: a coherent sine with an optional third harmonic."""
    ph = 2 * np.pi * (m * k % n) / n
    return 0.4 * math.sin(ph + 0.2) + h3 * math.sin(3 * ph + 0.5)


def input_at(t):
    return 0.35 * math.sin(2 * np.pi * 3.1e6 * t)


def write_raw(path, falls, held, binary=False, glitch=False, last=None):
    """A transient raw file: clk high (track) then falling through VDD/2 at each time in `falls` with
    0.2 ns edges; the differential output jumps to held[k] 2 ns after fall k and stays there; the
    input is a sine on both sides about 0.6 V. With glitch, the clk rings back up to 0.6 VDD 1.5 ns
    after each fall: above half its swing but below three quarters, so no extra fall may be found."""
    times = {0.0}
    for f in falls:
        for d in (-50e-9, -0.1e-9, 0.0, 0.1e-9, 1e-9, 1.5e-9, 2e-9, 2.1e-9, 10e-9, 20e-9, 45e-9, 49.9e-9):
            if f + d >= 0:
                times.add(f + d)
    end = last if last is not None else falls[-1] + 50e-9
    times = sorted(x for x in times if x <= end) + ([end] if end not in times else [])
    rows = []
    for t in times:
        clk = VDD
        vd = 0.0
        for k, f in enumerate(falls):
            if f - 0.1e-9 <= t <= f + 0.1e-9:
                clk = VDD * (0.5 - (t - f) / 0.2e-9)
            elif f + 0.1e-9 < t < f + 50e-9 - 0.1e-9 - 1e-15:
                clk = 0.0
                if glitch and abs(t - (f + 1.5e-9)) < 1e-15:
                    clk = 0.6 * VDD
            if t >= f + 2.1e-9:
                vd = held[k]
        vin = input_at(t)
        rows.append((t, clk, 0.6 + vd / 2, 0.6 - vd / 2, 0.6 + vin / 2, 0.6 - vin / 2))
    head = ["Title: written by tests/test_sndr_tran.py", "Date: none", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(NAMES)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(NAMES)]
    if binary:
        with open(path, "wb") as fh:
            fh.write(("\n".join(head) + "\nBinary:\n").encode())
            for row in rows:
                fh.write(struct.pack("<%dd" % len(row), *row))
    else:
        lines = head + ["Values:"]
        for i, row in enumerate(rows):
            lines.append(f" {i}\t{row[0]:.15e}")
            lines += [f"\t{v:.15e}" for v in row[1:]]
        with open(path, "w") as fh:
            fh.write("\n".join(lines) + "\n")
    return path


def falls_of(count):
    return [T0 + k * PERIOD for k in range(count)]


@pytest.mark.parametrize("binary", [False, True])
def test_last_n_falls_give_the_held_values(tmp_path, binary):
    n = 16
    falls = falls_of(n + 5)                       # five settling periods before the record
    held = [0.0] * 5 + [held_value(k, n) for k in range(n)]
    raw = write_raw(str(tmp_path / "s.raw"), falls, held, binary=binary)
    rec = sndr_tran.held_record(raw, n)
    assert rec.falls == pytest.approx(falls[5:], abs=1e-15)
    assert rec.held == pytest.approx([held_value(k, n) for k in range(n)], abs=1e-12)
    assert rec.vin == pytest.approx([input_at(f) for f in falls[5:]], abs=1e-9)
    assert rec.period == pytest.approx(PERIOD, rel=1e-9)


def test_clock_ringing_adds_no_fall(tmp_path):
    n = 16
    falls = falls_of(n)
    raw = write_raw(str(tmp_path / "g.raw"), falls, [held_value(k, n) for k in range(n)], glitch=True)
    rec = sndr_tran.held_record(raw, n)
    assert rec.falls == pytest.approx(falls, abs=1e-15)


def test_a_fall_whose_read_is_past_the_end_is_not_used(tmp_path):
    n = 16
    falls = falls_of(n + 1)
    held = [held_value(k, n) for k in range(n)] + [9.9]
    raw = write_raw(str(tmp_path / "e.raw"), falls, held, last=falls[-1] + 30e-9)
    rec = sndr_tran.held_record(raw, n)
    assert rec.falls == pytest.approx(falls[:-1], abs=1e-15)
    assert max(abs(rec.held)) < 0.5


def test_command_line_reports_the_known_third_harmonic(tmp_path):
    n, m = 16, 7
    a3 = 0.4 * 10 ** (-60 / 20)
    falls = falls_of(n + 2)
    held = [0.0, 0.0] + [held_value(k, n, m, h3=a3) for k in range(n)]
    raw = write_raw(str(tmp_path / "h.raw"), falls, held)
    res = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sndr_tran.py"), raw,
                          "--n", str(n), "--bin", str(m), "--harmonics", "3"], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    first = res.stdout.split("input at the sampling instants:")[0]
    assert "THD -60.00 dB" in first
    assert "h3: bin 5, -60.00 dBc" in first         # 3 x 7 = 21 folds to bin 5 of 16


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(RawError, match="missing"):
        sndr_tran.held_record(str(tmp_path / "none.raw"), 16)
    res = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sndr_tran.py"),
                          str(tmp_path / "none.raw")], capture_output=True, text=True)
    assert res.returncode == 2 and "missing" in res.stderr and "SNDR" not in res.stdout


def test_garbled_raw_files_raise(tmp_path):
    with pytest.raises(RawError):
        sndr_tran.held_record(os.path.join(CASES, "garbled.raw"), 16)
    raw = write_raw(str(tmp_path / "b.raw"), falls_of(16), [0.1] * 16, binary=True)
    data = open(raw, "rb").read()
    short = tmp_path / "short.raw"
    short.write_bytes(data[: len(data) - 100])      # binary data cut short
    with pytest.raises(RawError, match="short"):
        sndr_tran.held_record(str(short), 16)


def test_missing_signal_raises(tmp_path):
    raw = write_raw(str(tmp_path / "s.raw"), falls_of(16), [0.1] * 16)
    with pytest.raises(RawError, match="nosuchnode"):
        sndr_tran.held_record(raw, 16, outp="v(nosuchnode)")


def test_too_few_falls_raise(tmp_path):
    raw = write_raw(str(tmp_path / "f.raw"), falls_of(10), [0.1] * 10)
    with pytest.raises(ValueError, match="10 clk falls"):
        sndr_tran.held_record(raw, 16)


def test_uneven_falls_raise(tmp_path):
    falls = falls_of(16)
    falls[9] += 3e-9
    raw = write_raw(str(tmp_path / "u.raw"), falls, [0.1] * 16)
    with pytest.raises(ValueError, match="not evenly spaced"):
        sndr_tran.held_record(raw, 16)


def test_non_finite_value_raises(tmp_path):
    raw = write_raw(str(tmp_path / "n.raw"), falls_of(16), [0.1] * 15 + [float("nan")])
    with pytest.raises(ValueError, match="non-finite"):
        sndr_tran.held_record(raw, 16)
