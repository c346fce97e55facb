"""Parameters of the Croft-Hold real-number model (model/croft_hold.sv) from block runs at one corner, and
the model's runs in Icarus (Croft-Hold architecture, "Model"; design review D1).

Used by the command benches model (scripts/model.py) and sndr (scripts/sndr.py): each runs these block
simulations itself, at its own corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; no bench reads
another's results. The block runs:
  phase  phase_gen with its loads (benches/blocks/phase_tran.sp): clk pin fall to p1e fall (the sampling
         instant) and to p2 rise (hold starts), at half the supply; clk pin rise to p2 fall;
  ron    the flip array's gate-boosted input switch against level (benches/blocks/flip_boost.sp, read by
         scripts/boost.py): ron at nine levels over 0.4 to 0.8 V, both sides, fitted as
         ron0 + ron1*u + ron2*u^2 with u the level less vcm;
  step   the hold configuration of the loop bench (benches/hold_loop.inc) with a step at the break: a small
         step gives the feedback factor (beta = step / output change); a large one, sized as the hold's own
         step (0.4 V times beta at the amplifier's input), gives the slew rate (the mean slope from 20 % to
         50 % of the change), the feedthrough, and the hold loop (wc, wp2, wp3, wz) fitted to its settling
         from 5 % down to 0.05 % of the step;
  gain   pfb_amp open loop at the committed code and 0 V output (the trim search's deck): a0;
  noise  the noise bench's estimate (benches/noise.sp): the rms of the model's sampled noise.
The fitted wc, wp2, wp3 and wz are those of the loop (a dominant pole, two more, one zero: the Miller-RC
output stage's second pole, Rz's zero and the pole of Rz with the first stage's output) whose closed-loop
settling matches the measured one where the row is read; at tt the zero lands on one of the two upper
poles and the loop is two-pole, at ff_hot the three lie apart (design notes). The reset loop of track (wt)
takes wc: the reset has settled long before each sampling instant.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import boost
import rawfile
from rawfile import RawError
import sweep_k

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FULL_SCALE = 0.8            # V, the 0.8 Vpp step of the specification
HOLD_STEP = 0.4             # V, the hold bench's step (differential, from the reset level)
T_STEP = 60e-9              # s, the step's time in benches/hold_loop.inc
SMALL_STEP = 2e-3           # V at the break: the loop stays linear
FIT_HI, FIT_LO = 5e-2, 5e-4   # the hold row's window: from the slew's end to past 0.1 % of its 0.4 V step
WORKERS = 3


class ModelError(Exception):
    """A block run or the model run that failed, or a print that is missing or garbled."""


def env() -> dict:
    keys = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in keys if k not in os.environ]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: run it as a command bench of signoff")
    return {k: os.environ[k] for k in keys}


def netlist_cells(netlist: str) -> set[str]:
    with open(netlist) as fh:
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", fh.read(), re.M | re.I)}


def project_lines(path: str, cells: set[str], depth: int = 0) -> list[str]:
    """A project file's lines with its includes of project files inlined (ngspice resolves a nested include
    from the folder it runs in, not from the including file) and its copies of the netlist's cells dropped."""
    if depth > 8:
        raise ModelError(f"{path}: includes nested too deep")
    with open(os.path.join(ROOT, path)) as fh:
        lines = fh.read().splitlines()
    out = []
    for line in lines:
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            inc = m.group(1)
            name = os.path.splitext(os.path.basename(inc))[0].lower()
            if inc.startswith("design/") and name in cells:
                continue
            if not os.path.exists(os.path.join(ROOT, inc)):
                raise ModelError(f"{path}: the include {inc} is missing")
            out.append(f"* {inc}")
            out += project_lines(inc, cells, depth + 1)
            continue
        out.append(line)
    return out


