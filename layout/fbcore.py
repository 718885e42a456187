"""fbcore: the drawn core of digqpre (release 0.2), by hand on the kit's PCells.

Run headless with KLayout (make gds does):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -n sg13g2 -r layout/fbcore.py -rd out=build/gds/fbcore.gds

What it draws (the architecture, Layout (release 0.2): fbcore):
- one unit PMOS U (library SG13_dev, PCell pmos, model sg13_lv_pmos),
  created one PCell variant at a time;
- M2 (1 U) and M3 (K U) as one row of K + 1 units with M2 in the middle and
  K/2 M3 units on each side (common centroid), ROW_DUMMIES dummies at each
  end (gate, drain, source at pre), in one n-well tied to pre;
- M2' (N U, source va, gates at vg, drains at vd) as an array of ARR_ROWS x
  ARR_COLS units with a ring of dummies around it (all terminals at va), in
  its own n-well tied to va;
- an n+ tap ring inside each n-well (its well tie), and a p+ substrate ring
  around each well on the port vss (vss has no device terminal);
- straight straps: Metal1 from each source, drain and gate pad, Metal2
  buses along the rows, Metal3 straps up the array's sides;
- a label on metal in the top cell for every port: in pre shin vg va vd vss.

The taps and rings are drawn here (Activ, pSD, Cont, Metal1), not from the
kit's ntap1 and ptap1 PCells: those carry the text 'well' and 'sub!' by
which the kit's KLayout LVS deck extracts each as a tap device between its
metal and its well, a device that the schematic (spice/fbcore.spice) does not
hold; a tap drawn by hand is a plain connection in both LVS runs.
"""
import os

import pya

# ---- the unit and the arrays: a change of unit is one edit here ----------
W = "2u"            # unit width (PCell parameter w, total over the fingers)
L = "4u"            # unit length
NG = 1              # fingers of the unit
K = 16              # M3 = K units (even: K/2 on each side of M2)
N = 100             # M2' = N units
ROW_DUMMIES = 1     # dummies at each end of the M2/M3 row
ARR_ROWS = 5        # M2' array: ARR_ROWS x ARR_COLS = N units ...
ARR_COLS = 20
ARR_DUMMY_RING = 1  # ... with this many rows/columns of dummies around it
# (the array's n-well is tied by a ring at its edge: every P+Activ must stay
# within 20 um of it, LU.a; the kit's DRC deck checks it)

OUT = globals().get("out", "build/gds/fbcore.gds")
LIB = "SG13_dev"

assert K % 2 == 0, "K must be even for the common centroid"
assert ARR_ROWS * ARR_COLS == N, "the M2' array must hold N units"

# ---- layers (IHP SG13G2, layer/datatype) --------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M1PIN, M1TXT = (8, 0), (8, 2), (8, 25)
VIA1 = (19, 0)
M2, M2PIN, M2TXT = (10, 0), (10, 2), (10, 25)
VIA2 = (29, 0)
M3, M3PIN, M3TXT = (30, 0), (30, 2), (30, 25)

# ---- rules used (um; the kit's techParams) ------------------------------
CNT = 0.16          # Cnt.a, contact size
CNT_SP = 0.20       # contact pitch gap (Cnt.b 0.18, Cnt.b1 0.20)
CNT_ENC = 0.07      # Cnt.c / Cnt.d, Activ and GatPoly around a contact
VIA = 0.19          # V1.a, Vn.a
TAP_W = 0.60        # tap ring Activ width
NW_ENC_TAP = 0.50   # n-well around its n+ ring (NW.e 0.24)
GAP_WELL_SUB = 0.60  # n-well to the p+ substrate ring (NW.f 0.24)
PSD_ENC = 0.20      # pSD around the p+ ring Activ (pSD.c 0.18)

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("fbcore")
lib = pya.Library.library_by_name(LIB)
if lib is None:
    raise RuntimeError(f"the kit's PCell library {LIB} is not loaded: set KLAYOUT_PATH and -n sg13g2")


def um(x):
    """um to dbu on the 5 nm grid."""
    return int(round(x * 1000 / 5.0)) * 5


def li(layer):
    return ly.layer(*layer)


def rect(layer, x0, y0, x1, y1):
    top.shapes(li(layer)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)),
                                         um(max(x0, x1)), um(max(y0, y1))))


