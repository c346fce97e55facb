"""Draws the cs_stage output stage from the kit's PCells (Croft-Hold architecture, "Drawn output stage and
sampling array")."""
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

# Side A (p) lies left of the axis, side B (n) right of it. Every unit is one PCell with its drain bar and gate
# pads on its "front" side, its source bar on the other. In an interdigitated row the A units face one channel
# and the B units the other, so no net of side A crosses one of side B; A nets leave the arrays on the left,
# B nets on the right, shared nets on both.
SIDE_A, SIDE_B = {"o1p", "voutp", "zp"}, {"o1n", "voutn", "zn"}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("cs_stage")
L = {n: ly.layer(*ld) for n, ld in [
    ("activ", (1, 0)), ("poly", (5, 0)), ("cont", (6, 0)), ("m1", (8, 0)), ("v1", (19, 0)), ("m2", (10, 0)),
    ("v2", (29, 0)), ("m3", (30, 0)), ("v3", (49, 0)), ("m4", (50, 0)), ("v4", (66, 0)), ("m5", (67, 0)),
    ("tv1", (125, 0)), ("tm1", (126, 0)), ("nwell", (31, 0)),
    ("m1pin", (8, 2)), ("m1txt", (8, 25)), ("m2pin", (10, 2)), ("m2txt", (10, 25)), ("m3pin", (30, 2)),
    ("m3txt", (30, 25))]}
WIRES = []      # (net, layer, box): what the crossing check reads
M2, M3 = [], []  # (net, box) of straps and trunks: the spacing check while drawing
P = 0.56        # track pitch: 0.3 wires 0.26 apart
GAP = 0.6       # between neighbours' footprints in a row


def box(layer, x0, y0, x1, y1, net=None):
    b = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(L[layer]).insert(b)
    if net:
        WIRES.append((net, layer, b))
    return b


def via(layer, x, y, net=None, pad=None):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if pad:   # landing pads of a stack: 0.16 um2, above Mn.d
        box(pad, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def free(store, net, b):
    for n, o in store:
        if n != net and o.enlarged(0.21, 0.21).overlaps(b):
            sys.exit("no layout written: %s at %s touches %s at %s" % (net, b, n, o))
    store.append((net, b))


def strap(net, x, ya, yb, va="v1", vb="v2"):
    """Metal2 from a Metal1 pin (via1) at ya to a Metal3 track (via2) at yb."""
    y0, y1 = min(ya, yb) - 0.15, max(ya, yb) + 0.15
    if y1 - y0 < 0.6:
        y1 = y0 + 0.6
    free(M2, net, box("m2", x - 0.15, y0, x + 0.15, y1, net))
    for v, yy in ((va, ya), (vb, yb)):
        if v:
            via(v, x, yy)


def trunk(net, y, x0, x1):
    x0, x1 = min(x0, x1) - 0.15, max(x0, x1) + 0.15
    if x1 - x0 < 0.6:
        x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
    free(M3, net, box("m3", x0, y - 0.15, x1, y + 0.15, net))


PCELLS = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


def put(cell, x, y, trans=db.DTrans.R0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, db.DVector(x, y))))


