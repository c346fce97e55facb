"""Trim-code search for the k-network (Croft-Hold architecture, "Trim codes"; design review R6 and D4;
second review, case 2), and its check of the committed code.

Run as a command bench of the sign-off configuration (it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
works in $SIGNOFF_DIR), or through `make sweep-k CORNER=<process>`, which also writes the chosen code
into design/trim_codes.spice. With --check it searches nothing (see the end of this text).

What the search simulates (pfb_amp open loop with its bias generator, benches/openloop.inc):
  1. at 27 C and 1.2 V, the signed DC gain A (positive = amplifying, negative = the first stage latches,
     g_r < 0) of every code 0..63 at 0 V output, and of the 14 codes nearest to latching at nine
     differential output levels over -0.4..+0.4 V (codes further from latching have less gain at every
     point, since g_r is monotone in the code, and are not candidates); and once more with M2's tail off
     (vbc tied to vss), which gives the unboosted g_r, G0, in the same units;
  2. a fixed-seed mismatch run of the best candidate and its neighbours at 27 C, 1.2 V, 0 V output, which
     gives the spread of g_r in trim steps;
  3. candidates in order of their least gain at 27 C, searched by bisection: a candidate is tried with its
     neighbours at the other eight supply and temperature points (-20/27/85 C x 1.08/1.2/1.32 V), and at all
     nine with fast (bcs) and with slow (wcs) passives where the corner's own are others, at three output
     levels (-0.4, 0, +0.4 V). The code is chosen by the transistor corner alone, while M2's tail follows the
     bias generator's poly resistor, so the code must hold over the passives spread: fast passives give the
     most boost. g_r falls as the boost grows, at every point, so if a code passes the rule every code with
     less boost (lower gain at 27 C) passes too: the bisection finds the passing code with the most gain in
     at most FAR_TRIES tries (the dc_gain bench then judges it at nine levels);
  4. the mismatch run again at the code found, and the rule again with that code's own sigma; where it
     fails, the next code towards less boost, and so on (at most FAR_TRIES codes). The step shrinks about
     4x from code 0 to 63 while sigma of g_r does not, so sigma in steps at the best candidate of step 2
     understates it at the chosen code.

How it chooses (R6 with the 3-sigma margin of case 2). With r = 1/A, which is proportional to g_r at a
given point and output level, and the local step dr = |r(c) - r(c +- 1)|:
  - candidates: codes 1..62 that neither latch nor border a latching code at 27 C, 1.2 V;
  - keep those whose neighbours c-1 and c+1 latch nowhere over the points (the nine, and the nine again
    with each other passives corner) and the output range;
  - keep those whose margin min(r/dr) over those points and the output range is at least
    1 + 3 * sigma_steps (one step plus three sigma of mismatch, in steps);
  - of those, the one whose least gain over the points other than 27 C, 1.2 V with the corner's own
    passives, and the output range, is highest.
It prints `code`, `latching_codes`, `margin_excess_steps` (the chosen code's margin less 1 + 3 sigma),
`sigma_steps` and `step_max_g0` as figures, and the tables as plain text. No code left: a message and exit
status 3. A simulation that fails (a deck whose transient op stops is run once more with other steps, the
same operating point), or an expected gain line that is missing or garbled: exit status 2.

The step figure (D4): the largest |g_r(c+1) - g_r(c)| between adjacent codes at 27 C, 1.2 V and 0 V output,
in units of G0: |1/A(c+1) - 1/A(c)| * A_unboosted, since A = gm1 * A2 / g_r with gm1 and A2 the same in
both runs. A code whose operating point was not found is left out of it, and named.

--check (for CI): no search. The committed code c of this process (design/trim_codes.spice) and its
neighbours at the nine points (nine output levels at 27 C, 1.2 V, three at the other eight) and at the nine
again with each other passives corner (three levels), the mismatch
sigma from the same fixed seeds at c, and the step figure. It prints `neighbours_latching` (how many of c-1
and c+1 latch anywhere), `sigma_steps`, `margin_excess_steps` and `step_max_g0`; the rule's verdict is in
those figures, so it exits 0 whenever every simulation ran (2 when one failed or no code is committed).

--table (for the datasheet's plot): no search. Step 1 alone, the signed DC gain of every code at 27 C,
1.2 V and 0 V output, printed as plain text and written to sweep_k_table.json in $SIGNOFF_DIR with the
latching codes and the committed code of this process; no figures. Exit 0 whenever every simulation ran.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys

CODES = range(64)
LEVELS = [round(-0.4 + 0.1 * i, 3) for i in range(9)]        # V, differential output
NOMINAL = (27.0, 1.2)
POINTS = [(t, v) for t in (-20.0, 27.0, 85.0) for v in (1.08, 1.2, 1.32)]
PASSIVES = ("bcs", "wcs")                                      # the spread of resistors, capacitors and HBT
LEVELS_FAR = [-0.4, 0.0, 0.4]                                # V, at the other points
FAR_TRIES = 8                                                 # bisection steps at the other points, by count
WORKERS = 4                                                   # ngspice runs at once, one thread each
WINDOW = 14                                                   # codes nearest to latching, whole range at 27 C
MC_SEEDS = list(range(1, 13))                                 # fixed seeds
BITS = 6


class SimError(Exception):
    pass


class NoCode(Exception):
    pass


# ---------------------------------------------------------------- selection (pure functions, tested)

def latches(table: dict, code: int) -> bool:
    """True if `code` has a non-positive gain at any output level of `table` {(code, level): A}."""
    return any(a <= 0 for (c, _), a in table.items() if c == code)


def least_gain_db(table: dict, code: int) -> float:
    gains = [a for (c, _), a in table.items() if c == code]
    if not gains:
        raise KeyError(code)
    worst = min(gains)
    return 20 * math.log10(worst) if worst > 0 else -math.inf


def margin_steps(table: dict, code: int) -> float:
    """min over output levels of r(c)/dr, r = 1/A; negative where the code latches."""
    out = math.inf
    levels = sorted({lev for (c, lev) in table if c == code})
    for lev in levels:
        r = 1.0 / table[(code, lev)]
        steps = [abs(r - 1.0 / table[(n, lev)]) for n in (code - 1, code + 1) if (n, lev) in table]
        if not steps:
            raise KeyError(f"no neighbour of code {code} at level {lev}")
        dr = sum(steps) / len(steps)
        out = min(out, r / dr if dr > 0 else -math.inf)
    return out


def candidates(t27: dict) -> list[int]:
    codes = sorted({c for (c, _) in t27})
    lat = {c for c in codes if latches(t27, c)}
    return [c for c in codes if 0 < c < 63 and c not in lat and (c - 1) not in lat and (c + 1) not in lat
            and (c - 1) in codes and (c + 1) in codes]


def choose(t27: dict, others: dict, sigma_steps: float) -> tuple[int, dict]:
    """Apply the rule. `others` maps each of the other points (the other eight, and the nine with each
    other passives corner) to its table."""
    need = 1.0 + 3.0 * sigma_steps
    report = {"candidates": candidates(t27), "rejected": {}, "need_steps": need}
    best = None
    for c in report["candidates"]:
        tables = [t27] + list(others.values())
        if any(latches(t, n) for t in tables for n in (c - 1, c + 1)):
            report["rejected"][c] = "a neighbour latches at some supply and temperature"
            continue
        m = min(margin_steps(t, c) for t in tables)
        if m < need:
            report["rejected"][c] = f"margin {m:.2f} steps < {need:.2f}"
            continue
        worst = min(least_gain_db(t, c) for t in others.values()) if others else least_gain_db(t27, c)
        if best is None or worst > best[1]:
            best = (c, worst, m)
    if best is None:
        raise NoCode("no code meets the rule: " + "; ".join(f"{c}: {why}" for c, why in report["rejected"].items())
                     if report["rejected"] else "no code meets the rule: no candidate at 27 C, 1.2 V")
    report.update(code=best[0], least_gain_db=best[1], margin_steps=best[2])
    return best[0], report


def step_max_g0(t0: dict, a_off: float, level: float = 0.0, skip=()) -> tuple[float, int]:
    """Largest |g_r(c+1) - g_r(c)| over adjacent codes at one output level, in units of G0.
    `t0` {(code, level): A} at one point, `a_off` the gain there with M2's tail off (A = gm1 A2 / G0).
    Pairs with a code in `skip` (no operating point) are left out. Returns (step, lower code of the pair)."""
    if not a_off > 0:
        raise SimError(f"unboosted gain {a_off} is not positive: no G0 to scale the step by")
    codes = sorted(c for (c, lev) in t0 if lev == level and c not in set(skip))
    best = None
    for c in codes:
        if c + 1 in codes:
            step = abs(1.0 / t0[(c + 1, level)] - 1.0 / t0[(c, level)]) * a_off
            if best is None or step > best[0]:
                best = (step, c)
    if best is None:
        raise SimError("no two adjacent codes with a gain: no step figure")
    return best


def judge(tables: list, code: int, sigma_steps: float) -> dict:
    """The rule applied to one given code over `tables` (27 C, 1.2 V first, then the other points), each
    {(code, level): A} holding c-1, c and c+1: how many neighbours latch anywhere, and the least margin
    in steps against the one step plus three sigma that the rule needs."""
    need = 1.0 + 3.0 * sigma_steps
    lat = [n for n in (code - 1, code + 1) if any(latches(t, n) for t in tables)]
    margin = min(margin_steps(t, code) for t in tables)
    return {"code": code, "neighbours_latching": len(lat), "latching_neighbours": lat,
            "code_latches": any(latches(t, code) for t in tables), "margin_steps": margin,
            "need_steps": need, "margin_excess_steps": margin - need}


def settle_code(order: list, start: int, sigma_at, judge_at, tries: int):
    """The rule's sigma is the chosen code's own. From order[start] (the bisection's code, found with the
    sigma of the best candidate) towards less boost: measure sigma at the code, judge the code with it, and
    stop at the first that passes, within `tries` codes. `sigma_at(c)` gives sigma in steps at c, and
    `judge_at(c, sigma)` the code's report or None. Returns (code, report, sigma)."""
    for i in range(start, min(len(order), start + tries)):
        c = order[i]
        sigma = sigma_at(c)
        rep = judge_at(c, sigma)
        if rep is not None:
            return c, rep, sigma
    raise NoCode(f"no code from {order[start]} on meets the rule with its own sigma within {tries} codes")