def label(layer_pin, layer_txt, name, x0, y0, x1, y1):
    """A port: pin shape and text on the same metal, in the top cell."""
    rect(layer_pin, x0, y0, x1, y1)
    top.shapes(li(layer_txt)).insert(pya.Text(name, pya.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))


def via1(x, y, endcap_x=False):
    """Via1 at (x, y) with its Metal1 pad (0.01 / 0.05 enclosure, V1.c, V1.c1;
    the 0.05 endcaps along y, or along x with endcap_x)."""
    h = VIA / 2
    ex, ey = (0.05, 0.01) if endcap_x else (0.01, 0.05)
    rect(VIA1, x - h, y - h, x + h, y + h)
    rect(M1, x - h - ex, y - h - ey, x + h + ex, y + h + ey)


def via2(x, y):
    h = VIA / 2
    rect(VIA2, x - h, y - h, x + h, y + h)


def contacts_along(x0, y0, x1, y1):
    """A row (or column) of contacts along the centre line of a strip."""
    horiz = (x1 - x0) >= (y1 - y0)
    a0, a1 = (x0, x1) if horiz else (y0, y1)
    c = (y0 + y1) / 2 if horiz else (x0 + x1) / 2
    span = a1 - a0 - 2 * CNT_ENC
    n = int((span + CNT_SP) // (CNT + CNT_SP))
    if n < 1:
        return
    start = a0 + CNT_ENC + (span - (n * CNT + (n - 1) * CNT_SP)) / 2
    for i in range(n):
        p = start + i * (CNT + CNT_SP)
        if horiz:
            rect(CONT, p, c - CNT / 2, p + CNT, c + CNT / 2)
        else:
            rect(CONT, c - CNT / 2, p, c + CNT / 2, p + CNT)


def tap_ring(x0, y0, x1, y1, p_type):
    """A tap ring of Activ (inner edge x0..x1, y0..y1), contacted, with Metal1
    over it; p_type adds pSD (a substrate ring), else it is an n+ well tie."""
    t = TAP_W
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    for i, (a, b, c, d) in enumerate(sides):
        rect(ACTIV, a, b, c, d)
        rect(M1, a, b, c, d)
        if i < 2:
            contacts_along(a, b, c, d)
        else:   # vertical sides: keep clear of the corner contacts
            contacts_along(a, b + 0.2, c, d - 0.2)
    if p_type:
        rect(PSD, x0 - t - PSD_ENC, y0 - t - PSD_ENC, x1 + t + PSD_ENC, y0 + PSD_ENC)
        rect(PSD, x0 - t - PSD_ENC, y1 - PSD_ENC, x1 + t + PSD_ENC, y1 + t + PSD_ENC)
        rect(PSD, x0 - t - PSD_ENC, y0 - t - PSD_ENC, x0 + PSD_ENC, y1 + t + PSD_ENC)
        rect(PSD, x1 - PSD_ENC, y0 - t - PSD_ENC, x1 + t + PSD_ENC, y1 + t + PSD_ENC)


# ---- the unit: PCell variants, one at a time ----------------------------
_variants = {}


def unit_cell(w=W, l=L, ng=NG):
    """The PCell variant of a unit (created once for each set of sizes)."""
    key = (w, l, ng)
    if key not in _variants:
        _variants[key] = ly.create_cell("pmos", LIB, {"w": w, "l": l, "ng": str(ng)})
    return _variants[key]


def shapes_of(cell, layer):
    boxes = set()
    idx = ly.find_layer(*layer)
    if idx is None:
        return []
    it = cell.begin_shapes_rec(idx)
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans())
        boxes.add((b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
        it.next()
    return sorted(boxes)


class Geo:
    """Geometry of a unit variant, read from its PCell (so that W, L, NG may
    change): Activ, gate fingers, source and drain stripes, pSD, gate pad."""

    def __init__(self, cell, ng):
        act = max(shapes_of(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.ax0, self.ay0, self.ax1, self.ay1 = act
        self.w = self.ay1 - self.ay0                  # width as drawn (fingers along y)
        self.polys = sorted(set(shapes_of(cell, GATPOLY)))
        stripes = sorted(b for b in set(shapes_of(cell, M1)) if b[3] - b[1] >= self.w - 1e-6)
        assert len(self.polys) == ng and len(stripes) == ng + 1, (self.polys, stripes)
        self.src = [b for i, b in enumerate(stripes) if i % 2 == 0]   # PCell pin S first
        self.drn = [b for i, b in enumerate(stripes) if i % 2 == 1]
        psd = shapes_of(cell, PSD)[0]
        self.psd_x = (psd[0], psd[2])
        self.gx0 = self.polys[0][0] + 0.05            # Metal1 gate pad in x
        self.gx1 = self.polys[-1][2] - 0.05


_geo = {}


def geo(l=L):
    if l not in _geo:
        _geo[l] = Geo(unit_cell(l=l), NG)
    return _geo[l]


U = geo()                                      # the unit
AX0, AY0, AX1, AY1 = U.ax0, U.ay0, U.ax1, U.ay1
WU = U.w
PX = round((AX1 - AX0) + 0.32, 2)              # unit pitch along a row (Act.b 0.21, M1 pads)
PY = round(WU + 2.8, 2)                        # row pitch of the M2' array (room for a drain bus between rows)
Y_SRC = -0.85                                  # Metal2 bus below a row: sources
Y_DRN = -2.45                                  # second bus below the M2/M3 row: M3 drains (1.1 um from pre's bus)
Y_IN = -3.25                                   # M2's drain pad
Y_VD = -1.65                                   # drain bus below an M2' row: vd (above the row below's gate pad)
BUS = 0.50                                     # Metal2 bus width
# gate pad above the fingers (poly, contacts, Metal1), relative to the Activ top
G_POLY = (0.07, 0.46)
G_CNT = (0.23, 0.39)
G_M1 = (0.18, 0.44)
Y_GATE = WU + (G_CNT[0] + G_CNT[1]) / 2        # centre of the gate pad (relative to a row): Via1, vg bus
GX0, GX1 = U.gx0, U.gx1


def place_unit(x, y, src_to, drn_to, gate, l=L):
    """One unit of length l with its Activ's lower left corner at (x, y).
    src_to, drn_to: y (relative to the row) of the bus that each source and
    drain stripe runs down to (a Via1 there). gate: 'bus' (a Via1 on the
    gate pad, for the bus above), 'src' (tied to the source: a dummy),
    'drn' (tied to the drain, a diode, and a Via1 for the bus above)."""
    cell = unit_cell(l=l)
    g = geo(l)
    assert abs(g.w - WU) < 1e-6
    ox = x - g.ax0                               # the variant's origin
    top.insert(pya.CellInstArray(cell.cell_index(),
                                 pya.Trans(pya.Vector(um(ox), um(y - g.ay0)))))
    # gate pad over all fingers, inside the unit's pSD grown over it
    rect(PSD, ox + g.psd_x[0], y + WU, ox + g.psd_x[1], y + WU + G_POLY[1] + 0.20)
    rect(GATPOLY, ox + g.polys[0][0], y + WU + G_POLY[0], ox + g.polys[-1][2], y + WU + G_POLY[1])
    gx0, gx1 = ox + g.gx0, ox + g.gx1
    contacts_along(gx0, y + WU + G_CNT[0] - CNT_ENC, gx1, y + WU + G_CNT[1] + CNT_ENC)
    ties = {"src": g.src, "drn": g.drn}.get(gate, [])
    for s in ties:                              # the pad reaches every stripe tied to it
        gx0, gx1 = min(gx0, ox + s[0]), max(gx1, ox + s[2])
    rect(M1, gx0, y + WU + G_M1[0], gx1, y + WU + G_M1[1])
    for s in ties:                              # stripe up into the gate pad
        rect(M1, ox + s[0], y + WU - 0.01, ox + s[2], y + WU + G_M1[1])
    if gate in ("bus", "drn"):
        xc = (ox + g.gx0 + ox + g.gx1) / 2
        for dx in (-1.0, 0.0, 1.0) if g.gx1 - g.gx0 > 2.6 else (0.0,):
            via1(xc + dx, y + Y_GATE, endcap_x=True)   # inside the gate pad
    # source and drain stripes down to their buses
    for stripes, to in ((g.src, src_to), (g.drn, drn_to)):
        if to is None:
            continue
        for s in stripes:
            rect(M1, ox + s[0], y + to, ox + s[2], y + 0.01)
            via1(ox + (s[0] + s[2]) / 2, y + to)


def stripe_x(x, stripes):
    """x of the centres of a unit's stripes (of the unit placed at x)."""
    return [x - AX0 + (s[0] + s[2]) / 2 for s in stripes]


# ======================= M2 / M3 row, n-well at pre =======================
n_row = K + 1 + 2 * ROW_DUMMIES
mid = ROW_DUMMIES + K // 2
row_x = [j * PX for j in range(n_row)]
ROW_Y = 0.0
for j, x in enumerate(row_x):
    if j < ROW_DUMMIES or j >= n_row - ROW_DUMMIES:
        place_unit(x, ROW_Y, Y_SRC, Y_SRC, "src")        # dummy: all at pre
    elif j == mid:
        place_unit(x, ROW_Y, Y_SRC, Y_IN, "bus")          # M2: drain to in
    else:
        place_unit(x, ROW_Y, Y_SRC, Y_DRN, "bus")         # M3 unit: drain to shin

row_x0, row_x1 = row_x[0], row_x[-1] + (AX1 - AX0)      # Activ extent of the row
# n+ ring (the well tie at pre) and the n-well
r1 = (row_x0 - 1.0, Y_IN - 0.75, row_x1 + 1.0, WU + 1.2)
tap_ring(*r1, p_type=False)
nw1 = (r1[0] - TAP_W - NW_ENC_TAP, r1[1] - TAP_W - NW_ENC_TAP,
       r1[2] + TAP_W + NW_ENC_TAP, r1[3] + TAP_W + NW_ENC_TAP)
rect(NWELL, *nw1)

# ======================= M2' array, n-well at va ==========================
arr_r = ARR_ROWS + 2 * ARR_DUMMY_RING
arr_c = ARR_COLS + 2 * ARR_DUMMY_RING
ARR_Y0 = nw1[3] + 2 * GAP_WELL_SUB + TAP_W + NW_ENC_TAP + TAP_W + 1.0 - Y_SRC + 0.25
ARR_X0 = 0.0
arr_units = []
for r in range(arr_r):
    for c in range(arr_c):
        x, y = ARR_X0 + c * PX, ARR_Y0 + r * PY
        dummy = (r < ARR_DUMMY_RING or r >= arr_r - ARR_DUMMY_RING
                 or c < ARR_DUMMY_RING or c >= arr_c - ARR_DUMMY_RING)
        if dummy:
            place_unit(x, y, Y_SRC, Y_SRC, "src")          # dummy: all at va
        else:
            place_unit(x, y, Y_SRC, Y_VD, "bus")           # M2' unit: gate to vg, drain to vd
            arr_units.append((r, c))

arr_x0 = ARR_X0
arr_x1 = ARR_X0 + (arr_c - 1) * PX + (AX1 - AX0)
r2 = (arr_x0 - 1.0, ARR_Y0 + Y_SRC - 1.0, arr_x1 + 1.0, ARR_Y0 + (arr_r - 1) * PY + WU + 1.2)
tap_ring(*r2, p_type=False)
nw2 = (r2[0] - TAP_W - NW_ENC_TAP, r2[1] - TAP_W - NW_ENC_TAP,
       r2[2] + TAP_W + NW_ENC_TAP, r2[3] + TAP_W + NW_ENC_TAP)
rect(NWELL, *nw2)
assert nw2[1] - nw1[3] >= 2 * GAP_WELL_SUB + TAP_W - 1e-6

# ======================= substrate ring (vss) =============================
sub = (min(nw1[0], nw2[0]) - GAP_WELL_SUB, nw1[1] - GAP_WELL_SUB,
       max(nw1[2], nw2[2]) + GAP_WELL_SUB, nw2[3] + GAP_WELL_SUB)
tap_ring(*sub, p_type=True)
# the bar between the two wells, joined to the ring's sides
bar = (sub[0], nw1[3] + GAP_WELL_SUB, sub[2], nw1[3] + GAP_WELL_SUB + TAP_W)
rect(ACTIV, *bar)
rect(M1, *bar)
contacts_along(bar[0] + 0.2, bar[1], bar[2] - 0.2, bar[3])
rect(PSD, bar[0], bar[1] - PSD_ENC, bar[2], bar[3] + PSD_ENC)

# ======================= wiring: M2/M3 row =================================
edge_l = sub[0] - TAP_W - 1.0       # the cell's port edges, outside the rings
edge_r = sub[2] + TAP_W + 1.0
edge_b = sub[1] - TAP_W - 1.0
edge_t = sub[3] + TAP_W + 1.0
h = BUS / 2
# pre: sources of every unit, dummies' drains; out to the left edge over the
# n+ ring, with Via1s there tying the well to pre
rect(M2, edge_l, ROW_Y + Y_SRC - h, row_x1, ROW_Y + Y_SRC + h)
via1(r1[0] - TAP_W / 2, ROW_Y + Y_SRC)
label(M2PIN, M2TXT, "pre", edge_l, ROW_Y + Y_SRC - h, edge_l + 1.0, ROW_Y + Y_SRC + h)
# shin: M3 drains, out to the right edge
x_m3 = [x for j, x in enumerate(row_x) if ROW_DUMMIES <= j < n_row - ROW_DUMMIES and j != mid]
rect(M2, stripe_x(x_m3[0], U.drn)[0] - 0.3, ROW_Y + Y_DRN - h, edge_r, ROW_Y + Y_DRN + h)
label(M2PIN, M2TXT, "shin", edge_r - 1.0, ROW_Y + Y_DRN - h, edge_r, ROW_Y + Y_DRN + h)
# in: M2's drain, a Metal2 stub down to the bottom edge
for xd in stripe_x(row_x[mid], U.drn):
    rect(M2, xd - h, edge_b, xd + h, ROW_Y + Y_IN + h)
    label(M2PIN, M2TXT, "in", xd - h, edge_b, xd + h, edge_b + 1.0)
# vg: gates of M2 and M3, a bus over the gate pads, out to the right to the
# array's vg strap
x_vg = sub[2] + TAP_W + 0.5          # vg strap (Metal3), right of the rings
x_va = sub[0] - TAP_W - 0.5          # va strap (Metal3), left of the rings
x_vd = x_vg + 1.0                    # vd strap (Metal3), right of vg's
yg = ROW_Y + Y_GATE
rect(M2, row_x[ROW_DUMMIES] + GX0 - AX0 - 0.3, yg - h, x_vg + 0.3, yg + h)
via2(x_vg, yg)

# ======================= wiring: M2' array ================================
for r in range(arr_r):
    y = ARR_Y0 + r * PY
    # va bus: every source (and the dummies' drains), out left to the strap,
    # with Via1s where it crosses the n+ ring (the well tie at va)
    rect(M2, x_va - 0.3, y + Y_SRC - h, arr_x1, y + Y_SRC + h)
    via2(x_va, y + Y_SRC)
    via1(r2[0] - TAP_W / 2, y + Y_SRC)
    if ARR_DUMMY_RING <= r < arr_r - ARR_DUMMY_RING:
        # vg bus over the gate pads of the row's units, out right to the strap
        xs = ARR_X0 + ARR_DUMMY_RING * PX
        rect(M2, xs + GX0 - AX0 - 0.3, y + Y_GATE - h, x_vg + 0.3, y + Y_GATE + h)
        via2(x_vg, y + Y_GATE)
        # vd bus: the row's drains, out right under vg's strap to vd's
        xd0 = stripe_x(xs, U.drn)[0] - 0.3
        rect(M2, xd0, y + Y_VD - h, x_vd + 0.3, y + Y_VD + h)
        via2(x_vd, y + Y_VD)
rect(M3, x_va - 0.3, ARR_Y0 + Y_SRC - 0.3, x_va + 0.3, edge_t)
label(M3PIN, M3TXT, "va", x_va - 0.3, edge_t - 1.0, x_va + 0.3, edge_t)
rect(M3, x_vg - 0.3, yg - 0.3, x_vg + 0.3, edge_t)
label(M3PIN, M3TXT, "vg", x_vg - 0.3, edge_t - 1.0, x_vg + 0.3, edge_t)
y_vd0 = ARR_Y0 + ARR_DUMMY_RING * PY + Y_VD
rect(M3, x_vd - 0.3, y_vd0 - 0.3, x_vd + 0.3, edge_t)
label(M3PIN, M3TXT, "vd", x_vd - 0.3, edge_t - 1.0, x_vd + 0.3, edge_t)
# vss: the substrate ring
label(M1PIN, M1TXT, "vss", sub[0] - TAP_W, sub[1] - TAP_W, sub[0], sub[1] + 1.0)

os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
ly.write(OUT)
bb = top.bbox()
print(f"fbcore.py: wrote {OUT}: {len(arr_units)} M2' units, {K} M3 units, 1 M2, "
      f"{2 * ROW_DUMMIES} row dummies, {arr_r * arr_c - N} array dummies; "
      f"{bb.width() * ly.dbu:.1f} x {bb.height() * ly.dbu:.1f} um")
