"""Command bench model: the real-number model of Croft-Hold against the transistors at one corner
(Croft-Hold architecture, "Model"; design review D1).

At the corner it runs the model's block simulations (scripts/model_params.py), the transistor hold bench
(benches/hold.sp: the extracted core and the other blocks, step of 0.4 V differential, the 12th hold
stretched to 2.25 us) and the model on the same stimulus in Icarus (model/drive.sv, mode hold). Both
errors are timed from the clk pin's falling edge and taken against each run's own stretched end. The
figure is the larger model-against-transistor difference of the settling error at 45 ns and at the time
the transistor error last crosses 0.05 % of 0.8 V:

    settle_diff_pct = max(|e_m(45 ns) - e_t(45 ns)|, |e_m(t*) - e_t(t*)|) / 0.8 V * 100

The model runs here without its noise: the transistor transient has none. A block run or a model run that
fails, or a print or file that is missing, exits with status 2.
"""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import model_params as mp
import rawfile
import settle

READ_NS = 45.0
LIMIT = 0.05 / 100 * mp.FULL_SCALE        # 400 uV: where the transistor error last crosses it


def transistor_hold(e: dict) -> tuple[np.ndarray, np.ndarray]:
    """Error of the transistor hold against its stretched end, from the clk pin's last falling edge."""
    workdir = os.path.join(e["SIGNOFF_DIR"], "hold")
    os.makedirs(workdir, exist_ok=True)
    mp.run_ngspice(workdir, "hold", mp.command_deck("benches/hold.sp", e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"]))
    plots = rawfile.read_raw(os.path.join(workdir, "hold.raw"))
    p = plots[0] if isinstance(plots, list) else plots
    t = [x.real if isinstance(x, complex) else x for x in p.signal("time")]
    clk = p.signal("v(clk)")
    vd = np.array(p.signal("v(voutp)")) - np.array(p.signal("v(voutn)"))
    t_fall = settle.last_falling_edge(t, clk)
    t = np.array(t)
    if t[-1] - t_fall < settle.MIN_STRETCH:
        raise mp.ModelError("the transistor hold is not stretched far enough")
    return (t - t_fall) * 1e9, vd - vd[-1]


def read_hold_record(path: str) -> tuple[np.ndarray, np.ndarray]:
    """The model's hold record (model/drive.sv, mode hold): time from the clk fall (ns) and the error
    against its end value (V)."""
    ts, vs, end = [], [], None
    with open(path) as fh:
        for line in fh:
            f = line.split()
            try:
                if f and f[0] == "end":
                    end = float(f[2])
                elif len(f) == 2:
                    ts.append(float(f[0]))
                    vs.append(float(f[1]))
                else:
                    raise ValueError
            except (ValueError, IndexError) as exc:
                raise mp.ModelError(f"{path}: the line '{line.strip()}' does not parse") from exc
    if end is None or not ts:
        raise mp.ModelError(f"{path}: no record or no end value")
    return np.array(ts), np.array(vs) - end


def model_hold(workdir: str, params: dict) -> tuple[np.ndarray, np.ndarray]:
    return read_hold_record(mp.run_model(workdir, {k: v for k, v in params.items() if k != "noise"}, "hold",
                                         "model_hold.out"))


def last_crossing(t: np.ndarray, err: np.ndarray, level: float) -> float:
    above = np.where(np.abs(err) >= level)[0]
    if len(above) == 0:
        raise mp.ModelError("the transistor error never reaches 0.05 % of 0.8 V")
    i = above[-1]
    if i + 1 >= len(t):
        raise mp.ModelError("the transistor error is still above 0.05 % of 0.8 V at the end")
    a, b = abs(err[i]), abs(err[i + 1])
    return float(t[i] + (a - level) / (a - b) * (t[i + 1] - t[i]))


def agreement(tt: np.ndarray, et: np.ndarray, tm: np.ndarray, em: np.ndarray) -> dict:
    t_star = last_crossing(tt, et, LIMIT)
    out = {"t_star_ns": t_star}
    for name, at in (("45ns", READ_NS), ("tstar", t_star)):
        e_t = float(np.interp(at, tt, et))
        e_m = float(np.interp(at, tm, em))
        out[name] = (e_t, e_m, abs(e_m - e_t))
    out["settle_diff_pct"] = max(out["45ns"][2], out["tstar"][2]) / mp.FULL_SCALE * 100
    return out


def main() -> int:
    try:
        e = mp.env()
        with ThreadPoolExecutor(max_workers=2) as pool:
            hold = pool.submit(transistor_hold, e)
            params = mp.block_runs(e, noise=False)
            tt, et = hold.result()
        mp.print_params(params)
        tm, em = model_hold(e["SIGNOFF_DIR"], params)
        r = agreement(tt, et, tm, em)
    except (mp.ModelError, rawfile.RawError, ValueError, OSError) as exc:
        print(f"model.py: {exc}", file=sys.stderr)
        return 2
    print("settling error from the clk pin's fall, transistors against the model (uV):")
    for ns in (5, 10, 15, 20, 25, 30, 35, 45):
        print(f"  {ns:3d} ns  {np.interp(ns, tt, et) * 1e6:12.2f}  {np.interp(ns, tm, em) * 1e6:12.2f}")
    for name, label in (("45ns", f"{READ_NS:g} ns"), ("tstar", f"t* = {r['t_star_ns']:.2f} ns")):
        e_t, e_m, d = r[name]
        print(f"at {label}: transistors {e_t * 1e6:.2f} uV, model {e_m * 1e6:.2f} uV, difference {d * 1e6:.2f} uV")
    print(f"settle_diff_pct = {r['settle_diff_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