# ---------------------------------------------------------------- simulation

GAIN_RE = re.compile(r"^GAIN\s+(\d+)\s+(-?[\d.]+)\s+(\S+)\s*$")
BAD_RE = re.compile(r"^BADOP\s+(\d+)\s+(-?[\d.]+)\s*$")


def parse_gains(text: str, codes, levels) -> tuple[dict, list]:
    """Gain lines of one run, and the (code, level) points whose operating point was not found (BADOP):
    those count as latching. Every (code, level) must have a numeric gain line."""
    gains, bad = {}, set()
    for line in text.splitlines():
        line = line.strip()
        m = GAIN_RE.match(line)
        if m:
            try:
                gains[(int(m.group(1)), round(float(m.group(2)), 3))] = float(m.group(3))
            except ValueError as exc:
                raise SimError(f"garbled line: {line!r}") from exc
        m = BAD_RE.match(line)
        if m:
            bad.add((int(m.group(1)), round(float(m.group(2)), 3)))
    for key in bad & gains.keys():
        gains[key] = -1.0              # no operating point: counted as latching (it can only reject a code)
    missing = [(c, lev) for c in codes for lev in levels if (c, lev) not in gains]
    if missing:
        raise SimError(f"{len(missing)} gain lines missing, first {missing[0]}")
    nonfinite = [k for k, v in gains.items() if not math.isfinite(v)]
    if nonfinite:
        raise SimError(f"non-finite gain at {nonfinite[0]}")
    return gains, sorted(bad)