def command_deck(bench: str, hdr: str, netlist: str, extra: list[str] | None = None,
                 control: list[str] | None = None) -> str:
    """A plain deck of the project run as a block run: the corner's header and the signoff netlist after its
    title line, its own copies of the netlist's cells dropped, its project includes inlined; `extra`
    lines go before the body, `control` replaces its .control block."""
    cells = netlist_cells(netlist)
    lines = project_lines(bench, cells)
    out = [lines[0]]
    with open(hdr) as fh:
        out += fh.read().splitlines()
    out.append(f".include {netlist}")
    out += extra or []
    in_control = False
    for line in lines[1:]:
        s = line.strip()
        if control is not None:
            if s.lower().startswith(".control"):
                in_control = True
                out += control
                continue
            if in_control:
                in_control = not s.lower().startswith(".endc")
                continue
            if s.lower() == ".end":
                continue
        out.append(line)
    if control is not None and not any(x.strip().lower() == ".end" for x in out):
        out.append(".end")
    return "\n".join(out) + "\n"


def run_ngspice(workdir: str, tag: str, text: str, timeout: int = 3600) -> str:
    path = os.path.join(workdir, f"{tag}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    # the kit's start-up file, and one thread a run
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(init) as fh:
        text_init = fh.read()
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write(text_init + "\nset num_threads=1\n")
    run_env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    try:
        res = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=timeout,
                             env=run_env)
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"{tag}: ngspice timed out after {timeout} s") from exc
    log = res.stdout + res.stderr
    with open(os.path.join(workdir, f"{tag}.log"), "w") as fh:
        fh.write(log)
    if res.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M):
        raise ModelError(f"{tag}: ngspice failed (see {tag}.log in {workdir})")
    return log


def grab(log: str, pattern: str, tag: str, n: int = 1) -> list[float]:
    m = re.search(pattern, log)
    if not m:
        raise ModelError(f"{tag}: the print '{pattern}' is missing")
    try:
        vals = [float(m.group(i + 1)) for i in range(n)]
    except ValueError as exc:
        raise ModelError(f"{tag}: the print '{m.group(0)}' does not parse") from exc
    if not all(math.isfinite(v) for v in vals):
        raise ModelError(f"{tag}: the print '{m.group(0)}' is not a number")
    return vals


NUM = r"([-+0-9.eE]+)"


