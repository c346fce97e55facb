"""The datasheet's plots of Croft-Hold, doc/plots/*.png, and their caption list doc/plots/captions.md, from
the outputs of named signoff runs.

Each run in RUNS is one `signoff sim signoff/croft_hold.toml BENCH ... --out build/plots/NAME`; `--commands`
prints them all. The script reads each run's folder (under build/plots/, or --runs DIR), checks that it holds
what its command makes (the bench, the corner, the netlists of the drawn blocks, the supply and temperature, the
seeds), and names the command, the corner and the run's UTC time span in captions.md beside each plot.
A missing run, file or signal stops it with a message and exit status 2; no plot is written empty.

    python3 doc/plots/make_plots.py              plots from build/plots/
    python3 doc/plots/make_plots.py --commands   the signoff commands of the runs, one a line
"""
from __future__ import annotations

import argparse
import glob
import io
import json
import math
import os
import re
import shutil
import statistics
import sys
import tempfile
from datetime import datetime, timezone

import numpy as np
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from rawfile import RawError, read_raw  # noqa: E402
from settle import HOLD_READ, last_falling_edge  # noqa: E402
import wake as wake_measure  # noqa: E402
import boost as boost_measure  # noqa: E402
from model import read_hold_record  # noqa: E402
from model_params import ModelError  # noqa: E402

OUT = os.path.dirname(os.path.abspath(__file__))
CONFIG = "signoff/croft_hold.toml"
FULL_SCALE = 0.8                      # V, differential
HOLD_ROW_PCT = 0.05                   # % of 0.8 V, the hold settling row
PROCESSES = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
WIDTH, HEIGHT, DPI = 7.0, 4.2, 100    # 700 px wide
MAX_KB = 100
STAGE = {"dir": OUT}                  # where save() writes; main() stages the set and moves it on success

# name: (bench, corner(s), further options); each is run as
# signoff sim signoff/croft_hold.toml BENCH --corner CORNER OPTIONS --out build/plots/NAME
RUNS = {
    "sweepk_tt": ("sweepk", "tt", "-D sweepk_mode=--table"),
    "sweepk_ss_cold": ("sweepk", "ss_cold", "-D sweepk_mode=--table"),
    "sweepk_ff_hot": ("sweepk", "ff_hot", "-D sweepk_mode=--table"),
    "dcgain_pvt": ("dc_gain", "tt,ss_cold,ff_hot", "--at temp=-20,27,85 --at vdd=1.08,1.2,1.32"),
    "hold_tt": ("hold", "tt", ""),
    "hold_tt_sch": ("hold", "tt", "--schematic"),
    "model_tt": ("model", "tt", ""),
    "loop_tt": ("loop", "tt", ""),
    "wake_tt": ("wake", "tt", ""),
    "offset_tt": ("offset", "tt", "--samples 30"),
    "boost_pvt": ("boost", "tt,ss_cold,ff_hot", "--schematic"),
}


class PlotError(Exception):
    """A run, file or signal that is missing or does not read as its command makes it."""


# ---------------------------------------------------------------- runs

def command(name: str) -> str:
    bench, corner, opts = RUNS[name]
    return " ".join(x for x in (f"signoff sim {CONFIG} {bench} --corner {corner}", opts,
                                f"--out build/plots/{name}") if x)


class Run:
    """One signoff sim output folder: its bench's run folders and its time span."""

    def __init__(self, runs_dir: str, name: str):
        self.name = name
        self.bench, self.corner, self.opts = RUNS[name]
        self.dir = os.path.join(runs_dir, name)
        if not os.path.isfile(os.path.join(self.dir, ".signoff")):
            raise PlotError(f"run {name}: {self.dir} is not a signoff output folder; make it with: {command(name)}")
        self.bench_dir = os.path.join(self.dir, "spec", self.bench)
        if not os.path.isdir(self.bench_dir):
            raise PlotError(f"run {name}: no bench folder {self.bench_dir}")
        mtimes = [os.path.getmtime(os.path.join(d, f)) for d, _, fs in os.walk(self.bench_dir) for f in fs]
        if not mtimes:
            raise PlotError(f"run {name}: {self.bench_dir} is empty")
        self.start = os.path.getmtime(os.path.join(self.dir, ".signoff"))
        self.end = max(mtimes)

    def folders(self) -> list[str]:
        """Every run folder of the bench (one per corner, point and seed), each with its deck or header."""
        out = sorted({d for d, _, fs in os.walk(self.bench_dir) if "run.sp" in fs or "header.spice" in fs})
        if not out:
            raise PlotError(f"run {self.name}: no run folder under {self.bench_dir}")
        return out

    def folder(self, corner: str) -> str:
        d = os.path.join(self.bench_dir, corner)
        if not os.path.isdir(d):
            raise PlotError(f"run {self.name}: no folder for corner {corner} ({d})")
        return d

    def span(self) -> str:
        a = datetime.fromtimestamp(self.start, timezone.utc)
        b = datetime.fromtimestamp(self.end, timezone.utc)
        return f"{a:%Y-%m-%d %H:%M} to {b:%H:%M} UTC" if a.date() == b.date() else \
            f"{a:%Y-%m-%d %H:%M} to {b:%Y-%m-%d %H:%M} UTC"

    def caption(self) -> str:
        return f"`{command(self.name)}` ({self.corner.replace(',', ', ')}, {self.span()})"


