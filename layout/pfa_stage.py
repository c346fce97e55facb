"""Draws the pfa_stage core from the kit's PCells (Croft-Hold architecture, "Drawn core")."""
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

# SIZES: one line a device kind, as in design/pfa_stage.spice (w = whole instance, um)
SIZES = {
    "m1":  ("nmos", 20.0, 1.0, 10),    # input pair unit, 4 + 4
    "q1":  ("nmos", 10.0, 0.5, 5),     # cascode unit, one per M1 unit
    "ks":  ("pmos", 8.0, 1.0, 1),
    "kd":  ("nmos", 1.0, 1.2, 1),
    "pd":  ("nmos", 0.5, 0.13, 1),     # PD ties and clamps to vss
    "tc1": ("nmos", 20.0, 0.13, 10),
    "t1":  ("nmos", 2.0, 1.0, 1),      # tail unit, 20
    "m2":  ("nmos", 36.0, 1.5, 18),    # cross-coupled unit, 2 + 2
    "tc2": ("nmos", 10.0, 0.13, 5),
    "t2":  ("nmos", 1.5, 1.0, 1),
    "ld":  ("pmos", 8.0, 1.0, 1),      # loads and CMFB diode
    "cc":  ("nmos", 2.0, 0.13, 1),
    "cs":  ("nmos", 2.0, 1.0, 1),
    "kc":  ("pmos", 2.0, 0.13, 1),     # divider 1 and 3 cut-offs
    "k1t": ("nmos", 2.0, 1.0, 1),
    "k1b": ("nmos", 1.05, 5.0, 7),
    "ksc": ("nmos", 3.0, 0.13, 2),
    "qn":  ("pmos", 0.5, 0.13, 1),
    "k2b": ("pmos", 0.25, 0.5, 1),
    "k2t": ("pmos", 0.5, 0.5, 1),
    "k2c": ("nmos", 1.0, 0.13, 1),
    "k3t": ("nmos", 10.0, 1.0, 1),
    "k3b": ("nmos", 0.2, 2.0, 1),
    "d0":  ("nmos", 0.15, 5.0, 1),     # trim fingers 0.15u/5u
    "d1":  ("nmos", 0.3, 5.0, 2),
    "d2":  ("nmos", 0.6, 5.0, 4),
    "d8":  ("nmos", 1.2, 5.0, 8),      # 8-finger trim unit: d3 one, d4 two, d5 four
    "s0":  ("nmos", 0.3, 0.13, 1),
    "s1":  ("nmos", 0.6, 0.13, 2),
    "s2":  ("nmos", 1.2, 0.13, 4),
    "s3":  ("nmos", 2.4, 0.13, 8),
    "s4":  ("nmos", 4.8, 0.13, 16),
    "s5":  ("nmos", 9.6, 0.13, 32),
    "qo":  ("pmos", 1.0, 0.13, 1),
    "qc":  ("pmos", 0.5, 0.13, 1),
}
# a dummy ("x:KEY") is one finger of the unit beside it, all terminals on one rail