class Unit:
    """One MOS PCell: odd S/D columns (drains) to the front bar, even ones (sources) to the back bar, a poly
    bar on the front side with a gate contact at each end. up: front above the active."""
    PAD = 0.63    # beside the active for a gate contact

    def __init__(self, name, kind, w, l, ng, d, g, s, up=False):
        self.name, self.kind, self.nets, self.up = name, kind, (d, g, s), up
        self.cell = pcell(kind, {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        self.W = w / ng
        act = ly.layer(1, 0)
        self.wx = max(s.dbbox().right for s in self.cell.shapes(act).each())
        self.cols = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                            for s in self.cell.shapes(ly.layer(8, 0)).each()})
        self.width = self.wx + 2 * self.PAD

    def Y(self, v):
        return self.ay + (self.W - v if self.up else v)

    def place(self, x, ay):
        """x: left edge of the footprint, ay: bottom of the active."""
        self.x, self.ay = x, ay
        ax = self.ax = x + self.PAD
        W, Y = self.W, self.Y
        put(self.cell, ax, ay + W if self.up else ay, db.DTrans.M0 if self.up else db.DTrans.R0)
        d, g, s = self.nets
        for i, (c0, c1) in enumerate(self.cols):
            if i % 2:
                box("m1", ax + c0, Y(-1.08), ax + c1, Y(0.1), d)
            else:
                box("m1", ax + c0, Y(W - 0.1), ax + c1, Y(W + 0.54), s)
        x0, x1 = ax - 0.56, ax + self.wx + 0.56
        self.fbar = box("m1", x0, Y(-1.08), x1, Y(-0.78), d)
        self.bbar = box("m1", x0, Y(W + 0.24), x1, Y(W + 0.54), s)
        box("poly", ax - 0.63, Y(-0.48), ax + self.wx + 0.63, Y(-0.18))
        self.pads = []
        for cx in (ax - 0.41, ax + self.wx + 0.41):
            box("cont", cx - 0.08, Y(-0.41), cx + 0.08, Y(-0.25))
            box("m1", cx - 0.15, Y(-0.54), cx + 0.15, Y(-0.18), g)
            self.pads.append((cx, Y(-0.36)))
        self.xc = ax + self.wx / 2
        return self

    def pins(self, side, which="LR"):
        """(net, x, y) of the pins facing 'front' or 'back'; which: the gate pads wanted."""
        d, g, s = self.nets
        if side == "back":
            return [(s, self.xc, self.bbar.center().y)]
        out = [(d, self.xc, self.fbar.center().y)]
        return out + [(g,) + p for k, p in zip("LR", self.pads) if k in which]

    def facing(self, up):
        """The pins on the upper (up=True) or lower side of the row."""
        return self.pins("front" if up == self.up else "back")

    def tie(self, net, outer):
        """A dummy: bars and the outer gate pad joined on Metal1 at its outer end."""
        x0 = self.ax - 0.56 if outer == "L" else self.ax + self.wx + 0.26
        return box("m1", x0, min(self.Y(-1.08), self.Y(self.W + 0.54)), x0 + 0.3,
                   max(self.Y(-1.08), self.Y(self.W + 0.54)), net)


def row(units, ay, gap=GAP):
    """Places units left to right, centred on the axis."""
    x = -(sum(u.width for u in units) + gap * (len(units) - 1)) / 2
    for u in units:
        u.place(round(x, 3), ay)
        x += u.width + gap
    return units


def top_of(units):
    """The upper edge of a row: bars and pads lie within 1.08 of the active on either side."""
    return max(u.ay + u.W + 1.08 for u in units)


class Channel:
    """Metal3 tracks between two rows, one a net, and the Metal2 straps that reach them from the rows' pins."""

    def __init__(self, nets, y0):
        self.y = {n: round(y0 + i * P, 3) for i, n in enumerate(nets)}   # bottom to top
        self.xs = {n: [] for n in nets}
        self.top = y0 + (len(nets) - 1) * P

    def reach(self, pins):
        for net, x, yp in pins:
            # a strap of the same net from the other side lands within a via's spacing: one via, a bridge
            near = [v for v in self.xs[net] if abs(v - x) < 0.6]
            strap(net, x, yp, self.y[net], "v1", None if near else "v2")
            if near:
                yy = self.y[net]
                box("m2", min(x, near[0]) - 0.15, yy - 0.15, max(x, near[0]) + 0.15, yy + 0.15, net)
            self.xs[net].append(x)

    def draw(self, conn):
        for n, yy in self.y.items():
            xs = self.xs[n] + conn.get(n, [])
            for c in conn.get(n, []):
                via("v2", c, yy)
                CONN.setdefault((n, c), []).append(yy)
            trunk(n, yy, min(xs), max(xs))


CONN = {}    # (net, connector x): the track heights it joins


def tap(kind, x0, x1, y0, net, height=1.0):
    """A substrate (ptap1) or well (ntap1) strip with its Metal1."""
    put(pcell(kind, {"w": (x1 - x0) * 1e-6, "l": height * 1e-6}), x0, y0)
    return box("m1", x0 + 0.21, y0 + 0.03, x1 - 0.21, y0 + height - 0.03, net)


def to_strip(u, strip):
    """A source bar to the strip below or above it, on Metal1."""
    box("m1", u.xc - 0.4, u.bbar.center().y, u.xc + 0.4, strip.center().y, u.nets[2])


# ---------------------------------------------------------------- sizes (design/cs_stage.spice)
# Units of two or four fingers at the schematic's finger widths: PMOS 4u/0.5u, load 2u/1u, cascode 2u/0.13u.
def xp(side, up):
    return Unit("XP", "pmos", 16, 0.5, 4, *(("voutp", "o1p") if side == "A" else ("voutn", "o1n")), "vs", up=up)