def header_lines(path: str, mismatch_seed: int | None = None) -> list[str]:
    out = []
    with open(path) as fh:
        for line in fh:
            s = line.strip()
            if s.startswith(".temp") or s.startswith(".param vdd") or s.startswith(".option seed"):
                continue
            if mismatch_seed is not None and s.startswith(".lib") and not s.endswith("_mismatch"):
                name = s.split()[-1]
                if re.match(r"(mos|res|cap|hbt)_", name):
                    line = line.rstrip("\n") + "_mismatch\n"
            out.append(line.rstrip("\n"))
    if mismatch_seed is not None:
        out.append(f".option seed={mismatch_seed}")
    return out


PASSIVES_RE = re.compile(r"^(\.lib\s+\S*corner(?:RES|CAP|HBT)\.lib\s+)(res|cap|hbt)_(\w+)\s*$")


def own_passives(hdr: list[str]) -> str:
    """The passives corner of a header: its resistor, capacitor and HBT .lib lines must name one corner."""
    found = {m.group(2): m.group(3) for m in map(PASSIVES_RE.match, (x.strip() for x in hdr)) if m}
    if set(found) != {"res", "cap", "hbt"} or len(set(found.values())) != 1:
        raise SimError(f"the header's passives .lib lines are not one corner of res, cap and hbt: {found}")
    return next(iter(found.values()))


def with_passives(hdr: list[str], corner: str) -> list[str]:
    """The same header with the resistor, capacitor and HBT models of another corner."""
    own_passives(hdr)
    out = []
    for line in hdr:
        m = PASSIVES_RE.match(line.strip())
        out.append(f"{m.group(1)}{m.group(2)}_{corner}" if m else line)
    return out


