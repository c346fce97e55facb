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
    "ld":  ("pmos", 16.0, 1.0, 1),      # loads and CMFB diode
    "cc":  ("nmos", 2.0, 0.13, 1),
    "cs":  ("nmos", 2.0, 1.0, 1),
    "kc":  ("pmos", 2.0, 0.13, 1),     # divider 1 and 3 cut-offs
    "k1t": ("nmos", 3.4, 1.0, 1),
    "k1b": ("nmos", 1.2, 5.0, 8),
    "ksc": ("nmos", 5.0, 0.13, 2),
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

# PAIRS: each net of side A (left of the axis) and its twin on side B; every other net is shared.
PAIRS = dict(p.split(":") for p in ("xp:xn o1n:o1p c1n:c1p ga:gb n1a:n1b p2a:p2b sba:sbb ka1:kb1 ka2:kb2 ka3:kb3 "
                                     "da0:db0 da1:db1 da2:db2 da3:db3 da4:db4 da5:db5").split())
TWIN = dict(PAIRS, **{b: a for a, b in PAIRS.items()})

# ROWS, bottom to top: (name, size, top net, gate, bottom net); "tap" is a p+ substrate strip.
# Every row reads the same from both ends with A and B exchanged: the right half is the left one mirrored.
# Only shared devices may differ in the middle (k-network row), where they are centred as one block.
# The quads (M1, cascodes, M2) are common-centroid as AB over BA in two rows.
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
    (7.0, [("XKA1B3", "k1b", "n1a", "o1n", "sba"), ("XKB1B3", "k1b", "n1b", "o1p", "sbb")]),
    [("XDA2", "d2", "n1a", "o1n", "da2"), ("XDB1", "d1", "n1b", "o1p", "db1"), ("XDA0", "d0", "n1a", "o1n", "da0"),
     ("XDB0", "d0", "n1b", "o1p", "db0"), ("XDA1", "d1", "n1a", "o1n", "da1"), ("XDB2", "d2", "n1b", "o1p", "db2")],
    "tap",
    (2.5, [("XKA3T", "k3t", "ka3", "p2a", "ga"), ("XKA3B", "k3b", "ga", "p2a", "vss"),
           ("XQG1", "pd", "ga", "pda", "vss"), ("XQPA", "pd", "p2a", "pda", "vss"),
           ("XKA2C", "k2c", "ka2", "pdab", "vss"), ("XKA1T", "k1t", "ka1", "o1n", "n1a"),
           ("XKASC", "ksc", "sba", "pdab", "vss"), ("XKZ", "pd", "vk", "pda", "vss"),
           ("XCS1", "cs", "nc", "ctl", "vss"), ("XCC", "cc", "nc", "pdab", "pc"), ("XCS2", "cs", "nc", "ctl", "vss"),
           ("XCS3", "cs", "nc", "ctl", "vss"), ("XKD", "kd", "vk", "vk", "s1"),
           ("XKBSC", "ksc", "sbb", "pdab", "vss"), ("XKB1T", "k1t", "kb1", "o1p", "n1b"),
           ("XKB2C", "k2c", "kb2", "pdab", "vss"), ("XQPB", "pd", "p2b", "pda", "vss"),
           ("XQG2", "pd", "gb", "pda", "vss"), ("XKB3B", "k3b", "gb", "p2b", "vss"),
           ("XKB3T", "k3t", "kb3", "p2b", "gb")]),
    "tap",
    [("XX11", "x:m2", "vss", "vss", "vss"), ("XM2A1", "m2", "o1p", "ga", "s2"), ("XT201", "t2", "nt2", "vbc", "vss"),
     ("XM2B1", "m2", "o1n", "gb", "s2"), ("XX12", "x:m2", "vss", "vss", "vss")],
    [("XX14", "x:m2", "vss", "vss", "vss"), ("XM2B2", "m2", "o1n", "gb", "s2"), ("XTC2", "tc2", "s2", "pdab", "nt2"),
     ("XM2A2", "m2", "o1p", "ga", "s2"), ("XX15", "x:m2", "vss", "vss", "vss")],
    "tap",
    [("XX9", "x:t1", "vss", "vss", "vss")] + [("XT1%02d" % i, "t1", "nt1", "vbn", "vss") for i in range(1, 11)]
    + [("XTC1", "tc1", "s1", "pdab", "nt1")]
    + [("XT1%02d" % i, "t1", "nt1", "vbn", "vss") for i in range(11, 21)] + [("XX10", "x:t1", "vss", "vss", "vss")],
    "tap",
    ("m1", [("XX3", "x:q1", "vss", "vss", "vss"), ("XQ1A3", "q1", "c1n", "vk", "o1n"),
            ("XQ1B3", "q1", "c1p", "vk", "o1p"), ("XQ1A4", "q1", "c1n", "vk", "o1n"),
            ("XQ1B4", "q1", "c1p", "vk", "o1p"), ("XX4", "x:q1", "vss", "vss", "vss")]),
    [("XX7", "x:m1", "vss", "vss", "vss"), ("XM1A3", "m1", "s1", "xp", "c1n"), ("XM1B3", "m1", "s1", "xn", "c1p"),
     ("XM1A4", "m1", "s1", "xp", "c1n"), ("XM1B4", "m1", "s1", "xn", "c1p"), ("XX8", "x:m1", "vss", "vss", "vss")],
    [("XX5", "x:m1", "vss", "vss", "vss"), ("XM1B1", "m1", "c1p", "xn", "s1"), ("XM1A1", "m1", "c1n", "xp", "s1"),
     ("XM1B2", "m1", "c1p", "xn", "s1"), ("XM1A2", "m1", "c1n", "xp", "s1"), ("XX6", "x:m1", "vss", "vss", "vss")],
    ("m1", [("XX1", "x:q1", "vss", "vss", "vss"), ("XQ1B1", "q1", "o1p", "vk", "c1p"),
            ("XQ1A1", "q1", "o1n", "vk", "c1n"), ("XQ1B2", "q1", "o1p", "vk", "c1p"),
            ("XQ1A2", "q1", "o1n", "vk", "c1n"), ("XX2", "x:q1", "vss", "vss", "vss")]),
    "tap",
    [("XKA2T", "k2t", "ka2", "n1a", "p2a"), ("XQO2", "qo", "o1n", "pdab", "vdd"), ("XQNA", "qn", "n1a", "pdab", "vdd"),
     ("XKA1C", "kc", "ka1", "pda", "vdd"), ("XKA2B", "k2b", "p2a", "n1a", "vdd"), ("XKA3C", "kc", "ka3", "pda", "vdd"),
     ("XQC", "qc", "pc", "pdab", "vdd"), ("XKS", "ks", "vk", "vbp", "vdd"),
     ("XCN1", "ld", "o1n", "pc", "vdd"), ("XCP1", "ld", "o1p", "pc", "vdd"), ("XCN2", "ld", "o1n", "pc", "vdd"),
     ("XCD1", "ld", "pc", "pc", "vdd"),
     ("XCP2", "ld", "o1p", "pc", "vdd"), ("XCN3", "ld", "o1n", "pc", "vdd"), ("XCP3", "ld", "o1p", "pc", "vdd"),
     ("XX13", "x:ld", "vdd", "vdd", "vdd"), ("XX16", "x:qc", "vdd", "vdd", "vdd"), ("XKB3C", "kc", "kb3", "pda", "vdd"),
     ("XKB2B", "k2b", "p2b", "n1b", "vdd"), ("XKB1C", "kc", "kb1", "pda", "vdd"), ("XQNB", "qn", "n1b", "pdab", "vdd"),
     ("XQO1", "qo", "o1p", "pdab", "vdd"), ("XKB2T", "k2t", "kb2", "n1b", "p2b")],
]
# own n-wells: body = source (no body effect in divider 2's top device)
OWN_WELL = {"XKA2T": "p2a", "XKB2T": "p2b"}
# ports: inputs left, outputs and ctl right, bias and trim along the bottom, rails top and bottom. A bottom
# port's run from the edge has a twin at -x (x wanted; the port is on the one at x), unless on the axis.
LEFT, RIGHT = ["xp", "xn"], ["o1p", "o1n", "ctl"]
BOTTOM = {"t5": -8.5, "t4": -7, "t3": -5.5, "t2": -4, "t1": 0, "t0": 2.5, "pda": -30, "pdab": 31.5,
          "vbn": -20, "vbc": 21.5, "vbp": -50}

