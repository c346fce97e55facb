"""Hold settling error from the hold bench's raw file (Croft-Hold specification, "Rows": hold settling).

The hold bench runs croft_hold at 10 MS/s with the input alternating by 0.8 V differential, then
stretches the last hold to at least 1 us. This script takes the last falling edge of the clk pin as
the sampling instant, and prints

    settle_err_pct = |v_out(t_fall + 45 ns) - v_out(end)| / 0.8 V * 100

where v_out = v(voutp) - v(voutn) and v_out(end) is the settled value at the end of the stretched hold.
It also prints, as plain text, the error at other times into hold (the slow tail, R11), the time the
error last falls below 0.05 % (the plan's 35 ns at ss_cold), how long the output slews (the longest
stretch of a near-constant slope; the plan's 4 ns), and the track accuracy: the held value against the
differential input at the sampling instant (R4).

A missing, empty or garbled raw file, a missing signal, or a record too short to judge stops it with a
message and exit status 2; nothing is printed as a figure then.
"""
from __future__ import annotations

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402

FULL_SCALE = 0.8          # V, differential step of the hold row
HOLD_READ = 45e-9         # s after the clk pin's falling edge
MIN_STRETCH = 1e-6        # s: the settled reference is the end of a hold at least this long


def interp(t: list[float], v: list[float], at: float) -> float:
    """Linear interpolation of v(t) at time `at` (t ascending)."""
    if at < t[0] or at > t[-1]:
        raise ValueError(f"time {at:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def last_falling_edge(t: list[float], clk: list[float]) -> float:
    """Time of the last crossing of half the clock's swing, going down."""
    half = 0.5 * (max(clk) + min(clk))
    if max(clk) - min(clk) < 0.1:
        raise ValueError("the clock does not switch in this record")
    edge = None
    for i in range(1, len(t)):
        if clk[i - 1] >= half > clk[i]:
            edge = t[i - 1] + (t[i] - t[i - 1]) * (clk[i - 1] - half) / (clk[i - 1] - clk[i])
    if edge is None:
        raise ValueError("the clock has no falling edge in this record")
    return edge


def settle_error_pct(t, vout, t_fall, after=HOLD_READ, full_scale=FULL_SCALE, min_stretch=MIN_STRETCH):
    """Settling error (% of full scale) `after` seconds into the hold that starts at t_fall."""
    if t[-1] - t_fall < min_stretch:
        raise ValueError(f"the last hold lasts {(t[-1] - t_fall) * 1e9:.0f} ns, "
                         f"shorter than the {min_stretch * 1e9:.0f} ns stretch the reference needs")
    settled = vout[-1]
    return abs(interp(t, vout, t_fall + after) - settled) / full_scale * 100.0


def last_crossing(t, vout, t_fall, limit_pct=0.05, within=MIN_STRETCH, full_scale=FULL_SCALE):
    """Time after t_fall (s) at which the error against the settled end last falls below limit_pct % of
    full scale, looked for within `within` of the sampling instant; 0 if it never exceeds it."""
    err = [abs(v - vout[-1]) / full_scale * 100.0 for v in vout]
    last = None
    for i in range(1, len(t)):
        if t_fall < t[i] <= t_fall + within and err[i - 1] > limit_pct >= err[i]:
            last = t[i - 1] + (t[i] - t[i - 1]) * (err[i - 1] - limit_pct) / (err[i - 1] - err[i]) - t_fall
    return 0.0 if last is None else last


def slewing(t, vout, t_fall, span=HOLD_READ, grid=0.25e-9, band=0.1, floor=0.3):
    """How long the output slews in the first `span` of the hold: the slope of vout on a `grid` of times,
    and the longest stretch whose slope stays between (1 - `band`) times its largest and its largest,
    among stretches whose largest slope is at least `floor` of the peak. A slew-limited output keeps its
    slope while it slews; a linear one changes it all the time. Returns (the largest slope of that
    stretch in V/s, its length in s)."""
    n = int(round(span / grid))
    v = [interp(t, vout, t_fall + k * grid) for k in range(n + 1)]
    slope = [abs(v[k + 1] - v[k]) / grid for k in range(n)]
    peak = max(slope)
    best = (0.0, 0.0)
    for k in range(n):
        ref = slope[k]
        if ref < floor * peak:
            continue
        top = ref * (1 + 1e-3)    # the grid's rounding on a straight ramp
        lo = hi = k
        while lo > 0 and (1 - band) * ref <= slope[lo - 1] <= top:
            lo -= 1
        while hi < n - 1 and (1 - band) * ref <= slope[hi + 1] <= top:
            hi += 1
        length = (hi - lo + 1) * grid
        if length > best[1]:
            best = (ref, length)
    return best


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("raw", nargs="?", help="raw file (default: $SIGNOFF_DIR/hold.raw)")
    ap.add_argument("--clk", default="v(clk)")
    ap.add_argument("--outp", default="v(voutp)")
    ap.add_argument("--outn", default="v(voutn)")
    ap.add_argument("--inp", default="v(vinp_src)", help="input node for the track accuracy print")
    ap.add_argument("--inn", default="v(vinn_src)")
    args = ap.parse_args(argv)
    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "hold.raw")
    try:
        plot = read_raw(raw)[0]
        t = [float(x.real) if isinstance(x, complex) else float(x) for x in plot.signal("time")]
        clk = plot.signal(args.clk)
        vout = [p - n for p, n in zip(plot.signal(args.outp), plot.signal(args.outn))]
        t_fall = last_falling_edge(t, clk)
        err = settle_error_pct(t, vout, t_fall)
        tails = {ns: settle_error_pct(t, vout, t_fall, after=ns * 1e-9) for ns in (20, 30, 45, 60, 100, 300)}
        crossing = last_crossing(t, vout, t_fall)
        slew_rate, slew_len = slewing(t, vout, t_fall)
        track = None
        try:
            vin = [p - n for p, n in zip(plot.signal(args.inp), plot.signal(args.inn))]
            track = vout[-1] - interp(t, vin, t_fall)
        except RawError:
            pass
    except (RawError, ValueError) as exc:
        print(f"settle.py: {exc}", file=sys.stderr)
        return 2
    print(f"sampling instant (last clk fall): {t_fall * 1e9:.3f} ns; held value {vout[-1]:.6f} V")
    print("error against the stretched end, % of 0.8 V: "
          + ", ".join(f"{ns} ns: {e:.5f}" for ns, e in tails.items()))
    print(f"last crossing of 0.05 % of 0.8 V: {crossing * 1e9:.2f} ns into hold")
    print(f"slewing: the output's slope stays within 10 % of {slew_rate * 1e-6:.1f} V/us for {slew_len * 1e9:.2f} ns")
    if track is not None:
        print(f"track accuracy, held value minus input at the sampling instant: {track * 1e6:.1f} uV")
    else:
        print("track accuracy: input nodes not in the raw file, not computed")
    print(f"settle_err_pct = {err:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
