"""Tests of the held-sample reader (scripts/sndr_tran.py) on small raw files written by the tests, of the
deck's lead-in and step, and of the sndr bench around the transistor record (scripts/sndr.py) with stand-ins
for ngspice and the model."""
import math
import os
import re
import struct
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_params as mp  # noqa: E402
import sndr  # noqa: E402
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


# ---- the deck's lead-in and step, and the sndr bench around the record (scripts/sndr.py), no ngspice ----

DECK_TEXT = open(os.path.join(ROOT, "benches", "sndr_tran.sp")).read()
WAKE = sndr_tran.lead_in(DECK_TEXT)
FALL0 = 50.1e-9     # the deck's clk pulse crosses half its swing 0.1 ns into its 0.2 ns fall
H3 = 0.4 * 10 ** (-60 / 20)
PARAMS = {"a0": 2.658e4, "code": 28, "beta": 0.974, "wc": 2.581e8, "wp2": 1.389e9, "wp3": 1e10, "wz": 1e10,
          "fit_rms": 0.01, "sr": 4.26e7, "ff": 0.0867, "wt": 2.581e8, "td_p1e": 0.474, "td_p2": 1.69, "td_r": 0.367,
          "ron0": 280.0, "ron1": 258.0, "ron2": -1185.0, "noise": 197.5e-6}


def test_the_deck_gives_its_lead_in_and_step_once():
    assert 0 < WAKE < 10
    assert sndr_tran.deck_param(DECK_TEXT, "tran_step") == "0.5n"
    # the stop time covers the lead-in and the record, the last hold read inside it
    assert re.search(r"^\.csparam tstop=\{\(wake\+(\d+)\)\*100n\}", DECK_TEXT, re.M).group(1) == str(sndr.N_TRAN)
    assert sndr.T_CLK == 100e-9


def test_set_param_replaces_the_one_value():
    text = "t\n.param fin=1\n.param wake=7 tran_step=0.5n\n* .param tran_step=9n\n.csparam tstep={tran_step}\n"
    out = sndr_tran.set_param(text, "tran_step", "0.25n")
    assert ".param wake=7 tran_step=0.25n\n" in out
    assert "* .param tran_step=9n" in out and ".csparam tstep={tran_step}" in out
    assert sndr_tran.lead_in(out) == 7


@pytest.mark.parametrize("text, match", [
    ("t\n.param fin=1\n", "0 times"),
    ("t\n.param wake=7\n.param wake=8\n", "2 times"),
    ("t\n.param wake=7.5\n", "whole number"),
])
def test_a_lead_in_missing_given_twice_or_not_whole_fails(text, match):
    with pytest.raises(ValueError, match=match):
        sndr_tran.lead_in(text)


def model_sine(n, m):
    ph = 2 * np.pi * m * np.arange(n) / n
    return 0.4 * np.sin(ph + 0.2) + 1e-4 * np.sin(3 * ph)


class FakeRuns:
    """Stand-ins for ngspice and Icarus: the transistor deck writes a raw file whose record starts
    `lead` periods in (a third harmonic at -60 dBc); every ngspice run is counted while it lasts."""

    def __init__(self, lead=WAKE, fail=None):
        self.lead, self.fail = lead, fail
        self.decks, self.model_wakes, self.workers = {}, [], None
        self.running, self.most = 0, 0
        self.lock = threading.Lock()

    def run_ngspice(self, workdir, tag, text, timeout=3600):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.decks[tag] = text
        try:
            time.sleep(0.05)
            if tag == self.fail:
                raise mp.ModelError(f"{tag}: ngspice failed")
            if tag == "sndr_tran":
                n = sndr.N_TRAN
                falls = [FALL0 + k * 100e-9 for k in range(self.lead + n)]
                held = [0.0] * self.lead + [held_value(k, n, sndr.M_TRAN, h3=H3) for k in range(n)]
                write_raw(os.path.join(workdir, "sndr_tran.raw"), falls, held, last=falls[-1] + 49e-9)
            return ""
        finally:
            with self.lock:
                self.running -= 1

    def block_runs(self, e, noise=True, workers=mp.WORKERS):
        """The block runs' scheduling as in model_params, each job one (fake) ngspice run."""
        self.workers = workers
        tags = ["model_step_small", "model_step_large", "model_phase", "model_ron", "model_gain", "model_noise"]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for part in [pool.submit(mp.run_ngspice, e["SIGNOFF_DIR"], t, "") for t in tags]:
                part.result()
        return dict(PARAMS)

    def model_record(self, workdir, params, n, m, out, noise, wake):
        self.model_wakes.append(wake)
        return model_sine(n, m)