# ROWS, bottom to top: (name, size, top net, gate, bottom net); "tap" is a p+ substrate strip.
# Left of the axis is side A (xp, o1n, chain A), right is side B; the right half is drawn mirrored.
# (gap, row): stacked trim rows step their gap by 1.2 um so that their gate contacts do not line up;
# ("m1", row): each cascode unit centred over its M1 unit.
A5, B5 = ("n1a", "o1n", "da5"), ("n1b", "o1p", "db5")
ROWS = [
    "tap",
    [("XSA5", "s5", "da5", "t5", "sba"), ("XSA4", "s4", "da4", "t4", "sba"), ("XSA3", "s3", "da3", "t3", "sba"),
     ("XSA2", "s2", "da2", "t2", "sba"), ("XSA1", "s1", "da1", "t1", "sba"), ("XSA0", "s0", "da0", "t0", "sba"),
     ("XSB0", "s0", "db0", "t0", "sbb"), ("XSB1", "s1", "db1", "t1", "sbb"), ("XSB2", "s2", "db2", "t2", "sbb"),
     ("XSB3", "s3", "db3", "t3", "sbb"), ("XSB4", "s4", "db4", "t4", "sbb"), ("XSB5", "s5", "db5", "t5", "sbb")],
    (1.0, [("XDA5A", "d8") + A5, ("XDB5A", "d8") + B5]),
    (2.2, [("XDB5B", "d8") + B5, ("XDA5B", "d8") + A5]),
    (3.4, [("XDA5C", "d8") + A5, ("XDB5C", "d8") + B5]),
    (4.6, [("XDB5D", "d8") + B5, ("XDA5D", "d8") + A5]),
    "tap",
    (1.0, [("XDA4A", "d8", "n1a", "o1n", "da4"), ("XDB4A", "d8", "n1b", "o1p", "db4")]),
    (2.2, [("XDB4B", "d8", "n1b", "o1p", "db4"), ("XDA4B", "d8", "n1a", "o1n", "da4")]),
    (3.4, [("XDA3", "d8", "n1a", "o1n", "da3"), ("XDB3", "d8", "n1b", "o1p", "db3")]),
    (4.6, [("XKA1B1", "k1b", "n1a", "o1n", "sba"), ("XKB1B1", "k1b", "n1b", "o1p", "sbb")]),
    (5.8, [("XKB1B2", "k1b", "n1b", "o1p", "sbb"), ("XKA1B2", "k1b", "n1a", "o1n", "sba")]),
    [("XDA2", "d2", "n1a", "o1n", "da2"), ("XDB1", "d1", "n1b", "o1p", "db1"), ("XDA0", "d0", "n1a", "o1n", "da0"),
     ("XDB0", "d0", "n1b", "o1p", "db0"), ("XDA1", "d1", "n1a", "o1n", "da1"), ("XDB2", "d2", "n1b", "o1p", "db2")],
    "tap",
    (2.5, [("XKA3T", "k3t", "ka3", "p2a", "ga"), ("XKA3B", "k3b", "ga", "p2a", "vss"), ("XQG1", "pd", "ga", "pda", "vss"),
     ("XQPA", "pd", "p2a", "pda", "vss"), ("XKA2C", "k2c", "ka2", "pdab", "vss"), ("XKA1T", "k1t", "ka1", "o1n", "n1a"),
     ("XKASC", "ksc", "sba", "pdab", "vss"), ("XKZ", "pd", "vk", "pda", "vss"), ("XCS1", "cs", "nc", "ctl", "vss"),
     ("XCC", "cc", "nc", "pdab", "pc"), ("XCS2", "cs", "nc", "ctl", "vss"), ("XCS3", "cs", "nc", "ctl", "vss"),
     ("XKD", "kd", "vk", "vk", "s1"),
     ("XKBSC", "ksc", "sbb", "pdab", "vss"), ("XKB1T", "k1t", "kb1", "o1p", "n1b"), ("XKB2C", "k2c", "kb2", "pdab", "vss"),
     ("XQPB", "pd", "p2b", "pda", "vss"), ("XQG2", "pd", "gb", "pda", "vss"), ("XKB3B", "k3b", "gb", "p2b", "vss"),
     ("XKB3T", "k3t", "kb3", "p2b", "gb")]),
    "tap",
    [("XX11", "x:m2", "vss", "vss", "vss"), ("XM2A1", "m2", "o1p", "ga", "s2"), ("XM2B1", "m2", "o1n", "gb", "s2"),
     ("XTC2", "tc2", "s2", "pdab", "nt2"), ("XT201", "t2", "nt2", "vbc", "vss"),
     ("XM2B2", "m2", "o1n", "gb", "s2"), ("XM2A2", "m2", "o1p", "ga", "s2"), ("XX12", "x:m2", "vss", "vss", "vss")],
    [("XX9", "x:t1", "vss", "vss", "vss")] + [("XT1%02d" % i, "t1", "nt1", "vbn", "vss") for i in range(1, 11)]
    + [("XTC1", "tc1", "s1", "pdab", "nt1")]
    + [("XT1%02d" % i, "t1", "nt1", "vbn", "vss") for i in range(11, 21)] + [("XX10", "x:t1", "vss", "vss", "vss")],
    "tap",
    ("m1", [("XX3", "x:q1", "vss", "vss", "vss"), ("XQ1B3", "q1", "c1p", "vk", "o1p"), ("XQ1A3", "q1", "c1n", "vk", "o1n"),
     ("XQ1A4", "q1", "c1n", "vk", "o1n"), ("XQ1B4", "q1", "c1p", "vk", "o1p"), ("XX4", "x:q1", "vss", "vss", "vss")]),
    [("XX7", "x:m1", "vss", "vss", "vss"), ("XM1B3", "m1", "s1", "xn", "c1p"), ("XM1A3", "m1", "s1", "xp", "c1n"),
     ("XM1A4", "m1", "s1", "xp", "c1n"), ("XM1B4", "m1", "s1", "xn", "c1p"), ("XX8", "x:m1", "vss", "vss", "vss")],
    [("XX5", "x:m1", "vss", "vss", "vss"), ("XM1A1", "m1", "c1n", "xp", "s1"), ("XM1B1", "m1", "c1p", "xn", "s1"),
     ("XM1B2", "m1", "c1p", "xn", "s1"), ("XM1A2", "m1", "c1n", "xp", "s1"), ("XX6", "x:m1", "vss", "vss", "vss")],
    ("m1", [("XX1", "x:q1", "vss", "vss", "vss"), ("XQ1A1", "q1", "o1n", "vk", "c1n"), ("XQ1B1", "q1", "o1p", "vk", "c1p"),
     ("XQ1B2", "q1", "o1p", "vk", "c1p"), ("XQ1A2", "q1", "o1n", "vk", "c1n"), ("XX2", "x:q1", "vss", "vss", "vss")]),
    "tap",
    [("XKA2T", "k2t", "ka2", "n1a", "p2a"), ("XQO2", "qo", "o1n", "pdab", "vdd"), ("XQNA", "qn", "n1a", "pdab", "vdd"),
     ("XKA1C", "kc", "ka1", "pda", "vdd"), ("XKA2B", "k2b", "p2a", "n1a", "vdd"), ("XKA3C", "kc", "ka3", "pda", "vdd"),
     ("XQC", "qc", "pc", "pdab", "vdd"), ("XKS", "ks", "vk", "vbp", "vdd"),
     ("XCN1", "ld", "o1n", "pc", "vdd"), ("XCP1", "ld", "o1p", "pc", "vdd"), ("XCN2", "ld", "o1n", "pc", "vdd"),
     ("XCD1", "ld", "pc", "pc", "vdd"),
     ("XCP2", "ld", "o1p", "pc", "vdd"), ("XCN3", "ld", "o1n", "pc", "vdd"), ("XCP3", "ld", "o1p", "pc", "vdd"),
     ("XX13", "x:ld", "vdd", "vdd", "vdd"), ("XKB3C", "kc", "kb3", "pda", "vdd"), ("XKB2B", "k2b", "p2b", "n1b", "vdd"),
     ("XKB1C", "kc", "kb1", "pda", "vdd"), ("XQNB", "qn", "n1b", "pdab", "vdd"), ("XQO1", "qo", "o1p", "pdab", "vdd"),
     ("XKB2T", "k2t", "kb2", "n1b", "p2b")],
]
# own n-wells: body = source (no body effect in divider 2's top device)
OWN_WELL = {"XKA2T": "p2a", "XKB2T": "p2b"}
# ports: inputs left, outputs and ctl right, bias and trim along the bottom (x wanted), rails top and bottom
LEFT, RIGHT = ["xp", "xn"], ["o1p", "o1n", "ctl"]
BOTTOM = {"t5": -9, "t4": -6, "t3": -3, "t2": -1, "t1": 1, "t0": 3, "pda": -30, "pdab": 30,
          "vbn": -20, "vbc": 20, "vbp": -40}