def xk(side, up):
    return Unit("XK", "nmos", 8, 0.13, 4, *(("voutp", "vcas", "nlp") if side == "A" else ("voutn", "vcas", "nln")),
                up=up)


def xl(side):
    return Unit("XL", "nmos", 4, 1.0, 2, "nlp" if side == "A" else "nln", "vbn", "vss", up=True)


def dummy(kind, W, l, net, up):
    return Unit("DUM", kind, W, l, 1, net, net, net, up=up)


# ---------------------------------------------------------------- bias block (bottom, centred)
# Two NMOS rows under one PMOS row in its own well; each series device sits under its upper partner so that
# the shared source node is a straight strap.
S0 = tap("ptap1", -62.0, 62.0, 0.0, "vss")
b2 = row([Unit("XB1C", "nmos", 1, 0.13, 1, "nb1s", "pdab", "vss", up=True),
          Unit("XB4C", "nmos", 1, 0.13, 1, "nb4s", "pdab", "vss", up=True),
          Unit("XQC", "nmos", 1, 0.13, 1, "vcas", "pda", "vss", up=True)], 2.2, gap=2.0)
for u in b2:
    to_strip(u, S0)
ch_b2 = Channel(["pda", "vcas", "pdab", "nb4s", "nb1s"], top_of(b2) + 0.35)
ay = ch_b2.top + 0.35 + 0.54
b1 = [Unit("XB1", "nmos", 2, 1.0, 1, "nb1", "vbn", "nb1s", up=True),
      Unit("XB4", "nmos", 0.3, 0.13, 1, "vcas", "vcas", "nb4s", up=True)]
for u, under in zip(b1, b2):
    u.place(round(under.xc - u.width / 2, 3), ay)
ch_b2.reach([p for u in b2 for p in u.pins("front", "L")] + [p for u in b1 for p in u.pins("back")])
ch_b1 = Channel(["vbn", "vcas", "nb1", "pdab"], top_of(b1) + 0.35)
# XB3 two units of XB2's 4u fingers
bp = [Unit("XB2", "pmos", 8, 1.0, 2, "nb1", "nb1", "vdd"), Unit("XB3", "pmos", 16, 1.0, 4, "vcas", "nb1", "vdd"),
      Unit("XQB", "pmos", 0.5, 0.13, 1, "nb1", "pdab", "vdd")]
row(bp, ch_b1.top + 0.35 + 1.08, gap=1.2)
ch_b1.reach([p for u in b1 for p in u.pins("front", "L")] + [p for u in bp for p in u.pins("front", "R")])
nt_b = tap("ntap1", bp[0].x - 0.5, bp[-1].x + bp[-1].width + 0.5, top_of(bp) + 0.5, "vdd")
for u in bp:
    to_strip(u, nt_b)
box("nwell", nt_b.left - 0.71, bp[0].ay - 0.8, nt_b.right + 0.71, nt_b.top + 0.77)
# pdab joins its two tracks beside the rows and leaves at the bottom edge
x_pdab = max(u.x + u.width for u in b1 + b2 + bp) + 1.5
strap("pdab", x_pdab, ch_b1.y["pdab"], S0.bottom - 0.03 + 0.15, "v2", None)
via("v2", x_pdab, ch_b2.y["pdab"])
ch_b1.xs["pdab"].append(x_pdab)
ch_b2.xs["pdab"].append(x_pdab)
PORTS = [("m2", "pdab", x_pdab, S0.bottom + 0.3)]
y = nt_b.top + 0.77 + 1.0

# ---------------------------------------------------------------- loads: three XL rows, the XK row
# XL: 27 two-finger units a side in three rows ABAB..., XK: 9 four-finger units a side in one row ABAB..., each row
# with a dummy at both ends; A cascodes face up (voutp in the channel above), B ones down (voutn below).
strips = [S0]
lrows, lch = [], []
for k in range(3):              # each row's sources straight down to its own substrate strip (LU.b)
    st = tap("ptap1", -62.0, 62.0, y, "vss")
    strips.append(st)
    units = [dummy("nmos", 2, 1.0, "vss", True)] + [xl("AB"[i % 2]) for i in range(18)] + \
        [dummy("nmos", 2, 1.0, "vss", True)]
    row(units, st.top + 0.03 + 0.7 + 0.54)
    for u in units:
        to_strip(u, st)
    units[0].tie("vss", "L")
    units[-1].tie("vss", "R")
    lrows.insert(0, units)
    if k < 2:
        ch = Channel(["nln", "vbn", "nlp"], top_of(units) + 0.35)
        ch.reach([p for u in units[1:-1] for p in u.pins("front")])
        lch.insert(0, ch)
        y = ch.top + 0.35 + 0.3
