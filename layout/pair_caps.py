"""Prints each p/n pair's wiring capacitance in an extracted drawn block (Magic's coupling capacitors,
summed over every other net) and the difference in %, then the couplings whose mirror image differs most.
The block is named by the netlist's .subckt line; each drawn block has its table of twin nets below.
Usage: signoff extract CONFIG CELL; python3 layout/pair_caps.py [build/extracted/CELL.spice]"""
import re
import sys

NET = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/pfa_stage.spice"
# each drawn block's twin nets, side A (left of the axis) to side B
PAIRS = {
    "pfa_stage": [("xp", "xn"), ("o1n", "o1p"), ("c1n", "c1p"), ("ga", "gb"), ("n1a", "n1b"), ("p2a", "p2b"),
                  ("sba", "sbb")] + [("ka%d" % i, "kb%d" % i) for i in (1, 2, 3)]
                 + [("da%d" % i, "db%d" % i) for i in range(6)],
    "cs_stage": [("o1p", "o1n"), ("voutp", "voutn"), ("zp", "zn"), ("nlp", "nln")],
    "flip_array": [("vinp", "vinn"), ("xp", "xn"), ("voutp", "voutn"), ("bpp", "bpn"), ("gp", "gn"), ("yp", "yn"),
                   ("xpb", "xnb"), ("qp", "qn"), ("kp", "kn")],
}
try:
    LINES = open(NET).read().splitlines()
except OSError as e:
    sys.exit("cannot read %s (%s)" % (NET, e))
CELL = next((l.split()[1] for l in LINES if l.lower().startswith(".subckt")), None)
if CELL not in PAIRS:
    sys.exit("%s: no table of twin nets for cell %s" % (NET, CELL))
PAIRS = PAIRS[CELL]
TWIN = {a: b for a, b in PAIRS}
TWIN.update({b: a for a, b in PAIRS})
UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12}

total, cap = {}, {}
for line in LINES:
    f = line.split()
    if len(f) == 4 and f[0].startswith("C"):
        m = re.match(r"([0-9.eE+-]+)([fap]?)F?$", f[3])
        c = float(m.group(1)) * UNIT.get(m.group(2), 1) * 1e15
        for n in f[1:3]:
            total[n] = total.get(n, 0.0) + c
        cap[frozenset(f[1:3])] = cap.get(frozenset(f[1:3]), 0.0) + c
if not total:
    sys.exit("no capacitors in " + NET)
print("%-10s %10s %10s %8s" % ("pair", "A fF", "B fF", "diff %"))
worst = 0.0
for a, b in PAIRS:
    ca, cb = total.get(a, 0.0), total.get(b, 0.0)
    d = 200 * (cb - ca) / (ca + cb) if ca + cb else 0.0
    worst = max(worst, abs(d))
    print("%-10s %10.2f %10.2f %+8.2f" % (a + "/" + b, ca, cb, d))
print("worst pair difference %.2f %%" % worst)
# couplings whose mirror image differs most (both nets swapped to their twins)
rows = []
for k, c in cap.items():
    nets = sorted(k)
    m = frozenset(TWIN.get(n, n) for n in nets)
    if m != k and tuple(nets) < tuple(sorted(m)):
        cm = cap.get(m, 0.0)
        rows.append((abs(c - cm), nets, c, cm))
print("largest mirror mismatches of couplings (fF):")
for dc, nets, c, cm in sorted(rows, key=lambda r: -r[0])[:8]:
    print("  %s-%s %.3f, twin %.3f" % (nets[0], nets[1], c, cm))