GAP = 0.6       # between neighbours' gate contacts in a row
ROWGAP = 0.45   # bar to bar between rows
TAPH = 1.0      # substrate strip height
W2 = 0.3        # Metal2/Metal3 wire width
XO = 0.52       # half width of the Metal4 bridge where twin trunks change lanes
LONG = 20       # a run side by side with another net longer than this keeps one free track from it
P2 = 0.56       # least centre distance of two wires on one layer: 0.26 apart, above M2.e and M3.e
BAR = 0.3       # Metal1 bar height

L = {}
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("pfa_stage")
for name, ld in [("activ", (1, 0)), ("poly", (5, 0)), ("cont", (6, 0)), ("m1", (8, 0)), ("v1", (19, 0)),
                 ("m2", (10, 0)), ("v2", (29, 0)), ("m3", (30, 0)), ("v3", (49, 0)), ("m4", (50, 0)),
                 ("nwell", (31, 0)),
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


def twins(a, b):
    """Twin nets, where either of the two devices has a paired net."""
    return not any(n in TWIN for n in a.nets + b.nets) or tuple(TWIN.get(n, n) for n in a.nets) == b.nets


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


devs, rows, taps, odd = {}, [], [], []   # odd: devices and pins with no mirror image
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
    # mirrored pairs from the ends inwards (one PCell); what is left is a block of shared devices, centred
    n, k = len(ds), 0
    while k < len(ds) // 2 and ds[k].cell is ds[n - 1 - k].cell:
        k += 1
    odd += [d.name for i, d in enumerate(ds) if not twins(d, ds[n - 1 - i]) or k <= i < n - k and
            any(m in TWIN for m in d.nets)]
    xs = [0.0] * n
    x = round(-(sum(widths[k:n - k]) + sum(gaps[k:n - k - 1])) / 2, 2)
    for i in range(k, n - k):
        xs[i], x = x, round(x + widths[i] + (gaps + [0])[i], 2)
    lo = xs[k] if k < n - k else gaps[k - 1] / 2
    for i in range(k - 1, -1, -1):
        xs[i] = lo = round(lo - gaps[i] - widths[i], 2)
        xs[n - 1 - i] = round(-lo - widths[i], 3)
    for d, x, w in zip(ds, xs, widths):
        d.place(x, y, x + w / 2 > 0.01)
        devs[d.name] = d
    rows.append(ds)
    y += max(d.ytop for d in ds) + ROWGAP
ytop_dev = y

# neighbours on one net share their bars and gate poly: one pin a run
pins = []   # (net, [Metal1 rectangles a via may land on, any one of them])
for ds in rows:
    for part, k in (("top", 0), ("bot", 2), ("gate", 1)):
        run = [ds[0]]
        for a, b in zip(ds, ds[1:] + [None]):
            ra, rb = (a.poly, b and b.poly) if part == "gate" else (a.bars[part], b and b.bars[part])
            if b and a.nets[k] == b.nets[k] and abs(ra[1] - rb[1]) < 1e-6:
                box("poly" if part == "gate" else "m1", ra[2] - 0.1, ra[1], rb[0] + 0.1, ra[3])
                run.append(b)
                continue
            if part == "gate":
                pins.append((a.nets[1], [p for d in run for p in d.pads]))
            else:
                pins.append((a.nets[k], [(run[0].bars[part][0], ra[1], ra[2], ra[3])]))
            run = [b]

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
for sx in (xl, xr - 0.8):
    c = pcell("ptap1", {"w": 0.8e-6, "l": (ring_top - taps[0]) * 1e-6})
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(sx, taps[0])))
    box("m1", sx + 0.07, taps[0], sx + 0.73, ring_top)