GAP = 0.6       # between neighbours' gate contacts in a row
ROWGAP = 0.45   # bar to bar between rows
TAPH = 1.0      # substrate strip height
W2 = 0.3        # Metal2/Metal3 wire width
P2 = 0.56       # least centre distance of two wires on one layer: 0.26 apart, above M2.e and M3.e
BAR = 0.3       # Metal1 bar height

L = {}
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pfa_stage")
for name, ld in [("activ", (1, 0)), ("poly", (5, 0)), ("cont", (6, 0)), ("m1", (8, 0)), ("v1", (19, 0)),
                 ("m2", (10, 0)), ("v2", (29, 0)), ("m3", (30, 0)), ("nwell", (31, 0)),
                 ("m1pin", (8, 2)), ("m1txt", (8, 25)), ("m2pin", (10, 2)), ("m2txt", (10, 25)),
                 ("m3pin", (30, 2)), ("m3txt", (30, 25))]:
    L[name] = ly.layer(*ld)


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


PCELLS = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


def shapes_of(cell, layer):
    return sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                   for b in (s.dbbox() for s in cell.shapes(ly.layer(*layer)).each())})


class Dev:
    """One PCell instance with its two Metal1 bars and two gate contacts, in top-cell coordinates."""

    def __init__(self, name, size, dtop, gate, dbot):
        self.name, self.size, self.nets = name, size, (dtop, gate, dbot)
        kind, w, l, ng = SIZES[size[2:]] if size.startswith("x:") else SIZES[size]
        if size.startswith("x:"):
            w, ng = w / ng, 1
        self.cell = pcell(kind, {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        self.wx = max(b[2] for b in shapes_of(self.cell, (1, 0)))
        self.cols = shapes_of(self.cell, (8, 0))
        gates = shapes_of(self.cell, (5, 0))
        self.g0, self.g1 = min(b[0] for b in gates), max(b[2] for b in gates)
        self.gy0 = min(b[1] for b in gates)
        self.coltop = max(b[3] for b in self.cols)
        self.ybot = self.gy0 - 0.9          # bottom bar's lower edge, relative to the active's bottom
        self.ytop = self.coltop + 0.24 + BAR

    def place(self, x, y, mirror):
        """x: left edge of the footprint (pad side included), y: the active's bottom."""
        self.mirror, self.y = mirror, y
        pad = 0.97 - self.g0                # room each side of the active for a gate contact
        ax = x + pad                        # the active's left edge
        self.ax = ax
        t = db.DTrans(db.DTrans.M90, ax + self.wx, y) if mirror else db.DTrans(ax, y)
        top.insert(db.DCellInstArray(self.cell.cell_index(), t))
        X = (lambda u: ax + self.wx - u) if mirror else (lambda u: ax + u)
        # S/D columns: even ones to the bottom bar, odd ones to the top bar
        for i, c in enumerate(self.cols):
            xa, xb = sorted((X(c[0]), X(c[2])))
            if i % 2 == 0:
                box("m1", xa, y + self.gy0 - 0.9, xb, y + c[1] + 0.1)
            else:
                box("m1", xa, y + c[3] - 0.1, xb, y + self.ytop)
        yb = y + self.gy0 - 0.9
        yt = y + self.coltop + 0.24
        # bars span the footprint: the bottom one passes under the gate contacts, the top one over the fingers
        bx0, bx1 = sorted((X(self.g0 - 0.9), X(self.g1 + 0.9)))
        self.bars = {"bot": (bx0, yb, bx1, yb + BAR), "top": (bx0, yt, bx1, yt + BAR)}
        box("m1", *self.bars["bot"])
        box("m1", *self.bars["top"])
        # gate: poly bar under the fingers, a contact at each end
        py0, py1 = y + self.gy0 - 0.3, y + self.gy0
        px = sorted((X(self.g0 - 0.97), X(self.g1 + 0.97)))
        box("poly", px[0], py0, px[1], py1)
        self.pads = []
        for cx in (X(self.g0 - 0.75), X(self.g1 + 0.75)):
            box("cont", cx - 0.08, py0 + 0.07, cx + 0.08, py0 + 0.23)
            self.pads.append((cx - 0.15, py0 - 0.06, cx + 0.15, py1))
            box("m1", *self.pads[-1])
        self.poly = (px[0], py0, px[1], py1)


devs, rows, taps = {}, [], []
y = 2.0
for row in ROWS:
    if row == "tap":
        taps.append(y + 0.5)
        y += TAPH + 1.0
        continue
    rgap, row = row if isinstance(row, tuple) else (GAP, row)
    ds = [Dev(*r) for r in row]
    if isinstance(rgap, str):   # unit centres over those of another row's units
        ref = Dev("ref", rgap, "", "", "")
        rgap = GAP + (2 * (0.97 - ref.g0) + ref.wx) - (2 * (0.97 - ds[1].g0) + ds[1].wx)
    y += -min(d.ybot for d in ds)
    widths = [2 * (0.97 - d.g0) + d.wx for d in ds]
    gaps = [3.5 if a.name in OWN_WELL or b.name in OWN_WELL else rgap for a, b in zip(ds, ds[1:])]
    x = -(sum(widths) + sum(gaps)) / 2
    for d, w, g in zip(ds, widths, gaps + [0]):
        x = round(x, 2)
        d.place(x, y, x + w / 2 > 0.01)
        x += w + g
        devs[d.name] = d
    rows.append(ds)
    y += max(d.ytop for d in ds) + ROWGAP
ytop_dev = y

# neighbours on one net share their bars and gate poly: one pin a run
pins = []   # (net, [Metal1 rectangles a via may land on, any one of them])
for ds in rows:
    for part, k in (("top", 0), ("bot", 2)):
        run = [ds[0]]
        for a, b in zip(ds, ds[1:] + [None]):
            ba = a.bars[part]
            if b and a.nets[k] == b.nets[k] and abs(ba[1] - b.bars[part][1]) < 1e-6:
                box("m1", ba[2] - 0.1, ba[1], b.bars[part][0] + 0.1, ba[3])
                run.append(b)
                continue
            pins.append((a.nets[k], [(run[0].bars[part][0], ba[1], ba[2], ba[3])]))
            run = [b]
    for a, b in zip([None] + ds, ds):
        if a and a.nets[1] == b.nets[1] and abs(a.poly[1] - b.poly[1]) < 1e-6:
            box("poly", a.poly[2] - 0.1, a.poly[1], b.poly[0] + 0.1, a.poly[3])
        else:
            pins.append((b.nets[1], b.pads))

# wells: one vdd well over the PMOS row, an own well for each body-tied device
prow = rows[-1]
pd_ = [d for d in prow if d.name not in OWN_WELL]
wx0 = min(d.ax for d in pd_) - 0.6
wx1 = max(d.ax + d.wx for d in pd_) + 0.6
wy0 = prow[0].y - 0.31 - 0.1
ntap_y = ytop_dev + 0.3
wy1 = ntap_y + 1.0 + 0.5
box("nwell", wx0, wy0, wx1, wy1)
nt = pcell("ntap1", {"w": (wx1 - wx0 - 1.0) * 1e-6, "l": 1e-6})
top.insert(db.DCellInstArray(nt.cell_index(), db.DTrans(wx0 + 0.5, ntap_y)))
vdd_rail = (wx0 + 0.6, ntap_y + 0.2, wx1 - 0.6, ntap_y + 0.8)
box("m1", *vdd_rail)
pins.append(("vdd", [vdd_rail]))
for name, net in OWN_WELL.items():
    d = devs[name]
    nx = d.ax - 2.6 if not d.mirror else d.ax + d.wx + 1.6
    tap = pcell("ntap1", {"w": 1e-6, "l": 1e-6})
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(nx, d.y)))
    box("nwell", min(nx, d.ax) - 0.4, d.y - 0.5, max(nx + 1.0, d.ax + d.wx) + 0.4, d.y + 1.3)
    box("m1", nx + 0.08, d.y + 0.18, nx + 0.92, d.y + 0.82)
    pins.append((net, [(nx + 0.08, d.y + 0.18, nx + 0.92, d.y + 0.82)]))

