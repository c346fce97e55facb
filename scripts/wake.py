"""Wake-up time from the wake bench's raw files (Croft-Hold specification, "Rows": wake-up).

Each wake_<case>.raw holds one release from power-down: v(pd), v(clk), the outputs, the bias nets and the
phases. For each case this script takes the pd pin's falling edge as the release, reads every hold 45 ns
after each following clk fall, takes the last hold as the steady value, and finds the first hold within
400 uV (0.05 % of 0.8 V) of it after which all stay within. The wake time is that hold's read time less
the release. It prints, as text, each case's time, when each bias settles within 1 %, when the output
common mode comes within 10 mV of vcm, and the longest overlap of p2 with p1d (R8); and as the figure

    wake_ns = the longest wake time over the cases.

A missing, empty or garbled raw file, a missing signal, or a case with no good hold stops it (exit 2).
"""
from __future__ import annotations

import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402
from settle import HOLD_READ, interp  # noqa: E402

TOL = 400e-6


def crossings(t, v, level, rising):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a >= level > b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a))
    return out


def settle_time(t, v, t0, tol_abs):
    """First time after t0 from which v stays within tol_abs of its final value."""
    final = v[-1]
    last_bad = t0
    for ti, vi in zip(t, v):
        if ti >= t0 and abs(vi - final) > tol_abs:
            last_bad = ti
    return last_bad - t0


def wake_case(plot, vdd_half=None):
    t = [float(x) for x in plot.signal("time")]
    pd = plot.signal("v(pd)")
    clk = plot.signal("v(clk)")
    half = vdd_half if vdd_half is not None else 0.5 * max(clk)
    rel = crossings(t, pd, half, rising=False)
    if not rel:
        raise ValueError("pd is never released in this record")
    t_rel = rel[-1]
    vout = [p - n for p, n in zip(plot.signal("v(voutp)"), plot.signal("v(voutn)"))]
    falls = [f for f in crossings(t, clk, half, rising=False) if f > t_rel and f + HOLD_READ <= t[-1]]
    if len(falls) < 3:
        raise ValueError("fewer than three holds after the release")
    holds = [(f + HOLD_READ, interp(t, vout, f + HOLD_READ)) for f in falls]
    steady = holds[-1][1]
    first = None
    for k in range(len(holds)):
        if all(abs(v - steady) <= TOL for _, v in holds[k:]):
            first = k
            break
    if first is None or first == len(holds) - 1:
        raise ValueError("no hold settles within 400 uV before the record ends")
    info = {"wake_ns": (holds[first][0] - t_rel) * 1e9, "steady": steady, "holds": len(holds)}
    for net in ("vbn", "vbp", "vbc", "vbref"):
        try:
            v = plot.signal(f"v(xch.{net})")
            info[net] = settle_time(t, v, t_rel, 0.01 * abs(v[-1]) if v[-1] != 0 else 1e-3) * 1e9
        except RawError:
            pass
    try:
        vcm = plot.signal("v(vcm)")
        cm = [0.5 * (p + n) - c for p, n, c in zip(plot.signal("v(voutp)"), plot.signal("v(voutn)"), vcm)]
        info["cm"] = settle_time(t, cm, t_rel, 0.010) * 1e9
    except RawError:
        pass
    try:
        p2 = plot.signal("v(xch.p2)")
        p1d = plot.signal("v(xch.p1d)")
        worst = 0.0
        run = 0.0
        for i in range(1, len(t)):
            both = p2[i] > half and p1d[i] > half
            run = run + (t[i] - t[i - 1]) if both else 0.0
            worst = max(worst, run)
        info["overlap_ns"] = worst * 1e9
    except RawError:
        pass
    return info


# the wake bench's cases: pd released 0..80 ns after a clk rising edge, and outputs forced to 0 V and vdd
CASES = ("ph300", "ph320", "ph340", "ph360", "ph380", "out0", "out1")


def main(argv=None) -> int:
    folder = (argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", ".")])[0]
    files = sorted(glob.glob(os.path.join(folder, "wake_*.raw")))
    if not files:
        print(f"wake.py: no wake_*.raw file in {folder}", file=sys.stderr)
        return 2
    found = {os.path.basename(f)[5:-4] for f in files}
    missing = [c for c in CASES if c not in found]
    if missing:
        print(f"wake.py: the wake bench wrote no raw file for case(s) {', '.join(missing)} in {folder}",
              file=sys.stderr)
        return 2
    worst = None
    try:
        for path in files:
            case = os.path.basename(path)[5:-4]
            info = wake_case(read_raw(path)[0])
            extras = ", ".join(f"{k} {info[k]:.0f} ns" for k in ("vbn", "vbp", "vbc", "vbref", "cm") if k in info)
            print(f"case {case}: first good hold {info['wake_ns']:.0f} ns after release "
                  f"(steady {info['steady'] * 1e3:.2f} mV, {info['holds']} holds); settling: {extras}; "
                  f"p2/p1d overlap {info.get('overlap_ns', float('nan')):.2f} ns")
            worst = info["wake_ns"] if worst is None else max(worst, info["wake_ns"])
    except (RawError, ValueError) as exc:
        print(f"wake.py: {os.path.basename(path)}: {exc}", file=sys.stderr)
        return 2
    print(f"wake_ns = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
