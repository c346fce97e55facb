"""Wake-up time from the wake bench's raw files (Croft-Hold specification, "Rows": wake-up).

Each wake_<case>.raw holds one release from power-down: v(pd), v(clk), the outputs, the bias nets and the
phases. For each case this script takes the pd pin's falling edge as the release, reads every hold 45 ns
after each following clk fall, takes the last hold as the steady value, and finds the first hold within
400 uV (0.05 % of 0.8 V) of it after which all stay within. The wake time is that hold's read time less
the release. It prints, as text, each case's time, when each bias settles within 1 %, when the output
common mode comes within 10 mV of vcm, and the longest overlap of p2 with p1d (R8).

The 1 % band of a bias net, read on its waveform, counts the kicks that the switches give it every period
(sc_cmfb's refresh capacitors on vbref at each p2, cs_stage's loads on vbn when the preset ends) as well
as the bias itself. So it also prints, for each net, its last excursions from the band beside the
switching event that started each, and the bias read at the quiet instants, 1 ns before each clk edge
(about 48 ns after the last phase edge): the time from which those samples stay within 1 % of the last
one is the bias settling that the 250 ns budget is about. And as the figure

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


def excursions(t, v, t0, centre, tol_abs):
    """(t_leave, t_back) of each excursion of v outside centre +- tol_abs after t0; t_back is None for one
    still open at the end of the record."""
    out = []
    outside = abs(v[0] - centre) > tol_abs
    start = t0 if outside else None
    for i in range(1, len(t)):
        if t[i] < t0:
            outside = abs(v[i] - centre) > tol_abs
            start = t0 if outside else None
            continue
        now = abs(v[i] - centre) > tol_abs
        if now and not outside:
            start = t[i]
        elif outside and not now:
            out.append((max(start, t0), t[i]))
        outside = now
    if outside:
        out.append((max(start, t0), None))
    return out


def quiet_settle(t, v, instants, t0, tol_frac):
    """First quiet instant after t0 from which v, read at the instants, stays within tol_frac of its last
    reading; as time after t0 (0 if every reading is within)."""
    reads = [(ti, interp(t, v, ti)) for ti in instants if t0 < ti <= t[-1]]
    if len(reads) < 3:
        raise ValueError("fewer than three quiet instants after the release")
    final = reads[-1][1]
    tol = tol_frac * abs(final) if final != 0 else 1e-3
    settled = reads[0][0]
    for ti, vi in reads:
        if abs(vi - final) > tol:
            settled = None
        elif settled is None:
            settled = ti
    return settled - t0


def switch_events(plot, t, half, t_rel):
    """Named switching events after the release: pda and pre falling (bias on, preset off), p2 and p1e edges."""
    events = []
    for name, label_rise, label_fall in (("v(xch.pda)", None, "pda falls"), ("v(xch.pre)", None, "pre falls"),
                                         ("v(xch.p2)", "p2 rises", "p2 falls"),
                                         ("v(xch.p1e)", "p1e rises", "p1e falls")):
        try:
            sig = plot.signal(name)
        except RawError:
            continue
        if label_rise:
            events += [(x, label_rise) for x in crossings(t, sig, half, rising=True) if x >= t_rel]
        events += [(x, label_fall) for x in crossings(t, sig, half, rising=False) if x >= t_rel]
    return sorted(events)


def event_of(events, at, t_rel, lead=2e-9):
    """The switching event that started an excursion leaving the band at `at`: the nearest event from 60 ns
    before it to `lead` after it (a kick leaves the band while the phase edge is still on its way to its 50 %
    point); the release where there is none."""
    near = [e for e in events if at - 60e-9 <= e[0] <= at + lead]
    if near:
        return min(near, key=lambda e: abs(e[0] - at))
    return (t_rel, "the release")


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
    events = switch_events(plot, t, half, t_rel)
    info["events"] = {lab: (x - t_rel) * 1e9 for x, lab in reversed(events) if lab in ("pda falls", "pre falls")}
    quiet = sorted(x - 1e-9 for x in crossings(t, clk, half, True) + crossings(t, clk, half, False))
    info["kicks"] = {}
    info["quiet"] = {}
    for net in ("vbn", "vbp", "vbc", "vbref"):
        try:
            v = plot.signal(f"v(xch.{net})")
        except RawError:
            continue
        tol = 0.01 * abs(v[-1]) if v[-1] != 0 else 1e-3
        info[net] = settle_time(t, v, t_rel, tol) * 1e9
        info["quiet"][net] = quiet_settle(t, v, quiet, t_rel, 0.01) * 1e9
        kicks = []
        for t_leave, t_back in excursions(t, v, t_rel, v[-1], tol)[-3:]:
            ev = event_of(events, t_leave, t_rel)
            peak = max(abs(vi - v[-1]) for ti, vi in zip(t, v) if t_leave <= ti <= (t_back or t[-1]))
            kicks.append(((t_leave - t_rel) * 1e9, None if t_back is None else (t_back - t_rel) * 1e9,
                          peak * 1e3, ev[1], (t_leave - ev[0]) * 1e9))
        info["kicks"][net] = kicks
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
            if info["events"]:
                print(f"case {case}: " + ", ".join(f"{lab} at {x:.0f} ns" for lab, x in info["events"].items())
                      + " after release")
            for net, kicks in info["kicks"].items():
                if kicks:
                    print(f"case {case}: {net} last left its 1 % band at " + "; ".join(
                        f"{a:.1f} ns for " + ("the rest of the record" if b is None else f"{b - a:.1f} ns")
                        + f" ({pk:.1f} mV peak, {abs(d):.1f} ns {'after' if d >= 0 else 'before'} {ev})"
                        for a, b, pk, ev, d in kicks))
            if info["quiet"]:
                pda = info["events"].get("pda falls")
                print(f"case {case}: bias within 1 % at the quiet instants (1 ns before each clk edge: the end of "
                      f"track and of hold) from " + ", ".join(
                          f"{n} {x:.0f} ns" + ("" if pda is None else f" ({x - pda:.0f} ns after pda falls)")
                          for n, x in info["quiet"].items()) + " after release")
            worst = info["wake_ns"] if worst is None else max(worst, info["wake_ns"])
    except (RawError, ValueError) as exc:
        print(f"wake.py: {os.path.basename(path)}: {exc}", file=sys.stderr)
        return 2
    print(f"wake_ns = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
