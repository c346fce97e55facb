"""Draws the flip_array sampling array from the kit's PCells (Croft-Hold architecture, "Drawn output stage and
sampling array")."""
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

# FLOORPLAN, top to bottom: the Cs array (4 + 4 units, common centroid, ringed by vss dummies); under it
# rows of switches mirrored about x = 0 (p side left, n side right, the shared boost timing centred), each
# row with its substrate or n-well strip beneath it and a routing channel above and below: Metal2 stubs
# from the devices' bars, one Metal3 lane a net in each channel (p and n nets of a twin pair share one,
# each on its own side), Metal4 links between channels. The rows nearest the array hold the switches on
# the plates, so bp and x stay short; the outputs' lanes lie one channel further down, never beside the
# bottom plates' lanes. The bootstrap capacitors sit outside the bootstrap rows, the delay's rhigh and
# cmim in a row of their own at the bottom.

TWIN = dict(p.split(":") for p in "vinp:vinn xp:xn voutp:voutn bpp:bpn gp:gn yp:yn xpb:xnb qp:qn kp:kn".split())
PNETS = set(TWIN)
TWIN.update({b: a for a, b in list(TWIN.items())})

# ROWS, top to bottom. Each half: (p-side name, n-side name, kind, w, l, ng, top bar, gate, bottom bar),
# outermost first, nets of the p side (the n side takes their twins). The centre block is shared.
P1 = [  # PMOS halves of the switches: x and bp on the top bars, towards the array
    ("XTXPP", "XTXNP", "pmos", 4, 0.2, 1, "xp", "pdab", "vcm"),
    ("XMRPP", "XMRNP", "pmos", 48, 0.2, 12, "xp", "p1eb", "voutp"),
    ("XMXPP", "XMXNP", "pmos", 48, 0.2, 12, "xp", "vdd", "voutn"),     # the reset switch's off replica
    ("XTOPP", "XTONP", "pmos", 2, 0.2, 1, "vcm", "pdab", "voutp"),
    ("XMFPP", "XMFNP", "pmos", 24, 0.2, 6, "bpp", "p2b", "voutp"),
    ("XTBPP", "XTBNP", "pmos", 4, 0.2, 1, "bpp", "pdab", "vcm"),
    ("XMIPP", "XMINP", "pmos", 2, 0.13, 1, "bpp", "p1db", "vinp")]
N1 = [  # NMOS halves: outputs up, into the PMOS outputs' channel; x and bp down
    ("XTXPN", "XTXNN", "nmos", 4, 0.4, 1, "vcm", "pda", "xp"),
    ("XMRPN", "XMRNN", "nmos", 28, 0.4, 8, "voutp", "p1e", "xp"),
    ("XMXPN", "XMXNN", "nmos", 28, 0.4, 8, "voutn", "vss", "xp"),
    ("XTOPN", "XTONN", "nmos", 2, 0.4, 1, "voutp", "pda", "vcm"),
    ("XMFPN", "XMFNN", "nmos", 14, 0.4, 4, "voutp", "p2", "bpp"),
    ("XTBPN", "XTBNN", "nmos", 4, 0.4, 1, "vcm", "pda", "bpp"),
    ("XMIPN", "XMINN", "nmos", 8, 0.13, 4, "vinp", "gp", "bpp")]
N2 = [  # the bootstrap's NMOS, the capacitor's bottom switches outermost, next to the capacitor
    ("XB4P", "XB4N", "nmos", 1.5, 0.13, 1, "xpb", "bstb", "vss"),
    ("XB1NP", "XB1NN", "nmos", 2, 0.13, 1, "xpb", "bst", "vinp"),
    ("XBQXP", "XBQXN", "nmos", 0.5, 0.13, 1, "qp", "gp", "xpb"),
    ("XBQ1P", "XBQ1N", "nmos", 0.3, 1.5, 1, "qp", "p1d", "xpb"),
    ("XBG1P", "XBG1N", "nmos", 4, 0.13, 1, "gp", "vdd", "kp"),
    ("XBG2P", "XBG2N", "nmos", 4, 0.13, 1, "kp", "p1db", "vss")]
N2C = [  # the boost timing (bst = p1e and p1d delayed), shared by both sides
    ("XDA1", "nmos", 0.5, 0.13, 1, "da", "p1d", "vss"), ("XDB1", "nmos", 0.5, 0.13, 1, "dr", "da", "vss"),
    ("XDD1", "nmos", 0.5, 0.13, 1, "dcb", "dc", "vss"), ("XDE1", "nmos", 0.5, 0.13, 1, "dl", "dcb", "vss"),
    ("XNA2", "nmos", 1, 0.13, 1, "na", "p1e", "vss"), ("XNA1", "nmos", 1, 0.13, 1, "nbst", "dl", "na"),
    ("XNB1", "nmos", 1, 0.13, 1, "bst", "nbst", "vss"), ("XNC1", "nmos", 1, 0.13, 1, "bstb", "bst", "vss")]