ybottom = taps[0] - 2.0

# WIRING: Metal2 runs vertical, Metal3 horizontal on lanes P2 apart, vss and vdd to their strips; one
# trunk a net in each region between strips, stubs from the pins, links from region to region. Each wire
# of one side is drawn with its mirror image on the twin net; shared nets have their trunks centred on
# the axis and their stubs and links on it or in mirrored pairs. The order of the searches below is fixed,
# so the same tables give the same layout.
m2segs = []   # (net, x, y0, y1)
m3segs = []   # (net, y, x0, x1)


def m2_free(net, x, y0, y1):
    for n, sx, a, b in m2segs:
        near = abs(sx - x) < P2 and a < max(y0, y1) + 0.5 and b > min(y0, y1) - 0.5
        if near and (n != net or abs(sx - x) > 0.001):
            return False
    return True


def m3_free(net, yy, x0, x1):
    """Trunks of two nets side by side over more than LONG keep one free lane between them."""
    for n, sy, a, b in m3segs:
        near = abs(sy - yy) < (2 * P2 if min(b, x1) - max(a, x0) > LONG and n != net else P2) - 0.01 \
            and a < x1 + 0.5 and b > x0 - 0.5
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


def norm(p):
    return p[0], tuple(sorted(tuple(int(round(v * 1000)) for v in r) for r in p[1]))


