#-------------------------------------------------------------------------------
# mixer_core.py  Layout of the Gilbert core (ip/mixer_core.sp) on IHP SG13G2
#-------------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mixer_core.py
# Writes build/layout/mixer_core.gds and generates doc/mixer_core_layout.png.
#
# Transistors are the kit's PCells (library SG13_dev), one PCell per row of fingers;
# this script draws the gate bars, strip-to-track vias, Metal2 tracks, Metal3
# risers, the guard rings and the labels. Floorplan, bottom to top:
#   tail   ten rows of 10 fingers, in mirrored pairs that share one gate bar
#   RF     one row, A B B A A B B A in two-finger units, end dummies
#   quad   two rows; each row holds two fingers of every switch, so all four
#          switches share one centroid; end dummies
#   ptap guard ring (vss) around all of the above
#   bleed  NWell with an ntap ring (vdd); two mirrored rows A B B A / B A A B
# Drains of the RF pair and the bleed, and the quad sources, sit on inner
# strips shared by two fingers, so src_p and src_n carry the least diffusion.
import os
import pya

# ---- device sizes: these must equal ip/mixer_core.sp -------------------------
TAIL_W, TAIL_L, TAIL_NG = 400.0, 0.5, 100      # XM0
RF_W, RF_L, RF_NG = 64.0, 0.13, 8              # XM1, XM2
QUAD_W, QUAD_L, QUAD_NG = 16.0, 0.13, 4        # XM3..XM6
BLEED_W, BLEED_L, BLEED_NG = 32.0, 1.0, 8      # XM7, XM8
TAIL_ROWS = 10                                 # 10 fingers a row

# ---- drawing rules used here (um) ---------------------------------------------
GRID = 0.005
CNT = 0.16          # contact size
GAT_CNT = 0.11      # PCell: contact to gate
STRIP = 0.16        # PCell source/drain Metal1 strip width
ENDCAP = 0.18       # PCell poly end cap over Activ
BAR_GAP = 0.22      # poly end of an unconnected finger to the next gate bar
BAR_H = 0.36        # gate bar poly height (contact + 0.1 each side)
M1_BAR_H = 0.26     # gate bar Metal1 height (contact + 0.05 endcaps)
V = 0.19            # Via1 and Via2 size
TRACK = 0.30        # Metal2 track and default riser width: 0.6 mA at most (EM, 105 C)
WIDE = 0.40         # riser that carries a side's RF current (0.6 mA) or half the tail
RING = 0.60         # guard ring width (Activ and Metal1)

ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", "mixer_core.gds")
PNG = os.path.join(ROOT, "doc", "mixer_core_layout.png")