def run_bench(monkeypatch, tmp_path, corner, argv=(), runs=None, **kw):
    hdr = tmp_path / "header.spice"
    hdr.write_text(".temp 27\n.param vdd=1.2 process_id=0\n")
    net = tmp_path / "cells.spice"
    net.write_text(".subckt flip_array a b\n.ends flip_array\n")
    run = tmp_path / "run"
    run.mkdir()
    for k, v in {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(net),
                 "SIGNOFF_PROCESS": corner[:2], "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.2",
                 "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(k, v)
    fake = (runs or FakeRuns)(**kw)
    monkeypatch.setattr(mp, "run_ngspice", fake.run_ngspice)
    monkeypatch.setattr(mp, "block_runs", fake.block_runs)
    monkeypatch.setattr(sndr, "model_record", fake.model_record)
    rc = sndr.main(list(argv))
    return rc, fake


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_the_record_runs_at_tt_and_ss_cold_beside_the_block_runs(monkeypatch, tmp_path, capsys, corner):
    rc, fake = run_bench(monkeypatch, tmp_path, corner)
    out = capsys.readouterr()
    assert rc == 0, out.err
    assert re.search(r"^sndr_db = [-0-9.]+$", out.out, re.M)
    m = re.search(r"^tran_sndr_db = ([-0-9.]+)$", out.out, re.M)
    assert m and float(m.group(1)) == pytest.approx(60.0, abs=0.01)
    assert f"after a lead-in of {WAKE} periods, transistors in 0.5n steps" in out.out
    # the model takes the deck's lead-in on both records
    assert fake.model_wakes == [WAKE, WAKE]
    # the record and the block runs one at a time: never more than two ngspice at once
    assert fake.workers == 1 and fake.most == 2
    assert ".param tran_step=0.5n" in fake.decks["sndr_tran"]


def test_no_record_and_no_figure_at_ff_hot(monkeypatch, tmp_path, capsys):
    rc, fake = run_bench(monkeypatch, tmp_path, "ff_hot")
    out = capsys.readouterr()
    assert rc == 0, out.err
    assert "sndr_db = " in out.out and "tran_sndr_db" not in out.out
    assert "sndr_tran" not in fake.decks
    assert fake.workers == 2 and fake.most == 2


@pytest.mark.parametrize("fail", ["sndr_tran", "model_gain"])
def test_a_failed_simulation_fails_the_bench_with_no_figure(monkeypatch, tmp_path, capsys, fail):
    rc, _ = run_bench(monkeypatch, tmp_path, "ss_cold", fail=fail)
    out = capsys.readouterr()
    assert rc == 2 and fail in out.err
    assert "sndr_db" not in out.out


def test_a_record_that_does_not_line_up_with_the_models_fails(monkeypatch, tmp_path, capsys):
    rc, _ = run_bench(monkeypatch, tmp_path, "tt", lead=WAKE + 1)
    out = capsys.readouterr()
    assert rc == 2 and f"not at fall {WAKE}" in out.err
    assert "sndr_db" not in out.out


def test_a_garbled_raw_file_fails_the_bench(monkeypatch, tmp_path, capsys):
    class Garbled(FakeRuns):
        def run_ngspice(self, workdir, tag, text, timeout=3600):
            if tag == "sndr_tran":
                with open(os.path.join(workdir, "sndr_tran.raw"), "w") as fh:
                    fh.write(open(os.path.join(CASES, "garbled.raw")).read())
                return ""
            return super().run_ngspice(workdir, tag, text, timeout)

    rc, _ = run_bench(monkeypatch, tmp_path, "tt", runs=Garbled)
    out = capsys.readouterr()
    assert rc == 2 and "tran_sndr_db" not in out.out and "sndr_db" not in out.out


def test_tran_step_runs_the_record_in_another_step(monkeypatch, tmp_path, capsys):
    rc, fake = run_bench(monkeypatch, tmp_path, "tt", argv=["--tran-step", "0.25n"])
    out = capsys.readouterr()
    assert rc == 0, out.err
    deck = fake.decks["sndr_tran"]
    assert ".param tran_step=0.25n" in deck and ".param tran_step=0.5n" not in deck
    assert sndr_tran.lead_in(deck) == WAKE
    assert "transistors in 0.25n steps" in out.out


@pytest.mark.parametrize("step", ["0", "fast", "0.25 n", "-1n"])
def test_a_step_that_is_not_a_time_fails(monkeypatch, tmp_path, capsys, step):
    rc, fake = run_bench(monkeypatch, tmp_path, "tt", argv=[f"--tran-step={step}"])
    assert rc == 2 and not fake.decks
    assert "not a time step" in capsys.readouterr().err


needs_icarus = pytest.mark.skipif(not (mp.shutil.which("iverilog") and mp.shutil.which("vvp")),
                                  reason="Icarus is not installed")


@needs_icarus
def test_the_models_record_starts_at_the_decks_fall(tmp_path):
    """The model's first held value is that of clk fall `wake`, at 50 ns + wake 100 ns, as the deck's."""
    n, m = 4, 1
    path = mp.run_model(str(tmp_path), PARAMS, "sine", "s.out", [f"+n={n}", f"+m={m}", "+amp=0.4", f"+wake={WAKE}"])
    rows = [line.split() for line in open(path)]
    assert [int(r[0]) for r in rows] == list(range(n))
    t = 50e-9 + WAKE * 100e-9
    assert float(rows[0][1]) == pytest.approx(0.4 * math.sin(2 * np.pi * m / (n * 100e-9) * t), abs=2e-3)


@needs_icarus
def test_the_model_refuses_a_sine_without_its_lead_in(tmp_path):
    with pytest.raises(mp.ModelError, match="wake"):
        mp.run_model(str(tmp_path), PARAMS, "sine", "s.out", ["+n=4", "+m=1", "+amp=0.4"])