def mirror(p):
    return TWIN.get(p[0], p[0]), [(-r[2], r[1], -r[0], r[3]) for r in p[1]]


def region(yy):
    return sum(1 for t in taps if t < yy)


def reg(p):
    return region(p[1][0][1])


# each pin is drawn with its mirror image ("twin"), on the axis ("self"), or alone in a centred block
known = {norm(p) for p in pins}
reps = []
for p in pins:
    m = norm(mirror(p))
    if m == norm(p):
        reps.append((p, "self"))
    elif m in known:
        if sum(r[0] + r[2] for r in p[1]) < 0:
            reps.append((p, "twin"))
    else:
        odd += ["pin of " + p[0]] if p[0] in TWIN else []
        reps.append((p, "lone"))
nets = {}
for p in pins:
    nets.setdefault(p[0], []).append(p)
lone = {norm(p) for p, kind in reps if kind == "lone"}
untwinned = {norm(p) for p, kind in reps if kind != "twin"}
strips = {"vss": [(ty + TAPH / 2, xl + 1.4, xr - 1.4) for ty in taps],
          "vdd": [((vdd_rail[1] + vdd_rail[3]) / 2, vdd_rail[0], vdd_rail[2])]}

# trunk spans: one a net in each region between substrate strips; centred for twins that cross the axis
# anywhere and for shared nets, unless all their pins in the region lie in a centred block
cross = {n for n in TWIN if min(r[0] for p in nets[n] for r in p[1]) < 0
         < max(r[2] for p in nets[n] for r in p[1])}