# D1: L1's fronts from below, the cascodes' B fronts and A sources from above
d1 = Channel(["nln", "vbn", "nlp", "vcas", "voutn"], top_of(lrows[0]) + 0.35)
d1.reach([p for u in lrows[0][1:-1] for p in u.pins("front")])
krow = [dummy("nmos", 2, 0.13, "vss", True)] + [xk("AB"[i % 2], i % 2 == 0) for i in range(18)] + \
    [dummy("nmos", 2, 0.13, "vss", False)]
row(krow, d1.top + 0.35 + 1.08)
d1.reach([p for u in krow[1:-1] for p in u.facing(False)])
d0 = Channel(["voutp", "vcas", "nln"], top_of(krow) + 0.35)
d0.reach([p for u in krow[1:-1] for p in u.facing(True)])
S4 = tap("ptap1", -62.0, 62.0, d0.top + 0.5, "vss")
strips.append(S4)
for u, side in ((krow[0], "L"), (krow[-1], "R")):   # dummies up to the strip above, through D0's Metal1-free space
    t = u.tie("vss", side)
    box("m1", t.left, t.top, t.right, S4.bottom + 0.1, "vss")

# ---------------------------------------------------------------- common-source PMOS in one n-well
# XP: 27 four-finger units a side in three rows ABAB... with a dummy at both ends; row 2 turned over, so that
# rows 1 and 2 face each other with their A sides and rows 2 and 3 with their B sides (point-symmetric, each
# side has one double and one single channel). XPC above, facing the top channel.
wb = S4.top + 1.5               # well bottom
nt_bot = tap("ntap1", -55.85, 55.85, wb + 0.5, "vdd")
c0 = Channel(["vs", "o1n", "voutn"], nt_bot.top + 0.6)
xrows = []
ay = c0.top + 0.35 + 1.08
chans = []
for r in range(3):
    a_up = r != 1
    units = [dummy("pmos", 4, 0.5, "vdd", a_up)] + [xp("AB"[i % 2], (i % 2 == 0) == a_up) for i in range(18)] + \
        [dummy("pmos", 4, 0.5, "vdd", not a_up)]
    row(units, ay)
    xrows.append(units)
    nets = ["voutp", "o1p", "vs"] if a_up else ["voutn", "o1n", "vs"]
    if r < 2:
        ch = Channel(nets, top_of(units) + 0.35)
        ay = ch.top + 0.35 + 1.08
    else:
        ch = Channel(nets + ["pda"], top_of(units) + 0.35)
    chans.append(ch)
c1, c2, c3 = chans
c0.reach([p for u in xrows[0][1:-1] for p in u.facing(False)])
for ch, lo, hi in ((c1, xrows[0], xrows[1]), (c2, xrows[1], xrows[2])):
    ch.reach([p for u in lo[1:-1] for p in u.facing(True)] + [p for u in hi[1:-1] for p in u.facing(False)])
c3.reach([p for u in xrows[2][1:-1] for p in u.facing(True)])
xpc = row([Unit("XPC", "pmos", 72, 0.2, 18, "vs", "pda", "vdd") for _ in range(6)], c3.top + 0.35 + 1.08)
c3.reach([p for u in xpc for p in u.pins("front")])
nt_top = tap("ntap1", -55.85, 55.85, top_of(xpc) + 0.5, "vdd")
for u in xpc:
    to_strip(u, nt_top)
wt = nt_top.top + 0.77           # well top
ring = {}
for x0 in (-55.85, 54.85):       # side ties: the well's ring, apart from the strips (their contacts)
    y0, y1 = nt_bot.top + 0.33, nt_top.bottom - 0.33
    ring[x0 > 0] = tap("ntap1", x0, x0 + 1.0, y0, "vdd", height=y1 - y0)
    box("m1", x0 + 0.21, nt_bot.center().y, x0 + 0.79, nt_top.center().y, "vdd")
box("nwell", -56.6, wb, 56.6, wt)
for units in xrows:
    for u, side in ((units[0], "L"), (units[-1], "R")):
        t = u.tie("vdd", side)
        box("m1", ring[side == "R"].center().x, t.center().y - 0.4, t.left if side == "R" else t.right,
            t.center().y + 0.4, "vdd")

