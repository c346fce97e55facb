"""The gate-boosted input switches from the flip_boost block bench (Croft-Hold architecture, "Sampling switches").

benches/blocks/flip_boost.sp writes flip_boost.raw with three circuits in one transient:
  A  phase_gen driving flip_array at 10 MS/s after a fast wake, each bottom plate starting its track 0.4 V
     away from its input;
  B  a second flip_array held in one long track (450 ns) with its flip switches closed and 2 mV across
     input switch and flip switch in series, at nine input levels from 0.4 to 0.8 V;
  C  the input NMOS alone, its gate ramped with its source at 0.4 V.
This script prints, for the run's corner:
  ron_max_ohm     the largest input-switch resistance over the nine levels and both sides (B);
  delta_r_ohm     |dR|, the even part of ron over the swing: ron at mid-rail less the mean of ron at the
                  two ends, from a least-squares quadratic ron0 + ron1*u + ron2*u^2 (u = level - 0.6 V),
                  dR = -ron2 * 0.04 V^2, the larger of the two sides (B; review finding E1);
  stress_max_v    the largest gate-source, gate-drain or drain-source voltage of any MOS device of
                  flip_array over the three 10 MS/s periods of A (review finding E5), read off the
                  netlist that the run simulated ($SIGNOFF_DIR/cells.spice);
  margin_ns       the least time from a boosted gate falling below its switch's threshold to p2 reaching
                  10 % of vdd, over the falling edges of A: the gate is below threshold once g - min(vin,
                  bottom plate) < vth, vth the constant-current threshold (100 nA * W/L) of C;
  droop_pct       the fall of the boosted gate-to-bottom voltage over the long track of B (99 to 499 ns).
Anything missing or unparsed (raw file, signal, netlist line, crossing) stops it with exit status 2.
"""
from __future__ import annotations

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402

WINDOW = (200e-9, 500e-9)             # A: three 100 ns periods
LEVEL_ENDS = [139e-9 + 40e-9 * k for k in range(9)]   # B: read 1 ns before each level ends
DROOP_AT = (99e-9, 499e-9)
I_VTH_PER_SQUARE = 100e-9
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class BoostError(Exception):
    """A record or netlist this script cannot read."""


class Record:
    """One raw file's plot; each signal is converted to an array once, on its first use."""

    def __init__(self, raw: str):
        plot = read_raw(raw)[0]
        self.plot = plot
        self.t = np.array([float(x) for x in plot.signal("time")])
        self._arrays: dict[str, np.ndarray] = {}

    def v(self, name: str) -> np.ndarray:
        if name not in self._arrays:
            self._arrays[name] = np.array([float(np.real(x)) for x in self.plot.signal(name)])
        return self._arrays[name]

    def at(self, name: str, time: float) -> float:
        if not self.t[0] <= time <= self.t[-1]:
            raise BoostError(f"{time * 1e9:.1f} ns is outside the record")
        return float(np.interp(time, self.t, self.v(name)))


def subckt_devices(netlist: str, cell: str = "flip_array") -> tuple[list[str], list[tuple[str, str, str, str]]]:
    """Ports of .subckt `cell` and its MOS devices as (name, drain, gate, source)."""
    lines, ports, devs, inside = [], None, [], False
    for raw in open(netlist):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1].lower() == cell:
            ports, inside = [p.lower() for p in f[2:]], True
            continue
        if inside and f[0].lower() == ".ends":
            break
        if inside and f[0][0] in "xX" and len(f) > 5 and f[5].lower() in MOS_MODELS:
            devs.append((f[0], f[1].lower(), f[2].lower(), f[3].lower()))
    if ports is None:
        raise BoostError(f"no .subckt {cell} in {netlist}")
    if not devs:
        raise BoostError(f"no MOS device in .subckt {cell} of {netlist}")
    return ports, devs


def instance_nets(deck: str, inst: str) -> list[str]:
    for line in open(deck):
        f = line.split()
        if f and f[0].lower() == inst.lower():
            return [n.lower() for n in f[1:-1]]
    raise BoostError(f"no instance {inst} in {deck}")


