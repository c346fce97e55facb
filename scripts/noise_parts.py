"""The largest noise contributors of the noise bench's hold and track phases (post step of that bench).

The bench writes the integrated-noise plot of each `.noise` run to noise_hold.raw and noise_track.raw in its
run folder. Each entry onoise_total_<device>_<source> of such a plot is the rms output noise, in V, of one
noise source of one device; the bare entry onoise_total_<device> is not usable with the kit's models and is
skipped (tool notes, "ngspice 45"). A device's parts add in power, and so do two entries of the same name
(two flicker sources). The device of an entry is the longest bare name that prefixes it followed by "_".

For each phase this prints the output noise, the largest devices with their integrated rms, their share of
that phase's output noise power and their two largest sources, then the share of each block. A device is
named by its instance path, with its terminals and size read from the netlist the run simulated (run.sp and
the files it includes by a relative path; the kit's models are not read). Everything is plain text: the
bench's figure stays noise_uvrms alone.

A missing raw file, plot, signal or netlist instance, an entry that belongs to no device, or parts whose sum
differs from onoise_total by more than 1 % in rms stops it with a message and exit status 2.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402

PHASES = (("hold", "noise_hold.raw"), ("track", "noise_track.raw"))
PLOT = "Integrated Noise"
TOTAL = "onoise_total"
SUM_TOL = 0.01       # relative, in rms
TOP = 12


class PartsError(Exception):
    """Input that cannot be read or does not add up."""


# RAW FILE

def entries(plot) -> list[tuple[str, float]]:
    """(name, rms in V) of each onoise_total entry, with v( and ) stripped. Names that hold a space are cut
    there by the reader, so their closing parenthesis is missing."""
    out = []
    for name, col in zip(plot.names, plot.columns):
        n = name[2:] if name.lower().startswith("v(") else name
        n = n[:-1] if n.endswith(")") else n
        n = n.lower()
        if n == TOTAL or n.startswith(TOTAL + "_"):
            if len(col) != 1:
                raise PartsError(f"entry {name} holds {len(col)} points, not the one of an integrated plot")
            out.append((n, abs(col[0])))
    return out


def split_parts(ents: list[tuple[str, float]]):
    """(total, {device: power}, {device: {source: power}}) in V and V^2; device and source names as in the
    raw file, without the onoise_total_ prefix."""
    totals = [v for n, v in ents if n == TOTAL]
    if len(totals) != 1:
        raise PartsError(f"the plot holds {len(totals)} '{TOTAL}' entries, not one")
    names = {n[len(TOTAL) + 1:] for n, _ in ents if n != TOTAL}
    # a bare name is one that prefixes another followed by "_": a device's own (unusable) total
    bare = set()
    for n in names:
        for i, ch in enumerate(n):
            if ch == "_" and n[:i] in names:
                bare.add(n[:i])
    dev: dict[str, float] = defaultdict(float)
    src: dict[str, dict[str, float]] = defaultdict(lambda: defaultdict(float))
    for full, v in ents:
        if full == TOTAL:
            continue
        n = full[len(TOTAL) + 1:]
        if n in bare:
            continue
        cut = [i for i, ch in enumerate(n) if ch == "_" and n[:i] in bare]
        if not cut:
            raise PartsError(f"entry {full} belongs to no device (no bare entry prefixes it)")
        d = n[:max(cut)]
        dev[d] += v * v
        src[d][n[len(d) + 1:]] += v * v
    if not dev:
        raise PartsError("the plot holds no noise source entries")
    return totals[0], dict(dev), {d: dict(s) for d, s in src.items()}


def check_sum(total: float, dev: dict[str, float]) -> float:
    """The rms sum of the parts, if it is within SUM_TOL of the total."""
    s = math.sqrt(sum(dev.values()))
    if not (total > 0 and abs(s / total - 1) <= SUM_TOL):
        raise PartsError(f"the parts add up to {s * 1e6:.3f} uVrms, onoise_total is {total * 1e6:.3f} uVrms "
                         f"(more than {SUM_TOL * 100:g} % apart)")
    return s


# NETLIST

class Inst:
    def __init__(self, name: str, cell: str, nodes: list[str], params: dict[str, str], value: str = ""):
        self.name, self.cell, self.nodes, self.params, self.value = name, cell, nodes, params, value


def _logical_lines(path: str, title: bool):
    if not os.path.isfile(path):
        raise PartsError(f"netlist {path} is missing")
    with open(path, encoding="latin-1") as fh:
        raw = fh.read().split("\n")
    if title:
        raw = raw[1:]
    lines: list[str] = []
    for line in raw:
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path: str, cells=None, title: bool = True) -> dict[str, dict[str, Inst]]:
    """{subckt name: {instance name: Inst}}, the top level under "". Follows .include lines with a relative
    path; absolute ones are the kit's models."""
    cells = {"": {}} if cells is None else cells
    stack = [""]
    in_control = False
    for line in _logical_lines(path, title):
        line = re.sub(r"\s*=\s*", "=", line)
        tok = line.split()
        key = tok[0].lower()
        if in_control:
            in_control = key != ".endc"
            continue
        if key == ".control":
            in_control = True
        elif key in (".include", ".inc"):
            inc = tok[1].strip("'\"")
            if not os.path.isabs(inc):
                read_netlist(os.path.join(os.path.dirname(path), inc), cells, title=False)
        elif key == ".subckt":
            stack.append(tok[1].lower())
            cells.setdefault(stack[-1], {})
        elif key == ".ends":
            if len(stack) == 1:
                raise PartsError(f"netlist {path}: .ends without .subckt")
            stack.pop()
        elif not key.startswith("."):
            pos = [t.lower() for t in tok if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            if key[0] == "x":
                inst = Inst(key, pos[-1], pos[1:-1], params)
            elif key[0] == "m":
                inst = Inst(key, pos[5] if len(pos) > 5 else "", pos[1:5], params)
            else:
                inst = Inst(key, key[0], pos[1:3], params, pos[3] if len(pos) > 3 else "")
            cells[stack[-1]][key] = inst
    return cells


def _node(n: str) -> str:
    # ground and numeric nodes are printed so that no "name=number" reads as a figure
    if n == "0":
        return "gnd"
    return "#" + n if re.fullmatch(r"[-+.\d].*", n) else n


def role(inst: Inst) -> str:
    """Kind, terminals and size, e.g. "pmos d=o1p g=pc s=vdd, 48u/1u"."""
    p = inst.params
    size = f"{p['w']}/{p['l']}" if "w" in p and "l" in p else ""
    if "m" in p and p["m"] != "1":
        size += f" m {p['m']}"
    kind = next((k for k in ("pmos", "nmos") if k in inst.cell), "")
    if kind and len(inst.nodes) >= 3:
        d, g, s = (_node(n) for n in inst.nodes[:3])
        return f"{kind} d={d} g={g} s={s}" + (f", {size}" if size else "")
    if inst.cell in ("r", "c", "l"):
        return {"r": "resistor", "c": "capacitor", "l": "inductor"}[inst.cell] + f" {inst.value}".rstrip()
    return f"{inst.cell} {size}".rstrip()


def locate(device: str, cells: dict[str, dict[str, Inst]]):
    """(instance path, Inst, block cell, block path) of a raw file's device name. "n.xamp.xcs.xp1.nsg13_lv_pmos"
    is the kit cell xamp.xcs.xp1 (its inner device dropped) in block cs_stage at xamp.xcs; "rinp" is the
    bench's resistor, in block "" at ""."""
    comps = device.split(".")
    if len(comps) > 1:
        if len(comps[0]) != 1:
            raise PartsError(f"device {device}: no type letter before its instance path")
        comps = comps[1:]
    cell, block, block_path, path = "", "", "", []
    for c in comps:
        inst = cells[cell].get(c)
        if inst is None:
            where = f"subcircuit {cell}" if cell else "the top level"
            raise PartsError(f"device {device}: no instance {c} in {where} of the netlist")
        path.append(c)
        if inst.name[0] == "x" and inst.cell in cells:
            block, block_path, cell = inst.cell, ".".join(path), inst.cell
            continue
        return ".".join(path), inst, block, block_path
    raise PartsError(f"device {device}: its path ends at a subcircuit of the netlist")


# REPORT

def phase_report(phase: str, raw: str, cells, top: int = TOP) -> list[str]:
    plots = [p for p in read_raw(raw) if p.name.lower() == PLOT.lower()]
    if len(plots) != 1:
        raise PartsError(f"raw file {raw} holds {len(plots)} '{PLOT}' plots, not one")
    total, dev, src = split_parts(entries(plots[0]))
    s = check_sum(total, dev)
    tot2 = total * total
    rows, blocks = [], defaultdict(float)
    for d, pw in dev.items():
        path, inst, block, bpath = locate(d, cells)
        rows.append((pw, path, role(inst), d))
        blocks[(block, bpath)] += pw
    rows.sort(key=lambda r: (-r[0], r[1]))
    out = [f"{phase}: output noise {total * 1e6:.2f} uVrms, its {len(dev)} devices add up to {s * 1e6:.2f} uVrms",
           f"{phase}: the {min(top, len(rows))} largest devices (uVrms, share of the output noise power, "
           f"largest sources by share of the device's power)"]
    for pw, path, rl, d in rows[:top]:
        big = sorted(src[d].items(), key=lambda kv: (-kv[1], kv[0]))[:2]
        srcs = ", ".join(f"{k} {100 * v / pw:.0f} %" for k, v in big)
        out.append(f"  {pw ** 0.5 * 1e6:8.2f} {100 * pw / tot2:6.2f} %  {path} ({rl})  {srcs}")
    out.append(f"{phase}: by block (uVrms, share of the output noise power)")
    for (block, bpath), pw in sorted(blocks.items(), key=lambda kv: (-kv[1], kv[0])):
        label = f"{block} ({bpath})" if block else "bench sources (top level)"
        out.append(f"  {pw ** 0.5 * 1e6:8.2f} {100 * pw / tot2:6.2f} %  {label}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("run_dir", nargs="?", help="the bench's run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--top", type=int, default=TOP, help=f"devices listed per phase (default {TOP})")
    args = ap.parse_args(argv)
    run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not run_dir:
            raise PartsError("no run folder: give one or set SIGNOFF_DIR")
        cells = read_netlist(os.path.join(run_dir, "run.sp"))
        lines = []
        for phase, name in PHASES:
            try:
                lines += phase_report(phase, os.path.join(run_dir, name), cells, args.top)
            except (RawError, PartsError) as exc:
                raise PartsError(f"{phase}: {exc}") from exc
    except (RawError, PartsError) as exc:
        print(f"noise_parts.py: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