def trim_levels(code: int, vdd: float) -> list[float]:
    return [vdd * ((code >> b) & 1) for b in range(BITS)]


def deck(hdr: list[str], netlist: str, root: str, temp: float, vdd: float, codes, levels,
         boost_off: bool = False) -> str:
    lines = [f"sweep_k: open-loop gain against code and output level at {temp} C, {vdd} V"
             + (", M2's tail off" if boost_off else "")]
    lines += hdr
    lines += [f".temp {temp}", f".param vdd={vdd}", f".include {netlist}",
              f".include {os.path.join(root, 'design', 'pfb_amp.spice')}",
              f".include {os.path.join(root, 'benches', 'ibias.inc')}",
              f".include {os.path.join(root, 'benches', 'openloop.inc')}"]
    if boost_off:
        lines += ["* M2's tail off: vbc held at vss, so the first stage has go1 + go2 alone (G0)",
                  "vbcoff vbc 0 dc 0"]
    lines += [".control", "set noaskquit",
              "* operating points by ngspice's transient op alone (as in benches/openloop.inc's users)",
              OPTRAN]
    for c in codes:
        for b, v in enumerate(trim_levels(c, vdd)):
            lines.append(f"alter vt{b} dc = {v}")
        for lev in levels:
            # the operating point is checked first (servo within 1 mV, output CM within 0.1 V of vcm):
            # ngspice's fallback transient op can land elsewhere; one retry with gmin stepping, and a point
            # still off is printed as BADOP and counted as latching
            check = [f"let bad = (abs(v(xp) - v(voutp) + {lev}/2) gt 1e-3) | (abs(v(xn) - v(voutn) - {lev}/2) gt 1e-3)"
                     " | (abs(0.5*(v(voutp) + v(voutn)) - v(vcm)) gt 0.1)"]
            lines += [f"alter vlev dc = {lev}", "op"] + check + [
                      "if bad gt 0", "  option gminsteps=20 itl1=300", "  op"] + ["  " + x for x in check] + [
                      "end",
                      "if bad gt 0", f'  echo "BADOP {c} {lev}"', "end",
                      "ac lin 1 1 1",
                      "let g = real(1/(v(xp) - v(xn)) - 1)",
                      f'echo "GAIN {c} {lev} $&g"', "option gminsteps=0 itl1=100", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


OPTRAN = "optran 0 0 0 10n 1u 0"
# a second try where the first transient op stops on "timestep too small": the same circuit and the same
# operating point, reached with other steps (ss, 27 C, 1.32 V, code 14 at -0.4 V on the extracted core,
# 2026-12-25: 1n failed at the bench's ibias mirror, 0.5n and 2n both gave the gains of the other levels)
OPTRAN_RETRY = "optran 0 0 0 2n 2u 0"


def run_ngspice(workdir: str, tag: str, text: str) -> tuple[bool, str]:
    path = os.path.join(workdir, f"{tag}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    try:
        res = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                             timeout=1800)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{tag}: ngspice timed out") from exc
    log = res.stdout + res.stderr
    with open(os.path.join(workdir, f"{tag}.log"), "w") as fh:
        fh.write(log)
    return res.returncode == 0 and not re.search(r"^\s*(Error|error):", log, re.M), log


def simulate(workdir: str, tag: str, text: str, codes, levels, bad_out: set | None = None) -> dict:
    ok, log = run_ngspice(workdir, tag, text)
    if not ok and OPTRAN in text.splitlines():
        print(f"{tag}: ngspice failed (see {tag}.log); once more with '{OPTRAN_RETRY}'")
        ok, log = run_ngspice(workdir, f"{tag}_retry",
                              "\n".join(OPTRAN_RETRY if x == OPTRAN else x for x in text.splitlines()) + "\n")
        tag = f"{tag}_retry"
    if not ok:
        raise SimError(f"{tag}: ngspice failed; see {tag}.log")
    gains, bad = parse_gains(log, codes, levels)
    if bad_out is not None:
        bad_out.update(bad)
    if bad:
        print(f"{tag}: no operating point at {len(bad)} (code, level) points, counted as latching: "
              + ", ".join(f"{c}/{lev:+.1f} V" for c, lev in bad))
    return gains


def fmt_table(table: dict, codes) -> list[str]:
    rows = []
    for c in codes:
        vals = [table.get((c, lev)) for lev in LEVELS]
        cells = ["     -" if v is None else (f"{20 * math.log10(v):6.1f}" if v > 0 else " latch") for v in vals]
        rows.append(f"  {c:2d} " + " ".join(cells))
    return rows


def write_codes(path: str, process: str, code: int, note: str) -> None:
    codes = {"tt": None, "ss": None, "ff": None}
    notes = {"tt": "not searched", "ss": "not searched", "ff": "not searched"}
    if os.path.isfile(path):
        with open(path) as fh:
            for line in fh:
                m = re.match(r"^\* (tt|ss|ff): code (\d+|none)\s*\((.*)\)\s*$", line.strip())
                if m and m.group(2) != "none":
                    codes[m.group(1)] = int(m.group(2))
                    notes[m.group(1)] = m.group(3)
    codes[process] = code
    notes[process] = note
    fallback = codes["tt"] if codes["tt"] is not None else 32
    with open(path, "w") as fh:
        fh.write("* generated by scripts/sweep_k.py (make sweep-k CORNER=<process>); do not edit by hand\n")
        fh.write("* The k-network trim code of each process corner; benches select it by process_id (0 tt, 1 ss, 2 ff).\n")
        for p in ("tt", "ss", "ff"):
            shown = codes[p] if codes[p] is not None else "none"
            fh.write(f"* {p}: code {shown} ({notes[p] if codes[p] is not None else 'not searched; the tt code stands in'})\n")
        tt, ss, ff = (codes[p] if codes[p] is not None else fallback for p in ("tt", "ss", "ff"))
        fh.write(f".param code_tt={tt} code_ss={ss} code_ff={ff}\n")
        fh.write(".param trim_code={process_id == 0 ? code_tt : (process_id == 1 ? code_ss : code_ff)}\n")


def committed_code(path: str, process: str) -> int | None:
    if not os.path.isfile(path):
        return None
    with open(path) as fh:
        for line in fh:
            m = re.match(rf"^\* {process}: code (\d+) ", line.strip())
            if m:
                return int(m.group(1))
    return None


class Runner:
    """The simulations of one corner, WORKERS ngspice runs at a time (each one thread)."""

    def __init__(self, workdir: str, hdr_path: str, netlist: str, root: str):
        self.workdir, self.hdr_path, self.netlist, self.root = workdir, hdr_path, netlist, root
        self.hdr = header_lines(hdr_path)
        self.own = own_passives(self.hdr)
        self.bad = set()                     # (code, level) at 27 C, 1.2 V with no operating point

    def nominal(self, tag: str, codes, levels) -> dict:
        """Codes at levels at 27 C, 1.2 V, split over the workers."""
        codes = sorted(codes)
        chunks = [codes[i::WORKERS] for i in range(WORKERS)]
        out = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            parts = [pool.submit(simulate, self.workdir, f"{tag}{i}",
                                 deck(self.hdr, self.netlist, self.root, *NOMINAL, chunk, levels),
                                 chunk, levels, self.bad)
                     for i, chunk in enumerate(chunks) if chunk]
            for part in parts:
                out.update(part.result())
        return out

    def unboosted(self) -> float:
        """The gain at 27 C, 1.2 V, 0 V output with M2's tail off (any code: the chain then drives nothing)."""
        bad = set()
        g = simulate(self.workdir, "nominal_unboosted",
                     deck(self.hdr, self.netlist, self.root, *NOMINAL, [0], [0.0], boost_off=True), [0], [0.0], bad)
        if bad:
            raise SimError("no operating point with M2's tail off: no G0 for the step figure")
        return g[(0, 0.0)]

    def mismatch(self, code: int) -> float:
        """Spread of r at `code`, 27 C, 1.2 V, 0 V output, over the fixed seeds, in local trim steps."""
        trio = [code - 1, code, code + 1]
        rs, drs = [], []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = [pool.submit(simulate, self.workdir, f"mc{code}_{seed}",
                                deck(header_lines(self.hdr_path, seed), self.netlist, self.root, *NOMINAL, trio,
                                     [0.0]), trio, [0.0])
                    for seed in MC_SEEDS]
            for run in runs:
                g = run.result()
                r = [1.0 / g[(c, 0.0)] for c in trio]
                rs.append(r[1])
                drs.append((abs(r[0] - r[1]) + abs(r[2] - r[1])) / 2)
        sigma = statistics.pstdev(rs) / statistics.mean(drs)
        print(f"mismatch, {len(MC_SEEDS)} fixed seeds at code {code}: sigma of g_r = {sigma:.3f} steps")
        return sigma

    def far(self, code: int) -> dict:
        """c-1, c, c+1 at LEVELS_FAR: at the other eight supply and temperature points with the corner's own
        passives, and at all nine with each other passives corner. Keys (temp, vdd, passives)."""
        trio = [code - 1, code, code + 1]
        jobs = {}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for pas in [self.own] + [p for p in PASSIVES if p != self.own]:
                hdr = self.hdr if pas == self.own else with_passives(self.hdr, pas)
                for temp, vdd in POINTS:
                    if (temp, vdd) == NOMINAL and pas == self.own:
                        continue
                    tag = f"c{code}_t{int(temp)}_v{vdd}_{pas}".replace("-", "m")
                    jobs[(temp, vdd, pas)] = pool.submit(simulate, self.workdir, tag,
                                                         deck(hdr, self.netlist, self.root, temp, vdd, trio,
                                                              LEVELS_FAR), trio, LEVELS_FAR)
            return {p: job.result() for p, job in jobs.items()}


def print_step(t0: dict, a_off: float, bad) -> float:
    skip = sorted({c for (c, lev) in bad if lev == 0.0})
    step, c = step_max_g0(t0, a_off, skip=skip)
    print(f"unboosted gain (M2's tail off) at 27 C, 1.2 V, 0 V: {a_off:.1f} ({20 * math.log10(a_off):.2f} dB); "
          f"largest g_r step between adjacent codes: {step:.4f} G0, codes {c} and {c + 1}"
          + (f"; left out (no operating point): {skip}" if skip else ""))
    return step


def check(run: Runner, process: str, corner: str) -> int:
    """--check: the committed code and its neighbours at the nine points, sigma and the step figure."""
    path = os.path.join(run.root, "design", "trim_codes.spice")
    code = committed_code(path, process)
    if code is None:
        print(f"sweep_k.py: no committed code for {process} in {path}", file=sys.stderr)
        return 2
    if not 0 < code < 63:
        print(f"sweep_k.py: committed code {code} for {process} has no neighbour on one side", file=sys.stderr)
        return 2
    trio = [code - 1, code, code + 1]
    print(f"check of the committed code for {process} ({corner}): {code}")
    t0 = run.nominal("nominal_level0_", list(CODES), [0.0])
    t27 = {k: v for k, v in t0.items() if k[0] in trio}
    t27.update(run.nominal("nominal_levels", trio, [lev for lev in LEVELS if lev != 0.0]))
    a_off = run.unboosted()
    step = print_step(t0, a_off, run.bad)
    sigma = run.mismatch(code)
    others = run.far(code)
    print(f"signed DC gain (dB) of codes {trio} at 27 C, 1.2 V, {corner}; columns: output level "
          f"{LEVELS[0]}..{LEVELS[-1]} V")
    print("\n".join(fmt_table(t27, trio)))
    for (temp, vdd, pas), t in others.items():
        cells = "  ".join(f"{c}: " + " ".join(f"{20 * math.log10(t[(c, lev)]):.1f}" if t[(c, lev)] > 0 else "latch"
                                              for lev in LEVELS_FAR) for c in trio)
        print(f"{temp:5.0f} C {vdd:.2f} V {pas}, levels {LEVELS_FAR} V (dB): {cells}")
    rep = judge([t27] + list(others.values()), code, sigma)
    print(f"code {code}: g_r in trim steps (least over the output range) at 27 C 1.2 V and the other points "
          f"({', '.join(f'{t:.0f} C {v} V {p}' for t, v, p in others)}): "
          + " ".join(f"{margin_steps(t, code):.2f}" for t in [t27] + list(others.values())))
    print(f"code {code}: least gain {min(least_gain_db(t, code) for t in [t27] + list(others.values())):.2f} dB, "
          f"margin {rep['margin_steps']:.2f} steps (needs {rep['need_steps']:.2f})"
          + (", the code itself latches" if rep["code_latches"] else "")
          + (f"; latching neighbours: {rep['latching_neighbours']}" if rep["latching_neighbours"] else
             "; neighbours latch nowhere"))
    print(f"neighbours_latching = {rep['neighbours_latching']}")
    print(f"sigma_steps = {sigma:.4g}")
    print(f"margin_excess_steps = {rep['margin_excess_steps']:.4g}")
    print(f"step_max_g0 = {step:.4g}")
    return 0


def table(run: Runner, process: str, corner: str) -> int:
    """--table: every code at 27 C, 1.2 V, 0 V output; the table and its JSON, no choice."""
    t0 = run.nominal("nominal_level0_", list(CODES), [0.0])
    no_op = sorted(c for (c, lev) in run.bad if lev == 0.0)
    lat = [c for c in CODES if latches(t0, c)]
    mine = committed_code(os.path.join(run.root, "design", "trim_codes.spice"), process)
    print(f"signed DC gain at 27 C, 1.2 V, 0 V output, {corner}: code, gain, dB of its magnitude")
    for c in CODES:
        a = t0[(c, 0.0)]
        note = " no operating point, counted as latching" if c in no_op else (" latches" if a <= 0 else "")
        print(f"  {c:2d} {a:12.6g} {20 * math.log10(abs(a)):7.2f}{note}")
    print(f"latching codes at 27 C, 1.2 V, 0 V: {lat if lat else 'none'}")
    print(f"committed code for {process}: {mine if mine is not None else 'none'}")
    with open(os.path.join(run.workdir, "sweep_k_table.json"), "w") as fh:
        json.dump({"process": process, "corner": corner, "temp": NOMINAL[0], "vdd": NOMINAL[1], "level": 0.0,
                   "gain": {str(c): t0[(c, 0.0)] for c in CODES}, "latching": lat, "no_operating_point": no_op,
                   "committed_code": mine}, fh, indent=1)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="k-network trim-code search")
    ap.add_argument("--write", help="update this trim-code file (design/trim_codes.spice) with the chosen code")
    ap.add_argument("--record", metavar="JSON",
                    help="no simulation: write the code of a finished run (its sweep_k.json) into --write")
    ap.add_argument("--check", action="store_true",
                    help="no search: judge the committed code of this process (for CI)")
    ap.add_argument("--table", action="store_true",
                    help="no search: every code's gain at 27 C, 1.2 V, 0 V output (for the datasheet)")
    args = ap.parse_args(argv)
    root = os.getcwd()
    if args.record:
        if not args.write:
            print("sweep_k.py: --record needs --write", file=sys.stderr)
            return 2
        try:
            with open(args.record) as fh:
                done = json.load(fh)
            code, process = int(done["code"]), done["process"]
            note = (f"least gain {done['least_gain_db']:.1f} dB, margin {done['margin_steps']:.2f} steps, "
                    f"sigma {done['sigma_steps']:.2f} steps")
            if done.get("provisional"):
                note = "PROVISIONAL, " + done["provisional"] + "; at 27 C, 1.2 V: " + note
        except (OSError, ValueError, KeyError) as exc:
            print(f"sweep_k.py: cannot read the run's result {args.record}: {exc}", file=sys.stderr)
            return 2
        write_codes(args.write, process, code, note)
        print(f"wrote code {code} for {process} into {args.write}")
        return 0
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        hdr_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as exc:
        print(f"sweep_k.py: {exc.args[0]} is not set: run it as the sweepk bench of signoff", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", process)
    try:
        run = Runner(workdir, hdr_path, netlist, root)
        if args.check:
            return check(run, process, corner)
        if args.table:
            return table(run, process, corner)
        # 1. every code at 0 V output, then the whole output range for the codes nearest to latching
        t0 = run.nominal("nominal_level0_", list(CODES), [0.0])
        lat0 = [c for c in CODES if latches(t0, c)]
        free = [c for c in CODES if c not in lat0]
        if lat0:
            near = sorted(free, key=lambda c: min(abs(c - l) for l in lat0))[:WINDOW]
        else:
            near = sorted(free, key=lambda c: -t0[(c, 0.0)])[:WINDOW]
        near = sorted(set(near) | {n for c in near for n in (c - 1, c + 1) if 0 <= n <= 63})
        t27 = {k: v for k, v in t0.items() if k[0] in near}
        t27.update(run.nominal("nominal_levels", near, [lev for lev in LEVELS if lev != 0.0]))
        print(f"signed DC gain (dB) at 27 C, 1.2 V, {corner}; columns: output level {LEVELS[0]}..{LEVELS[-1]} V;"
              f" codes outside the {WINDOW} nearest to latching at 0 V only")
        print("\n".join(fmt_table({**t0, **t27}, CODES)))
        lat = sorted({c for c in CODES if latches({**t0, **t27}, c)})
        print(f"latching codes at 27 C, 1.2 V: {lat if lat else 'none'}")
        step = print_step(t0, run.unboosted(), run.bad)
        # every code at 0 V, the window at all nine levels; candidates in order of gain at 0 V, which is
        # the order of the boost (g_r monotone in the code)
        tall = {**t0, **t27}
        cands = sorted(candidates(tall), key=lambda c: -t0[(c, 0.0)])
        print(f"candidates (neither latch nor border a latching code, not 0 or 63), by gain: {cands}")
        if not cands:
            raise NoCode("no candidate at 27 C, 1.2 V")
        # 2. mismatch: the spread of r at the best candidate, in local steps, 0 V output
        sigma_steps = run.mismatch(cands[0])
        # 3. candidates in order of gain at 27 C, by bisection at the other eight points (see the top)
        code = rep = None
        rejected = {}
        need = 1.0 + 3.0 * sigma_steps
        provisional = None
        ok27 = []
        for c in cands:
            m27 = margin_steps(tall, c)
            if m27 < need:
                rejected[c] = f"margin {m27:.2f} steps < {need:.2f} at 27 C, 1.2 V"
                print(f"code {c} rejected: {rejected[c]}")
            else:
                ok27.append(c)
                if provisional is None:
                    provisional = (c, m27)

        far_seen = {}

        def try_far(c, sigma):
            trio = [c - 1, c, c + 1]
            if c not in far_seen:
                far_seen[c] = run.far(c)
                print(f"code {c}: g_r in trim steps (least over the output range) at 27 C 1.2 V and the other "
                      "points: " + " ".join(f"{margin_steps(t, c):.2f}" for t in [tall] + list(far_seen[c].values())))
            try:
                got = choose({k: v for k, v in tall.items() if k[0] in trio}, far_seen[c], sigma)
                print(f"code {c} passes at every point with sigma {sigma:.3f} steps")
                return got
            except NoCode as exc:
                rejected[c] = str(exc).split(": ", 1)[-1] + f" (sigma {sigma:.3f} steps)"
                print(f"code {c} rejected: {rejected[c]}")
                return None

        # ok27 is in order of falling gain (rising g_r): find the first index that passes
        lo, hi, tries, best = 0, len(ok27) - 1, 0, None
        while lo <= hi and tries < FAR_TRIES:
            mid = (lo + hi) // 2
            tries += 1
            got = try_far(ok27[mid], sigma_steps)
            if got is not None:
                best, hi = got, mid - 1
            else:
                lo = mid + 1
        if best is not None:
            if tries == FAR_TRIES and lo <= hi:
                print(f"the bisection stopped after {FAR_TRIES} tries: a code with more gain may pass too")
            # 4. sigma at the chosen code itself: the step shrinks about 4x from code 0 to 63 while sigma of
            #    g_r does not, so sigma in steps at the best candidate (near latching) understates it there
            try:
                code, rep, sigma_steps = settle_code(ok27, ok27.index(best[0]), run.mismatch,
                                                     lambda c, s: (try_far(c, s) or (None, None))[1], FAR_TRIES)
            except NoCode as exc:
                print(f"code {best[0]} and those after it: {exc}")
                code = rep = None
        if code is None:
            if provisional is not None:
                with open(os.path.join(workdir, "sweep_k.json"), "w") as fh:
                    json.dump({"process": process, "code": provisional[0], "sigma_steps": sigma_steps,
                               "margin_steps": provisional[1], "least_gain_db": least_gain_db(tall, provisional[0]),
                               "provisional": "meets the margin at 27 C, 1.2 V only; fails the rule at the "
                                              "other supply and temperature points"}, fh, indent=1)
            print(f"step_max_g0 = {step:.4g}")
            raise NoCode("no code meets the rule: " + "; ".join(f"{c}: {w}" for c, w in rejected.items()))
        rep["rejected"] = rejected
    except SimError as exc:
        print(f"sweep_k.py: {exc}", file=sys.stderr)
        return 2
    except NoCode as exc:
        print(f"sweep_k.py: {exc}", file=sys.stderr)
        print(f"sweep_k.py: {exc}")
        return 3
    for c, why in rep["rejected"].items():
        print(f"rejected code {c}: {why}")
    print(f"chosen code {code}: least gain {rep['least_gain_db']:.1f} dB over the other points, "
          f"margin {rep['margin_steps']:.2f} steps (needs {rep['need_steps']:.2f})")
    with open(os.path.join(workdir, "sweep_k.json"), "w") as fh:
        json.dump({"process": process, "code": code, "sigma_steps": sigma_steps, "step_max_g0": step,
                   "latching_27C": lat, **{k: v for k, v in rep.items() if k != "rejected"}}, fh, indent=1)
    mine = committed_code(os.path.join(root, "design", "trim_codes.spice"), process)
    print(f"committed code for {process}: {mine if mine is not None else 'none'}")
    if args.write:
        write_codes(args.write, process, code, f"least gain {rep['least_gain_db']:.1f} dB, "
                    f"margin {rep['margin_steps']:.2f} steps, sigma {sigma_steps:.2f} steps")
        print(f"wrote {args.write}")
    print(f"code = {code}")
    print(f"latching_codes = {len(lat)}")
    print(f"sigma_steps = {sigma_steps:.4g}")
    print(f"margin_excess_steps = {rep['margin_steps'] - rep['need_steps']:.4g}")
    print(f"step_max_g0 = {step:.4g}")
    print(f"code_differs = {0 if mine == code else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