def need(path: str, what: str) -> str:
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise PlotError(f"{what}: {path} is missing or empty")
    return path


def read_text(path: str, what: str) -> str:
    with open(need(path, what)) as fh:
        return fh.read()


def deck_point(folder: str) -> dict:
    """Process, temperature, supply and trim code of one run folder, from its deck or header."""
    src = os.path.join(folder, "run.sp")
    if not os.path.isfile(src):
        src = os.path.join(folder, "header.spice")
    text = read_text(src, "run deck")
    out = {}
    m = re.search(r"^\* run at (\w+)", text, re.M)
    out["process"] = m.group(1) if m else None
    m = re.search(r"^\.temp\s+(\S+)", text, re.M)
    out["temp"] = float(m.group(1)) if m else None
    m = re.search(r"^\.param vdd=(\S+)", text, re.M)
    out["vdd"] = float(m.group(1)) if m else None
    m = re.search(r"^\.param process_id=(\d)", text, re.M)
    pid = int(m.group(1)) if m else None
    m = re.search(r"^\.param code_tt=(\d+) code_ss=(\d+) code_ff=(\d+)", text, re.M)
    out["code"] = int(m.group(1 + pid)) if (m and pid is not None) else None
    cells = os.path.join(folder, "cells.spice")
    if os.path.isfile(cells):
        with open(cells) as fh:
            text = fh.read()
        # each cell's netlist opens with a comment naming its source; the drawn blocks come in any order,
        # and a bench holds only those it uses
        drawn = [re.search(rf"^\* {c}, extracted", text, re.M) is not None for c, _ in LAYOUTS
                 if re.search(rf"^\.subckt {c}\s", text, re.M | re.I)]
        out["core"] = "extracted" if all(drawn) else "schematic" if not any(drawn) else "mixed"
    return out


def check_core(run: Run, folder: str, want: str) -> None:
    got = deck_point(folder).get("core")
    if got != want:
        raise PlotError(f"run {run.name}: the drawn blocks are {got or 'unknown'} in {folder}, the plot wants it {want}")


# ---------------------------------------------------------------- figures

def figure(rows: int = 1, height: float = HEIGHT, sharex: bool = True):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH, height), dpi=DPI, sharex=sharex, squeeze=False)
    return fig, [a for a in axes[:, 0]]


def save(fig, name: str, hspace: float | None = None) -> str:
    fig.tight_layout()
    if hspace is not None:
        fig.subplots_adjust(hspace=hspace)
    path = os.path.join(STAGE["dir"], name)
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI)
    plt.close(fig)
    # a 128-colour palette keeps each plot under MAX_KB; lines and text lose nothing visible
    Image.open(buf).convert("RGB").quantize(colors=128, dither=Image.Dither.NONE).save(path, optimize=True)
    return path


def signed_db(a: float) -> float:
    """The project's signed gain in dB: 20 log10 |A|, negative where the first stage latches (A < 0)."""
    return math.copysign(20 * math.log10(abs(a)), a)