L_ACTIV, L_GATPOLY, L_CONT, L_PSD, L_NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
L_M1, L_V1, L_M2, L_V2, L_M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = 25           # label purpose on each metal

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("mixer_core")


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                 snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(ly.layer(layer[0], TEXT)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def via1(x, y, vertical=True):
    """Via1 with a Metal1 pad: 0.01 on the sides, 0.05 endcaps along the strip."""
    ex, ey = (0.01, 0.05) if vertical else (0.05, 0.01)
    square(L_V1, x, y, V)
    rect(L_M1, x - V / 2 - ex, y - V / 2 - ey, x + V / 2 + ex, y + V / 2 + ey)


def via2(x, y):
    square(L_V2, x, y, V)


def riser(x, y1, y2, layer=L_M3, width=TRACK):
    """A vertical line whose ends reach 0.15 past the via centres (0.05 endcap)."""
    rect(layer, x - width / 2, y1 - 0.15, x + width / 2, y2 + 0.15)


def pcell(name, w, l, ng, x, y):
    # Created one at a time: the kit's PCell code keeps state between calls.
    cell = ly.create_cell(name, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


class Row:
    """One PCell of nf fingers (dummies included) at (x0, y0), and its wiring.

    strips:  net of each source/drain strip, nf + 1 of them
    gates:   net of each finger; a dummy's gate is the net of its outer strip
    bars:    {gate net: 'top' or 'bottom'}: the side of that net's gate bar
    dummy:   side of the dummy gate contacts, away from any bar that leaves the row;
             one side for both ends, or (left, right)
    tracks:  [(net, y above the Activ's bottom)]: Metal2 tracks over the row
    """

    def __init__(self, model, wf, l, strips, gates, x0, y0, bars, dummy, tracks, reach=None):
        self.nf, self.w, self.l, self.x0, self.y0 = len(gates), wf, l, x0, y0
        self.pitch = l + CNT + 2 * GAT_CNT
        self.width = 0.3 + self.nf * self.pitch
        cell = pcell(model, wf * self.nf, l, self.nf, x0, y0)
        box = cell.dbbox()
        assert abs(box.width() - self.width) < 0.7 and abs(box.top - ENDCAP - wf) < 0.32, (model, box)
        self.strips, self.gates = strips, gates
        self.bar_y, self.track_y = {}, {}
        self.reach = reach or {}
        for net, side in bars.items():
            self._bar(net, side)
        sides = (dummy, dummy) if isinstance(dummy, str) else dummy
        for k, side in zip((0, self.nf - 1), sides):
            self._dummy(k, side)
        for net, y in tracks:
            self._track(net, y)

    def sx(self, k):            # centre of strip k
        return self.x0 + 0.15 + k * self.pitch

    def fx(self, k):            # centre of finger k
        return self.x0 + 0.15 + STRIP / 2 + GAT_CNT + self.l / 2 + k * self.pitch

    def _levels(self, side):
        """(poly bar bottom, bar top, contact centre, sign): the gate bar band on one side."""
        if side == "top":
            lo = self.y0 + self.w + ENDCAP + BAR_GAP
            return lo, lo + BAR_H, lo + BAR_H / 2, 1
        hi = self.y0 - ENDCAP - BAR_GAP
        return hi - BAR_H, hi, hi - BAR_H / 2, -1

    def _finger_to_band(self, k, side):
        lo, hi, _, sign = self._levels(side)
        end = self.y0 + self.w + ENDCAP if sign > 0 else self.y0 - ENDCAP
        rect(L_GATPOLY, self.fx(k) - self.l / 2, end, self.fx(k) + self.l / 2, lo if sign > 0 else hi)

    def _bar(self, net, side):
        """Every bar spans all real fingers, whichever it contacts, so that the two
        bars of a row (RF inputs, LO lines) carry the same poly and Metal1."""
        fingers = [k for k in range(1, self.nf - 1) if self.gates[k] == net]
        lo, hi, cy, _ = self._levels(side)
        half = max(self.l / 2, CNT / 2 + 0.07)
        x1, x2 = self.fx(1) - half, self.fx(self.nf - 2) + half
        rect(L_GATPOLY, x1, lo, x2, hi)
        for k in fingers:
            self._finger_to_band(k, side)
            square(L_CONT, self.fx(k), cy, CNT)
        m1 = [self.fx(1) - CNT / 2 - 0.05, self.fx(self.nf - 2) + CNT / 2 + 0.05]
        for x in self.reach.get(net, []):         # the bar runs on to a via at x
            m1 = [min(m1[0], x - V / 2 - 0.05), max(m1[1], x + V / 2 + 0.05)]
        rect(L_M1, m1[0], cy - M1_BAR_H / 2, m1[1], cy + M1_BAR_H / 2)
        self.bar_y[net] = cy

    def _dummy(self, k, side):
        """End dummy: gate, source and drain on the outer strip's net (a shorted dummy)."""
        outer = 0 if k == 0 else self.nf
        assert self.gates[k] == self.strips[outer] == self.strips[outer + (1 if k == 0 else -1)]
        lo, hi, cy, sign = self._levels(side)
        half = max(self.l / 2, CNT / 2 + 0.07)
        x = self.fx(k)
        self._finger_to_band(k, side)
        rect(L_GATPOLY, x - half, lo, x + half, hi)
        square(L_CONT, x, cy, CNT)
        so = self.sx(outer)
        rect(L_M1, min(so - STRIP / 2, x - CNT / 2 - 0.05), cy - M1_BAR_H / 2,
             max(so + STRIP / 2, x + CNT / 2 + 0.05), cy + M1_BAR_H / 2)
        edge = self.y0 + self.w if sign > 0 else self.y0
        rect(L_M1, so - STRIP / 2, edge - sign * 0.1, so + STRIP / 2, cy + sign * M1_BAR_H / 2)

    def _track(self, net, y):
        y = self.y0 + y
        xs = [self.sx(k) for k in range(self.nf + 1) if self.strips[k] == net]
        for x in xs:
            via1(x, y)
        xs += self.reach.get(net, [])
        rect(L_M2, min(xs) - 0.15, y - TRACK / 2, max(xs) + 0.15, y + TRACK / 2)
        self.track_y.setdefault(net, []).append(y)


def ring(x1, y1, x2, y2, tap):
    """Tap ring with its inner edge on (x1, y1, x2, y2): Activ and Metal1 RING wide,
    one row of contacts; pSD over a substrate (p) tap."""
    o = RING
    sides = [(x1 - o, y1 - o, x2 + o, y1), (x1 - o, y2, x2 + o, y2 + o),
             (x1 - o, y1, x1, y2), (x2, y1, x2 + o, y2)]
    for s in sides:
        rect(L_ACTIV, *s)
        rect(L_M1, *s)
        if tap == "p":
            rect(L_PSD, s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1)
    pitch = CNT + 0.2
    for yc in (y1 - o / 2, y2 + o / 2):       # horizontal sides, corners included
        n = int((x2 - x1 + 2 * o - 0.3) / pitch)
        start = (x1 + x2) / 2 - (n - 1) * pitch / 2
        for i in range(n):
            square(L_CONT, start + i * pitch, yc, CNT)
    for xc in (x1 - o / 2, x2 + o / 2):       # vertical sides, between the corners
        n = int((y2 - y1 - 0.4) / pitch)
        start = (y1 + y2) / 2 - (n - 1) * pitch / 2
        for i in range(n):
            square(L_CONT, xc, start + i * pitch, CNT)


# ---- nets of each row ----------------------------------------------------------
tail_nf = TAIL_NG // TAIL_ROWS                     # 10 fingers in a row
assert tail_nf * TAIL_ROWS == TAIL_NG and tail_nf % 2 == 0
# tail: vss on the odd strips (and the outer ones), tail on the even
tail_strips = ["vss"] + ["vss" if k % 2 else "tail" for k in range(1, tail_nf + 2)] + ["vss"]
tail_gates = ["vss"] + ["vn_bias"] * tail_nf + ["vss"]

# RF pair: drains (src_p, src_n) on inner strips shared by two fingers, tail outside.
# A = XM1 (rf_gp, src_p), B = XM2 (rf_gn, src_n); ABBAABBA in two-finger units.
RF_PATTERN = "ABBAABBA"
assert RF_PATTERN.count("A") * 2 == RF_PATTERN.count("B") * 2 == RF_NG
rf_strips = ["tail", "tail"]
rf_gates = ["tail"]
for u in RF_PATTERN:
    rf_strips += [{"A": "src_p", "B": "src_n"}[u], "tail"]
    rf_gates += [{"A": "rf_gp", "B": "rf_gn"}[u]] * 2
rf_strips.append("tail")
rf_gates.append("tail")

# quad: each row holds two fingers of every switch. Strips of row 1 (ifc_p outside),
# row 2 (ifc_n outside); the gate of a finger follows from its drain and source:
SWITCH = {("ifc_p", "src_p"): "lo_qp",    # XM3
          ("ifc_n", "src_p"): "lo_qn",    # XM4
          ("ifc_p", "src_n"): "lo_qn",    # XM5
          ("ifc_n", "src_n"): "lo_qp"}    # XM6
Q1 = ["ifc_p", "src_p", "ifc_n", "src_n", "ifc_p", "src_n", "ifc_n", "src_p", "ifc_p"]
Q2 = ["ifc_n", "src_n", "ifc_p", "src_p", "ifc_n", "src_p", "ifc_p", "src_n", "ifc_n"]
assert 2 * (len(Q1) - 1) == 4 * QUAD_NG      # two rows of eight: four fingers a switch


def quad_row(inner):
    strips = [inner[0]] + inner + [inner[-1]]
    gates = [inner[0]]
    for a, b in zip(inner, inner[1:]):
        d, s = (a, b) if a.startswith("ifc") else (b, a)
        gates.append(SWITCH[(d, s)])
    gates.append(inner[-1])
    return strips, gates


# bleed: drains (src) on inner strips, vdd outside; A = XM7 (src_p), B = XM8 (src_n)
def bleed_row(pattern):
    strips, gates = ["vdd", "vdd"], ["vdd"]
    for u in pattern:
        strips += [{"A": "src_p", "B": "src_n"}[u], "vdd"]
        gates += ["vp_bleed"] * 2
    return strips + ["vdd"], gates + ["vdd"]


# ---- placement -------------------------------------------------------------------
def centred(nf, l):
    return snap(-(0.3 + nf * (l + CNT + 2 * GAT_CNT)) / 2)


BAND = ENDCAP + BAR_GAP + BAR_H            # 0.76: gate bar band beyond the Activ
MIRROR = 2 * BAND - BAR_H                  # 1.16: Activ gap of two rows sharing a bar
tx = centred(tail_nf + 2, TAIL_L)          # left edge of the tail rows
X_VN = tx - 0.8                            # vn_bias riser (Metal2), left of the tail rows
X_TAIL = (-2.5, 2.5)                       # tail risers (Metal3), below the RF pair
X_SRC = {"src_p": -2.5, "src_n": 2.5}      # switch-source risers (Metal3) above it: far apart,
                                           # so src_p and src_n hardly couple
X_IFC = {"ifc_p": -1.0, "ifc_n": 1.0}      # IF risers (Metal3), quad only
X_LO = {"lo_qp": -3.4, "lo_qn": 3.4}       # LO risers (Metal2), mirror images
RING_X = -X_VN + 0.65                      # inner half-width of the ptap ring

# tail: three mirrored pairs; the pair's shared bar carries vn_bias out to X_VN,
# its dummy contacts face outward; vss tracks run on to the right ring side.
tail_rows, y = [], 0.0
for p in range(TAIL_ROWS // 2):
    for mirrored in (False, True):
        yy = y + (TAIL_W / TAIL_NG + MIRROR if mirrored else 0.0)
        tail_rows.append(Row("nmos", TAIL_W / TAIL_NG, TAIL_L, tail_strips, tail_gates, tx, yy,
                             {"vn_bias": "bottom" if mirrored else "top"},
                             "top" if mirrored else "bottom",
                             [("vss", 1.3), ("tail", 2.7)],
                             reach={"vn_bias": [X_VN], "vss": [RING_X + RING / 2], "tail": list(X_TAIL)}))
    y += 2 * (TAIL_W / TAIL_NG) + MIRROR + 2 * BAND + 0.3
tail_top = y - 0.3 - BAND

# RF pair above the tail: rf_gp bar on top, rf_gn bar below, dummies contacted below
# beside the ends of the rf_gn bar. Tail tracks low, source tracks high (near the quad).
rf_y = tail_top + 1.0 + BAND
rf = Row("nmos", RF_W / RF_NG, RF_L, rf_strips, rf_gates, centred(2 * RF_NG + 2, RF_L), rf_y,
         {"rf_gp": "top", "rf_gn": "bottom"}, "bottom",
         [("tail", 1.0), ("tail", 3.0), ("src_p", 5.0), ("src_n", 7.0)],
         reach={"tail": list(X_TAIL), "src_p": [X_SRC["src_p"]], "src_n": [X_SRC["src_n"]]})

# quad: two rows of one orientation, lo_qp bars on top, lo_qn bars below, so each LO
# line drives two bars of equal length and one riser; lo_qp leaves left, lo_qn right.
qw = QUAD_W / QUAD_NG
q1_y = rf_y + RF_W / RF_NG + BAND + 1.0 + BAND
q2_y = q1_y + qw + 2 * BAND + 0.3
quad = []
for yy, inner in ((q1_y, Q1), (q2_y, Q2)):
    strips, gates = quad_row(inner)
    quad.append(Row("nmos", qw, QUAD_L, strips, gates, centred(len(gates), QUAD_L), yy,
                    {"lo_qp": "top", "lo_qn": "bottom"}, ("bottom", "top"),
                    [("src_p", 0.5), ("ifc_p", 1.5), ("ifc_n", 2.5), ("src_n", 3.5)],
                    reach={"lo_qp": [X_LO["lo_qp"]], "lo_qn": [X_LO["lo_qn"]],
                           "src_p": [X_SRC["src_p"]], "src_n": [X_SRC["src_n"]],
                           "ifc_p": [X_IFC["ifc_p"]], "ifc_n": [X_IFC["ifc_n"]]}))
# (the lo_qp bars leave left over the left dummies, whose contacts face down, and the
# lo_qn bars leave right over the right dummies, whose contacts face up)

# ptap guard ring (vss) around every NMOS, 0.6 um clear of the outermost poly
ring_y1 = -BAND - 0.6
ring_y2 = q2_y + qw + BAND + 1.2         # lo_qp's top bar as far from vss as lo_qn's bottom bar
ring(-RING_X, ring_y1, RING_X, ring_y2, "p")

# bleed: NWell with an ntap ring (vdd), 0.6 um from the ptap ring; two mirrored rows
# sharing the vp_bleed bar, A B B A over B A A B (a common centroid in two dimensions)
bw = BLEED_W / BLEED_NG
nw_y1 = ring_y2 + RING + 0.6
ntap_y1 = nw_y1 + 0.4 + RING
b1_y = ntap_y1 + 0.5 + BAND
b2_y = b1_y + bw + MIRROR
BLEED_PATTERNS = ("ABBA", "BAAB")
assert all(2 * p.count("A") + 2 * q.count("A") == BLEED_NG for p, q in [BLEED_PATTERNS])
bx = centred(BLEED_NG + 2, BLEED_L)
NTAP_X = -bx + 0.7
bleed = []
for yy, pattern, mirrored in ((b1_y, BLEED_PATTERNS[0], False), (b2_y, BLEED_PATTERNS[1], True)):
    strips, gates = bleed_row(pattern)
    bleed.append(Row("pmos", bw, BLEED_L, strips, gates, bx, yy,
                     {"vp_bleed": "bottom" if mirrored else "top"}, "top" if mirrored else "bottom",
                     [("src_p", 0.7), ("vdd", 2.0), ("src_n", 3.3)],
                     reach={"vdd": [-NTAP_X - RING / 2, NTAP_X + RING / 2],
                            "src_p": [X_SRC["src_p"]], "src_n": [X_SRC["src_n"]]}))
ntap_y2 = b2_y + bw + BAND + 0.5
ring(-NTAP_X, ntap_y1, NTAP_X, ntap_y2, "n")
rect(L_NWELL, -NTAP_X - RING - 0.4, nw_y1, NTAP_X + RING + 0.4, ntap_y2 + RING + 0.4)

# ---- vertical wiring -------------------------------------------------------------
rows = tail_rows + [rf] + quad + bleed

def tracks_of(net):
    return sorted(y for r in rows for y in r.track_y.get(net, []))

# tail: two Metal3 risers from the lowest tail row to the RF pair's tail tracks
for x in X_TAIL:
    ys = tracks_of("tail")
    riser(x, ys[0], ys[-1], width=WIDE)
    for y in ys:
        via2(x, y)
# switch sources: one Metal3 riser a side, RF drains -> quad sources -> bleed drains;
# both span the same height, so src_p and src_n see the same wire
src_span = (min(tracks_of("src_p") + tracks_of("src_n")), max(tracks_of("src_p") + tracks_of("src_n")))
for net, x in X_SRC.items():
    riser(x, *src_span, width=WIDE)
    for y in tracks_of(net):
        via2(x, y)
    # the RF drain takes the side's whole 0.6 mA through this landing: two Via2
    # (0.4 mA each), the second on a Metal2 tab above the track
    y = rf.track_y[net][0]
    rect(L_M2, x - WIDE / 2, y - TRACK / 2, x + WIDE / 2, y + 0.41 + 0.15)
    via2(x, y + 0.41)
# IF: one Metal3 riser a side joins the two quad rows
ifc_span = (min(tracks_of("ifc_p") + tracks_of("ifc_n")), max(tracks_of("ifc_p") + tracks_of("ifc_n")))
for net, x in X_IFC.items():
    riser(x, *ifc_span)
    for y in tracks_of(net):
        via2(x, y)
# LO: a Metal2 riser a side joins the two bars of each LO line
for net, x in X_LO.items():
    ys = [r.bar_y[net] for r in quad]
    riser(x, min(ys), max(ys), L_M2)
    for y in ys:
        via1(x, y, vertical=False)
# vn_bias: a Metal2 riser left of the tail joins the three shared bars
vn_ys = sorted({r.bar_y["vn_bias"] for r in tail_rows})
riser(X_VN, vn_ys[0], vn_ys[-1], L_M2)
for y in vn_ys:
    via1(X_VN, y, vertical=False)
# vss tracks end on the ptap ring, vdd tracks on the ntap ring
for r in tail_rows:
    for y in r.track_y["vss"]:
        via1(RING_X + RING / 2, y)
for r in bleed:
    for y in r.track_y["vdd"]:
        for x in (-NTAP_X - RING / 2, NTAP_X + RING / 2):
            via1(x, y)

# ---- labels: every port, and the nets that the benches probe ------------------------
label(L_M1, "rf_gp", 0.0, rf.bar_y["rf_gp"])
label(L_M1, "rf_gn", 0.0, rf.bar_y["rf_gn"])
label(L_M2, "lo_qp", X_LO["lo_qp"], (quad[0].bar_y["lo_qp"] + quad[1].bar_y["lo_qp"]) / 2)
label(L_M2, "lo_qn", X_LO["lo_qn"], (quad[0].bar_y["lo_qn"] + quad[1].bar_y["lo_qn"]) / 2)
label(L_M3, "ifc_p", X_IFC["ifc_p"], sum(ifc_span) / 2)
label(L_M3, "ifc_n", X_IFC["ifc_n"], sum(ifc_span) / 2)
label(L_M2, "vn_bias", X_VN, (vn_ys[0] + vn_ys[-1]) / 2)
label(L_M1, "vp_bleed", 0.0, bleed[0].bar_y["vp_bleed"])
label(L_M1, "vdd", 0.0, ntap_y2 + RING / 2)
label(L_M1, "vss", 0.0, ring_y1 - RING / 2)
label(L_M3, "tail", X_TAIL[0], (tracks_of("tail")[0] + tracks_of("tail")[-1]) / 2)
label(L_M3, "src_p", X_SRC["src_p"], sum(src_span) / 2)
label(L_M3, "src_n", X_SRC["src_n"], sum(src_span) / 2)

# ---- output -------------------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
box = top.dbbox()
print(f"mixer_core: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2 -> {GDS}")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 600, 1200)
print(f"picture -> {PNG} ({os.path.getsize(PNG)} bytes)")
