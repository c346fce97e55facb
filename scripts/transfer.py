"""Sample accuracy from the transfer bench's raw file (Croft-Hold architecture, "Benches and rows").

The transfer bench runs croft_hold at 10 MS/s with a staircase of differential input levels, one level per
period. For each of the last N clk falls (the sampling instants, N = 9 unless told), this script reads the
held differential output 45 ns after the fall and the differential input at the fall, and prints each
level's error as text and, as the figure,

    err_pct = max over the levels of |v_out(t_fall + 45 ns) - v_in(t_fall)| / 0.8 V * 100

A missing, empty or garbled raw file, a missing signal, fewer holds than levels, or levels that do not span
the staircase stops it with a message and exit status 2; nothing is printed as a figure then.
"""
from __future__ import annotations

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402
from settle import FULL_SCALE, HOLD_READ, interp  # noqa: E402

LEVELS = 9
MIN_SPAN = 0.75      # V: the staircase must cover nearly the 0.8 V differential range


def falling_edges(t: list[float], clk: list[float]) -> list[float]:
    """Times of every crossing of half the clock's swing, going down."""
    if max(clk) - min(clk) < 0.1:
        raise ValueError("the clock does not switch in this record")
    half = 0.5 * (max(clk) + min(clk))
    edges = []
    for i in range(1, len(t)):
        if clk[i - 1] >= half > clk[i]:
            edges.append(t[i - 1] + (t[i] - t[i - 1]) * (clk[i - 1] - half) / (clk[i - 1] - clk[i]))
    return edges


def level_errors(t, vin, vout, clk, levels=LEVELS, after=HOLD_READ, min_span=MIN_SPAN):
    """(t_fall, v_in, v_held, error in % of full scale) for each of the last `levels` holds."""
    falls = [f for f in falling_edges(t, clk) if f + after <= t[-1]]
    if len(falls) < levels:
        raise ValueError(f"{len(falls)} holds read {after * 1e9:.0f} ns after a clk fall in this record, "
                         f"fewer than the {levels} levels")
    rows = []
    for f in falls[-levels:]:
        v_in = interp(t, vin, f)
        v_held = interp(t, vout, f + after)
        rows.append((f, v_in, v_held, (v_held - v_in) / FULL_SCALE * 100.0))
    span = max(r[1] for r in rows) - min(r[1] for r in rows)
    if span < min_span:
        raise ValueError(f"the sampled levels span {span:.3f} V, less than the {min_span} V of the staircase")
    return rows


def add_record_args(ap: argparse.ArgumentParser) -> None:
    """The options naming the staircase's level count and signals, shared with scripts/transfer_cm.py."""
    ap.add_argument("--levels", type=int, default=LEVELS)
    ap.add_argument("--clk", default="v(clk)")
    ap.add_argument("--outp", default="v(voutp)")
    ap.add_argument("--outn", default="v(voutn)")
    ap.add_argument("--inp", default="v(vinp_src)")
    ap.add_argument("--inn", default="v(vinn_src)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("raw", nargs="?", help="raw file (default: $SIGNOFF_DIR/transfer.raw)")
    add_record_args(ap)
    args = ap.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "transfer.raw")
    try:
        plot = read_raw(raw)[0]
        t = [float(x) for x in plot.signal("time")]
        clk = plot.signal(args.clk)
        vout = [p - n for p, n in zip(plot.signal(args.outp), plot.signal(args.outn))]
        vin = [p - n for p, n in zip(plot.signal(args.inp), plot.signal(args.inn))]
        rows = level_errors(t, vin, vout, clk, levels=args.levels)
    except (RawError, ValueError) as exc:
        print(f"transfer.py: {exc}", file=sys.stderr)
        return 2
    for f, v_in, v_held, err in rows:
        print(f"clk fall {f * 1e9:.1f} ns: input {v_in * 1e3:+.2f} mV, held {v_held * 1e3:+.3f} mV, "
              f"error {(v_held - v_in) * 1e6:+.1f} uV = {err:+.5f} % of 0.8 V")
    print(f"err_pct = {max(abs(r[3]) for r in rows):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
