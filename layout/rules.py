"""Measures latch-up tie distance and wide-metal spacing on the drawn core; exits non-zero on a violation."""
import json
import os
import sys

import klayout.db as db

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfa_stage.gds"
RULES = os.environ.get("PDK_ROOT", "/opt/pdk") + \
    "/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# the kit's wording (SG13G2 layout rules 5.16, 5.17, 7.2); values from the kit's rule table
WORDING = {
    "LU.b": "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie",
    "e": "Min. space of Metal{n} lines if, at least one line is wider than {w} um and the parallel run "
         "is more than {cr} um",
    "f": "Min. space of Metal{n} lines if, at least one line is wider than {w} um and the parallel run "
         "is more than {cr} um",
}
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0)}


def fail(msg, code=2):
    print("rules: " + msg)
    sys.exit(code)


if not os.path.isfile(GDS):
    fail("no layout: " + GDS)
try:
    rules = json.load(open(RULES))["drc_rules"]
except (OSError, ValueError, KeyError) as e:
    fail("cannot read the kit's rule table %s (%s)" % (RULES, e))
ly = db.Layout()
try:
    ly.read(GDS)
except RuntimeError as e:
    fail("cannot read %s (%s)" % (GDS, e))
tops = ly.top_cells()
if len(tops) != 1:
    fail("%s has %d top cells, not one" % (GDS, len(tops)))
top = tops[0]
um = 1.0 / ly.dbu


def region(name):
    li = ly.find_layer(*LAYERS[name])
    r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    return r.merged()


results = []   # (rule, wording, worst, limit, unit, ok)

# LU.b: the least tie distance that covers every N+ area, by growing the ties
nwell = region("nwell")
psd = region("psd")
activ = region("activ")
nplus = activ - psd - nwell
ties = (activ & psd) - nwell
lu = rules["LU_b"]
if nplus.is_empty():
    fail("no N+ active in PWell: nothing to measure")
if ties.is_empty():
    worst = float("inf")
else:
    lo, hi = 0.0, 400.0
    while hi - lo > 0.02:
        mid = (lo + hi) / 2
        if (nplus - ties.sized(int(mid * um), int(mid * um), 2)).is_empty():
            hi = mid
        else:
            lo = mid
    worst = hi
results.append(("LU.b", WORDING["LU.b"], worst, lu, "max", worst <= lu))

# M1.e, M1.f, M2.e, M2.f, M3.e, M3.f: every space to a wide part with a long parallel run
PROBE = 2.0
for n, key in ((1, "M1"), (2, "Mn"), (3, "Mn")):
    metal = region("m%d" % n)
    for sfx in ("e", "f"):
        space = rules["%s_%s" % (key, sfx)]
        w = rules["%s_%s_w" % (key, sfx)]
        cr = rules["%s_%s_cr" % (key, sfx)]
        half = int(round(w / 2 * um))
        wide = metal.sized(-half).sized(half)
        least = float("inf")
        if not wide.is_empty():
            pairs = metal.separation_check(wide, int(PROBE * um), False, db.Region.Projection, None,
                                           int((cr + 0.001) * um), None)
            for ep in pairs.each():
                least = min(least, ep.distance() / um)
        name = "M%d.%s" % (n, sfx)
        results.append((name, WORDING[sfx].format(n=n, w=w, cr=cr), least, space, "min", least >= space))

bad = 0
for name, text, worst, limit, kind, ok in results:
    shown = "none within %.1f um" % PROBE if worst == float("inf") else "%.3f um" % worst
    print("%-5s %s: worst %s (%s %.2f um) %s" % (name, text, shown, kind, limit, "ok" if ok else "VIOLATED"))
    bad += not ok
print("%s: %d of %d rules violated" % (GDS, bad, len(results)))
sys.exit(1 if bad else 0)