# ---------------------------------------------------------------- connectors: Metal2 columns at the edges
# From the arrays outwards: vs, the inner load node, o1, vout, then vcas, vbn, pda, vdd (shared, on both sides).
EDGE = 57.1
COL = {}
for k, (a, b) in enumerate([("vs", "vs"), ("nlp", "nln"), ("o1p", "o1n"), ("voutp", "voutn"), ("vcas", "vcas"),
                            ("vbn", "vbn"), ("pda", "pda"), ("vdd", "vdd")]):
    COL.setdefault(a, []).append(-round(EDGE + 0.8 * k, 2))
    COL.setdefault(b, []).append(round(EDGE + 0.8 * k, 2))
for ch in [ch_b2, ch_b1] + lch + [d1, d0, c0, c1, c2, c3]:
    ch.draw(COL)

# vdd: from the well's ring (Metal1 under the columns) and to the bias well's tie strip, on Metal3
for s in (-1, 1):
    xv = s * (EDGE + 0.8 * 7)
    yv = nt_bot.center().y
    box("m1", s * 55.35, yv - 0.4, xv + s * 0.25, yv + 0.4, "vdd")
    via("v1", xv, yv)
    CONN.setdefault(("vdd", xv), []).append(yv)
    yb = nt_b.center().y
    trunk("vdd", yb, xv, s * (nt_b.right - 1.0) if s > 0 else nt_b.left + 1.0)
    via("v2", xv, yb)
    CONN[("vdd", xv)].append(yb)
    xe = nt_b.right - 1.0 if s > 0 else nt_b.left + 1.0
    via("v1", xe, yb)
    via("v2", xe, yb, "vdd", "m2")
# vbn and pda leave at the bottom edge (ports on the left column)
for n in ("vbn", "pda"):
    for xc in COL[n]:
        CONN[(n, xc)].append(S0.bottom + 0.15)
    PORTS.append(("m2", n, COL[n][0], S0.bottom + 0.3))

# ---------------------------------------------------------------- capacitors and nulling resistors
# Cc of each side mirrored about the axis, at the top; the differential load Cd1/Cd2 centred under them, each
# half turned the other way (Cd1's top plate is voutp, Cd2's voutn), joined across the axis on TopMetal1.
cd = pcell("cmim", {"w": 34.2e-6, "l": 34.2e-6})     # MIM 34.2 um square, Metal5 0.6 beyond
cc = pcell("cmim", {"w": 60.2e-6, "l": 60.2e-6})
cd_y = wt + 2.6                   # MIM bottom
cd_top = cd_y + 34.2
cc_y = cd_top + 0.6 + 2.5 + 0.6  # MIM bottom
for s in (-1, 1):
    put(cd, -38.8 if s < 0 else 4.6, cd_y)
    put(cc, -62.3 if s < 0 else 2.1, cc_y)
    top_net = "voutp" if s < 0 else "voutn"
    ccx = -62.3 if s < 0 else 2.1
    WIRES.append((top_net, "tm1", db.DBox(ccx + 0.49, cc_y + 0.49, ccx + 59.71, cc_y + 59.71)))
    WIRES.append(("zp" if s < 0 else "zn", "m5", db.DBox(ccx - 0.6, cc_y - 0.6, ccx + 60.8, cc_y + 60.8)))
    # Cd's top plate to Cc's, straight up on TopMetal1
    box("tm1", s * 20.0, cd_top - 2.0, s * 30.0, cc_y + 2.0, top_net)
    # across the axis: this Cd's top plate to the other's bottom plate (TopVia1 on its Metal5 tongue)
    ya = cd_y + 17.1 + 4.0 * (-s)
    box("tm1", s * 6.0, ya - 1.0, -s * 2.5, ya + 1.0, top_net)
    box("m5", -s * 0.99, ya - 0.6, -s * 4.1, ya + 0.6, top_net)
    box("tv1", -s * 1.5 - 0.21, ya - 0.21, -s * 1.5 + 0.21, ya + 0.21)

