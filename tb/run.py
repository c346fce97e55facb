"""Compiles and runs the sequencing logic's Icarus benches and prints their figures.

Usage: python3 tb/run.py [--out DIR]
The self-checking bench around the model (tb/tb_wake_seq.sv) prints failures = N, the reset test of
wake_seq alone (tb/reset_test.sv) prints unknown_outputs = N. Each bench's output is passed through.
The exit status is non-zero when a compile or a run fails or a figure line is missing or repeated.
Work files go to DIR, else $SIGNOFF_DIR, else build/logic.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name, top file, the other sources, plusargs, figure
BENCHES = [
    ("tb_wake_seq", "tb/tb_wake_seq.sv", ["model/croft_hold.sv", "rtl/wake_seq.sv"],
     # sequencing is judged on the noise-free model; the sampled noise is the sndr bench's
     ["+noise=0"], "failures"),
    ("reset_test", "tb/reset_test.sv", ["rtl/wake_seq.sv"], [], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer that `text` prints as `name = N`; a missing, repeated or malformed line fails."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name}, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is {found[0]}, not a count")
    return int(found[0])


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found")
    return path


def run_bench(work, name, top, sources, plusargs, fig):
    vvp_file = os.path.join(work, name + ".vvp")
    files = [os.path.join(ROOT, f) for f in [top] + sources]
    for f in files:
        if not os.path.isfile(f):
            raise BenchError(f"{f} missing")
    comp = subprocess.run([tool("iverilog"), "-g2012", "-o", vvp_file] + files,
                          capture_output=True, text=True)
    sys.stdout.write(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not os.path.isfile(vvp_file):
        raise BenchError(f"{name}: iverilog failed ({comp.returncode})")
    sim = subprocess.run([tool("vvp"), "-n", vvp_file] + plusargs, capture_output=True, text=True,
                         cwd=work)
    sys.stdout.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{name}: vvp failed ({sim.returncode})")
    if "$finish called" not in sim.stdout + sim.stderr:
        raise BenchError(f"{name}: the run did not reach $finish")
    return figure(sim.stdout, fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="folder for the compiled benches")
    args = ap.parse_args(argv)
    work = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    try:
        for bench in BENCHES:
            run_bench(work, *bench)
    except BenchError as err:
        print(f"logic bench failed: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