# substrate: strips between row groups and a ring up to the well (LU.b)
xl = min(d.ax for ds in rows for d in ds) - 3.0
xr = -xl
ring_top = wy0 - 1.2
for ty in taps:
    c = pcell("ptap1", {"w": (xr - xl - 2.6) * 1e-6, "l": TAPH * 1e-6})
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(xl + 1.3, ty)))
    box("m1", xl, ty + 0.08, xr, ty + TAPH - 0.08)
    pins.append(("vss", [(xl + 1.4, ty + 0.08, xr - 1.4, ty + TAPH - 0.08)]))
for sx in (xl, xr - 0.8):
    c = pcell("ptap1", {"w": 0.8e-6, "l": (ring_top - taps[0]) * 1e-6})
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(sx, taps[0])))
    box("m1", sx + 0.07, taps[0], sx + 0.73, ring_top)
ybottom = taps[0] - 2.0

# WIRING: Metal2 runs vertical, Metal3 horizontal; one Metal3 trunk a net, vss and vdd on their strips
m2segs = []   # (net, x, y0, y1)
m3segs = []   # (net, y, x0, x1)


def m2_free(net, x, y0, y1):
    for n, sx, a, b in m2segs:
        near = abs(sx - x) < P2 and a < max(y0, y1) + 0.5 and b > min(y0, y1) - 0.5
        if near and (n != net or abs(sx - x) > 0.001):
            return False
    return True


