"""Bias start-up time from the startup bench's raw files (Croft-Hold design review, D5).

The startup bench ramps bias_gen's supply from 0 V in 0.1, 1 and 10 us with pd low (startup_ramp<ns>.raw),
and wakes it once from power-down with the supply already up (startup_ref.raw). For each ramp this script
takes the end of the ramp from the record (the first sample at the supply's final value) and, for every
bias net (vbn, vbp, vbc, vbref), the time after it from which the net stays within 1 % of its final value.
A ramp whose final value is more than 1 % away from the woken reference's never reached its band: a start-up
that did not start. The figure is

    bias_ns = the longest of those times over the nets and the ramps

and a net that never reached its band counts as the whole record after the ramp (a lower bound, marked).
A missing, empty or garbled raw file, a missing signal, or a supply that never reaches its final value
stops it with a message and exit status 2; nothing is printed as a figure then.
"""
from __future__ import annotations

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402

NETS = ("vbn", "vbp", "vbc", "vbref")
RAMPS_NS = (100, 1000, 10000)
BAND = 0.01
QUIET_AFTER = 1e-6    # s: a net must then stay in band at least this long before the record ends


def ramp_end(t: list[float], vdd: list[float]) -> float:
    """Time of the first sample at the supply's final value (within 1e-6 of it)."""
    final = vdd[-1]
    if final <= 0:
        raise ValueError("the supply ends at or below 0 V")
    for ti, vi in zip(t, vdd):
        if vi >= final * (1 - 1e-6):
            return ti
    raise ValueError("the supply never reaches its final value")


def last_exit(t: list[float], v: list[float], t0: float, centre: float, band: float) -> float | None:
    """Time after t0 from which v stays within band*|centre| of centre (t0 if it never leaves);
    None if it is still outside at the end of the record."""
    tol = band * abs(centre)
    if abs(v[-1] - centre) > tol:
        return None
    t_in = t0
    for i in range(1, len(t)):
        if t[i] <= t0:
            continue
        if abs(v[i - 1] - centre) > tol >= abs(v[i] - centre):
            # crossing into the band between samples i-1 and i: interpolate on the distance
            d0, d1 = abs(v[i - 1] - centre) - tol, abs(v[i] - centre) - tol
            t_in = max(t0, t[i - 1] + (t[i] - t[i - 1]) * d0 / (d0 - d1))
    return t_in


def ramp_times(plot, reference: dict[str, float], band: float = BAND, quiet_after: float = QUIET_AFTER):
    """{net: (settle time after the ramp in s, reached)}; reached is False where the net never got into
    its band, and the time is then the record after the ramp."""
    t = [float(x) for x in plot.signal("time")]
    t_end = ramp_end(t, plot.signal("v(vdd)"))
    out = {}
    for net in NETS:
        v = plot.signal(f"v({net})")
        ref = reference[net]
        if abs(v[-1] - ref) > band * abs(ref):
            out[net] = (t[-1] - t_end, False)
            continue
        t_in = last_exit(t, v, t_end, v[-1], band)
        if t_in is None or t[-1] - t_in < quiet_after:
            out[net] = (t[-1] - t_end, False)
        else:
            out[net] = (t_in - t_end, True)
    return t_end, out


def reference_values(plot) -> tuple[dict[str, float], dict[str, float]]:
    """End values of the woken reference and each net's settling time after the pd release."""
    t = [float(x) for x in plot.signal("time")]
    pda = plot.signal("v(pda)")
    half = 0.5 * max(pda)
    rel = [t[i] for i in range(1, len(t)) if pda[i - 1] >= half > pda[i]]
    if not rel:
        raise ValueError("the reference record has no power-down release")
    ends, times = {}, {}
    for net in NETS:
        v = plot.signal(f"v({net})")
        ends[net] = v[-1]
        t_in = last_exit(t, v, rel[-1], v[-1], BAND)
        times[net] = (t_in - rel[-1]) if t_in is not None else float("nan")
    return ends, times


def main(argv=None) -> int:
    folder = (argv or sys.argv[1:] or [os.environ.get("SIGNOFF_DIR", ".")])[0]
    try:
        ref, ref_times = reference_values(read_raw(os.path.join(folder, "startup_ref.raw"))[0])
        print("reference, woken from power-down at the full supply: "
              + ", ".join(f"{n} {ref[n]:.4f} V in {ref_times[n] * 1e9:.0f} ns" for n in NETS))
        worst = 0.0
        lower_bound = False
        for tr in RAMPS_NS:
            path = os.path.join(folder, f"startup_ramp{tr}.raw")
            t_end, res = ramp_times(read_raw(path)[0], ref)
            parts = []
            for net in NETS:
                dt, reached = res[net]
                parts.append(f"{net} {dt * 1e9:.0f} ns" + ("" if reached else " (never in its band: record length)"))
                worst = max(worst, dt)
                lower_bound = lower_bound or not reached
            print(f"ramp {tr} ns (ends at {t_end * 1e9:.0f} ns): " + ", ".join(parts))
    except (RawError, ValueError) as exc:
        print(f"startup.py: {exc}", file=sys.stderr)
        return 2
    if lower_bound:
        print("a bias net never reached its band: the figure is a lower bound")
    print(f"bias_ns = {worst * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