def plot_gain_code(runs: dict) -> tuple[str, str]:
    tables, caps = {}, []
    for p in PROCESSES:
        run = runs[f"sweepk_{p}"]
        path = os.path.join(run.folder(p), "sweep_k_table.json")
        with open(need(path, f"run {run.name}")) as fh:
            t = json.load(fh)
        if (t.get("temp"), t.get("vdd"), t.get("level")) != (27.0, 1.2, 0.0):
            raise PlotError(f"run {run.name}: the table is not at 27 C, 1.2 V, 0 V output")
        check_core(run, run.folder(p), "extracted")
        try:
            gain = [float(t["gain"][str(c)]) for c in range(64)]
        except KeyError as exc:
            raise PlotError(f"run {run.name}: code {exc.args[0]} is missing from {path}") from exc
        if t.get("committed_code") is None:
            raise PlotError(f"run {run.name}: no committed code in {path}")
        lat = set(t["latching"]) | set(t.get("no_operating_point", []))
        tables[p] = ([signed_db(a) for a in gain], lat, t["committed_code"])
        caps.append(run.caption())
    any_lat = any(lat for _, lat, _ in tables.values())
    # latching codes (negative gain) on a lower axis of their own, so the positive range keeps its scale
    rows = (3, 1) if any_lat else (1,)
    fig, axes = plt.subplots(len(rows), 1, figsize=(WIDTH, HEIGHT + 0.3), dpi=DPI, sharex=True,
                             gridspec_kw={"height_ratios": rows})
    axes = list(np.atleast_1d(axes))
    top = axes[0]
    for p, (y, lat, code) in tables.items():
        col = COLOURS[p]
        for a in axes:
            for part in ([c for c in range(64) if c not in lat], sorted(lat)):
                # a line only between adjacent codes of the same sign
                runs_ = np.split(np.array(part), np.where(np.diff(part) != 1)[0] + 1) if part else []
                for r in runs_:
                    a.plot(r, [y[c] for c in r], "-", color=col, lw=1)
            a.plot([c for c in range(64) if c not in lat], [y[c] for c in range(64) if c not in lat], "o",
                   color=col, ms=2.5)
            a.plot(sorted(lat), [y[c] for c in sorted(lat)], "x", color=col, ms=5, mew=1.2)
        top.plot([code], [y[code]], "*", color=col, ms=13, mec="k", mew=0.6,
                 label=f"{p.split('_')[0]} process: committed code {code}, {y[code]:.1f} dB")
    top.axhline(70, color="k", ls="--", lw=0.8)
    top.text(40, 70.8, "70 dB (specification)", ha="center", va="bottom", fontsize=8)
    pos = [v for y, _, _ in tables.values() for v in y if v > 0]
    top.set_ylim(66, max(pos) + 4)
    top.set_ylabel("DC gain (dB)")
    top.set_title("Open-loop DC gain against trim code, 27 C, 1.2 V, 0 V output, blocks extracted\n"
                  "tt, ss and ff processes (corners tt, ss_cold, ff_hot at 27 C, 1.2 V)")
    top.legend(fontsize=8, loc="upper right")
    if any_lat:
        low = axes[1]
        neg = [v for y, _, _ in tables.values() for v in y if v < 0]
        low.set_ylim(min(neg) - 5, max(neg) + 5)
        low.set_ylabel("latching\n-|A| (dB)", fontsize=8)
        top.spines["bottom"].set_visible(False)
        low.spines["top"].set_visible(False)
        top.tick_params(bottom=False)
    else:
        top.text(0.02, 0.04, "no code latches at this point (A > 0 at every code)", transform=top.transAxes,
                 fontsize=8)
    axes[-1].set_xlabel("trim code (t5..t0); x: the first stage latches (A < 0)")
    axes[-1].set_xlim(-1, 64)
    for a in axes:
        a.grid(alpha=0.3)
    return save(fig, "gain_vs_code.png", hspace=0.08), "DC gain against trim code at 27 C, 1.2 V, 0 V output, " \
        "each process, latching codes below; runs: " + "; ".join(caps)


LEVEL_RE = re.compile(r"^code (\d+) level (\S+) V: output \S+ V, CM \S+ V, gain (\S+) \((\S+) dB\)\s*$")