def m3_free(net, yy, x0, x1):
    for n, sy, a, b in m3segs:
        near = abs(sy - yy) < P2 and a < x1 + 0.5 and b > x0 - 0.5
        if near and (n != net or abs(sy - yy) > 0.001):
            return False
    return True


def cands(p):
    """(x, y) places on a pin, the middle of each rectangle first."""
    out = []
    for x0, y0, x1, y1 in p[1]:
        lo, hi = x0 + 0.15, x1 - 0.15
        n = max(int((hi - lo) / 0.2) + 1, 1)
        xs = [(x0 + x1) / 2] if hi <= lo else [lo + (hi - lo) * i / max(n - 1, 1) for i in range(n)]
        out += [(round(x, 2), round((y0 + y1) / 2, 3), abs(x - (x0 + x1) / 2)) for x in xs]
    return [(x, yy) for x, yy, _ in sorted(out, key=lambda c: c[2])]


def stub(net, x, ya, yb, va, vb):
    y0, y1 = min(ya, yb), max(ya, yb)
    y0 -= 0.15
    y1 += 0.15
    if y1 - y0 < 0.6:
        y1 = y0 + 0.6
    box("m2", x - W2 / 2, y0, x + W2 / 2, y1)
    m2segs.append((net, x, y0, y1))
    via(va, x, ya)
    via(vb, x, yb)


