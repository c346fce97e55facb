"""Command bench sndr: SNDR of the real-number model of Croft-Hold on a long coherent sine near Nyquist
(Croft-Hold specification, stretch row model SNDR; architecture, "Model").

At the corner it runs the model's block simulations (scripts/model_params.py, the noise bench's estimate
included), then the model (model/drive.sv, mode sine) on N = 4096 samples at 10 MS/s of a full-scale
sine (0.8 Vpp differential) in the odd bin M coprime with N nearest 0.49 fs, with its seeded sampled
noise, each held value read 45 ns after its clk fall. SNDR, SNR and THD come from scripts/spectrum.py;
`sndr_db` is the figure. Near Nyquist the model's linearity comes from the sampling network's level-
dependent time constant, (source resistance + input switch ron(level)) * Cs, ron from the block run.

At tt and ss_cold the same bench also runs a short transistor record of the whole circuit
(benches/sndr_tran.sp: 64 coherent samples, bin 31, after the deck's lead-in of `.param wake` periods) and
the model without its noise on that record, with the same lead-in so that the two records line up; the
transistors' SNDR is the figure `tran_sndr_db`, the model's and both THDs are text. At most two ngspice
runs go at once: the transistor record and the block runs one at a time beside it, or the block runs two
at a time where no record runs. `--tran-step` runs the record in another time step for a one-off check of
the step; the sign-off runs the deck's own.
"""
from __future__ import annotations

import argparse
import os
import re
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
TRAN_DECK = "benches/sndr_tran.sp"
TRAN_CORNERS = ("tt", "ss_cold")       # the corners of the transistor record (row tran_sndr)
N_TRAN, M_TRAN = 64, 31                # its samples and bin
T_CLK, T_FALL0 = 100e-9, 50e-9         # the deck's clk: falls at 50 ns + k 100 ns
NGSPICE_AT_ONCE = 2


def model_record(workdir: str, params: dict, n: int, m: int, out: str, noise: bool, wake: int) -> np.ndarray:
    p = dict(params) if noise else {k: v for k, v in params.items() if k != "noise"}
    path = mp.run_model(workdir, p, "sine", out,
                        [f"+n={n}", f"+m={m}", f"+amp={AMP}", f"+seed={SEED}", f"+wake={wake}"])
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


def tran_deck_text() -> str:
    with open(os.path.join(mp.ROOT, TRAN_DECK)) as fh:
        return fh.read()


def transistor_record(e: dict, wake: int, step: str | None) -> sndr_tran.HeldRecord:
    workdir = os.path.join(e["SIGNOFF_DIR"], "sndr_tran")
    os.makedirs(workdir, exist_ok=True)
    text = mp.command_deck(TRAN_DECK, e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"])
    if step is not None:
        text = sndr_tran.set_param(text, "tran_step", step)
    mp.run_ngspice(workdir, "sndr_tran", text)
    rec = sndr_tran.held_record(os.path.join(workdir, "sndr_tran.raw"), n=N_TRAN)
    # the model's record starts at fall `wake`: so must this one
    first = T_FALL0 + wake * T_CLK
    if abs(rec.falls[0] - first) > 1e-9 or abs(rec.period - T_CLK) > 1e-3 * T_CLK:
        raise ValueError(f"the transistor record starts at {rec.falls[0] * 1e9:.3f} ns in steps of "
                         f"{rec.period * 1e9:.3f} ns, not at fall {wake} ({first * 1e9:.0f} ns) in steps of "
                         f"{T_CLK * 1e9:.0f} ns as the model's")
    return rec


def is_time_step(step: str) -> bool:
    """True for a positive ngspice time such as 0.25n or 2.5e-10."""
    return re.fullmatch(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[fpnu]?", step, re.I) is not None and \
        float(re.sub(r"[fpnu]$", "", step, flags=re.I)) > 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--tran-step", metavar="STEP",
                    help="time step of the transistor record, as in ngspice (0.25n); default: the deck's")
    args = ap.parse_args(argv)
    try:
        if args.tran_step is not None and not is_time_step(args.tran_step):
            raise ValueError(f"--tran-step {args.tran_step} is not a time step such as 0.25n")
        e = mp.env()
        deck = tran_deck_text()
        wake = sndr_tran.lead_in(deck)
        step = args.tran_step or sndr_tran.deck_param(deck, "tran_step")
        run_tran = e["SIGNOFF_CORNER"] in TRAN_CORNERS
        with ThreadPoolExecutor(max_workers=1) as pool:
            tran = pool.submit(transistor_record, e, wake, args.tran_step) if run_tran else None
            params = mp.block_runs(e, noise=True, workers=NGSPICE_AT_ONCE - 1 if tran else NGSPICE_AT_ONCE)
            rec_t = tran.result() if tran else None
        mp.print_params(params)
        m = spectrum.coherent_bin(N, FS, F_NEAR)
        print(f"model record: {N} samples, bin {m} ({spectrum.coherent_frequency(N, FS, m) / 1e6:.4f} MHz), "
              f"{AMP * 2:g} Vpp differential, sampled noise {params['noise'] * 1e6:.1f} uVrms, seed {SEED}")
        res = spectrum.analyse(model_record(e["SIGNOFF_DIR"], params, N, m, "model_sine.out", noise=True, wake=wake),
                               N, m)
        print(res.summary())
        if rec_t is not None:
            rt = spectrum.analyse(rec_t.held, N_TRAN, M_TRAN)
            rm = spectrum.analyse(model_record(e["SIGNOFF_DIR"], params, N_TRAN, M_TRAN, "model_sine64.out",
                                               noise=False, wake=wake), N_TRAN, M_TRAN)
            print(f"{N_TRAN}-sample record, bin {M_TRAN}, falls {rec_t.falls[0] * 1e9:.1f} to "
                  f"{rec_t.falls[-1] * 1e9:.1f} ns after a lead-in of {wake} periods, transistors in {step} steps, "
                  f"no noise in either: transistors SNDR {rt.sndr_db:.2f} dB (THD {rt.thd_db:.2f} dB), "
                  f"model SNDR {rm.sndr_db:.2f} dB (THD {rm.thd_db:.2f} dB)")
        else:
            print(f"no transistor record at {e['SIGNOFF_CORNER']}: it runs at {' and '.join(TRAN_CORNERS)}")
    except (mp.ModelError, rawfile.RawError, spectrum.SpectrumError, ValueError, OSError) as exc:
        print(f"sndr.py: {exc}", file=sys.stderr)
        return 2
    print(f"sndr_db = {res.sndr_db:.4f}")
    if rec_t is not None:
        print(f"tran_sndr_db = {rt.sndr_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