def plot_gain_level(runs: dict) -> tuple[str, str]:
    run = runs["dcgain_pvt"]
    seen = {}
    for folder in run.folders():
        pt = deck_point(folder)
        check_core(run, folder, "extracted")
        proc = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}.get(pt["process"])
        if proc is None or pt["code"] is None or pt["temp"] is None or pt["vdd"] is None:
            raise PlotError(f"run {run.name}: no process, code, temperature or supply in {folder}")
        curve = []
        for line in read_text(os.path.join(folder, "run.log"), f"run {run.name}").splitlines():
            m = LEVEL_RE.match(line.strip())
            if m and int(m.group(1)) == pt["code"]:
                curve.append((float(m.group(2)), float(m.group(3))))
        if len(curve) != 9:
            raise PlotError(f"run {run.name}: {len(curve)} gain lines of code {pt['code']} in {folder}/run.log, "
                            "9 expected")
        seen[(proc, pt["temp"], pt["vdd"])] = (pt["code"], sorted(curve))
    temps, vdds = (-20.0, 27.0, 85.0), (1.08, 1.2, 1.32)
    missing = [k for k in ((p, t, v) for p in PROCESSES for t in temps for v in vdds) if k not in seen]
    if missing:
        raise PlotError(f"run {run.name}: no run at {', '.join(f'{p} {t:g} C {v:g} V' for p, t, v in missing)}")
    fig, axes = figure(3, height=6.6)
    tcol = {-20.0: "tab:blue", 27.0: "k", 85.0: "tab:red"}
    vls = {1.08: "--", 1.2: "-", 1.32: ":"}
    least = []
    for ax, p in zip(axes, PROCESSES):
        worst = None
        for t in temps:
            for v in vdds:
                code, curve = seen[(p, t, v)]
                lev, g = zip(*curve)
                y = [signed_db(a) for a in g]
                ax.plot(lev, y, vls[v], color=tcol[t], lw=1.6 if (t, v) == (27.0, 1.2) else 1.0,
                        marker="o" if (t, v) == (27.0, 1.2) else None, ms=3)
                if worst is None or min(y) < worst[0]:
                    worst = (min(y), t, v, lev[y.index(min(y))])
        least.append(f"{p} {worst[0]:.1f} dB")
        ax.axhline(70, color="grey", ls="--", lw=0.8)
        ax.text(0.99, 0.04, f"{p.split('_')[0]} process, code {code}: least {worst[0]:.1f} dB "
                f"({worst[1]:g} C, {worst[2]:g} V, {worst[3]:+.1f} V out)", transform=ax.transAxes,
                ha="right", fontsize=8)
        ax.set_ylabel("DC gain (dB)")
        ax.grid(alpha=0.3)
    lo = min(signed_db(a) for _, c in seen.values() for _, a in c)
    hi = max(signed_db(a) for _, c in seen.values() for _, a in c)
    for ax in axes:
        ax.set_ylim(min(lo, 70) - 6, hi + 2)
    for t in temps:
        axes[0].plot([], [], "-", color=tcol[t], label=f"{t:g} C")
    for v in vdds:
        axes[0].plot([], [], vls[v], color="grey", label=f"{v:g} V")
    axes[0].legend(fontsize=7, loc="upper center", ncol=6)
    axes[0].set_ylim(min(lo, 70) - 6, hi + 6)
    axes[-1].set_xlabel("differential output level (V); dashed grey: 70 dB (specification)")
    axes[0].set_title("Open-loop DC gain against output level at the committed code, blocks extracted\n"
                      "-20/27/85 C by colour, 1.08/1.2/1.32 V by line; 27 C, 1.2 V bold")
    return save(fig, "gain_vs_level.png"), "DC gain against differential output level at each process's " \
        f"committed code, nine supply and temperature points (least: {', '.join(least)}); run: {run.caption()}"


def transistor_error(path: str, what: str) -> tuple[np.ndarray, np.ndarray]:
    """|error| of the differential output against the stretched hold's end, from the clk pin's last fall."""
    try:
        p = read_raw(need(path, what))[0]
        t = np.array([x.real if isinstance(x, complex) else x for x in p.signal("time")])
        clk = [x.real if isinstance(x, complex) else x for x in p.signal("v(clk)")]
        vd = np.array(p.signal("v(voutp)")) - np.array(p.signal("v(voutn)"))
        t_fall = last_falling_edge(list(t), clk)
    except (RawError, ValueError) as exc:
        raise PlotError(f"{what}: {exc}") from exc
    keep = t >= t_fall
    return (t[keep] - t_fall) * 1e9, np.abs(vd[keep] - vd[-1])


def model_error(path: str, what: str) -> tuple[np.ndarray, np.ndarray]:
    try:
        t, e = read_hold_record(need(path, what))
    except (ModelError, OSError) as exc:
        raise PlotError(f"{what}: {exc}") from exc
    return t, np.abs(e)