nets = {}
for p in pins:
    nets.setdefault(p[0], []).append(p)

strips = {"vss": [(ty + TAPH / 2, xl + 1.4, xr - 1.4) for ty in taps],
          "vdd": [((vdd_rail[1] + vdd_rail[3]) / 2, vdd_rail[0], vdd_rail[2])]}


def region(yy):
    return sum(1 for t in taps if t < yy)


# one Metal3 trunk a net in each region between substrate strips, on the free track nearest its pins
trunk, span = {}, {}
for n in sorted((n for n in nets if n not in strips), key=lambda n: -len(nets[n])):
    ps = nets[n]
    x0 = min(r[0] for p in ps for r in p[1]) - 0.5
    x1 = max(r[2] for p in ps for r in p[1]) + 0.5
    regs = sorted({region(p[1][0][1]) for p in ps})
    port = max(regs, key=lambda g: sum(1 for p in ps if region(p[1][0][1]) == g))
    for g in regs:
        ys = sorted(r[1] for p in ps for r in p[1] if region(p[1][0][1]) == g)
        ymid = ys[len(ys) // 2]
        a, b = x0, x1
        if n in LEFT and g == port:
            a = xl - 2.0
        if n in RIGHT and g == port:
            b = xr + 2.0
        if n in BOTTOM and g == regs[0]:
            a, b = min(a, BOTTOM[n] - 1.5), max(b, BOTTOM[n] + 1.5)
        for k in range(600):
            yy = round(ymid + (k // 2 + 1) * P2 * (1 if k % 2 else -1) - P2 / 2, 2)
            if ybottom + 1 < yy < wy1 and m3_free(n, yy, a, b):
                break
        else:
            raise SystemExit("no Metal3 track for " + n)
        trunk[(n, g)] = yy
        span[(n, g)] = (a, b)
        m3segs.append((n, yy, a, b))


def target(n, yp):
    if n in strips:
        return min(strips[n], key=lambda s: abs(s[0] - yp))[0], "v1"
    return trunk[(n, region(yp))], "v2"


# pins with the fewest places first, then the shortest runs
todo = sorted(pins, key=lambda p: (len(cands(p)) > 2, abs(p[1][0][1] - target(p[0], p[1][0][1])[0])))
ext = {k: [] for k in trunk}
failed = []
for p in todo:
    n = p[0]
    for x, yp in cands(p):
        ty, vt = target(n, yp)
        if n in strips and not any(abs(s[0] - ty) < 1e-6 and s[1] + 0.2 < x < s[2] - 0.2 for s in strips[n]):
            continue
        if m2_free(n, x, yp, ty):
            stub(n, x, yp, ty, "v1", vt)
            if n not in strips:
                ext[(n, region(yp))].append(x)
            break
    else:
        failed.append("%s at %s" % (n, p[1]))

# links between one net's trunks, near its pins
for n in nets:
    regs = sorted(g for (m, g) in trunk if m == n)
    for ga_, gb_ in zip(regs, regs[1:]):
        ya, yb = trunk[(n, ga_)], trunk[(n, gb_)]
        sa, sb = span[(n, ga_)], span[(n, gb_)]
        xs = ext[(n, ga_)] + ext[(n, gb_)]
        xc = round(sum(xs) / len(xs) if xs else (sa[0] + sa[1]) / 2, 2)
        for k in range(1200):
            x = xc + (k // 2) * 0.2 * (1 if k % 2 else -1)
            if not (xl < x < xr) or not m2_free(n, x, ya, yb):
                continue
            grow = []
            for g, yy, sp in ((ga_, ya, sa), (gb_, yb, sb)):
                if not (sp[0] + 0.3 <= x <= sp[1] - 0.3):
                    nsp = (min(sp[0], x - 0.5), max(sp[1], x + 0.5))
                    if not m3_free(n, yy, *nsp):
                        break
                    grow.append((g, yy, nsp))
            else:
                for g, yy, nsp in grow:
                    span[(n, g)] = nsp
                    m3segs.append((n, yy) + nsp)
                stub(n, x, ya, yb, "v2", "v2")
                ext[(n, ga_)].append(x)
                ext[(n, gb_)].append(x)
                break
        else:
            failed.append("%s: link %d-%d" % (n, ga_, gb_))

# bottom ports: a Metal2 run from the lowest trunk to the edge
for n, xw in BOTTOM.items():
    g = min(g for (m, g) in trunk if m == n)
    ty = trunk[(n, g)]
    for k in range(200):
        x = xw + (k // 2) * 0.2 * (1 if k % 2 else -1)
        if m2_free(n, x, ybottom, ty):
            break
    else:
        raise SystemExit("no bottom port place for " + n)
    box("m2", x - W2 / 2, ybottom, x + W2 / 2, ty + 0.15)
    m2segs.append((n, x, ybottom, ty + 0.15))
    via("v2", x, ty)
    ext[(n, g)].append(x)
    box("m2pin", x - W2 / 2, ybottom, x + W2 / 2, ybottom + 0.6)
    top.shapes(L["m2txt"]).insert(db.DText(n, db.DTrans(x, ybottom + 0.3)))

for (n, g), yy in trunk.items():
    xs = ext[(n, g)]
    x0, x1 = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.45)
    if n in LEFT and span[(n, g)][0] < xl:
        x0 = xl - 2.0
        box("m3pin", x0, yy - W2 / 2, x0 + 0.6, yy + W2 / 2)
        top.shapes(L["m3txt"]).insert(db.DText(n, db.DTrans(x0 + 0.3, yy)))
    if n in RIGHT and span[(n, g)][1] > xr:
        x1 = xr + 2.0
        box("m3pin", x1 - 0.6, yy - W2 / 2, x1, yy + W2 / 2)
        top.shapes(L["m3txt"]).insert(db.DText(n, db.DTrans(x1 - 0.3, yy)))
    box("m3", x0, yy - W2 / 2, x1, yy + W2 / 2)

# rails: vss along the bottom strip, vdd along the top one
t0 = taps[0]
box("m1pin", xl + 1.4, t0 + 0.08, xr - 1.4, t0 + TAPH - 0.08)
top.shapes(L["m1txt"]).insert(db.DText("vss", db.DTrans(0, t0 + 0.5)))
box("m1pin", *vdd_rail)
top.shapes(L["m1txt"]).insert(db.DText("vdd", db.DTrans(0, (vdd_rail[1] + vdd_rail[3]) / 2)))

if failed:
    sys.exit("\n".join(["no Metal2 place, no layout written:"] + failed))
bb = top.dbbox()
print("pfa_stage: %d devices, %.1f x %.1f um = %.0f um2" % (len(devs), bb.width(), bb.height(),
                                                           bb.width() * bb.height()))
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfa_stage.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