def phase_run(e: dict) -> dict:
    log = run_ngspice(e["SIGNOFF_DIR"], "model_phase",
                      command_deck("benches/blocks/phase_tran.sp", e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"]))
    (p1e,) = grab(log, r"clk->p1e\s+" + NUM, "phase")
    (p2,) = grab(log, r"clk pin fall -> p2 rise \(ns\):\s+" + NUM, "phase")
    (r,) = grab(log, r"clk->p2 fall\s+" + NUM, "phase")
    return {"td_p1e": p1e, "td_p2": p2, "td_r": r}


def ron_run(e: dict) -> dict:
    workdir = os.path.join(e["SIGNOFF_DIR"], "model_ron")
    os.makedirs(workdir, exist_ok=True)
    run_ngspice(workdir, "model_ron",
                command_deck("benches/blocks/flip_boost.sp", e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"]))
    try:
        ron0, ron1, ron2 = boost.model_fit(os.path.join(workdir, "flip_boost.raw"))
    except (boost.BoostError, RawError) as exc:
        raise ModelError(f"ron: {exc}") from exc
    return {"ron0": ron0, "ron1": ron1, "ron2": ron2}


def step_deck(e: dict, dstep: float, tstep: str = "10p", shunt: bool = False, extra: str = "") -> str:
    cells = netlist_cells(e["SIGNOFF_NETLIST"])
    # the operating point by Newton, as in the loop bench: a transient op cannot act through the 1 GH
    # closures and left the output common mode at 0.92 V (tt) and 1.03 V (ss_cold), 2026-12-25
    control = [".control", "set noaskquit", f"tran {tstep} 180n", "write step.raw v(voutp) v(voutn)", ".endc"]
    with open(e["SIGNOFF_HEADER"]) as fh:
        hdr = fh.read().splitlines()
    body = []
    for inc in ("design/trim_codes.spice", "benches/ibias.inc", "benches/trim.inc"):
        body += project_lines(inc, cells)
    # the loop bench's options: with reltol=1e-4 source stepping failed at ss_cold and the fallback
    # transient op left the output common mode at 1.04 V
    body += [f".param dstep={dstep}", ".options method=gear gminsteps=0 itl1=100" + (" rshunt=1e12" if shunt else "")
             + extra]
    body += project_lines("benches/hold_loop.inc", cells)
    title = f"model step: hold configuration, {dstep * 1e3:g} mV differential step at the break"
    return "\n".join([title] + hdr + [f".include {e['SIGNOFF_NETLIST']}"] + body + control + [".end"]) + "\n"


VCM = 0.6


def read_step(workdir: str, tag: str) -> tuple[np.ndarray, np.ndarray]:
    plots = rawfile.read_raw(os.path.join(workdir, tag, "step.raw"))
    p = plots[0] if isinstance(plots, list) else plots
    t = np.array([x.real if isinstance(x, complex) else x for x in p.signal("time")])
    vp, vn = np.array(p.signal("v(voutp)")), np.array(p.signal("v(voutn)"))
    cm0 = 0.5 * (vp[0] + vn[0])
    if abs(cm0 - VCM) > 0.05:
        raise ModelError(f"{tag}: the operating point is not the hold's: output common mode {cm0:.3f} V")
    return t, vp - vn


def step_run(e: dict, dstep: float, tag: str) -> tuple[np.ndarray, np.ndarray]:
    workdir = os.path.join(e["SIGNOFF_DIR"], tag)
    os.makedirs(workdir, exist_ok=True)
    # each failed run is tried once more: with a tenth of the time step (with Rz shorted, the planted fault,
    # the 10 ps run stopped on "timestep too small" at the bench's ibias mirror, tt, 2026-12-25), then with a
    # 1 TOhm shunt from every node (at ss_cold with the 24-finger first divider both stopped at t = 0 on ibp,
    # the ibias node between 2 kOhm and a zero-volt source, which has no capacitance; 0.6 pA a node), and
    # last with the shunt and reltol = 1e-4 (with the gate-boosted input switches all three stopped at
    # ff_hot at the first time point on the bench's ibias mirror, ibm; by hand on that deck the shunt with
    # reltol = 1e-4 ran through, 2026-12-26)
    tries = [("step", "10p", False, ""), ("step_retry", "1p", False, ""), ("step_shunt", "10p", True, ""),
             ("step_shunt_reltol", "10p", True, " reltol=1e-4")]
    for i, (name, tstep, shunt, extra) in enumerate(tries):
        try:
            run_ngspice(workdir, name, step_deck(e, dstep, tstep, shunt, extra))
            break
        except ModelError:
            if i == len(tries) - 1:
                raise
            print(f"{tag}: ngspice failed (see {tag}/{name}.log); once more as {tries[i + 1][0]}")
    return read_step(e["SIGNOFF_DIR"], tag)


def _rising(t: np.ndarray, frac: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """frac against t made monotone (running maximum), for interpolating the time of a level."""
    m = np.maximum.accumulate(frac)
    keep = np.concatenate(([True], np.diff(m) > 0))
    if keep.sum() < 2 or m[-1] < 0.5:
        raise ModelError("step: the large step's output does not reach half its change")
    return m[keep], t[keep]


H_STEP = 0.05e-9     # s, the model's integration step (model/croft_hold.sv, dt)
EXPM_NORM = 0.05     # exp(M h): M h halved until its row norm is below this, then 12 Taylor terms, then squared back


def expm(m: np.ndarray) -> np.ndarray:
    """exp of each square matrix of m (shape (..., n, n)) as the model's expm task computes it: halved s times
    until its largest row sum of magnitudes is below EXPM_NORM, a Taylor series of 12 terms, squared s times."""
    norm = np.abs(m).sum(axis=-1).max(axis=-1)
    s = np.zeros(norm.shape, dtype=int)
    while True:
        big = norm / 2.0 ** s > EXPM_NORM
        if not big.any():
            break
        s += big
    ms = m / (2.0 ** s)[..., None, None]
    eye = np.broadcast_to(np.eye(m.shape[-1]), m.shape)
    e, term = eye.copy(), eye.copy()
    for k in range(1, 13):
        term = term @ ms / k
        e = e + term
    for i in range(int(s.max(initial=0))):
        e = np.where((i < s)[..., None, None], e @ e, e)
    return e


def loop_matrices(wc: np.ndarray, wp2: np.ndarray, wp3: np.ndarray, wz: np.ndarray, a0beta: float,
                  h: float = H_STEP) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The hold loop's one-step matrices (model/croft_hold.sv, HOLD LOOP) for arrays of its parameters, states
    x = (a, b, vo): F = exp(M h) of the linear loop, x' = M (x - xs); and while a slews, Fs = exp(Ms h), b and vo
    following a, with gs the change that a unit ramp of a makes in one step (x(t + h) = Fs x + ramp gs)."""
    w1 = wc / a0beta
    k = wp2 / wz
    z = np.zeros_like(wc)
    one = np.ones_like(wc)
    rows_b = [wp2, -wp2, z, z]                  # b' = wp2 (a - b)
    rows_vo = [wp3 * k, wp3 * (1 - k), -wp3, z]  # vo' = wp3 (b + b'/wz - vo)
    m = np.stack([np.stack(r, axis=-1) for r in ([-w1, z, -wc, z], rows_b, rows_vo, [z, z, z, z])], axis=-2)
    ms = np.stack([np.stack(r, axis=-1) for r in ([z, z, z, one], rows_b, rows_vo, [z, z, z, z])], axis=-2)
    f = expm(m * h)[..., :3, :3]
    es = expm(ms * h)
    return f, es[..., :3, :3], es[..., :3, 3]


def hold_errors(t: np.ndarray, wc: np.ndarray, wp2: np.ndarray, wp3: np.ndarray, wz: np.ndarray, sr: float,
                ff: float, a0beta: float) -> np.ndarray:
    """The model's hold equations (model/croft_hold.sv, HOLD LOOP, same step and update) after a unit step
    from rest, for arrays of wc, wp2, wp3 and wz at once: the error against the settled value at the times t
    (s, ascending, from the step), one column per parameter set. sr is in units of the step per second."""
    wc, wp2, wp3, wz = (np.asarray(x, dtype=float) for x in np.broadcast_arrays(wc, wp2, wp3, wz))
    h = H_STEP
    f, fs, gs = loop_matrices(wc, wp2, wp3, wz, a0beta, h)
    w1 = wc / a0beta
    vss = a0beta / (1.0 + a0beta)
    x = np.zeros(wc.shape + (3,))
    x[..., 1:] = ff                 # the flip's feedthrough: b and vo jump, a starts from rest
    n = int(np.ceil(t[-1] / h)) + 1
    out = np.empty((len(t),) + wc.shape)
    grid = np.arange(n + 1) * h
    j = 0
    for i in range(1, n + 1):
        ds = w1 * (a0beta * (1.0 - x[..., 2]) - x[..., 0])
        ramp = np.clip(ds, -sr, sr)
        slewing = (ds != ramp)[..., None]
        x_s = np.einsum("...ij,...j->...i", fs, x) + ramp[..., None] * gs
        x_l = vss + np.einsum("...ij,...j->...i", f, x - vss)
        prev = x[..., 2]
        x = np.where(slewing, x_s, x_l)
        while j < len(t) and t[j] <= grid[i]:
            r = (t[j] - grid[i - 1]) / h
            out[j] = vss - (prev + r * (x[..., 2] - prev))
            j += 1
    return out / vss


FIT_NAMES = ("wc", "wp2", "wp3", "wz")
FIT_RATIO_MAX = 100.0    # wp2, wp3 and wz lie between wc and this many times wc
N_STARTS = 12            # the coarse grid's best points, each refined by Levenberg-Marquardt
LM_ITERS = 40


def fit_hold(t: np.ndarray, err: np.ndarray, sr: float, ff: float, a0beta: float) -> tuple[float, ...]:
    """wc, wp2, wp3 and wz of the model's hold loop (with its slew limit and feedthrough) whose error matches
    err (relative to the step, t from the step) from the first time |err| is below FIT_HI to the last time
    it is above FIT_LO, by least squares on the error relative to its own size (floored at FIT_LO, so an
    overshoot through zero is weighed fairly). wp2, wp3 and wz lie between wc and FIT_RATIO_MAX wc, wp2 no
    higher than wp3 (the two poles are interchangeable). A coarse grid; its N_STARTS best points refined
    together by Levenberg-Marquardt in the logarithms of (wc, wp2/wc, wp3/wp2, wz/wc); returns wc, wp2, wp3,
    wz and the rms misfit in that measure."""
    small = np.where(np.abs(err) < FIT_HI)[0]
    above = np.where(np.abs(err) > FIT_LO)[0]
    if len(small) == 0 or len(above) == 0 or above[-1] <= small[0] + 10:
        raise ModelError("step: the large step's settling does not span the fit window")
    sel = slice(small[0], above[-1] + 1)
    ts, es = t[sel][::10], err[sel][::10]
    w = 1.0 / (np.abs(es) + FIT_LO)
    slope = -np.polyfit(ts, np.log(np.abs(es) + FIT_LO), 1)[0]
    umax = math.log(FIT_RATIO_MAX)

    def clip(u: np.ndarray) -> np.ndarray:
        """u = log(wc, wp2/wc, wp3/wp2, wz/wc) held inside the bounds."""
        u = u.copy()
        u[:, 1] = np.clip(u[:, 1], 0.0, umax)
        u[:, 2] = np.clip(u[:, 2], 0.0, umax - u[:, 1])
        u[:, 3] = np.clip(u[:, 3], 0.0, umax)
        return u

    def residuals(u: np.ndarray) -> np.ndarray:
        """The weighted misfit at each sample (rows) of each parameter set (columns) of u."""
        wc = np.exp(u[:, 0])
        wp2 = wc * np.exp(u[:, 1])
        out = np.empty((len(ts), len(u)))
        for i in range(0, len(u), 2000):
            b = slice(i, i + 2000)
            with np.errstate(all="ignore"):
                m = hold_errors(ts, wc[b], wp2[b], wp2[b] * np.exp(u[b, 2]), wc[b] * np.exp(u[b, 3]), sr, ff,
                                a0beta)
            out[:, b] = (m - es[:, None]) * w[:, None]
        out[~np.isfinite(out)] = 1e3
        return out

    axes = (np.log(slope * np.geomspace(1 / 3, 3, 13)), np.linspace(0.0, math.log(10.0), 9),
            np.linspace(0.0, math.log(30.0), 9), np.linspace(0.0, math.log(30.0), 9))
    u = clip(np.stack([g.ravel() for g in np.meshgrid(*axes, indexing="ij")], axis=1))
    cost = np.mean(residuals(u) ** 2, axis=0)
    u = u[np.argsort(cost)[:N_STARTS]]
    r = residuals(u)
    cost = np.mean(r ** 2, axis=0)
    lam = np.full(len(u), 1e-2)
    eps = 1e-4
    for _ in range(LM_ITERS):
        k = len(u)
        # the Jacobian by forward differences, every start at once
        du = np.repeat(u, 4, axis=0) + eps * np.tile(np.eye(4), (k, 1))
        jac = (residuals(du).reshape(len(ts), k, 4) - r[:, :, None]) / eps
        a = np.einsum("nki,nkj->kij", jac, jac)
        g = np.einsum("nki,nk->ki", jac, r)
        # three damping factors tried at once; the best that lowers the cost is taken
        trials = []
        for f in (0.1, 1.0, 10.0):
            d = a + (lam * f)[:, None, None] * np.eye(4) * (np.einsum("kii->ki", a)[:, :, None] + 1e-12)
            trials.append(clip(u - np.linalg.solve(d, g[:, :, None])[:, :, 0]))
        rt = residuals(np.concatenate(trials))
        ct = np.mean(rt ** 2, axis=0).reshape(3, k)
        best = np.argmin(ct, axis=0)
        better = ct[best, np.arange(k)] < cost
        idx = best * k + np.arange(k)
        u = np.where(better[:, None], np.concatenate(trials)[idx], u)
        r = np.where(better[None, :], rt[:, idx], r)
        cost = np.where(better, ct[best, np.arange(k)], cost)
        lam = np.where(better, lam * np.array([0.1, 1.0, 10.0])[best] / 3.0, lam * 10.0)
        if np.all(lam > 1e6):
            break
    i = int(np.argmin(cost))
    if not math.isfinite(cost[i]):
        raise ModelError("step: no hold loop of the model fits the large step's settling")
    wc = math.exp(u[i, 0])
    wp2 = wc * math.exp(u[i, 1])
    return wc, wp2, wp2 * math.exp(u[i, 2]), wc * math.exp(u[i, 3]), math.sqrt(cost[i])


def step_change(t: np.ndarray, vo: np.ndarray) -> tuple[float, float]:
    pre = vo[t < T_STEP - 0.1e-9]
    if len(pre) == 0:
        raise ModelError("step: no samples before the step")
    v0, dv = pre[-1], vo[-1] - pre[-1]
    if abs(dv) < 1e-6:
        raise ModelError("step: the output did not move")
    return v0, dv


def step_runs(e: dict) -> dict:
    """The small step (beta) and the large one, sized as the hold's own step at the amplifier's input."""
    t, vo = step_run(e, SMALL_STEP, "model_step_small")
    v0, dv = step_change(t, vo)
    beta = SMALL_STEP / abs(dv)
    tl, vl = step_run(e, HOLD_STEP * beta, "model_step_large")
    v0, dl = step_change(tl, vl)
    after = tl >= T_STEP + 10e-12
    return {"beta": beta, "_t": tl[after] - T_STEP, "_frac": (vl[after] - v0) / dl, "_dl": dl}


def loop_from_steps(steps: dict, a0: float) -> dict:
    tt, frac, dl, beta = steps["_t"], steps["_frac"], steps["_dl"], steps["beta"]
    # slew rate: the mean slope from 20 % to 50 % of the output's change, past the step's capacitive
    # feedthrough and before the loop's linear settling
    t20 = np.interp(0.2, *_rising(tt, frac))
    t50 = np.interp(0.5, *_rising(tt, frac))
    sr = 0.3 * abs(dl) / (t50 - t20)
    # feedthrough: the share of the change reached 0.3 ns after the step, before the loop acts
    ff = float(np.interp(0.3e-9, tt, frac))
    wc, wp2, wp3, wz, misfit = fit_hold(tt, 1.0 - frac, sr / abs(dl), ff, a0 * beta)
    return {"beta": beta, "wc": wc, "wp2": wp2, "wp3": wp3, "wz": wz, "fit_rms": misfit, "sr": sr, "ff": ff}


def gain_run(e: dict) -> dict:
    process = e["SIGNOFF_PROCESS"]
    code = sweep_k.committed_code(os.path.join(ROOT, "design", "trim_codes.spice"), process)
    if code is None:
        raise ModelError(f"gain: no code committed for {process}")
    hdr = sweep_k.header_lines(e["SIGNOFF_HEADER"])
    text = sweep_k.deck(hdr, e["SIGNOFF_NETLIST"], ROOT, float(e["SIGNOFF_TEMP"]), float(e["SIGNOFF_VDD"]),
                        [code], [0.0])
    log = run_ngspice(e["SIGNOFF_DIR"], "model_gain", text)
    if re.search(r"^BADOP", log, re.M):
        raise ModelError("gain: no operating point of the open loop at 0 V output")
    (g,) = grab(log, r"GAIN\s+\d+\s+\S+\s+" + NUM, "gain")
    if g <= 0:
        raise ModelError(f"gain: the first stage latches at code {code} (gain {g:.4g})")
    return {"a0": g, "code": code}


def noise_run(e: dict) -> dict:
    log = run_ngspice(e["SIGNOFF_DIR"], "model_noise",
                      command_deck("benches/noise.sp", e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"]))
    (n,) = grab(log, r"noise_uvrms\s*=\s*" + NUM, "noise")
    return {"noise": n * 1e-6}


def block_runs(e: dict, noise: bool = True, workers: int = WORKERS) -> dict:
    """Every block run of the model at this corner, `workers` at a time; then the loop's fit."""
    jobs = [step_runs, phase_run, ron_run, gain_run] + ([noise_run] if noise else [])
    params: dict = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for part in [pool.submit(j, e) for j in jobs]:
            params.update(part.result())
    params.update(loop_from_steps(params, params["a0"]))
    for k in [k for k in params if k.startswith("_")]:
        del params[k]
    params["wt"] = params["wc"]
    return params


MODEL_SOURCES = ["model/drive.sv", "model/croft_hold.sv", "rtl/wake_seq.sv"]
PLUSARGS = ["a0", "beta", "wc", "wp2", "wp3", "wz", "sr", "ff", "wt", "td_p1e", "td_p2", "td_r", "ron0", "ron1", "ron2", "noise"]


def run_model(workdir: str, params: dict, mode: str, out: str, extra: list[str] | None = None,
              timeout: int = 1800) -> str:
    """Compile the model with its drive module and run it; returns the path of its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    vvp = os.path.join(workdir, "model.vvp")
    res = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, s) for s in MODEL_SOURCES],
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise ModelError(f"iverilog failed: {res.stdout}{res.stderr}")
    args = [f"+{k}={params[k]:.9g}" for k in PLUSARGS if k in params]
    args += [f"+mode={mode}", f"+out={out}"] + (extra or [])
    try:
        res = subprocess.run(["vvp", "-n", vvp] + args, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"the model run timed out after {timeout} s") from exc
    if res.returncode != 0 or "$finish called" not in res.stdout + res.stderr:
        raise ModelError(f"the model run failed: {res.stdout}{res.stderr}")
    path = os.path.join(workdir, out)
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        raise ModelError(f"the model run wrote no {out}")
    return path


def print_params(params: dict) -> None:
    print("model parameters from the block runs at this corner:")
    print(f"  a0 {params['a0']:.4g} (code {params.get('code')}), beta {params['beta']:.4f}, "
          f"wc {params['wc']:.4g} rad/s ({params['wc'] / 2 / math.pi / 1e6:.2f} MHz), "
          f"wp2 {params['wp2']:.4g} rad/s ({params['wp2'] / 2 / math.pi / 1e6:.1f} MHz), "
          f"wp3 {params['wp3']:.4g} rad/s ({params['wp3'] / 2 / math.pi / 1e6:.1f} MHz), "
          f"wz {params['wz']:.4g} rad/s ({params['wz'] / 2 / math.pi / 1e6:.1f} MHz), "
          f"fit rms {params['fit_rms']:.4f} of the error, feedthrough {params['ff']:.4f}")
    print(f"  slew rate {params['sr'] / 1e6:.2f} V/us, td_p1e {params['td_p1e']:.3f} ns, td_p2 {params['td_p2']:.3f} ns, "
          f"td_r {params['td_r']:.3f} ns")
    print(f"  input switch ron {params['ron0']:.1f} + {params['ron1']:.1f} u + {params['ron2']:.1f} u^2 Ohm"
          + (f", sampled noise {params['noise'] * 1e6:.1f} uVrms" if "noise" in params else ""))
