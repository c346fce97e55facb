"""Command bench sndr: SNDR of the real-number model of Croft-Hold on a long coherent sine near Nyquist
(Croft-Hold specification, stretch row model SNDR; architecture, "Model").

At the corner it runs the model's block simulations (scripts/model_params.py, the noise bench's estimate
included), then the model (model/drive.sv, mode sine) on N = 4096 samples at 10 MS/s of a full-scale
sine (0.8 Vpp differential) in the odd bin M coprime with N nearest 0.49 fs, with its seeded sampled
noise, each held value read 45 ns after its clk fall. SNDR, SNR and THD come from scripts/spectrum.py;
`sndr_db` is the figure. Near Nyquist the model's linearity comes from the sampling network's level-
dependent time constant, (source resistance + input switch ron(level)) * Cs, ron from the block run.

At tt the same bench also runs a short transistor record of the whole circuit (benches/sndr_tran.sp: 64
coherent samples, bin 31) and the model without its noise on that record, and prints both SNDR figures as
text, so that the model's linearity is seen against the transistors'.
"""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import model_params as mp
import rawfile
import sndr_tran
import spectrum

FS = 10e6
N = 4096
F_NEAR = 0.49 * FS
AMP = 0.4                 # V differential peak: 0.8 Vpp
SEED = 1
N_TRAN, M_TRAN, WAKE_TRAN = 64, 31, 10    # the transistor record of benches/sndr_tran.sp


def model_record(workdir: str, params: dict, n: int, m: int, out: str, noise: bool) -> np.ndarray:
    p = dict(params) if noise else {k: v for k, v in params.items() if k != "noise"}
    path = mp.run_model(workdir, p, "sine", out,
                        [f"+n={n}", f"+m={m}", f"+amp={AMP}", f"+seed={SEED}", f"+wake={WAKE_TRAN}"])
    held = []
    with open(path) as fh:
        for line in fh:
            f = line.split()
            try:
                if len(f) != 3 or int(f[0]) != len(held):
                    raise ValueError
                held.append(float(f[2]))
            except ValueError as exc:
                raise mp.ModelError(f"{out}: the line '{line.strip()}' does not parse") from exc
    if len(held) != n:
        raise mp.ModelError(f"{out}: {len(held)} held values, {n} expected")
    return np.array(held)


def transistor_record(e: dict) -> np.ndarray:
    workdir = os.path.join(e["SIGNOFF_DIR"], "sndr_tran")
    os.makedirs(workdir, exist_ok=True)
    mp.run_ngspice(workdir, "sndr_tran",
                   mp.command_deck("benches/sndr_tran.sp", e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"]))
    return sndr_tran.held_record(os.path.join(workdir, "sndr_tran.raw"), n=N_TRAN).held


def main() -> int:
    try:
        e = mp.env()
        at_tt = e["SIGNOFF_CORNER"] == "tt"
        with ThreadPoolExecutor(max_workers=2) as pool:
            tran = pool.submit(transistor_record, e) if at_tt else None
            params = mp.block_runs(e, noise=True)
            held_t = tran.result() if tran else None
        mp.print_params(params)
        m = spectrum.coherent_bin(N, FS, F_NEAR)
        print(f"model record: {N} samples, bin {m} ({spectrum.coherent_frequency(N, FS, m) / 1e6:.4f} MHz), "
              f"{AMP * 2:g} Vpp differential, sampled noise {params['noise'] * 1e6:.1f} uVrms, seed {SEED}")
        res = spectrum.analyse(model_record(e["SIGNOFF_DIR"], params, N, m, "model_sine.out", noise=True), N, m)
        print(res.summary())
        if held_t is not None:
            rt = spectrum.analyse(held_t, N_TRAN, M_TRAN)
            rm = spectrum.analyse(model_record(e["SIGNOFF_DIR"], params, N_TRAN, M_TRAN, "model_sine64.out",
                                               noise=False), N_TRAN, M_TRAN)
            print(f"64-sample record, bin {M_TRAN}, no noise in either: transistors SNDR {rt.sndr_db:.2f} dB "
                  f"(THD {rt.thd_db:.2f} dB), model SNDR {rm.sndr_db:.2f} dB (THD {rm.thd_db:.2f} dB)")
    except (mp.ModelError, rawfile.RawError, spectrum.SpectrumError, ValueError, OSError) as exc:
        print(f"sndr.py: {exc}", file=sys.stderr)
        return 2
    print(f"sndr_db = {res.sndr_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