def plot_hold(runs: dict) -> tuple[str, str]:
    ext, sch, mod = runs["hold_tt"], runs["hold_tt_sch"], runs["model_tt"]
    check_core(ext, ext.folder("tt"), "extracted")
    check_core(sch, sch.folder("tt"), "schematic")
    code = deck_point(ext.folder("tt"))["code"]
    if deck_point(sch.folder("tt"))["code"] != code:
        raise PlotError("runs hold_tt and hold_tt_sch ran different trim codes")
    mlog = read_text(os.path.join(mod.folder("tt"), "command.log"), f"run {mod.name}")
    m = re.search(r"\(code (\d+)\)", mlog)
    if not m or int(m.group(1)) != code:
        raise PlotError(f"run {mod.name}: its model was not fitted at code {code}")
    fig, (ax,) = figure()
    curves = [(ext, os.path.join(ext.folder("tt"), "hold.raw"), "transistors, blocks extracted", "tab:blue", "-"),
              (sch, os.path.join(sch.folder("tt"), "hold.raw"), "transistors, schematic", "tab:orange", "--")]
    at45 = {}
    for run, path, label, col, ls in curves:
        t, e = transistor_error(path, f"run {run.name}")
        at45[label] = float(np.interp(HOLD_READ * 1e9, t, e))
        ax.semilogy(t, e / FULL_SCALE * 100, ls, color=col, lw=1.2,
                    label=f"{label}: {at45[label] / FULL_SCALE * 100:.2g} % at 45 ns")
    t, e = model_error(os.path.join(mod.folder("tt"), "model_hold.out"), f"run {mod.name}")
    e45 = float(np.interp(HOLD_READ * 1e9, t, e))
    ax.semilogy(t, e / FULL_SCALE * 100, "-", color="k", lw=0.9,
                label=f"real-number model: {e45 / FULL_SCALE * 100:.2g} % at 45 ns")
    ax.axhline(HOLD_ROW_PCT, color="tab:red", ls="--", lw=0.9)
    ax.text(98, HOLD_ROW_PCT * 1.2, f"{HOLD_ROW_PCT:g} % of 0.8 V (specification)", ha="right", va="bottom",
            fontsize=8, color="tab:red")
    ax.axvline(45, color="grey", ls="--", lw=0.9)
    ax.text(44.2, 20, "read at 45 ns", fontsize=8, color="grey", ha="right")
    ax.set_xlim(0, 100)
    ax.set_ylim(1e-6, 100)
    ax.set_xlabel("time from the clk pin's falling edge (ns)")
    ax.set_ylabel("|settling error| (% of 0.8 V)")
    ax.set_title(f"Hold settling to +0.4 V differential from reset, tt (1.2 V, 27 C), code {code}")
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3, which="both")
    return save(fig, "hold_settling.png"), "Hold settling error against time from the clk pin's fall, the hold " \
        f"bench's last hold (+0.4 V differential, a 0.4 V step from the reset level), tt; runs: extracted " \
        f"{ext.caption()}; schematic {sch.caption()}; model {mod.caption()}"


