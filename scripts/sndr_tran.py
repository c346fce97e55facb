"""Held samples of the whole circuit's coherent-sine run (benches/sndr_tran.sp) and their spectrum.

The bench drives croft_hold at 10 MS/s with a coherent differential sine and writes v(clk), v(voutp),
v(voutn), v(vinp_src) and v(vinn_src). The sampling instants are the clk pin's falling edges, found where
v(clk) crosses half its swing (vdd/2) going down, after it has been above three quarters of its swing;
no edge time is assumed. Of the falls whose read time lies inside the record, the last n are the record:

    held_k  = v(voutp) - v(voutn), 45 ns after fall k (Croft-Hold architecture, "Phases")
    input_k = v(vinp_src) - v(vinn_src) at fall k

The falls must be evenly spaced (within 0.1 % of their median period), since the spectrum assumes a
uniform sample rate. A missing, empty or garbled raw file or a missing signal raises RawError; a record
that has fewer than n falls, uneven falls or non-finite values raises ValueError.

The deck's lead-in (`.param wake`, clk periods before the record) and time step (`.param tran_step`) are
read and set on its text by deck_param and set_param, so that the model takes the same lead-in.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402
import spectrum  # noqa: E402

HOLD_READ = 45e-9       # s after the clk pin's falling edge
PERIOD_TOL = 1e-3       # relative spread of the fall-to-fall period allowed


def _param_lines(text: str, name: str) -> list[re.Match]:
    return list(re.finditer(r"^(\s*\.param\b[^\n]*?(?<![\w.]))" + re.escape(name) + r"(\s*=\s*)([^\s{}]+)",
                            text, re.M | re.I))


def deck_param(text: str, name: str) -> str:
    """The value of `.param name=value` in a deck's text, which must give it exactly once."""
    found = _param_lines(text, name)
    if len(found) != 1:
        raise ValueError(f"the deck gives .param {name} {len(found)} times, once expected")
    return found[0].group(3)


def set_param(text: str, name: str, value: str) -> str:
    """The deck's text with the value of its one `.param name=value` replaced."""
    deck_param(text, name)
    m = _param_lines(text, name)[0]
    return text[:m.start(3)] + value + text[m.end(3):]


def lead_in(text: str) -> int:
    """The deck's lead-in: clk periods before the record (`.param wake`), a whole number."""
    value = deck_param(text, "wake")
    if not re.fullmatch(r"\d+", value):
        raise ValueError(f"the deck's lead-in .param wake={value} is not a whole number of periods")
    return int(value)


@dataclass
class HeldRecord:
    falls: np.ndarray   # s, the clk pin's falling edges (sampling instants)
    held: np.ndarray    # V differential, 45 ns after each fall
    vin: np.ndarray     # V differential, at each fall
    period: float       # s, median fall-to-fall period


def falling_edges(t: np.ndarray, clk: np.ndarray) -> np.ndarray:
    """Times where clk crosses half its swing going down, each after a visit above 3/4 of the swing."""
    lo, hi = float(clk.min()), float(clk.max())
    if hi - lo < 0.1:
        raise ValueError(f"the clock does not switch in this record (swing {hi - lo:.3g} V)")
    half, arm = lo + 0.5 * (hi - lo), lo + 0.75 * (hi - lo)
    edges = []
    armed = False
    for i in range(1, t.size):
        if clk[i - 1] >= arm:
            armed = True
        if armed and clk[i - 1] >= half > clk[i]:
            edges.append(t[i - 1] + (t[i] - t[i - 1]) * (clk[i - 1] - half) / (clk[i - 1] - clk[i]))
            armed = False
    return np.asarray(edges)


def held_record(raw: str, n: int = 64, after: float = HOLD_READ, clk: str = "v(clk)",
                outp: str = "v(voutp)", outn: str = "v(voutn)",
                inp: str = "v(vinp_src)", inn: str = "v(vinn_src)") -> HeldRecord:
    """The last n held differential values of the raw file, each `after` seconds past its clk fall, and
    the differential input at each fall."""
    plot = read_raw(raw)[0]
    if plot.is_complex:
        raise RawError(f"raw file {raw}: plot '{plot.name}' is complex, not a transient")
    sig = {name: np.asarray(plot.signal(name), dtype=float)
           for name in ("time", clk, outp, outn, inp, inn)}
    for name, v in sig.items():
        if not np.all(np.isfinite(v)):
            raise ValueError(f"raw file {raw}: {name} holds non-finite values")
    t = sig["time"]
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError(f"raw file {raw}: time is not ascending")
    falls = falling_edges(t, sig[clk])
    falls = falls[falls + after <= t[-1]]
    if falls.size < n:
        raise ValueError(f"raw file {raw}: {falls.size} clk falls are read inside the record, {n} are needed")
    falls = falls[-n:]
    steps = np.diff(falls)
    period = float(np.median(steps))
    spread = float(np.max(np.abs(steps - period))) / period
    if spread > PERIOD_TOL:
        raise ValueError(f"raw file {raw}: the clk falls are not evenly spaced "
                         f"(period {period * 1e9:.3f} ns, spread {spread * 100:.2f} %)")
    vout = sig[outp] - sig[outn]
    vin = sig[inp] - sig[inn]
    return HeldRecord(falls=falls, held=np.interp(falls + after, t, vout), vin=np.interp(falls, t, vin),
                      period=period)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("raw", nargs="?", help="raw file (default: $SIGNOFF_DIR/sndr_tran.raw)")
    ap.add_argument("--n", type=int, default=64, help="samples in the record (default 64)")
    ap.add_argument("--bin", type=int, default=31, help="signal bin M (default 31)")
    ap.add_argument("--harmonics", type=int, default=9)
    ap.add_argument("--dump", help="write the falls, held values and inputs to this text file")
    args = ap.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sndr_tran.raw")
    try:
        rec = held_record(raw, args.n)
        out = spectrum.analyse(rec.held, args.n, args.bin, args.harmonics)
        ref = spectrum.analyse(rec.vin, args.n, args.bin, args.harmonics)
    except (RawError, ValueError) as exc:
        print(f"sndr_tran.py: {exc}", file=sys.stderr)
        return 2
    if args.dump:
        with open(args.dump, "w") as fh:
            fh.write("# fall_s held_v input_v\n")
            for f, h, v in zip(rec.falls, rec.held, rec.vin):
                fh.write(f"{f:.12e} {h:.9e} {v:.9e}\n")
    dev = rec.held - rec.vin
    # effective sampling delay after the clk pin's fall, from the phase of the signal bin
    phase = np.angle(np.fft.rfft(rec.held)[args.bin] / np.fft.rfft(rec.vin)[args.bin])
    delay = phase / (2 * np.pi * args.bin / (args.n * rec.period))
    print(f"record: {args.n} clk falls from {rec.falls[0] * 1e9:.3f} to {rec.falls[-1] * 1e9:.3f} ns, "
          f"period {rec.period * 1e9:.4f} ns, read {HOLD_READ * 1e9:.0f} ns after each fall")
    print("held values:")
    print(out.summary())
    print("input at the sampling instants:")
    print(ref.summary())
    print(f"held minus input at the clk fall (sampling delay included): mean {dev.mean() * 1e3:.3f} mV, "
          f"rms {dev.std() * 1e3:.3f} mV, "
          f"worst {np.max(np.abs(dev)) * 1e3:.3f} mV")
    print(f"gain {out.amplitude / ref.amplitude:.6f}, effective sampling delay after the clk fall "
          f"{delay * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