# Rz beside Cd, its zp end up to Cc's bottom plate; o1 from the column to its lower end
rz = pcell("rppd", {"w": 3.6e-6, "l": 4.65e-6})
for s, (o1, z, vo) in ((-1, ("o1p", "zp", "voutp")), (1, ("o1n", "zn", "voutn"))):
    xr = s * 48.2
    yr = cc_y - 0.6 - 1.6 - 4.93       # body bottom: the upper pin 1.6 under Cc's Metal5
    put(rz, xr - 1.8, yr)
    box("m1", xr - 1.78, yr - 0.43, xr + 1.78, yr - 0.13, o1)
    box("m1", xr - 1.78, yr + 4.78, xr + 1.78, yr + 5.08, z)
    yz = yr + 4.93
    via("v1", xr, yz, z, "m2")
    via("v2", xr, yz, z, "m3")
    via("v3", xr, yz, z, "m4")
    via("v4", xr, yz)
    box("m5", xr - 0.5, yz - 0.5, xr + 0.5, cc_y - 0.3, z)
    yo = yr - 0.28
    xo = COL[o1][0]
    via("v1", xr, yo, o1, "m2")
    via("v2", xr, yo)
    trunk(o1, yo, xo, xr)
    via("v2", xo, yo)
    CONN[(o1, xo)].append(yo)
    # vout: the column up to a stack under Cc, TopMetal1 up into Cc's top plate
    xv = COL[vo][0]
    yv = cc_y - 0.6 - 3.0
    via("v2", xv, yv, vo, "m3")
    via("v3", xv, yv, vo, "m4")
    via("v4", xv, yv)
    box("m5", xv - 0.6, yv - 0.6, xv + 0.6, yv + 0.6, vo)
    box("tv1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
    box("tm1", xv - 1.0, yv - 1.0, xv + 1.0, cc_y + 2.0, vo)
    CONN[(vo, xv)].append(yv)
    PORTS.append(("m3", o1, s * 64.3, yo))
    PORTS.append(("m3", vo, s * 64.3, d0.y[vo] if vo == "voutp" else d1.y[vo]))

# columns, from their lowest to their highest joint
for (n, xc), ys in sorted(CONN.items()):
    strap(n, xc, min(ys), max(ys), None, None)

# vss: the substrate strips joined on Metal1 at both edges of the block, under the outer columns
for s in (-1, 1):
    box("m1", s * 62.0, S0.bottom + 0.03, s * 63.0, S4.top - 0.03, "vss")
    for st in strips:
        box("m1", s * 61.5, st.bottom + 0.03, s * 62.2, st.top - 0.03, "vss")

# ports: labels on metal in the top cell
for layer, n, x, yy in PORTS:
    if layer == "m3":
        xc = COL[n][0]
        box("m3", xc, yy - 0.15, x, yy + 0.15, n)
        box("m3pin", x - 0.6 if x > 0 else x, yy - 0.15, x if x > 0 else x + 0.6, yy + 0.15)
        top.shapes(L["m3txt"]).insert(db.DText(n, db.DTrans(x - 0.3 if x > 0 else x + 0.3, yy)))
    else:
        box("m2", x - 0.15, S0.bottom, x + 0.15, yy + 0.3, n)
        box("m2pin", x - 0.15, S0.bottom, x + 0.15, yy + 0.3)
        top.shapes(L["m2txt"]).insert(db.DText(n, db.DTrans(x, yy)))
box("m1pin", -10, S0.bottom + 0.03, 10, S0.top - 0.03)
top.shapes(L["m1txt"]).insert(db.DText("vss", db.DTrans(0, S0.center().y)))
box("m1pin", -10, nt_top.bottom + 0.03, 10, nt_top.top - 0.03)
top.shapes(L["m1txt"]).insert(db.DText("vdd", db.DTrans(0, nt_top.center().y)))

# ---------------------------------------------------------------- checks of the drawing itself
crossings = []
for na, la, ba in WIRES:
    if na not in SIDE_A:
        continue
    for nb, lb, bb in WIRES:
        if nb in SIDE_B and ba.overlaps(bb) and (ba & bb).area() > 1e-6:
            crossings.append("%s (%s) over %s (%s) at %s" % (na, la, nb, lb, ba & bb))
if crossings:
    sys.exit("no layout written, side A crosses side B:\n" + "\n".join(crossings[:20]))
bb = top.dbbox()
mos = sum(1 for i in top.each_inst() if i.cell.name.startswith(("nmos", "pmos")))
print("cs_stage: %d MOS cells, %.1f x %.1f um = %.0f um2; side A and B wires crossing: none (Cd's own plates aside)"
      % (mos, bb.width(), bb.height(), bb.width() * bb.height()))
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cs_stage.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