def loop_gain(path: str, what: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, |T| in dB and phase in degrees as the loop bench reads them (from -180 when T(1 kHz) < 0)."""
    try:
        p = read_raw(need(path, what))[0]
        f = np.array([x.real for x in p.signal("frequency")])
        t = np.array(p.signal("t"), dtype=complex)
    except RawError as exc:
        raise PlotError(f"{what}: {exc}") from exc
    ph = np.degrees(np.unwrap(np.angle(t)))
    if ph[0] > 90:
        ph -= 360
    return f, 20 * np.log10(np.abs(t)), ph


def crossing(f, db, ph) -> tuple[float, float] | None:
    """Crossover frequency and phase margin at the least-margin downward 0 dB crossing."""
    best = None
    for j in range(1, len(f)):
        if db[j] <= 0 < db[j - 1]:
            r = db[j - 1] / (db[j - 1] - db[j])
            pm = 180 + ph[j - 1] + r * (ph[j] - ph[j - 1])
            fc = 10 ** (math.log10(f[j - 1]) + r * (math.log10(f[j]) - math.log10(f[j - 1])))
            if best is None or pm < best[1]:
                best = (fc, pm)
    return best


def plot_loop(runs: dict) -> tuple[str, str]:
    run = runs["loop_tt"]
    folder = run.folder("tt")
    check_core(run, folder, "extracted")
    code = deck_point(folder)["code"]
    log = read_text(os.path.join(folder, "run.log"), f"run {run.name}")
    fig, (am, ap) = figure(2, height=5.2)
    for lab, col in (("hold", "tab:blue"), ("track", "tab:orange")):
        f, db, ph = loop_gain(os.path.join(folder, f"loop_{lab}.raw"), f"run {run.name}, {lab} loop")
        cx = crossing(f, db, ph)
        m = re.search(rf"^{lab} loop: .*phase margin (\S+) deg", log, re.M)
        if cx is None or m is None:
            raise PlotError(f"run {run.name}: no crossover of the {lab} loop")
        if abs(cx[1] - float(m.group(1))) > 0.5:
            raise PlotError(f"run {run.name}: the {lab} loop's margin from its raw file, {cx[1]:.2f} deg, is not "
                            f"the bench's {m.group(1)} deg")
        label = f"{lab}: crossover {cx[0] / 1e6:.1f} MHz, phase margin {cx[1]:.1f} deg"
        am.semilogx(f, db, color=col, lw=1.2, label=label)
        ap.semilogx(f, ph, color=col, lw=1.2)
        am.plot([cx[0]], [0], "o", color=col, ms=4)
        ap.plot([cx[0]], [cx[1] - 180], "o", color=col, ms=4)
    am.axhline(0, color="grey", lw=0.6)
    ap.axhline(-180, color="grey", lw=0.6)
    am.set_ylabel("|T| (dB)")
    ap.set_ylabel("phase of T (deg)")
    ap.set_xlabel("frequency (Hz)")
    am.set_title(f"Differential loop gain T, hold and track configurations, tt (1.2 V, 27 C), code {code}")
    am.legend(fontsize=8, loc="lower left")
    for a in (am, ap):
        a.grid(alpha=0.3, which="both")
    return save(fig, "loop_gain.png"), "Hold and track differential loop gain, magnitude and phase (Middlebrook, " \
        f"broken at the top plates), tt; run: {run.caption()}"


def plot_wake(runs: dict) -> tuple[str, str]:
    run = runs["wake_tt"]
    folder = run.folder("tt")
    check_core(run, folder, "extracted")
    code = deck_point(folder)["code"]
    cases = {}
    for path in sorted(glob.glob(os.path.join(folder, "wake_ph*.raw"))):
        try:
            plot = read_raw(path)[0]
            cases[path] = (plot, wake_measure.wake_case(plot))
        except (RawError, ValueError) as exc:
            raise PlotError(f"run {run.name}: {os.path.basename(path)}: {exc}") from exc
    if len(cases) != 5:
        raise PlotError(f"run {run.name}: {len(cases)} release-phase raw files in {folder}, 5 expected")
    # the slowest release phase
    path, (plot, info) = max(cases.items(), key=lambda kv: kv[1][1]["wake_ns"])
    case = os.path.basename(path)[5:-4]
    try:
        t = np.array([x.real if isinstance(x, complex) else x for x in plot.signal("time")]) * 1e9
        sig = {n: np.array(plot.signal(f"v({n})")) for n in ("pd", "clk", "voutp", "voutn", "vcm")}
        sig.update({n: np.array(plot.signal(f"v(xch.{n})")) for n in ("vbn", "vbp", "vbc", "vbref", "pre", "pda")})
    except RawError as exc:
        raise PlotError(f"run {run.name}: {exc}") from exc
    half = 0.5 * max(sig["clk"])
    t_rel = wake_measure.crossings(list(t), list(sig["pd"]), half, rising=False)[-1]
    rises = [x for x in wake_measure.crossings(list(t), list(sig["clk"]), half, rising=True) if x <= t_rel + 1]
    if not rises:
        raise PlotError(f"run {run.name}: {case}: no clk rise before the release")
    phase = t_rel - rises[-1]
    t_wake = t_rel + info["wake_ns"]
    fig, (a1, a2, a3) = figure(3, height=6.6)
    for n, off, col in (("clk", 0, "grey"), ("pd", 1.5, "k"), ("pda", 3.0, "tab:purple"),
                        ("pre", 4.5, "tab:brown")):
        a1.plot(t, sig[n] + off, color=col, lw=0.8 if n == "clk" else 1.1,
                label=n + (f" (+{off} V)" if off else ""))
    a1.set_ylabel("logic (V, offset)")
    a1.set_ylim(-0.2, 7.4)
    a1.legend(fontsize=7, loc="upper left", ncol=4)
    a2.plot(t, sig["voutp"], color="tab:blue", lw=1.0, label="voutp")
    a2.plot(t, sig["voutn"], color="tab:orange", lw=1.0, label="voutn")
    a2.plot(t, sig["vcm"], color="grey", lw=0.8, ls="--", label="vcm pin")
    a2.set_ylabel("output (V)")
    a2.set_ylim(0.3, 1.15)
    a2.legend(fontsize=7, loc="lower left", ncol=3)
    a2.text(t_rel + 5, 1.07, "release", fontsize=8)
    a2.text(t_wake + 5, 1.07, f"first good hold, {info['wake_ns']:.0f} ns", fontsize=8,
            color="tab:red")
    for n, col in (("vbp", "tab:red"), ("vbn", "tab:blue"), ("vbc", "tab:green"), ("vbref", "tab:purple")):
        a3.plot(t, sig[n], color=col, lw=1.0, label=n)
    a3.set_ylabel("bias (V)")
    a3.set_xlabel("time (ns)")
    a3.legend(fontsize=7, loc="center right", ncol=2)
    for a in (a1, a2, a3):
        a.axvline(t_rel, color="k", ls=":", lw=0.8)
        a.axvline(t_wake, color="tab:red", ls="--", lw=0.8)
        a.grid(alpha=0.3)
    a1.set_xlim(t_rel - 100, min(t[-1], t_wake + 300))
    a1.set_title(f"Wake from power-down, tt (1.2 V, 27 C), code {code}\n"
                 f"pd released {phase:.0f} ns after a clk rise, the slowest of the bench's five release phases")
    return save(fig, "wake.png"), f"Wake from power-down at tt, pd released {phase:.0f} ns after a clk rise " \
        f"(case {case}, the slowest of five), first good hold {info['wake_ns']:.0f} ns after release: logic, " \
        f"outputs and bias nets; run: {run.caption()}"


def plot_offset(runs: dict) -> tuple[str, str]:
    run = runs["offset_tt"]
    vals, latched, codes = [], 0, set()
    for folder in run.folders():
        pt = deck_point(folder)
        if pt["process"] != "tt":
            raise PlotError(f"run {run.name}: {folder} is not at tt")
        check_core(run, folder, "extracted")
        codes.add(pt["code"])
        log = read_text(os.path.join(folder, "run.log"), f"run {run.name}")
        m = re.search(r"^vos_mv = (\S+)\s*$", log, re.M)
        f = re.search(r"latched flag (\S+)", log)
        if not m or not f:
            raise PlotError(f"run {run.name}: no vos_mv or latched flag in {folder}/run.log")
        vals.append(float(m.group(1)))
        latched += float(f.group(1)) != 0
    if len(vals) != 30 or len(codes) != 1:
        raise PlotError(f"run {run.name}: {len(vals)} seeds at codes {sorted(codes)}, 30 at one code expected")
    sigma, mean = statistics.stdev(vals), statistics.mean(vals)      # as signoff's sigma row: n - 1
    fig, (ax,) = figure()
    ax.hist(np.array(vals) * 1e3, bins=12, color="tab:blue", edgecolor="k", lw=0.6)
    ax.set_xlabel("output offset: held differential output with zero input, 45 ns into hold (µV)")
    ax.set_ylabel("seeds")
    ax.set_title(f"Output offset over 30 fixed mismatch seeds, tt (1.2 V, 27 C), code {codes.pop()}")
    ax.text(0.98, 0.96, f"mean {mean * 1e3:.1f} µV, sigma {sigma * 1e3:.1f} µV (limit 4 mV)\n"
            f"{latched} of 30 seeds with the first stage latched", transform=ax.transAxes, va="top", ha="right",
            fontsize=9, bbox={"facecolor": "white", "edgecolor": "none"})
    ax.grid(alpha=0.3)
    return save(fig, "offset_histogram.png"), "Output offset histogram, 30 fixed mismatch seeds at tt " \
        f"(sigma {sigma * 1e3:.1f} µV); run: {run.caption()}"


RON_LINE = re.compile(r"^\s+(\S+) V:\s+(\S+) /\s+(\S+); flip", re.M)


def plot_boost(runs: dict) -> tuple[str, str]:
    run = runs["boost_pvt"]
    fig, (ar, aw) = figure(2, height=6.0, sharex=False)
    for corner in PROCESSES:
        folder = run.folder(corner)
        log = read_text(os.path.join(folder, "post.log"), f"run {run.name}, {corner}")
        rows = [(float(a), float(b), float(c)) for a, b, c in RON_LINE.findall(log)]
        m = re.search(r"^delta_r_ohm = (\S+)", log, re.M)
        if len(rows) != 9 or m is None:
            raise PlotError(f"run {run.name}: {corner}'s post.log has {len(rows)} levels, not 9, or no delta_r_ohm")
        rows.sort()
        ar.plot([r[0] for r in rows], [r[1] for r in rows], "o-", color=COLOURS[corner], ms=3, lw=1.2,
                label=f"{corner}: dR {float(m.group(1)):.2f} ohm")
    ar.set_xlabel("input level (V)")
    ar.set_ylabel("input switch ron (ohm)")
    ar.set_ylim(0, 320)
    ar.axhline(300, color="grey", lw=0.6, ls="--")
    ar.set_title("Input switch resistance against level (budget 300 ohm; dR at most 12 ohm)")
    ar.legend(fontsize=8, loc="lower right")
    folder = run.folder("tt")
    try:
        rec = boost_measure.Record(need(os.path.join(folder, "flip_boost.raw"), f"run {run.name}"))
        t = rec.t
        w = (t >= 300e-9) & (t <= 400e-9)
        for sig, lab, col, ls in (("v(xfa.yp)", "capacitor top", "tab:orange", "-"),
                                  ("v(xfa.gp)", "boosted gate", "tab:red", "--"),
                                  ("v(xfa.xpb)", "capacitor bottom", "tab:purple", "-"), ("v(vinp)", "input", "tab:blue", "-"),
                                  ("v(xfa.bpp)", "bottom plate of Cs", "tab:green", "-"), ("v(p2)", "p2", "grey", ":")):
            aw.plot((t[w] - 300e-9) * 1e9, rec.v(sig)[w], color=col, lw=1.0, ls=ls, label=lab)
    except (RawError, boost_measure.BoostError) as exc:
        raise PlotError(f"run {run.name}: {exc}") from exc
    aw.set_xlabel("time from the clk pin's rise (ns)")
    aw.set_ylabel("V")
    aw.set_title("One period at tt, p side: input 0.8 V, bottom plate at 0.4 V before the track")
    aw.legend(fontsize=7, loc="upper right", ncol=2)
    for a in (ar, aw):
        a.grid(alpha=0.3)
    return save(fig, "boost.png"), "Gate-boosted input switch: resistance against level at each corner, and one " \
        f"period of the bootstrap at tt (benches/blocks/flip_boost.sp); run: {run.caption()}"


PLOTS = [plot_gain_code, plot_gain_level, plot_hold, plot_loop, plot_wake, plot_offset, plot_boost]
LAYOUTS = (("pfa_stage", "the drawn first stage"), ("cs_stage", "the drawn output stage"),
           ("flip_array", "the drawn sampling array"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the datasheet's plots from named signoff runs")
    ap.add_argument("--runs", default=os.path.join(ROOT, "build", "plots"), help="folder of the runs")
    ap.add_argument("--commands", action="store_true", help="print the runs' commands and exit")
    args = ap.parse_args(argv)
    if args.commands:
        for name in RUNS:
            print(command(name))
        return 0
    plt.rcParams.update({"font.size": 9})
    # every plot is made in a staging folder first: doc/plots/ changes only when the whole set is made
    STAGE["dir"] = tempfile.mkdtemp(prefix="make_plots_")
    try:
        runs = {name: Run(args.runs, name) for name in RUNS}
        for cell, _ in LAYOUTS:
            need(os.path.join(ROOT, "doc", f"{cell}_layout.png"), f"{cell}'s layout plot (layout/plot_layout.py)")
        lines = [plot(runs) for plot in PLOTS]
        for path, _ in lines:
            kb = os.path.getsize(path) / 1024
            if kb > MAX_KB:
                raise PlotError(f"{os.path.basename(path)} is {kb:.0f} kB, more than {MAX_KB} kB")
        for path, _ in lines:
            shutil.move(path, os.path.join(OUT, os.path.basename(path)))
    except PlotError as exc:
        print(f"make_plots.py: {exc}", file=sys.stderr)
        return 2
    finally:
        shutil.rmtree(STAGE["dir"], ignore_errors=True)
    with open(os.path.join(OUT, "captions.md"), "w") as fh:
        fh.write("Generated by doc/plots/make_plots.py from the signoff runs named below; do not edit.\n\n")
        for path, text in lines:
            fh.write(f"- `{os.path.basename(path)}`: {text}.\n")
        for cell, what in LAYOUTS:
            fh.write(f"- `../{cell}_layout.png`: {what}'s layout, made by layout/plot_layout.py from "
                     f"build/gds/{cell}.gds, not by this script.\n")
    for path, _ in lines:
        out = os.path.join(OUT, os.path.basename(path))
        print(f"wrote {os.path.relpath(out, ROOT)} ({os.path.getsize(out) / 1024:.0f} kB)")
    print(f"wrote {os.path.relpath(os.path.join(OUT, 'captions.md'), ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