def node_signal(node: str, ports: list[str], nets: list[str], inst: str) -> str:
    if node in ports:
        net = nets[ports.index(node)]
        return "0" if net in ("0", "gnd") else f"v({net})"
    return f"v({inst.lower()}.{node})"


def stress(rec: Record, ports, devs, nets, inst="xfa"):
    """Each device's peak |vgs|, |vgd|, |vds| over WINDOW."""
    w = (rec.t >= WINDOW[0]) & (rec.t <= WINDOW[1])

    def sig(node):
        s = node_signal(node, ports, nets, inst)
        return np.zeros(w.sum()) if s == "0" else rec.v(s)[w]
    rows = []
    for name, d, g, s in devs:
        vd, vg, vs = sig(d), sig(g), sig(s)
        rows.append((name, float(np.max(np.abs(vg - vs))), float(np.max(np.abs(vg - vd))),
                     float(np.max(np.abs(vd - vs)))))
    return rows


def crossing(t, y, level, start, rising):
    """First time after `start` where y crosses `level` in the given direction."""
    i0 = int(np.searchsorted(t, start))
    a, b = y[i0:-1], y[i0 + 1:]
    idx = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if idx.size == 0:
        raise BoostError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} after "
                         f"{start * 1e9:.1f} ns")
    i = i0 + int(idx[0])
    return float(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]))


def threshold(rec: Record, w_over_l: float) -> float:
    i = np.abs(rec.v("i(vtd)"))
    tc = crossing(rec.t, i, I_VTH_PER_SQUARE * w_over_l, 0.0, True)
    return float(np.interp(tc, rec.t, rec.v("v(tg)"))) - 0.4


def margins(rec: Record, vth: float, vdd: float):
    """(clk fall, side, margin) for each clk fall in WINDOW."""
    t, clk = rec.t, rec.v("v(clk)")
    out, start = [], WINDOW[0]
    while True:
        try:
            tf = crossing(t, clk, 0.5 * vdd, start, False)
        except BoostError:
            break
        if tf > WINDOW[1] - 10e-9:
            break
        t2 = crossing(t, rec.v("v(p2)"), 0.1 * vdd, tf, True)
        for side, vin in (("p", "v(vinp)"), ("n", "v(vinn)")):
            src = np.minimum(rec.v(vin), rec.v(f"v(xfa.bp{side})"))
            toff = crossing(t, rec.v(f"v(xfa.g{side})") - src, vth, tf, False)
            out.append((tf, side, (t2 - toff) * 1e9))
        start = tf + 10e-9
    if not out:
        raise BoostError("no clk fall inside the 10 MS/s window")
    return out


def ron_levels(rec: Record):
    """(level, ron input p, ron input n, ron flip p) at the nine levels of B."""
    rows = []
    for tk in LEVEL_ENDS:
        lev = rec.at("v(bop)", tk)
        ip, i_n = abs(rec.at("i(vbop)", tk)), abs(rec.at("i(vbon)", tk))
        if ip < 1e-7 or i_n < 1e-7:
            raise BoostError(f"no current through the switches at {tk * 1e9:.0f} ns")
        rows.append((lev, (rec.at("v(binp)", tk) - rec.at("v(xfb.bpp)", tk)) / ip,
                     (rec.at("v(binn)", tk) - rec.at("v(xfb.bpn)", tk)) / i_n,
                     (rec.at("v(xfb.bpp)", tk) - rec.at("v(bop)", tk)) / ip))
    return rows


def ron_fit(levels, ron):
    """ron0, ron1, ron2 of ron0 + ron1*u + ron2*u^2, u = level - 0.6 V."""
    c2, c1, c0 = np.polyfit(np.asarray(levels) - 0.6, np.asarray(ron), 2)
    return float(c0), float(c1), float(c2)