sym = {(n, reg(p)) for n in nets for p in nets[n] if n in cross or n not in TWIN and norm(p) not in lone}
span, ymid = {}, {}
for n, ps in nets.items():
    if n in strips:
        continue
    regs = sorted({reg(p) for p in ps})
    port = max(regs, key=lambda g: sum(1 for p in ps if reg(p) == g))
    for g in regs:
        rs = [r for p in ps if reg(p) == g for r in p[1]]
        a, b = min(r[0] for r in rs) - 0.5, max(r[2] for r in rs) + 0.5
        if (n, g) in sym:
            a, b = min(a, -b), max(b, -a)
        if n in LEFT + RIGHT and g == port:
            a, b = xl - 2.0 if n in LEFT or n not in TWIN else a, xr + 2.0 if n in RIGHT or n not in TWIN else b
        span[(n, g)] = (a, b)
        ys = sorted(r[1] for r in rs)
        ymid[(n, g)] = ys[len(ys) // 2]


# columns first, before any lane, as they set how long the trunks are: links between one net's trunks,
# near its pins, in mirrored pairs (a shared net's also on the axis); the bottom ports' runs near the x wanted.
cols, links, legs = [], [], {}


def col_free(net, x, c):
    """c: (y0, y1) of the regions the column passes, (e0, e1) of its lanes, about. Columns of two nets
    that may share a height keep P2 apart, and one free track between where they run side by side over
    more than LONG."""
    return all(abs(cx - x) >= (2 * P2 if min(e1, c[3]) - max(e0, c[2]) > LONG else P2) or a >= c[1] or b <= c[0]
               or (m == net and abs(cx - x) < 0.001) for m, cx, a, b, e0, e1 in cols)


def bounds(g):
    return ([ybottom] + taps)[g], (taps + [wy1])[g]


def spoils(net, x, g0, g1):
    """Whether a column of net at x through regions g0..g1 would cross a device on the axis (a pin with no
    twin), or leave a pin of another net fewer than two free places for its stub (none, where it has one)."""
    for p in pins:
        if p[0] == net or not g0 <= reg(p) <= g1 or not any(r[0] - P2 < x < r[2] + P2 for r in p[1]):
            continue
        if len(p[1]) <= 2 and norm(p) in untwinned:
            return True
        yp, cs = p[1][0][1], [c[0] for c in cands(p)]
        free = [c for c in cs if abs(c - x) >= P2 and all(abs(c - cx) >= P2 or m == p[0] or not a < yp < b
                                                           for m, cx, a, b, e0, e1 in cols)]
        if len(free) < min(2, len(cs)):
            return True
    return False


for n in sorted(nets):
    if n in strips or n in TWIN and n not in PAIRS:
        continue
    t = TWIN.get(n, n)
    regs = sorted({reg(p) for p in nets[n]})
    for g0, g1 in zip(regs, regs[1:]):
        c = (bounds(g0)[0], bounds(g1)[1], ymid[(n, g0)], ymid[(n, g1)])
        xs = [(r[0] + r[2]) / 2 for p in nets[n] if reg(p) in (g0, g1) for r in p[1]]
        xc = 0.0 if t == n else round(sum(xs) / len(xs), 2)
        for k in range(1200):
            x = round(xc + (k // 2) * 0.2 * (1 if k % 2 else -1), 2)
            ends = [(n, x)] if t == n and x == 0 else [(n, x), (t, -x)]
            near = XO + 0.3 if n in cross else P2 / 2
            if xl < x < xr and (len(ends) == 1 or abs(x) >= near) and (n in cross or t == n or x * xc > 0) \
                    and all(col_free(m, mx, c) and not spoils(m, mx, g0, g1) for m, mx in ends):
                break
        else:
            sys.exit("no Metal2 column for %s, regions %d-%d" % (n, g0, g1))
        links.append((ends, g0, g1))
        for m, mx in ends:
            cols.append((m, mx) + c)
            for g in (g0, g1):
                a, b = span[(m, g)]
                w = abs(mx) + 0.5 if (m, g) in sym else None
                span[(m, g)] = (-w, w) if w and w > b else (min(a, mx - 0.5), max(b, mx + 0.5))
for n, xw in BOTTOM.items():
    g = min(reg(p) for p in nets[n])
    c = (ybottom, bounds(g)[1], ybottom, ymid[(n, g)])
    x = next(x for x in (round(xw + (k // 2) * 0.2 * (1 if k % 2 else -1), 2) for k in range(200))
             if all(col_free(n, v, c) and not spoils(n, v, 0, g) for v in (x, -x)))
    legs[(n, g)] = [x] if x == 0 else [x, -x]
    for v in legs[(n, g)]:
        cols.append((n, v) + c)
        a, b = span[(n, g)]
        span[(n, g)] = (min(a, v - 0.5), max(b, v + 0.5))


def lanes(yw):
    """Lanes on the P2 grid from the lowest strip, the nearest to yw first."""
    j = round((yw - taps[0]) / P2)
    for k in range(600):
        yy = round(taps[0] + (j + (k + 1) // 2 * (1 if k % 2 else -1)) * P2, 3)
        if ybottom + 1 < yy < wy1 - 2 * P2:
            yield yy


# lanes: the nets with the most pins first. A twin on one side takes the mirror image of its twin's lane;
# twins that cross the axis take two lanes with one between them (free at the axis: less coupling between
# the twins) and change lanes at the axis (Metal3 jog for side A, Metal4 bridge for side B), so that each
# lane holds one net left of the axis and its twin right of it.
trunk = {}   # (net, region): (lane left of the axis, lane right of it)
for n, g in sorted(span, key=lambda k: (-sum(1 for p in nets[k[0]] if reg(p) == k[1]), k[0], k[1])):
    n = TWIN[n] if n in TWIN and n not in PAIRS else n
    if (n, g) in trunk:
        continue
    t = TWIN.get(n)
    a, b = span[(n, g)]
    if n in cross:
        a, b = min(a, span[(t, g)][0]), max(b, span[(t, g)][1])
    yy = next((yy for yy in lanes(ymid[(n, g)]) if m3_free(n, yy, a, b) and (
        (n in cross and m3_free(n, yy + 2 * P2, a, b) and m3_free(n, yy + P2, -XO - 0.5, XO + 0.5))
        or (not t) or (n not in cross and m3_free(t, yy, -b, -a)))), None)
    if yy is None:
        sys.exit("no Metal3 lane for " + n)
    if n in cross:
        trunk[(n, g)], trunk[(t, g)] = (yy, yy + 2 * P2), (yy + 2 * P2, yy)
        m3segs.extend([(n, yy, a, b), (n, yy + 2 * P2, a, b), (n, yy + P2, -XO - 0.5, XO + 0.5)])
    else:
        trunk[(n, g)] = (yy, yy)
        m3segs.append((n, yy, a, b))
        if t:
            trunk[(t, g)], span[(t, g)] = (yy, yy), (-b, -a)
            m3segs.append((t, yy, -b, -a))


def lane(n, g, x):
    return trunk[(n, g)][x > 0]


ext = {k: [] for k in trunk}


def link_ok(m, x, g0, g1):
    return all(span[(m, g)][0] + 0.3 <= x <= span[(m, g)][1] - 0.3 for g in (g0, g1)) and \
        m2_free(m, x, lane(m, g0, x), lane(m, g1, x))


# links as planned; where lanes came out beside another column, a link moves along its trunks, with its twin
failed = []
for ends, g0, g1 in links:
    x = ends[0][1]
    near = (XO + 0.3 if ends[0][0] in cross else P2 / 2) if len(ends) > 1 else 0
    for k in range(1200):
        v = round(x + (k // 2) * 0.2 * (1 if k % 2 else -1), 2)
        at = [(m, v if i == 0 else -v) for i, (m, mx) in enumerate(ends)]
        if abs(v) >= near and all(link_ok(m, u, g0, g1) for m, u in at):
            break
    else:
        failed.append("%s: link %d-%d" % (ends[0][0], g0, g1))
        continue
    for m, u in at:
        stub(m, u, lane(m, g0, u), lane(m, g1, u), "v2", "v2")
        ext[(m, g0)].append(u)
        ext[(m, g1)].append(u)
for (n, g), xs in legs.items():
    ty = trunk[(n, g)][0]
    for x in xs:
        if not m2_free(n, x, ybottom, ty):
            failed.append("%s: bottom port at %.2f" % (n, x))
        box("m2", x - W2 / 2, ybottom, x + W2 / 2, ty + 0.15)
        m2segs.append((n, x, ybottom, ty + 0.15))
        via("v2", x, ty)
        ext[(n, g)].append(x)
    box("m2pin", xs[0] - W2 / 2, ybottom, xs[0] + W2 / 2, ybottom + 0.6)
    top.shapes(L["m2txt"]).insert(db.DText(n, db.DTrans(xs[0], ybottom + 0.3)))


def fits(n, x, yp):
    """A free stub from (x, yp) to n's trunk, or to the nearer free one of the strips around (vss, vdd)."""
    if n not in strips:
        ty = lane(n, region(yp), x)
        return (n, x, yp, ty, "v2") if m2_free(n, x, yp, ty) and (n not in cross or abs(x) >= XO) else None
    for ty, x0, x1 in sorted(strips[n], key=lambda s: abs(s[0] - yp))[:2]:
        if x0 + 0.2 < x < x1 - 0.2 and m2_free(n, x, yp, ty):
            return n, x, yp, ty, "v1"
    return None


def along(p):
    """Places on a pin: where a column of its own net passes over it, then the gate contacts nearest the
    middle of the net's trunk (the axis for centred ones), which keeps trunks short."""
    xs = [(sx, (r[1] + r[3]) / 2) for n, sx, a, b in m2segs for r in p[1]
          if n == p[0] and r[0] + 0.15 <= sx <= r[2] - 0.15 and a - 0.5 < r[1] < b + 0.5]
    if p[0] in strips or len(p[1]) == 1:
        return xs + cands(p)
    k = (p[0], reg(p))
    xm = 0.0 if k in sym else sum(span[k]) / 2
    return xs + sorted(cands(p), key=lambda c: abs(c[0] - xm))


# stubs: pins with the fewest places first, then the shortest runs; a shared pin on the axis takes a
# stub on the axis or a mirrored pair, and a single one only where neither is free
def gap(p):
    yp = p[1][0][1]
    return min(abs(s[0] - yp) for s in strips[p[0]]) if p[0] in strips else abs(trunk[(p[0], reg(p))][0] - yp)


for p, kind in sorted(reps, key=lambda r: (len(cands(r[0])) > 2, gap(r[0]))):
    for single in (False, True):
        for x, yp in along(p):
            one = fits(p[0], x, yp)
            if single or kind == "lone" or (kind == "self" and abs(x) < 0.005):
                todo = [one]
            else:
                todo = [one, abs(x) >= P2 / 2 and fits(TWIN.get(p[0], p[0]), -x, yp)]
            if all(todo):
                for n, sx, ya, ty, vt in todo:
                    stub(n, sx, ya, ty, "v1", vt)
                    if n not in strips:
                        ext[(n, region(ya))].append(sx)
                break
        else:
            if kind == "self" and not single:
                continue
            failed.append("%s at %s" % (p[0], p[1]))
        break


# trunks: between their outermost stubs, shared ones centred, ports to the edge
def label(n, x, yy):
    box("m3pin", x - 0.3, yy - W2 / 2, x + 0.3, yy + W2 / 2)
    top.shapes(L["m3txt"]).insert(db.DText(n, db.DTrans(x, yy)))


for (n, g), (yl, yr) in trunk.items():
    xs = sorted(ext[(n, g)])
    if not xs:
        continue
    halves = []
    if n in cross:
        pool = xs + (ext[(TWIN[n], g)] if n in LEFT + RIGHT else [])   # twins with ports: as long as each other
        left, right = [x for x in pool if x < 0], [x for x in pool if x > 0]
        e = 0.0 if n in PAIRS else XO
        if left:
            halves.append([min(left) - 0.15, -e + 0.15 if right else max(left) + 0.15, yl])
        if right:
            halves.append([e - 0.15 if left else min(right) - 0.15, max(right) + 0.15, yr])
        if left and right and n in PAIRS:
            box("m3", -W2 / 2, yl - W2 / 2, W2 / 2, yr + W2 / 2)
        elif left and right:
            via("v3", -XO, yl)
            via("v3", XO, yr)
            box("m4", -XO - W2 / 2, yl - W2 / 2, XO + W2 / 2, yl + W2 / 2)
            box("m4", XO - W2 / 2, min(yl, yr) - W2 / 2, XO + W2 / 2, max(yl, yr) + W2 / 2)
    elif (n, g) not in sym:
        halves.append([xs[0] - 0.15, xs[-1] + 0.15, yl])
    else:
        m = max(-xs[0], xs[-1]) + 0.15
        halves.append([-m, m, yl])
    for h in halves:
        if h[1] - h[0] < 0.6:
            h[0], h[1] = (h[0] + h[1]) / 2 - 0.3, (h[0] + h[1]) / 2 + 0.3
    if span[(n, g)][0] < xl:   # a shared net's port has a twin run to the other edge
        halves[0][0] = xl - 2.0
        if n in LEFT:
            label(n, xl - 1.7, halves[0][2])
    if span[(n, g)][1] > xr:
        halves[-1][1] = xr + 2.0
        if n in RIGHT:
            label(n, xr + 1.7, halves[-1][2])
    for x0, x1, yy in halves:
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
for name in ("m2", "m3", "m4"):
    r = db.Region(top.begin_shapes_rec(L[name])).merged()
    print("%s: %.1f of %.1f um2 not mirrored about the axis" % (
        name, (r ^ r.transformed(db.Trans.M90)).area() * ly.dbu ** 2 / 2, r.area() * ly.dbu ** 2))
if odd:
    print("not mirrored, drawn anyway (LVS says whether the nets are right): " + ", ".join(odd))
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfa_stage.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
