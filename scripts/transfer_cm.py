"""Sample accuracy and output common mode with the input common mode off vcm (Croft-Hold review, finding T1).

The transfer_cm bench runs the transfer bench's staircase twice, with the input common mode at vcm + 0.1 V
(transfer_cm_hi.raw) and at vcm - 0.1 V (transfer_cm_lo.raw). For each raw file and each of the last N clk
falls (N = 9 unless told), this script reads, as scripts/transfer.py does, the held differential output
45 ns after the fall against the differential input at the fall, and at the same read point the output
common mode

    v_ocm = (v(voutp) + v(voutn)) / 2,   its distance from vcm = v_ocm - 0.6 V

It prints, as plain text, the input common mode found in the record, each level's input, held value, error
in % of 0.8 V and output common mode, then the worst error and the worst distance from vcm. No row judges
these figures yet, so none is printed as a named figure.

A missing, empty or garbled raw file, a missing signal, fewer holds than levels, or levels that do not span
the staircase stops it with a message and exit status 2 (the other file is still read and printed).
"""
from __future__ import annotations

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw  # noqa: E402
from settle import FULL_SCALE, HOLD_READ, interp  # noqa: E402
import transfer  # noqa: E402
from transfer import LEVELS, level_errors  # noqa: E402

VCM = 0.6                 # V, the vcm pin (benches/ports.inc)
RAWS = ("transfer_cm_hi.raw", "transfer_cm_lo.raw")


def cm_rows(t, clk, outp, outn, inp, inn, levels=LEVELS, after=HOLD_READ, vcm=VCM):
    """For each of the last `levels` holds: (t_fall, v_in, v_held, error in % of full scale, input common
    mode at the fall, output common mode at the read point, its distance from vcm)."""
    vout = [p - n for p, n in zip(outp, outn)]
    vin = [p - n for p, n in zip(inp, inn)]
    rows = []
    for f, v_in, v_held, err in level_errors(t, vin, vout, clk, levels=levels, after=after):
        icm = 0.5 * (interp(t, inp, f) + interp(t, inn, f))
        ocm = 0.5 * (interp(t, outp, f + after) + interp(t, outn, f + after))
        rows.append((f, v_in, v_held, err, icm, ocm, ocm - vcm))
    return rows


def report(path: str, rows) -> None:
    """Plain-text lines for one raw file."""
    icm = [r[4] for r in rows]
    print(f"{os.path.basename(path)}: input common mode {min(icm) * 1e3:.1f} to {max(icm) * 1e3:.1f} mV "
          f"(vcm {(sum(icm) / len(icm) - VCM) * 1e3:+.1f} mV)")
    for f, v_in, v_held, err, _, ocm, docm in rows:
        print(f"  clk fall {f * 1e9:.1f} ns: input {v_in * 1e3:+.2f} mV, held {v_held * 1e3:+.3f} mV, "
              f"error {(v_held - v_in) * 1e6:+.1f} uV ({err:+.5f} % of 0.8 V), "
              f"output common mode {ocm * 1e3:.2f} mV ({docm * 1e3:+.2f} mV from vcm)")
    worst = max(rows, key=lambda r: abs(r[3]))
    worst_cm = max(rows, key=lambda r: abs(r[6]))
    print(f"  worst held error {worst[3]:+.5f} % of 0.8 V, at input {worst[1] * 1e3:+.2f} mV")
    print(f"  worst output common mode {worst_cm[6] * 1e3:+.2f} mV from vcm, at input {worst_cm[1] * 1e3:+.2f} mV")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("raw", nargs="*",
                    help="raw files (default: transfer_cm_hi.raw and transfer_cm_lo.raw in $SIGNOFF_DIR)")
    transfer.add_record_args(ap)
    args = ap.parse_args(argv)
    raws = args.raw or [os.path.join(os.environ.get("SIGNOFF_DIR", "."), name) for name in RAWS]
    status = 0
    for raw in raws:
        try:
            plot = read_raw(raw)[0]
            t = [float(x) for x in plot.signal("time")]
            rows = cm_rows(t, plot.signal(args.clk), plot.signal(args.outp), plot.signal(args.outn),
                           plot.signal(args.inp), plot.signal(args.inn), levels=args.levels)
        except (RawError, ValueError) as exc:
            print(f"transfer_cm.py: {raw}: {exc}", file=sys.stderr)
            status = 2
            continue
        report(raw, rows)
    return status


if __name__ == "__main__":
    sys.exit(main())