def model_fit(raw: str):
    """The input switch's fit for the real-number model: both sides' resistances fitted together."""
    rows = ron_levels(Record(raw))
    return ron_fit([r[0] for r in rows] * 2, [r[1] for r in rows] + [r[2] for r in rows])


def w_over_l(deck: str, inst: str = "XVT") -> float:
    for line in open(deck):
        f = line.split()
        if f and f[0].lower() == inst.lower():
            p = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            return float(p["w"]) / float(p["l"])
    raise BoostError(f"no instance {inst} in {deck}")


def main() -> int:
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
        rec = Record(os.path.join(d, "flip_boost.raw"))
        if vdd is None:
            vdd = float(np.median(rec.v("v(vdd)")))
        deck = os.path.join(d, "run.sp")
        ports, devs = subckt_devices(os.path.join(d, "cells.spice"))
        nets = instance_nets(deck, "XFA")
        if len(nets) != len(ports):
            raise BoostError(f"XFA has {len(nets)} nets, flip_array {len(ports)} ports")
        rows = ron_levels(rec)
        fits = {s: ron_fit([r[0] for r in rows], [r[i] for r in rows]) for s, i in (("p", 1), ("n", 2))}
        vth = threshold(rec, w_over_l(deck))
        mg = margins(rec, vth, vdd)
        t1 = crossing(rec.t, rec.v("v(p1d)"), 0.5 * vdd, WINDOW[0], True)
        delay = crossing(rec.t, rec.v("v(xfa.bst)"), 0.5 * vdd, t1, True) - t1
        st = stress(rec, ports, devs, nets)
        g0 = rec.at("v(xfb.gp)", DROOP_AT[0]) - rec.at("v(xfb.xpb)", DROOP_AT[0])
        g1 = rec.at("v(xfb.gp)", DROOP_AT[1]) - rec.at("v(xfb.xpb)", DROOP_AT[1])
        if g0 < 0.5 * vdd:
            raise BoostError(f"the gate is not boosted at {DROOP_AT[0] * 1e9:.0f} ns ({g0:.3f} V above the bottom)")
    except (RawError, BoostError, KeyError, ValueError, OSError) as exc:
        print(f"boost.py: {exc}", file=sys.stderr)
        return 2
    print("input switch ron against level (ohm), p side / n side; flip switch p side:")
    for lev, rp, rn, rf in rows:
        print(f"  {lev:.3f} V: {rp:7.1f} / {rn:7.1f}; flip {rf:7.1f}")
    dr = {}
    for s, (c0, c1, c2) in fits.items():
        dr[s] = -c2 * 0.04
        print(f"fit, {s} side: ron = {c0:.1f} + {c1:.1f} u + {c2:.1f} u^2 ohm, even part dR = {dr[s]:+.2f} ohm")
    print(f"input NMOS threshold at 100 nA * W/L, source at 0.4 V: {vth:.3f} V")
    print(f"boost {delay * 1e9:.2f} ns after p1d rises (both at half of vdd, first track of the window)")
    for tf, side, m in mg:
        print(f"clk fall {tf * 1e9:.2f} ns, {side} side: gate below threshold {m:.3f} ns before p2 reaches 10 %")
    st.sort(key=lambda r: -max(r[1:]))
    print("peak device voltages over three periods (V), highest first: name gs gd ds")
    for name, gs, gd, ds in st:
        print(f"  {name:8s} {gs:.3f} {gd:.3f} {ds:.3f}")
    print(f"boosted gate over its bottom plate: {g0:.4f} V at {DROOP_AT[0] * 1e9:.0f} ns, {g1:.4f} V at "
          f"{DROOP_AT[1] * 1e9:.0f} ns of the long track")
    print(f"ron_max_ohm = {max(max(r[1], r[2]) for r in rows):.2f}")
    print(f"delta_r_ohm = {max(abs(x) for x in dr.values()):.3f}")
    print(f"stress_max_v = {max(max(r[1:]) for r in st):.4f}")
    print(f"margin_ns = {min(m for _, _, m in mg):.4f}")
    print(f"droop_pct = {100 * (1 - g1 / g0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