P2 = [  # the bootstrap's PMOS; XB3 and XB5 outermost, in their own well on y (body = the capacitor's top)
    ("XB3P", "XB3N", "pmos", 1, 0.13, 1, "yp", "gp", "vdd"),
    ("XB5P", "XB5N", "pmos", 4, 0.13, 1, "gp", "qp", "yp"),
    ("XBQPP", "XBQPN", "pmos", 2, 0.13, 1, "qp", "p1d", "vdd"),
    ("XB1PP", "XB1PN", "pmos", 2, 0.13, 1, "xpb", "nbst", "vinp"),
    ("XBGKP", "XBGKN", "pmos", 2, 0.13, 1, "kp", "p1db", "vdd")]
P2C = [
    ("XDA2", "pmos", 1, 0.13, 1, "da", "p1d", "vdd"), ("XDB2", "pmos", 1, 0.13, 1, "dr", "da", "vdd"),
    ("XDD2", "pmos", 1, 0.13, 1, "dcb", "dc", "vdd"), ("XDE2", "pmos", 1, 0.13, 1, "dl", "dcb", "vdd"),
    ("XNA3", "pmos", 1, 0.13, 1, "nbst", "p1e", "vdd"), ("XNA4", "pmos", 1, 0.13, 1, "nbst", "dl", "vdd"),
    ("XNB2", "pmos", 2, 0.13, 1, "bst", "nbst", "vdd"), ("XNC2", "pmos", 2, 0.13, 1, "bstb", "bst", "vdd")]
WELL = {"XB3P": "yp", "XB5P": "yp", "XB3N": "yn", "XB5N": "yn"}   # PMOS bodies other than vdd

# CS ARRAY (ABBA over BAAB): (row, column) of each unit; rows 0 and 3, columns 0 and 5 are vss dummies.
# A = p side (top plate xp, bottom plate bpp), B = n side.
UNITS = {(2, 1): ("XCP1", "A"), (2, 2): ("XCN1", "B"), (2, 3): ("XCN2", "B"), (2, 4): ("XCP2", "A"),
         (1, 1): ("XCN3", "B"), (1, 2): ("XCP3", "A"), (1, 3): ("XCP4", "A"), (1, 4): ("XCN4", "B")}
TOP = {"A": "xp", "B": "xn"}
BOT = {"A": "bpp", "B": "bpn"}
S = 18.2        # unit MIM side (0.5 pF)
PX = 20.0       # unit pitch: Metal5 plates 0.6 um apart (Mn.f), TopMetal1 plates 2.36 um apart (TM1.b 1.64)
CH = 13.2       # MIM gap of the centre channel: two TopMetal1 trunks, and the pads of the crossings

GAP = 0.6       # between neighbours' footprints in a row
WGAP = 3.5      # between the footprints of n-wells on different nets (NW.b1 1.8 plus enclosures)
PITCH = 0.6     # lanes, stubs and links: 0.3 um wires 0.3 um apart
W2 = 0.3
BAR = 0.3

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("flip_array")
L = {n: ly.layer(*ld) for n, ld in [
    ("poly", (5, 0)), ("cont", (6, 0)), ("m1", (8, 0)), ("v1", (19, 0)), ("m2", (10, 0)), ("v2", (29, 0)),
    ("m3", (30, 0)), ("v3", (49, 0)), ("m4", (50, 0)), ("v4", (66, 0)), ("m5", (67, 0)), ("tv1", (125, 0)),
    ("tm1", (126, 0)), ("nwell", (31, 0)), ("m1pin", (8, 2)), ("m1txt", (8, 25)), ("m3pin", (30, 2)),
    ("m3txt", (30, 25))]}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(layer, x, y, half=0.095):
    box(layer, x - half, y - half, x + half, y + half)


PCELLS = {}


def pcell(kind, params):
    """One kit PCell per size, created one at a time."""
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


def place(cell, x, y, rot=db.DTrans.R0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, db.DVector(x, y))))


def shapes_of(cell, layer):
    return sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                   for b in (s.dbbox() for s in cell.shapes(ly.layer(*layer)).each())})


class Dev:
    """One MOS PCell with a Metal1 bar over its odd S/D columns (top), one under its even ones (bottom) and
    a poly bar under its fingers with a gate contact at each end (as in layout/pfa_stage.py)."""

    def __init__(self, name, kind, w, l, ng, dtop, gate, dbot, well=None):
        self.name, self.kind, self.nets, self.well = name, kind, (dtop, gate, dbot), well or "vdd"
        self.cell = pcell(kind, {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        act = shapes_of(self.cell, (1, 0))
        self.wx, self.wy = max(b[2] for b in act), max(b[3] for b in act)
        self.cols = shapes_of(self.cell, (8, 0))
        gates = shapes_of(self.cell, (5, 0))
        self.g0, self.g1, self.gy0 = min(b[0] for b in gates), max(b[2] for b in gates), min(b[1] for b in gates)
        self.coltop = max(b[3] for b in self.cols)
        self.width = 2 * (0.97 - self.g0) + self.wx
        self.below = self.gy0 - 0.9          # the bottom bar's lower edge, from the active's bottom
        self.above = self.coltop + 0.24 + BAR

    def place(self, y):
        x, mirror = self.x, self.mirror
        self.y, ax = y, x + 0.97 - self.g0
        self.ax = ax
        place(self.cell, ax + self.wx if mirror else ax, y, db.DTrans.M90 if mirror else db.DTrans.R0)
        X = (lambda u: ax + self.wx - u) if mirror else (lambda u: ax + u)
        for i, c in enumerate(self.cols):   # even S/D columns down to the bottom bar, odd ones up to the top
            xa, xb = sorted((X(c[0]), X(c[2])))
            if i % 2 == 0:
                box("m1", xa, y + self.gy0 - 0.9, xb, y + c[1] + 0.1)
            else:
                box("m1", xa, y + c[3] - 0.1, xb, y + self.above)
        yb, yt = y + self.gy0 - 0.9, y + self.coltop + 0.24
        bx0, bx1 = sorted((X(self.g0 - 0.9), X(self.g1 + 0.9)))
        self.bars = {"bot": (bx0, yb, bx1, yb + BAR), "top": (bx0, yt, bx1, yt + BAR)}
        box("m1", *self.bars["bot"])
        box("m1", *self.bars["top"])
        py0, py1 = y + self.gy0 - 0.3, y + self.gy0
        px = sorted((X(self.g0 - 0.97), X(self.g1 + 0.97)))
        box("poly", px[0], py0, px[1], py1)
        self.pads = []
        for cx in (X(self.g0 - 0.75), X(self.g1 + 0.75)):
            box("cont", cx - 0.08, py0 + 0.07, cx + 0.08, py0 + 0.23)
            self.pads.append((cx - 0.15, py0 - 0.06, cx + 0.15, py1))
            box("m1", *self.pads[-1])


def snap(v):
    return round(v * 200) / 200     # the 5 nm grid


# ---- x placement of the device rows: the centre block centred, each half outward from it ----
ROWS = [(P2, P2C), (N2, N2C), (N1, []), (P1, [])]      # bottom to top; row 0 is the delay row, 5 the array
rows = []
for half, centre in ROWS:
    left = [Dev(p, k, w, l, ng, t, g, b, WELL.get(p)) for p, n, k, w, l, ng, t, g, b in half]
    right = [Dev(n, k, w, l, ng, TWIN.get(t, t), TWIN.get(g, g), TWIN.get(b, b), WELL.get(n))
             for p, n, k, w, l, ng, t, g, b in half]
    mid = [Dev(*c) for c in centre]
    x = -(sum(d.width for d in mid) + GAP * (len(mid) - 1)) / 2 if mid else 0.0
    for d in mid:
        d.x, d.mirror, x = snap(x), False, x + d.width + GAP
    edge, prev = (mid[0].x if mid else GAP / 2), (mid[0] if mid else None)
    for d in reversed(left):        # inner to outer
        g = WGAP if prev is not None and d.kind == "pmos" and d.well != prev.well else GAP
        edge = snap(edge - (g if prev is not None else GAP) - d.width)
        d.x, d.mirror, prev = edge, False, d
    for d, e in zip(left, right):   # the n side: the p side's mirror image
        e.x, e.mirror, e.twin, d.twin = snap(-d.x - d.width), True, d, e
    rows.append({"devs": left + mid + right[::-1], "kind": half[0][2]})

# ---- pins: a net's Metal1 rectangles (any one takes a stub) or a fixed x on Metal4, the channel its stub
# runs to, whether the pin lies "below" or "above" that channel, its twin, and the x range it may reach.
# Channel c lies between row c and row c + 1 (rows: 0 delay, 1 P2, 2 N2, 3 N1, 4 P1, 5 the array).
pins = []


def pin(net, chan, side, xr, layer="m1", x=None):
    pins.append({"net": net, "rects": None, "chan": chan, "side": side, "twin": None, "layer": layer, "x": x,
                 "xr": xr if x is None else (x, x)})
    return pins[-1]


# ---- the Cs array's x plan (its y follows the channels) ----
def cx(j):
    return (j - 2.5) * PX


AX1 = cx(5) + S / 2 + 0.6     # the right edge of the array's Metal5
XDROP = AX1 + 1.8             # x drops: TopMetal1 trunk end, down to Metal4 outside the dummy ring
# bottom-plate lines on Metal4, straight down from a Via4 under each unit's plate: a row-1 unit's under the
# dummy below it, a row-2 unit's 5 um off its column's centre (clear of the crossings) under the other
# side's unit below and the dummy, so that bpp and bpn see the same plates on their way
BPLINES = []       # (net, x, row)
for (i, j), (name, side) in sorted(UNITS.items()):
    net = BOT[side]
    BPLINES.append((net, cx(j) if i == 1 else cx(j) + (-5.0 if j <= 2 else 5.0), i))
ARRAY_PINS = [(n, x) for n, x, i in BPLINES] + [("xp", -XDROP), ("xn", XDROP), ("vss", cx(0)), ("vss", cx(5))]

# bootstrap capacitors outside the bootstrap rows, their stacks facing the rows
xin = min(d.x for r in rows[:2] for d in r["devs"])
CB_X1 = snap(xin - 5.0)          # the p side's MIM right edge
CB_STACK = CB_X1 + 0.6 + 1.2     # x of its TopVia1 stack (yp), 0.6 clear of the plate
CB_VIA = CB_X1 - 1.0             # x of its Via4 (xpb), under the plate
# delay row: rhigh lying along x, left of the axis; its cmim right of the axis
RH = pcell("rhigh", {"w": 0.5e-6, "l": 20e-6})
DC = pcell("cmim", {"w": 8e-6, "l": 8e-6})
RHX = -1.0                       # the rhigh's right end after turning (R90: body along -x from here)
DCX = 2.0                        # the delay cmim's MIM left edge
DC_STACK = DCX + 4.0             # its TopVia1 stack (dc) x, above the plate; its Via4 (vss) at DCX + 1.5

# pins of the device rows
for r, row in enumerate(rows, start=1):
    for d in row["devs"]:
        xr = (d.x, d.x + d.width)
        d.pins = [pin(d.nets[0], r, "below", xr), pin(d.nets[1], r - 1, "above", xr),
                  pin(d.nets[2], r - 1, "above", xr)]
    for d in row["devs"]:
        if hasattr(d, "twin") and d.mirror:
            for a, b in zip(d.twin.pins, d.pins):
                a["twin"], b["twin"] = b, a
    # strip pins: per well group for PMOS rows, one for an NMOS row
    groups = []
    for d in row["devs"]:
        net = d.well if row["kind"] == "pmos" else "vss"
        if groups and groups[-1][0] == net:
            groups[-1][1].append(d)
        else:
            groups.append([net, [d]])
    row["groups"] = groups
    row["strips"] = [pin(net, r - 1, "above", (min(d.x for d in ds), max(d.x + d.width for d in ds)))
                     for net, ds in groups]
    for a, b in zip(row["strips"], row["strips"][::-1]):
        if a is not b and TWIN.get(a["net"]) == b["net"]:
            a["twin"] = b
for n, x in ARRAY_PINS:
    pin(n, 4, "above", None, "m4", x)
cbp = [pin("yp", 1, "below", None, "m4", CB_STACK), pin("xpb", 2, "below", None, "m4", CB_VIA)]
cbn = [pin("yn", 1, "below", None, "m4", -CB_STACK), pin("xnb", 2, "below", None, "m4", -CB_VIA)]
for a, b in zip(cbp, cbn):
    a["twin"], b["twin"] = b, a
rh_pins = [pin("dc", 0, "below", (RHX - 20.6, RHX - 19.6)), pin("dr", 0, "below", (RHX - 0.8, RHX))]
pin("dc", 0, "below", None, "m4", DC_STACK)
pin("vss", 0, "below", None, "m4", DCX + 1.5)

# the array's channel: bpp and bpn cross the axis on lanes of their own, vss between them (no bp-to-bp
# coupling, each sees vss on one side and a free lane on the other), outputs' lanes none here
ORDER = {4: ["vcm", None, "bpp", "vss", "bpn", None, "xp"]}

# ---- lanes: one a net in each channel; a twin pair shares one where the p net stays left of the axis and
# the n net right of it. Nets fed from below take the lower lanes, those fed from above the upper ones ----
lanes = {}        # (channel, net): lane index
nlanes = []
for c in range(5):
    here = [p for p in pins if p["chan"] == c]
    nets = sorted({p["net"] for p in here})
    span = {n: (min(p["xr"][0] for p in here if p["net"] == n), max(p["xr"][1] for p in here if p["net"] == n))
            for n in nets}
    groups, done = [], set()
    for n in nets:
        t = TWIN.get(n)
        if n in done:
            continue
        if n in PNETS and t in span and span[n][1] <= 0 and span[t][0] >= 0:
            groups.append([n, t])
            done.update((n, t))
        elif t not in PNETS or t not in span or not (span[t][1] <= 0 and span[n][0] >= 0):
            groups.append([n])
            done.add(n)

    def rank(g):
        ps = [p for p in here if p["net"] in g]
        return (sum(1 if p["side"] == "above" else -1 for p in ps) / len(ps), g[0])
    groups.sort(key=rank)
    if c in ORDER:      # a fixed order: listed nets bottom up, None a free lane
        assert {n for g in groups for n in g} == {n for g in groups for n in g if g[0] in ORDER[c]}, ORDER[c]
        groups = [next((g for g in groups if n in g), []) for n in ORDER[c]]
    for k, g in enumerate(groups):
        for n in g:
            lanes[(c, n)] = k
    nlanes.append(len(groups))

# ---- y: the delay row, then channel, row, channel ... and the array on top ----
CHY = []          # lane k of channel c at CHY[c] + k * PITCH
DCY = 0.0                                   # the delay cmim's MIM bottom
RHY = 4.0                                   # the rhigh's centre line
DC_STACKY = DCY + 8.0 + 0.6 + 1.3           # the delay cmim's TopVia1 stack, above its plate
ytop = DC_STACKY + 0.6
for c in range(5):
    CHY.append(ytop + 0.75)
    ytop = CHY[-1] + (nlanes[c] - 1) * PITCH + 0.75
    if c == 4:
        break
    row = rows[c]
    below = min(d.below for d in row["devs"])
    ya = ytop + 0.5 + 1.0 + 0.45 - below + (0.5 if row["kind"] == "pmos" else 0.0)   # the actives' bottom
    row["y"], row["sy"] = ya, ya + below - 0.45 - 1.0
    ytop = ya + max(d.above for d in row["devs"]) + 0.3


def lane_y(c, net):
    return round(CHY[c] + lanes[(c, net)] * PITCH, 3)


# ---- devices, strips, wells ----
RAIL = {}         # the first strip of vdd and of vss: where they are labelled
for r, row in enumerate(rows, start=1):
    for d in row["devs"]:
        d.place(row["y"])
        d.pins[0]["rects"], d.pins[2]["rects"], d.pins[1]["rects"] = [d.bars["top"]], [d.bars["bot"]], d.pads
    sy = row["sy"]
    for (net, ds), p in zip(row["groups"], row["strips"]):
        gx0, gx1 = min(d.ax for d in ds) - 0.6, max(d.ax + d.wx for d in ds) + 0.6
        if row["kind"] == "nmos":     # the substrate strip runs under the whole row
            gx0, gx1 = min(d.x for d in ds), max(d.x + d.width for d in ds)
        tap = pcell("ptap1" if row["kind"] == "nmos" else "ntap1", {"w": snap(gx1 - gx0 - 1.0) * 1e-6, "l": 1e-6})
        place(tap, gx0 + 0.5, sy)
        rect = (gx0 + 0.58, sy + 0.03, gx1 - 0.58, sy + 0.97)
        box("m1", *rect)
        p["rects"] = [rect]
        RAIL.setdefault(net, rect)
        if row["kind"] == "pmos":
            box("nwell", gx0, sy - 0.5, gx1, row["y"] + max(d.wy for d in ds) + 0.5)

# ---- the delay row: rhigh along x (R90: from x = RHX - 20.6 to RHX), the cmim beside it ----
place(RH, RHX, RHY - 0.25, db.DTrans.R90)
# after R90 the kit's end contacts (0.02..0.48 across, 0.26 along) lie at x = RHX - 20.41..-20.15 and 0.15..0.41
rh_pins[0]["rects"] = [(RHX - 20.41, RHY - 0.23, RHX - 20.15, RHY + 0.23)]
rh_pins[1]["rects"] = [(RHX + 0.15, RHY - 0.23, RHX + 0.41, RHY + 0.23)]
place(DC, DCX, DCY)

# ---- the Cs array ----
A0 = ytop + 0.9                                   # row 0's MIM bottom: its Metal5 0.3 um above the last lane
YB = [A0, A0 + PX, A0 + PX + S + CH, A0 + 2 * PX + S + CH]
CS = pcell("cmim", {"w": S * 1e-6, "l": S * 1e-6})
TM = 0.28                                         # the unit's TopMetal1 inset from its MIM
dummy = {(i, j): (i, j) not in UNITS for i in range(4) for j in range(6)}
for (i, j) in dummy:
    place(CS, cx(j) - S / 2, YB[i])
for (i, j), d in dummy.items():
    if not d:
        continue
    x0, y0 = cx(j) - S / 2, YB[i]
    if dummy.get((i, j + 1)):                     # dummy beside dummy: plates joined on Metal5 and TopMetal1,
        box("m5", x0 + S + 0.6, y0 - 0.6, x0 + PX - 0.6, y0 + S + 0.6)     # TopVia1s in the gap tie them
        box("tm1", x0 + S - TM, y0 + TM, x0 + PX + TM, y0 + S - TM)
        for k in (0.25, 0.5, 0.75):
            via("tv1", x0 + S + (PX - S) / 2, y0 + S * k, 0.21)
    if dummy.get((i + 1, j)):
        y1 = YB[i + 1]
        box("m5", x0 - 0.6, y0 + S + 0.6, x0 + S + 0.6, y1 - 0.6)
        if y1 - y0 - S < 3:                       # not across the centre channel, where the x trunks pass
            box("tm1", x0 + TM, y0 + S - TM, x0 + S - TM, y1 + TM)
            for k in (0.25, 0.5, 0.75):
                via("tv1", x0 + S * k, y0 + S + (y1 - y0 - S) / 2, 0.21)
# centre channel: xp trunk above the xn trunk. A unit whose trunk is the nearer one drops straight onto it
# (TopMetal1); one whose trunk is beyond the other crosses under it on a Metal5 jumper (TopVia1 each end).
Y2 = YB[2]
XP_Y, XN_Y = (Y2 - 5.78, Y2 - 3.78), (Y2 - 9.42, Y2 - 7.42)
TRUNK = {"xp": XP_Y, "xn": XN_Y}
box("tm1", -XDROP - 0.82, XP_Y[0], cx(4) + 1.0, XP_Y[1])
box("tm1", cx(1) - 1.0, XN_Y[0], XDROP + 0.82, XN_Y[1])
for (i, j), (name, side) in UNITS.items():
    net = TOP[side]
    near = (i == 2) == (net == "xp")
    if near:
        if i == 2:
            box("tm1", cx(j) - 1.0, XP_Y[1] - 0.2, cx(j) + 1.0, Y2 + 1.0)
        else:
            box("tm1", cx(j) - 1.0, YB[1] + S - 1.0, cx(j) + 1.0, XN_Y[0] + 0.2)
        continue
    xs = cx(j) + (-3.0 if (i == 2) == (j <= 2) else 3.0)   # the two crossings of a column 6 um apart
    if i == 2:      # down past the xp trunk to the xn trunk
        box("tm1", xs - 1.0, Y2 - 2.14, xs + 1.0, Y2 + 1.0)
        via("tv1", xs, Y2 - 1.51, 0.21)
        box("m5", xs - 0.5, Y2 - 8.73, xs + 0.5, Y2 - 1.2)
        via("tv1", xs, Y2 - 8.42, 0.21)
    else:           # up past the xn trunk to the xp trunk
        box("tm1", xs - 1.0, YB[1] + S - 1.0, xs + 1.0, Y2 - 11.06)
        via("tv1", xs, Y2 - 11.69, 0.21)
        box("m5", xs - 0.5, Y2 - 12.0, xs + 0.5, Y2 - 4.47)
        via("tv1", xs, Y2 - 4.78, 0.21)
# x drops outside the ring: TopVia1 onto a Metal5 pad, Via4 to the Metal4 run down to the lanes
for net, xd in (("xp", -XDROP), ("xn", XDROP)):
    yc = sum(TRUNK[net]) / 2
    via("tv1", xd, yc, 0.21)
    box("m5", xd - 0.4, yc - 0.4, xd + 0.4, yc + 0.4)
    via("v4", xd, yc)
    next(p for p in pins if p["layer"] == "m4" and p["net"] == net)["y"] = yc
# bottom plates: Via4 under the plate, its line down to the lanes
for net, x, i in BPLINES:
    via("v4", x, YB[i] + 1.0)
    next(p for p in pins if p["layer"] == "m4" and p["x"] == x and p["net"] == net)["y"] = YB[i] + 1.0
for j in (0, 5):    # the dummy ring to vss
    via("v4", cx(j), YB[0] + 1.0)
    next(p for p in pins if p["layer"] == "m4" and p["x"] == cx(j) and p["net"] == "vss")["y"] = YB[0] + 1.0

# ---- the bootstrap capacitors, centred on the bootstrap rows ----
yc = (rows[0]["sy"] + rows[1]["y"] + max(d.above for d in rows[1]["devs"])) / 2
CBY = snap(yc - S / 2)
for sgn, ps in ((-1, cbp), (1, cbn)):
    x0 = CB_X1 - S if sgn < 0 else -CB_X1
    place(CS, x0, CBY)
    ys = min(max(lane_y(1, ps[0]["net"]), CBY + 2.0), CBY + S - 2.0)
    xs = sgn * -CB_STACK
    tm_in = x0 + S - TM if sgn < 0 else x0 + TM
    box("tm1", tm_in, ys - 1.0, xs - sgn * 0.82, ys + 1.0)
    via("tv1", xs, ys, 0.21)
    box("m5", xs - 0.4, ys - 0.4, xs + 0.4, ys + 0.4)
    via("v4", xs, ys)
    ps[0]["y"] = ys
    yv = min(max(lane_y(2, ps[1]["net"]), CBY + 1.0), CBY + S - 1.0)
    via("v4", sgn * -CB_VIA, yv)
    ps[1]["y"] = yv

# ---- the delay cmim: dc (TopMetal1) up through a stack above the plate, vss (Metal5) from under it ----
box("tm1", DC_STACK - 1.0, DCY + 7.0, DC_STACK + 1.0, DC_STACKY + 0.82)
via("tv1", DC_STACK, DC_STACKY, 0.21)
box("m5", DC_STACK - 0.4, DC_STACKY - 0.4, DC_STACK + 0.4, DC_STACKY + 0.4)
via("v4", DC_STACK, DC_STACKY)
via("v4", DCX + 1.5, DCY + 7.0)
for p in pins:
    if p["layer"] == "m4" and p["net"] == "dc":
        p["y"] = DC_STACKY
    if p["layer"] == "m4" and p["chan"] == 0 and p["net"] == "vss":
        p["y"] = DCY + 7.0

# ---- stubs: Metal2 from a Metal1 pin to its lane (Via1, Via2), or Metal4 from a fixed x (Via3) ----
m2segs, m4segs = [], []


def free(segs, net, x, y0, y1):
    y0, y1 = min(y0, y1) - 0.15, max(y0, y1) + 0.15
    return all(abs(sx - x) >= PITCH - 0.001 or b + 0.3 <= y0 or a - 0.3 >= y1 or (n == net and abs(sx - x) < 0.001)
               for n, sx, a, b in segs)


def cands(p):
    out = []
    for x0, y0, x1, y1 in p["rects"]:
        lo, hi, mid = x0 + 0.15, x1 - 0.15, (x0 + x1) / 2
        steps = int((hi - lo) / 0.1) if hi > lo else 0
        xs = [mid] + [lo + k * 0.1 for k in range(steps + 1)]
        out += [(snap(x), (y0 + y1) / 2) for x in sorted(xs, key=lambda v: abs(v - mid))]
    return out


def stub(p, x, yp):
    c, net = p["chan"], p["net"]
    ly_ = lane_y(c, net)
    y0, y1 = min(yp, ly_) - 0.15, max(yp, ly_) + 0.15
    if y1 - y0 < 0.6:
        y1 = y0 + 0.6
    if p["layer"] == "m1":
        box("m2", x - W2 / 2, y0, x + W2 / 2, y1)
        via("v1", x, yp)
        via("v2", x, ly_)
        m2segs.append((net, x, y0, y1))
    else:
        box("m4", x - W2 / 2, y0, x + W2 / 2, y1)
        via("v3", x, ly_)
        m4segs.append((net, x, y0, y1))
    p.setdefault("at", []).append(x)


failed = []
# Metal4 pins first (their x is fixed), then the Metal1 pins with the fewest places
for p in [q for q in pins if q["layer"] == "m4"]:
    if not free(m4segs, p["net"], p["x"], p["y"], lane_y(p["chan"], p["net"])):
        failed.append("Metal4 pin %s at %.2f" % (p["net"], p["x"]))
    stub(p, p["x"], p["y"])
todo = sorted([q for q in pins if q["layer"] == "m1"], key=lambda q: len(cands(q)))
for p in todo:
    if "at" in p:
        continue
    t = p["twin"] if p["twin"] is not None and p["twin"]["layer"] == "m1" else None
    for x, yp in cands(p):
        lp = lane_y(p["chan"], p["net"])
        if not free(m2segs, p["net"], x, yp, lp):
            continue
        if t is not None:
            if abs(x) < PITCH or not free(m2segs + [(p["net"], x, min(yp, lp) - 0.15, max(yp, lp) + 0.15)],
                                          t["net"], -x, yp, lane_y(t["chan"], t["net"])):
                continue
            stub(t, -x, yp)
        stub(p, x, yp)
        break
    else:
        failed.append("pin %s in channel %d at %s" % (p["net"], p["chan"], p["rects"]))

# ---- links: Metal4 between one net's lanes in neighbouring channels, mirrored for twins ----
side = {}         # net: -1 or +1 where its lanes are shared with its twin (it must keep to its side)
for (c, n), k in lanes.items():
    if any(m != n and lanes.get((c, m)) == k for m in [TWIN.get(n)]):
        side[n] = -1 if n in PNETS else 1
chans = {}
for (c, n) in lanes:
    chans.setdefault(n, []).append(c)
links = []
for n in sorted(chans):
    t = TWIN.get(n)
    if t is not None and n not in PNETS:
        continue                      # drawn with its p twin
    cs = sorted(chans[n])
    for c0, c1 in zip(cs, cs[1:]):
        xs = [x for p in pins if p["net"] == n and p["chan"] in (c0, c1) for x in p.get("at", [])]
        xc = snap(sum(xs) / len(xs)) if xs else 0.0
        for k in range(2000):
            x = snap(xc + (k // 2) * 0.1 * (1 if k % 2 else -1))
            if n in side and not x < -PITCH:
                continue
            if t is not None and abs(x) < PITCH:
                continue
            ends = [(n, x)] + ([(t, -x)] if t is not None else [])
            if all(free(m4segs, m, mx, lane_y(c0, m), lane_y(c1, m)) for m, mx in ends):
                break
        else:
            failed.append("link %s %d-%d" % (n, c0, c1))
            continue
        for m, mx in ends:
            ya, yb = lane_y(c0, m), lane_y(c1, m)
            box("m4", mx - W2 / 2, ya - 0.15, mx + W2 / 2, yb + 0.15)
            via("v3", mx, ya)
            via("v3", mx, yb)
            m4segs.append((m, mx, ya - 0.15, yb + 0.15))
            links.append((m, mx, c0, c1))

# ---- lanes: Metal3 between the outermost stubs and links of each net in each channel ----
ends = {}
for p in pins:
    for x in p.get("at", []):
        ends.setdefault((p["chan"], p["net"]), []).append(x)
for m, mx, c0, c1 in links:
    for c in (c0, c1):
        ends.setdefault((c, m), []).append(mx)
PORTS = "vinp vinn xp xn voutp voutn vcm p1e p1eb p1d p1db p2 p2b pda pdab".split()
LABEL = {}
for (c, n), xs in sorted(ends.items()):
    yl = lane_y(c, n)
    x0, x1 = min(xs) - 0.15, max(xs) + 0.15
    t = TWIN.get(n)
    if (c, t) in ends and lanes[(c, t)] != lanes[(c, n)]:    # twins on lanes of their own: equally long
        x1 = max(abs(x) for x in xs + ends[(c, t)]) + 0.15
        x0 = -x1
    if x1 - x0 < 0.6:
        x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
    box("m3", x0, yl - W2 / 2, x1, yl + W2 / 2)
    if n in PORTS and n not in LABEL:         # each port labelled on one of its lanes, at its outer end
        lx = x1 - 0.3 if n in TWIN and n not in PNETS else x0 + 0.3
        LABEL[n] = (lx, yl)
        box("m3pin", lx - 0.3, yl - W2 / 2, lx + 0.3, yl + W2 / 2)
        top.shapes(L["m3txt"]).insert(db.DText(n, db.DTrans(db.DVector(lx, yl))))
for n in ("vdd", "vss"):
    r = LABEL[n] = RAIL[n]
    box("m1pin", *r)
    top.shapes(L["m1txt"]).insert(db.DText(n, db.DTrans(db.DVector((r[0] + r[2]) / 2, (r[1] + r[3]) / 2))))
missing = [n for n in PORTS + ["vdd", "vss"] if n not in LABEL]
if missing:
    failed.append("no lane to label: " + " ".join(missing))

if failed:
    sys.exit("\n".join(["no place, no layout written:"] + failed))
bb = top.dbbox()
print("flip_array: %d devices and %d dummy units, %.1f x %.1f um = %.0f um2" % (
    sum(len(r["devs"]) for r in rows) + len(UNITS) + 2 + 2, sum(dummy.values()), bb.width(), bb.height(),
    bb.width() * bb.height()))
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/flip_array.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
