# ==============================================================================================================
# sienca_core: the drawn core M1-M8 in plain polygons, gdstk
# ==============================================================================================================
"""Draws build/gds/sienca_core.gds after checking every wire's current against the kit's limits at the device
currents of doc/core_currents.csv; --gate-r prints each device's gate path resistance; --symmetry checks the
differential pairs' wiring capacitance in the extraction (make extract)."""
import argparse
import pathlib
import sys
import warnings

import gdstk
import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sienca_core.gds"
CURRENTS = ROOT / "doc" / "core_currents.csv"     # the device currents (make currents, sienca/currents.py)
EXTRACTED = ROOT / "build" / "extracted" / "sienca_core.spice"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# ---------------------------------------------------------------- kit layers and rules, nm
# (GDS layer, datatype); rules used here: SG13G2 Layout Rules, rev. 0.4, sect. 5
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN, TEXT = 2, 25                      # datatypes of pin shapes and labels
VIA, VIA_SP, VIA_SP1 = 190, 220, 290   # Via1-4: V1.a, V1.b, V1.b1 (arrays over 3 x 3)
VIA_ENC = 50                           # endcap enclosure (M1.c1, V2.c1 ...), kept on every side
CNT, CNT_SP = 160, 180                 # Cnt.a, Cnt.b (arrays of at most 4 rows: no Cnt.b1)
TV, TV_SP = 420, 420                   # TopVia1: TV1.a, TV1.b; Metal5 100, TopMetal1 420 around
SP_M = 240                             # Metal2-5 space next to wide lines (Mn.e)
SP_GP = 180                            # GatPoly space (Gat.b)

# ---------------------------------------------------------------- sheet and contact resistances, current limits
# resistances at 27 C: SG13G2 Process Specification, rev. 1.2
R_SIL = 7.0          # ohm/sq  salicided n+ GatPoly (Rsil, section 2.7: RSNRSIL 6.2/7.0/7.8)
R_M1 = 0.110         # ohm/sq  Metal1 (section 2.13: RSMET1)
R_MN = 0.088         # ohm/sq  Metal2-5 (RSMET2-5)
R_CNT = 15.0         # ohm     Metal1 to silicided GatPoly, per contact (section 2.14: RCM1NPLY)
R_VIA = 9.0          # ohm     Via1-4, per via (RVIA1-4)
R_TM1 = 0.018        # ohm/sq  TopMetal1 (RSTM1)
R_TV = 2.2           # ohm     TopVia1, per via (RTV1)
TC_SIL, TC_M = 3100e-6, 3500e-6        # /K (TC1NRSIL, TC1RSMET2-5); contacts and vias: no TC given
T_REF = 27.0                           # C, the temperature of the figures above
# current limits, section 2.15 (11 years at 105 C, so they hold at 85 C):
#   Metal1 0.36 mA up to 0.36 um wide, 1 mA/um wider; Metal2-5 0.6 mA up to 0.3 um wide, 2 mA/um wider;
#   TopMetal1 15 mA/um; contact 0.3 mA; Via1-4 0.4 mA; TopVia1 1.4 mA
I_M1_NARROW, J_M1, I_MN_NARROW, J_MN, J_TM1 = 0.36, 1.0, 0.6, 2.0, 15.0
I_CNT, I_VIA, I_TV = 0.3, 0.4, 1.4
# every wire's current: the design currents of doc/core_currents.csv (fast, the held code, mean + 3 sigma of
# 20 seeds) through the drawn metal's resistor network (check_currents)

# ---------------------------------------------------------------- device grid
# every gate on one slot grid, 0.51 um apart: facing rows line up
P = 510              # gate pitch: 0.16 contact + 2 x 0.11 (Cnt.f) + 0.13 gate
WF = 4000            # finger width (4 um fingers, as the schematic)
XC2 = 141 * P        # twice the mirror axis: slot k mirrors to slot 141 - k
SWAP = {"p": "n", "n": "p"}
GATE_NETS = ("gcsp", "gcsn", "gcgp", "gcgn", "vcas")
CHUNK = 1500         # a via array is modelled as parallel links, one per 1.5 um of its length


def mnet(net):
    """The net that the mirror image of NET carries (outp <-> outn, gcsp <-> gcsn ...)."""
    if net and net[-1] in SWAP and net not in ("vss", "vcas"):
        return net[:-1] + SWAP[net[-1]]
    return net


def x_slot(k):
    return int(round(k * P))


def hh(rows):
    """Height of a gate bar's GatPoly that holds ROWS rows of contacts (0.07 um around them)."""
    return 300 + 340 * (rows - 1)


class Layout:
    """Rectangles with their nets, drawn into one gdstk cell at the end, and the gate wiring's
    resistor network: lines (registered rectangles of a gate net) and links between their points."""

    def __init__(self):
        self.rects = []          # (layer, x0, y0, x1, y1, net)
        self.labels = []         # (layer, x, y, text)
        self.lines = []          # gate wiring: {net, layer, box, pin}
        self.links = []          # (node, node, kind, value): kind "r" ohm, "head" (rows, w, nc)
        self.fingers = []        # (finger id, device)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((int(round(x0)), int(round(x1))))
        y0, y1 = sorted((int(round(y0)), int(round(y1))))
        self.rects.append((layer, x0, y0, x1, y1, net))
        return (x0, y0, x1, y1)

    def pair(self, layer, x0, y0, x1, y1, net=None):
        """A rectangle left of the axis and its mirror image (net mirrored)."""
        self.rect(layer, x0, y0, x1, y1, net)
        self.rect(layer, XC2 - x1, y0, XC2 - x0, y1, mnet(net))

    def via_array(self, layer, x0, y0, x1, y1, net=None, size=VIA, enc=VIA_ENC, encx=None, space=None):
        """Fill a crossing with a via array (V1.b, or V1.b1 beyond 3 x 3); returns the via boxes."""
        ex = enc if encx is None else encx
        fit = lambda length, e, sp: max(0, (length - 2 * e + sp) // (size + sp))
        if space is None:
            nx, ny, sp = fit(x1 - x0, ex, VIA_SP), fit(y1 - y0, enc, VIA_SP), VIA_SP
            if nx > 3 and ny > 3:           # larger than 3 x 3: 0.29 um, or cap one side at 3
                wx, wy = fit(x1 - x0, ex, VIA_SP1), fit(y1 - y0, enc, VIA_SP1)
                if wx * wy >= 3 * max(nx, ny):
                    nx, ny, sp = wx, wy, VIA_SP1
                elif nx >= ny:
                    ny = 3
                else:
                    nx = 3
        else:
            sp = space
            nx, ny = fit(x1 - x0, ex, sp), fit(y1 - y0, enc, sp)
        if nx == 0 or ny == 0:
            raise ValueError(f"no room for a via {layer} in {x0},{y0},{x1},{y1}")
        wx = nx * size + (nx - 1) * sp
        wy = ny * size + (ny - 1) * sp
        ox = x0 + (x1 - x0 - wx) // 2
        oy = y0 + (y1 - y0 - wy) // 2
        ox -= ox % 5
        oy -= oy % 5
        out = []
        for i in range(nx):
            for j in range(ny):
                xa, ya = ox + i * (size + sp), oy + j * (size + sp)
                out.append(self.rect(layer, xa, ya, xa + size, ya + size, net))
        return out

    def vias(self, layer, x0, y0, x1, y1, net=None, **kw):
        return len(self.via_array(layer, x0, y0, x1, y1, net, **kw))

    def pair_vias(self, layer, x0, y0, x1, y1, net=None, **kw):
        """A via array left of the axis and its mirror image, via for via (net mirrored)."""
        vs = self.via_array(layer, x0, y0, x1, y1, net, **kw)
        for a0, b0, a1, b1 in vs:
            self.rect(layer, XC2 - a1, b0, XC2 - a0, b1, mnet(net))
        return len(vs)

    # ---------------------------------------------------------------- gate wiring
    def line(self, layer, x0, y0, x1, y1, net, pin=False):
        """Draw a rectangle; on a gate net also register it as a line of the resistor network."""
        box = self.rect(layer, x0, y0, x1, y1, net)
        if net not in GATE_NETS:
            return None
        self.lines.append({"net": net, "layer": layer, "box": box, "pin": pin})
        return len(self.lines) - 1

    def node(self, i, x, y):
        """The point of line I nearest (x, y), as a position along its axis."""
        x0, y0, x1, y1 = self.lines[i]["box"]
        if x1 - x0 >= y1 - y0:
            return ("L", i, min(max(int(x), x0), x1))
        return ("L", i, min(max(int(y), y0), y1))

    def stitch(self, vlayer, a, b, box=None, enc=VIA_ENC, encx=None):
        """Vias of VLAYER over the overlap of lines A and B (or BOX); linked in chunks of CHUNK."""
        ba, bb = self.lines[a]["box"], self.lines[b]["box"]
        o = box or (max(ba[0], bb[0]), max(ba[1], bb[1]), min(ba[2], bb[2]), min(ba[3], bb[3]))
        if o[2] <= o[0] or o[3] <= o[1]:
            raise ValueError(f"lines {a} and {b} ({self.lines[a]['net']}) do not overlap")
        vs = self.via_array(vlayer, *o, self.lines[a]["net"], enc=enc, encx=encx)
        self._chunks(a, b, vs, R_VIA)
        return len(vs)

    def join(self, a, b):
        """Two lines of one net and layer that overlap or touch: joined along the overlap."""
        ba, bb = self.lines[a]["box"], self.lines[b]["box"]
        o = (max(ba[0], bb[0]), max(ba[1], bb[1]), min(ba[2], bb[2]), min(ba[3], bb[3]))
        if o[2] < o[0] or o[3] < o[1]:
            raise ValueError(f"lines {a} and {b} do not meet")
        pts = [((o[0] + o[2]) // 2, (o[1] + o[3]) // 2)]
        if max(o[2] - o[0], o[3] - o[1]) > CHUNK:
            horiz = o[2] - o[0] >= o[3] - o[1]
            lo, hi = (o[0], o[2]) if horiz else (o[1], o[3])
            n = (hi - lo) // CHUNK + 1
            pts = [(lo + (k + 0.5) * (hi - lo) / n, pts[0][1]) if horiz else
                   (pts[0][0], lo + (k + 0.5) * (hi - lo) / n) for k in range(n)]
        for x, y in pts:
            self.links.append((self.node(a, x, y), self.node(b, x, y), "r", 1e-3 * len(pts)))

    def _chunks(self, a, b, vs, r_each):
        xs = [(v[0] + v[2]) / 2 for v in vs]
        ys = [(v[1] + v[3]) / 2 for v in vs]
        horiz = max(xs) - min(xs) >= max(ys) - min(ys)
        key = xs if horiz else ys
        groups = {}
        for k, x, y in zip(key, xs, ys):
            groups.setdefault(int((k - min(key)) // CHUNK), []).append((x, y))
        for pts in groups.values():
            x = sum(p[0] for p in pts) / len(pts)
            y = sum(p[1] for p in pts) / len(pts)
            self.links.append((self.node(a, x, y), self.node(b, x, y), "r", r_each / len(pts)))


# ---------------------------------------------------------------- rows: islands of fingers with shared diffusion
# local y: from 0 (bottom of Activ) to WF
STRIP_Y = (510, 3490)                  # S/D Metal1 strips: 0.6 um from the gate bars (less C to them)
CONT_Y = [220 + 340 * i for i in range(1, 10)]
PAD = (90, 380)                        # a dummy's gate pad: this far beyond the Activ edge, both ends
EXT_MAX = 420                          # a gate bar reaches this far past its outer fingers, at most


class Row:
    """One row: islands, strap tracks (Metal2), and the contact rows of its gate bars at each end."""

    def __init__(self, name, y0, tracks, rows_bottom, rows_top):
        self.name, self.y0 = name, y0
        self.tracks = tracks             # [(y0, y1, [(x0, x1, net)])] in local y
        self.nr = {"bottom": rows_bottom, "top": rows_top}
        self.regions = []                # (x, net, devices): S/D strips and the devices beside them
        self.gates = []                  # (slot, net, device)
        self.islands = []                # (slot_first, slot_last)
        self.dummies = []                # (slot, outer_x, inner_x)
        self.bars = {"bottom": [], "top": []}

    def island(self, first, gate_nets, region_nets, devices):
        """Fingers side by side from slot FIRST, a S/D region before, between and after them."""
        if len(region_nets) != len(gate_nets) + 1 or len(devices) != len(gate_nets):
            raise ValueError(f"row {self.name}: island at {first}: {len(gate_nets)} gates, "
                             f"{len(region_nets)} regions, {len(devices)} devices")
        self.islands.append((first, first + len(gate_nets) - 1))
        for i, (g, d) in enumerate(zip(gate_nets, devices)):
            self.gates.append((first + i, g, d))
        for j, r in enumerate(region_nets):
            beside = tuple(devices[i] for i in (j - 1, j) if 0 <= i < len(devices) and devices[i] != "dummy")
            self.regions.append((x_slot(first + j - 0.5), r, beside))

    def runs(self):
        """Gates of one net side by side in an island: (net, device, first, last)."""
        out = []
        for a, b in self.islands:
            gs = sorted(g for g in self.gates if a <= g[0] <= b)
            for s, net, dev in gs:
                if net == "vss":
                    continue
                if out and out[-1][0] == net and out[-1][3] == s - 1 and out[-1][2] >= a:
                    out[-1] = (net, dev, out[-1][2], s)
                else:
                    out.append((net, dev, s, s))
        return out


def head_r(rows, w, nc, k=1.0):
    """A finger end's resistance to its gate bar's Metal1: 0.07 um of the 0.13 um finger past the
    Activ edge, 0.15 um into the bar to the first contact row (at the mean of 0.13 um and the bar's
    share W), then a ladder of ROWS contact rows 0.34 um apart, NC contacts a row in the share."""
    rs = R_SIL * k
    step = rs * 340 / w
    z = R_CNT / nc
    for _ in range(rows - 1):
        z = 1 / (1 / (R_CNT / nc) + 1 / (step + z))
    return rs * 70 / 130 + rs * 150 / ((130 + w) / 2) + z


def draw_row(L, row, ring_x):
    y0 = row.y0
    for a, b in row.islands:
        L.rect(ACTIV, x_slot(a) - 405, y0, x_slot(b) + 405, y0 + WF)
    hb, ht = hh(row.nr["bottom"]), hh(row.nr["top"])
    for slot, net, dev in row.gates:
        x = x_slot(slot)
        if net == "vss":                 # dummy: a 0.3 um head with one contact at each end
            L.rect(GATPOLY, x - 65, y0 - 370, x + 65, y0 + WF + 370, net)
            for yb in (y0 + WF + 70, y0 - 370):
                L.rect(GATPOLY, x - 150, yb, x + 150, yb + 300, net)
                L.rect(CONT, x - 80, yb + 70, x + 80, yb + 230, net)
            L.rect(M1, x - 165, y0 + WF + PAD[0], x + 165, y0 + WF + PAD[1], net)    # 0.33 x 0.29: M1.d
            L.rect(M1, x - 165, y0 - PAD[1], x + 165, y0 - PAD[0], net)
        else:
            L.rect(GATPOLY, x - 65, y0 - 70 - hb, x + 65, y0 + WF + 70 + ht, net)
            L.fingers.append((("f", row.name, slot), dev))
    # gate bars: each run of one net gets a GatPoly bar with rows of contacts and a Metal1 bar at
    # both ends; a bar reaches past its outer fingers up to halfway to the next gate less Gat.b/2
    slots = sorted(s for s, _, _ in row.gates)
    for net, dev, a, b in row.runs():
        left = [s for s in slots if s < a]
        right = [s for s in slots if s > b]
        ext_l = min(EXT_MAX, (x_slot(a) - x_slot(left[-1]) - SP_GP) // 2) if left else EXT_MAX
        ext_r = min(EXT_MAX, (x_slot(right[0]) - x_slot(b) - SP_GP) // 2) if right else EXT_MAX
        px0, px1 = x_slot(a) - ext_l, x_slot(b) + ext_r
        px0 += -px0 % 5
        px1 -= px1 % 5
        w = px1 - px0
        m = (w - 140 + CNT_SP) // (CNT + CNT_SP)
        cx0 = px0 + (w - (m * (CNT + CNT_SP) - CNT_SP)) // 2
        cx0 -= cx0 % 5
        nf = b - a + 1
        for side in ("bottom", "top"):
            rows = row.nr[side]
            e, s = (y0, -1) if side == "bottom" else (y0 + WF, 1)
            H = hh(rows)
            L.rect(GATPOLY, px0, e + s * 70, px1, e + s * (70 + H), net)
            for i in range(rows):
                u = 140 + 340 * i
                for j in range(m):
                    xc = cx0 + j * (CNT + CNT_SP)
                    L.rect(CONT, xc, e + s * u, xc + CNT, e + s * (u + CNT), net)
            bar = L.line(M1, cx0 - 50, e + s * 90, cx0 + m * (CNT + CNT_SP) - CNT_SP + 50, e + s * (H + 50), net)
            box = L.lines[bar]["box"]
            row.bars[side].append({"net": net, "dev": dev, "line": bar, "box": box, "poly": (px0, px1)})
            for k in range(a, b + 1):
                f = ("f", row.name, k)
                L.links.append((f + (side,), L.node(bar, x_slot(k), 0), "head", (rows, w / nf, m / nf)))
    for x, net, _ in row.regions:
        L.rect(M1, x - 105, y0 + STRIP_Y[0], x + 105, y0 + STRIP_Y[1], net)
        for yc in CONT_Y:
            L.rect(CONT, x - 80, y0 + yc, x + 80, y0 + yc + 160, net)
    # strap tracks (Metal2) and the strips' vias to them
    for ty0, ty1, segs in row.tracks:
        for sx0, sx1, net in segs:
            L.rect(M2, sx0, y0 + ty0, sx1, y0 + ty1, net)
    for x, net, _ in row.regions:
        nv = 0
        for ty0, ty1, segs in row.tracks:
            for sx0, sx1, snet in segs:
                if snet == net and sx0 <= x - 145 and x + 145 <= sx1:
                    va, vb = max(ty0, STRIP_Y[0] + 40), min(ty1, STRIP_Y[1] - 40)
                    nv += L.vias(VIA1, x - 105, y0 + va, x + 105, y0 + vb, net, enc=10, encx=10)
        # a strip: Metal1 0.21 um, 9 contacts, its Via1 to the track (currents: check_currents)
        if net != "vss" and nv == 0:
            raise ValueError(f"row {row.name}: strip of {net} at x = {x} nm has no Via1 to a track")
    # dummies: gate pads tied to the outer strip; inner strip tied by Metal2; outer strip to the ring
    for slot, xo, xi in row.dummies:
        x = x_slot(slot)
        L.rect(M1, min(xo, x) - 105, y0 - PAD[1], max(xo, x) + 105, y0 - PAD[0], "vss")
        L.rect(M1, min(xo, x) - 105, y0 + WF + PAD[0], max(xo, x) + 105, y0 + WF + PAD[1], "vss")
        L.rect(M1, xo - 105, y0 - PAD[1], xo + 105, y0 + WF + PAD[1], "vss")
        if xi is not None:
            L.rect(M2, min(xo, xi) - 105, y0 + 1800, max(xo, xi) + 105, y0 + 2200, "vss")
            L.vias(VIA1, xo - 105, y0 + 1800, xo + 105, y0 + 2200, "vss", encx=10)
            L.vias(VIA1, xi - 105, y0 + 1800, xi + 105, y0 + 2200, "vss", encx=10)
        rx = ring_x[0] - 300 if xo < XC2 / 2 else ring_x[1] + 300
        L.rect(M1, min(rx, xo), y0 + 1500, max(rx, xo), y0 + 2500, "vss")


def cover(L, bar, layer, vlayer, net=None, box=None):
    """A line of LAYER over a gate bar's line (or BOX), stitched to it with VLAYER."""
    b = box or L.lines[bar]["box"]
    top = L.line(layer, *b, net or L.lines[bar]["net"])
    L.stitch(vlayer, bar, top)
    return top


# ---------------------------------------------------------------- floorplan, bottom to top
# gcsp pin, B0, R2, B1, R1 (CS pair), B2 (gcsn pin), C (cascodes M7 | M8), B3 (gcgn pin),
# G (M5 | CG pair M1/M2 | M6, the inputs' and vcas pins over it), B4 (gcgp pin)
NR = {"cs": 3, "c": 2, "g": 3}       # contact rows in the gate bars of each kind of row
# CS pair, common-centroid by columns, in both rows: A (M3: gcsp, n3p) the outer columns, B (M4: gcsn, n3n)
# the middle one
# R2 A 36 | B 70 | A 34, R1 its mirror image A 34 | B 70 | A 36: a column of 35 fingers would end on a drain
# each device's centroid: on the axis in x (slot 70.5), halfway between the rows in y
# no gate line of one device beside the other's
R2_RUNS = [("A", 1, 36), ("B", 37, 106), ("A", 107, 140)]
R1_RUNS = [(d, 141 - b, 141 - a) for d, a, b in reversed(R2_RUNS)]
XL, XR = x_slot(-0.5) - 150, x_slot(141.5) + 150          # extent of the CS rows' tracks
HL, HR = XC2 // 2 - 120, XC2 // 2 + 120                    # buses split at the axis (0.24 um)
FAR_W = 800                          # the CG pair's far buses (Metal2) and its pins (Metal3)
SP_B2 = 600                          # R1's top bars to the cascodes' vcas bus (less C to vcas)
PIN_W = 1000                         # the gcsp pin bar (Metal3) under B0
H_CS, H_C, H_G = hh(NR["cs"]), hh(NR["c"]), hh(NR["g"])
Y_R2 = 0
Y_PIN = (Y_R2 - H_CS - 50 - 600 - PIN_W, Y_R2 - H_CS - 50 - 600)   # 0.6 um under B's bar in B0
Y_R1 = Y_R2 + WF + 2 * (70 + H_CS) + SP_GP                         # B1: two bars, Gat.b between
Y_C = Y_R1 + WF + (H_CS + 50) + SP_B2 + (H_C + 50)                 # B2: R1's bars, C's vcas bus
GCSN_PIN = (Y_R1 + WF + 90, Y_R1 + WF + H_CS + 50)                 # B's Metal3 over R1's top bar
# B3, bottom to top: the cascodes' vcas bus, the gcgn pin, gcgp's far bus, gcgn's near bus on G's bars
# B4, the same turned over: gcgp's near bus on G's bars, gcgn's far bus, the gcgp pin
_b3 = Y_C + WF + H_C + 50 + SP_M
B3_PIN, B3_FAR = (_b3, _b3 + FAR_W), (_b3 + FAR_W + SP_M, _b3 + 2 * FAR_W + SP_M)
Y_G = B3_FAR[1] + SP_M + H_G + 50
_b4 = Y_G + WF + H_G + 50 + SP_M
B4_FAR, B4_PIN = (_b4, _b4 + FAR_W), (_b4 + FAR_W + SP_M, _b4 + 2 * FAR_W + SP_M)
RING_W = 600
X_RING = x_slot(-2) - 405 - 615 - RING_W                   # 0.21 um Activ space, 0.18 pSD
RING = (X_RING, Y_PIN[0], XC2 - X_RING, B4_PIN[1])

# Metal3 lanes over the CS rows, left half (the right half is the mirror image):
#   gate lanes of the column's device
#   vss stacks to TopMetal1, 9 um apart; under and over each stack an n3 island (Metal3) that joins the
#   row's Metal2 n3 track to its Metal4 one
#   n3 lanes, 1.8 um of Metal3 and a Metal4 lane: a device's drain current up to its cascode
# A's n3p lanes: the left A quarter (under M7); B's n3n lanes: the right B quarter (under M8)
# quarters without n3 lanes: that room to the gate
# gate lanes 1 um from n3 lanes (Miller)
Q_A, Q_B = 360, 18720                # left edges of the left A and B quarters
QUARTER = {"g1": (200, 3000), "v1": (3400, 4600), "n1": (5000, 6800), "g2": (7800, 9200),
           "n2": (10200, 12000), "v2": (12400, 13600), "g3": (14000, 16900)}
G2_WIDE = (5000, 12000)              # g2 where a quarter has no n3 lanes


def quarter_lanes(q0, with_n):
    out = []
    for k, (a, b) in QUARTER.items():
        if k.startswith("n") and not with_n:
            continue
        if k == "g2" and not with_n:
            a, b = G2_WIDE
        out.append((k[0], q0 + a, q0 + b))
    return out


def mirror_lanes(lanes):
    return [(k, XC2 - b, XC2 - a) for k, a, b in lanes]


# gcsp on A's lanes, gcsn on B's; n3p lanes in the left A quarter, n3n in the right B quarter
CS_LANES = {"A": quarter_lanes(Q_A, True) + mirror_lanes(quarter_lanes(Q_A, False)),
            "B": quarter_lanes(Q_B, False) + mirror_lanes(quarter_lanes(Q_B, True))}


# CS rows, local y: Metal2 tracks (vss 0.82 um: two rows of Via2 at each stack; n3p 0.53 um from the gate bars'
# Metal2, n3n 0.39 um); Metal4 and Metal5 n3 tracks over them, joined by the n3 islands and lanes, where the drain
# current crosses the other device's columns; the vss stacks' Metal3 and Metal4 between the Metal4 tracks, their
# Metal5 between the Metal5 tracks, two rows of TopVia1 into a 2.2 um TopMetal1 vss bar
# the Metal4 and Metal5 tracks add drain-gate capacitance over the gate lanes: no wider than the current needs
CS_N3P, CS_VSS, CS_N3N = (440, 1350), (1590, 2410), (2650, 3700)
CS_M4 = {"n3p": (150, 1300), "n3n": (2700, 3850)}
CS_M5 = {"n3p": (150, 980), "n3n": (3020, 3850)}
V_STACK, V_M5 = (1540, 2460), (1220, 2780)
N3P_M4_WIDEN = 1000                  # the n3p lanes' Metal4, widened towards the g2 lane between them
N3N_WIDEN = 600                      # n3n lanes above the gcsn pin, each side: both devices' current


def cs_row(name, y0, runs):
    """CS row: dummies at slots 0 and 141 share the vss diffusion; each run of fingers starts and
    ends on a source, drains between pairs of fingers (A: n3p, B: n3n)."""
    b_lo = min(a for d, a, b in runs if d == "B")
    b_hi = max(b for d, a, b in runs if d == "B")
    # n3p the whole row (the right A column's current crosses B to the left column's lanes), vss, n3n over B;
    # Metal4 and Metal5 over each n3 track (cs_drains)
    row = Row(name, y0, [(*CS_N3P, [(XL, XR, "n3p")]),
                         (*CS_VSS, [(XL, XR, "vss")]),
                         (*CS_N3N, [(x_slot(b_lo - 0.5) - 150, x_slot(b_hi + 0.5) + 150, "n3n")])],
              NR["cs"], NR["cs"])
    gates, devs = ["vss"], ["dummy"]
    reg = ["vss", "vss"]                           # regions -0.5 (outer) and 0.5, then one a gate
    for d, a, b in runs:
        g, dev, dr = ("gcsp", "M3", "n3p") if d == "A" else ("gcsn", "M4", "n3n")
        for k in range(a, b + 1):
            gates.append(g)
            devs.append(dev)
            reg.append(dr if (k - a) % 2 == 0 else "vss")
    gates.append("vss")
    devs.append("dummy")
    reg.append("vss")
    row.island(0, gates, reg, devs)
    row.dummies = [(0, x_slot(-0.5), None), (141, x_slot(141.5), None)]
    return row


C_SRC, C_DRN = (200, 1640), (2360, 3800)   # the cascodes' source and drain tracks, 0.72 um apart


def cascode_row(y0):
    """M7 (slots 0-69) and M8 (72-141), 70 fingers each; separate dummy islands at -2 and 143."""
    src = (x_slot(-0.5) - 150, x_slot(69.5) + 150)
    # source tracks (n3p, n3n) under the n3 straps (cs_drains); drain tracks (outp, outn), Metal3 and Metal4
    # over them beyond the last outp trunk (cascode_block)
    row = Row("C", y0, [(*C_SRC, [(src[0], src[1], "n3p"), (XC2 - src[1], XC2 - src[0], "n3n")]),
                        (*C_DRN, [(src[0], src[1], "outp"), (XC2 - src[1], XC2 - src[0], "outn")])],
              NR["c"], NR["c"])
    row.island(-2, ["vss"], ["vss", "vss"], ["dummy"])
    row.island(0, ["vcas"] * 70, ["n3p" if j % 2 == 0 else "outp" for j in range(71)], ["M7"] * 70)
    row.island(72, ["vcas"] * 70, ["n3n" if j % 2 == 0 else "outn" for j in range(71)], ["M8"] * 70)
    row.island(143, ["vss"], ["vss", "vss"], ["dummy"])
    row.dummies = [(-2, x_slot(-2.5), x_slot(-1.5)), (143, x_slot(143.5), x_slot(142.5))]
    return row


# CG group, slots 54-87: A BB AA BB AA BB | AA BB AA BB AA B (A = M1, B = M2), two empty slots at the axis
CG_LEFT = [("A", 54, 1), ("B", 56, 2), ("A", 59, 2), ("B", 62, 2), ("A", 65, 2), ("B", 68, 2)]
CG = CG_LEFT + [("B" if d == "A" else "A", 141 - s - n + 1, n) for d, s, n in reversed(CG_LEFT)]
M5_SLOTS = (40, 52)                  # 13 fingers beside the CG pair; M6 at 89-101 (mirror)
G_TRACKS = {"inp": (320, 920), "n1p": (1160, 1880), "n1n": (2120, 2840), "inn": (3080, 3680)}   # local y


def cg_row(y0):
    """M5 (40-52) | CG pair (54-87) | M6 (89-101); dummy islands at 38 and 103."""
    a5, b5 = M5_SLOTS
    m5 = (x_slot(a5 - 0.5) - 150, x_slot(b5 - 0.5) + 150)       # M5 drains (outp)
    n1p = (x_slot(a5 + 0.5) - 150, x_slot(84.5) + 150)           # M5 sources to the last M1 drain
    inp = (x_slot(54.5) - 150, x_slot(85.5) + 150)               # M1 sources
    # tracks: outp (M5's drains), inp (M1's sources), n1p (M1's drains into M5's sources), n1n, inn; the n1
    # tracks wider (the whole CG current along them), the row symmetric about its middle
    row = Row("G", y0, [(*G_TRACKS["inp"], [(m5[0], m5[1], "outp"), (inp[0], inp[1], "inp"),
                                            (XC2 - m5[1], XC2 - m5[0], "outn")]),
                        (*G_TRACKS["n1p"], [(n1p[0], n1p[1], "n1p")]),
                        (*G_TRACKS["n1n"], [(XC2 - n1p[1], XC2 - n1p[0], "n1n")]),
                        (*G_TRACKS["inn"], [(XC2 - inp[1], XC2 - inp[0], "inn")])],
              NR["g"], NR["g"])
    n5 = b5 - a5 + 1
    row.island(a5 - 2, ["vss"], ["vss", "vss"], ["dummy"])
    row.island(a5, ["vcas"] * n5, ["outp" if j % 2 == 0 else "n1p" for j in range(n5 + 1)], ["M5"] * n5)
    for dev, first, n in CG:
        g, d, sn, dn = ("gcgp", "M1", "inp", "n1p") if dev == "A" else ("gcgn", "M2", "inn", "n1n")
        if n == 2:
            regions = [sn, dn, sn]
        elif first < 70:
            regions = [dn, sn]
        else:
            regions = [sn, dn]
        row.island(first, [g] * n, regions, [d] * n)
    a6 = 141 - b5
    row.island(a6, ["vcas"] * n5, ["n1n" if j % 2 == 0 else "outn" for j in range(n5 + 1)], ["M6"] * n5)
    row.island(141 - a5 + 2, ["vss"], ["vss", "vss"], ["dummy"])
    row.dummies = [(a5 - 2, x_slot(a5 - 2.5), x_slot(a5 - 1.5)),
                   (141 - a5 + 2, x_slot(141 - a5 + 2.5), x_slot(141 - a5 + 1.5))]
    return row


# ---------------------------------------------------------------- cascode and CG block
# Metal3 trunks and lanes, Metal4 and TopMetal1 pin bars
# cascode block, left half:
#   outp trunks 2.7 um, from the drain track (the last up to M5's drains)
#   vcas trunks 1 um to the vcas pin: from B2's vcas bus at the row's end (the cascodes' source tracks carry
#   Metal3 straps across the rest), from B3's elsewhere (the last 2 um, over M5, to M5's top bus)
OUT_TRUNKS = [(3150, 5850), (12150, 14850), (21150, 23850)]
VCAS_TRUNKS = [(1150, 2150, "B2"), (8300, 9300, "B3"), (16000, 17000, "B3"), (24350, 26350, "B3")]
# CG pair's lanes, left half (the right half is the mirror image, nets swapped):
#   gates 1.5 um, from their pin to the far bus of the other boundary (AC only)
#   inp, inn 1.2 um, from their source track to their pin bar (2.4 mA; 3 Via2 to the track, 1.2 mA, two lanes a
#   net for 1.1 mA)
CG_LANES = [(27100, 28600, "gcgp"), (29000, 30200, "inp"), (30600, 32100, "gcgn"), (32500, 33700, "inn"),
            (34100, 35600, "gcgp")]
# Metal4 pin bars over the G row: inp over its source track, vcas (full width), inn over its track
BAR_TOP = {"inp": (Y_G + 320, Y_G + 1120), "vcas": (Y_G + 1720, Y_G + 2520), "inn": (Y_G + 2800, Y_G + 3800)}
TM1_VSS = (900, 3100)                        # vss pins over R2 and R1 (local y), 2.2 um: two rows of TopVia1
TM1_OUT = (Y_C + WF + 50, Y_C + WF + 2250)   # outp/outn pins, 2.2 um: two rows of TopVia1 a trunk


def cross_vias(L, layer, vlayer, x0, x1, y0, y1, net):
    """Vias of VLAYER wherever the rectangle crosses a same-net shape of LAYER; returns via counts."""
    hits, done = [], []
    for lay, a0, b0, a1, b1, n in list(L.rects):
        if lay == layer and n == net:
            cx0, cx1, cy0, cy1 = max(x0, a0), min(x1, a1), max(y0, b0), min(y1, b1)
            if any(cx0 < d1 and d0 < cx1 and cy0 < e1 and e0 < cy1 for d0, e0, d1, e1 in done):
                continue                 # overlapping shapes of the net: one via array
            if cx1 - cx0 - 100 >= VIA and cy1 - cy0 - 100 >= VIA:
                done.append((cx0, cy0, cx1, cy1))
                hits.append(L.vias(vlayer, cx0, cy0, cx1, cy1, net))
    return hits


def stack_to_tm1(L, x0, x1, y0, y1, bar, net):
    """Via3, Via4 and TopVia1 from a Metal3 trunk to a TopMetal1 bar (TopVia1 420 nm inside it)."""
    L.rect(M4, x0, y0, x1, y1, net)
    L.rect(M5, x0, y0, x1, y1, net)
    n = L.vias(VIA3, x0, y0, x1, y1, net), L.vias(VIA4, x0, y0, x1, y1, net)
    ta, tb = max(y0 + 100, bar[0] + 420), min(y1 - 100, bar[1] - 420)
    return n + (L.vias(TV1, x0, ta, x1, tb, net, size=TV, space=TV_SP, enc=0, encx=100),)


def build():
    L = Layout()
    r2 = cs_row("R2", Y_R2, R2_RUNS)
    r1 = cs_row("R1", Y_R1, R1_RUNS)
    c, g = cascode_row(Y_C), cg_row(Y_G)
    ring_in = (RING[0] + RING_W, RING[2] - RING_W)
    for row in (r2, r1, c, g):
        draw_row(L, row, ring_in)
    cs_gates(L, r2, r1)
    cs_drains(L, r2, r1)
    cascode_block(L, c, g)
    ring(L)
    return L, (r2, r1, c, g)


def n3_cuts():
    """Where the n3 lanes' Metal3 runs (x0, x1, y0, y1), widened by SP_M: gate Metal3 stays out."""
    out = []
    for dev, lo in (("A", Y_R2 + CS_N3P[0]), ("B", Y_R2 + CS_N3N[0])):
        hi = Y_C + C_SRC[1] if dev == "A" else GCSN_PIN[0] - SP_M
        out += [(x0 - SP_M, x1 + SP_M, lo, hi) for k, x0, x1 in CS_LANES[dev] if k == "n"]
    return out


def pieces(x0, x1, y0, y1, cuts, least=600):
    """The parts of [x0, x1] that no cut crossing [y0, y1] covers, each at least LEAST long."""
    segs = [(x0, x1)]
    for a, b, c, d in cuts:
        if c < y1 and y0 < d:
            segs = [s for g in segs for s in ((g[0], min(g[1], a)), (max(g[0], b), g[1])) if s[1] - s[0] >= least]
    return segs


def cs_gates(L, r2, r1):
    """The CS pair's gate wiring: Metal2 and Metal3 over every bar, the two bars in B1 joined where
    they are one device, gate lanes over the columns, the gcsp pin under B0, the gcsn pin in B2.
    Gate Metal3 leaves room for the n3 lanes that cross B1 and B2."""
    cuts = n3_cuts()
    covers = {}                          # boundary -> [(bar, Metal2 line, [Metal3 lines])]
    for key, bars in (("B0", r2.bars["bottom"]), ("B1lo", r2.bars["top"]),
                      ("B1hi", r1.bars["bottom"]), ("B2", r1.bars["top"])):
        for bar in bars:
            m2 = cover(L, bar["line"], M2, VIA1)
            x0, y0, x1, y1 = bar["box"]
            m3 = []
            for a, b in pieces(x0, x1, y0, y1, cuts):
                m3.append(L.line(M3, a, y0, b, y1, bar["net"]))
                L.stitch(VIA2, m2, m3[-1])
            covers.setdefault(key, []).append((bar, m2, m3))
    # B1: where both bars are one device, Metal1, Metal2 and Metal3 fill the gap between them
    for lo, lo2, lo3 in covers["B1lo"]:
        for hi, hi2, hi3 in covers["B1hi"]:
            if lo["net"] != hi["net"]:
                continue
            x0 = max(lo["box"][0], hi["box"][0])
            x1 = min(lo["box"][2], hi["box"][2])
            if x1 - x0 < 1000:
                continue
            ya, yb = lo["box"][3] - 10, hi["box"][1] + 10
            for layer, a, b in ((M1, lo["line"], hi["line"]), (M2, lo2, hi2)):
                f = L.line(layer, x0, ya, x1, yb, lo["net"])
                L.join(a, f)
                L.join(f, b)
            for a, b in pieces(x0, x1, ya, yb, cuts):
                f = L.line(M3, a, ya, b, yb, lo["net"])
                for i in lo3 + hi3:
                    bx = L.lines[i]["box"]
                    if bx[0] < b and a < bx[2]:
                        L.join(i, f)
    # gcsp pin (Metal3, full width, under B0); A's covers in B0 reach down to it
    pin = L.line(M3, RING[0], Y_PIN[0], RING[2], Y_PIN[1], "gcsp", pin=True)
    for bar, m2, m3 in covers["B0"]:
        if bar["net"] == "gcsp":
            for i in m3:
                b = L.lines[i]["box"]
                down = L.line(M3, b[0], Y_PIN[1] - 10, b[2], b[1] + 10, "gcsp")
                L.join(pin, down)
                L.join(down, i)
    # gcsn pin: the Metal3 over B's bar in B2 (a straight bar 35 um long, which the n3n lanes hop)
    for bar, m2, m3 in covers["B2"]:
        if bar["net"] == "gcsn":
            if len(m3) != 1 or L.lines[m3[0]]["box"][1::2] != GCSN_PIN:
                raise ValueError(f"gcsn pin: {[L.lines[i]['box'] for i in m3]}")
            L.lines[m3[0]]["pin"] = True
    # gate lanes: from the pin (gcsp) or B0's cover (gcsn) to the top of B2's covers, joined to every
    # cover and B1 fill of their net that they cross
    top = GCSN_PIN[1]
    for dev, net in (("A", "gcsp"), ("B", "gcsn")):
        lo = Y_PIN[0] if net == "gcsp" else Y_R2 - H_CS - 50
        same = [i for i, ln in enumerate(L.lines) if ln["net"] == net and ln["layer"] == M3]
        for kind, x0, x1 in CS_LANES[dev]:
            if kind != "g":
                continue
            lane = L.line(M3, x0, lo, x1, top, net)
            for i in same:
                b = L.lines[i]["box"]
                if b[0] < x1 and x0 < b[2] and b[1] <= top and lo <= b[3]:
                    L.join(lane, i)
    L.cs_covers = covers


def cs_drains(L, r2, r1):
    """n3 lanes from the CS rows' drain tracks to the cascodes' source tracks (n3n's Metal3 hops the gcsn pin
    on its Metal4), each row's Metal4 n3 tracks with their islands, the straps over the cascodes' source tracks,
    and the vss stacks from each row's vss track to its TopMetal1 bar."""
    c_src = (Y_C + C_SRC[0], Y_C + C_SRC[1])
    strap = (c_src[0] - SP_M, c_src[1])                     # Metal3, Metal4 and Metal5 over the source track,
    # 0.24 um lower (the outp trunks and drain strap stay 0.72 um above)
    via_top = strap[0] - 200                                # a lane's Via3 end below the strap's
    n3n_track = {}
    for row in (r2, r1):
        for ty0, ty1, segs in row.tracks:
            for sx0, sx1, net in segs:
                if net == "n3n":
                    n3n_track[row.name] = (sx0, sx1)
    # each row's Metal4 and Metal5 n3 tracks: n3p the whole row, n3n over its Metal2 track (over only the part
    # that the current crosses, the lanes share it worse: up to 9 % over; doc/core_currents.md)
    n3p_lanes = [(x0, x1) for k, x0, x1 in CS_LANES["A"] if k == "n"]
    band = {}
    for row in (r2, r1):
        band[row.name] = {"n3p": (XL, XR), "n3n": n3n_track[row.name]}
        for net, (a, b) in band[row.name].items():
            L.rect(M4, a, row.y0 + CS_M4[net][0], b, row.y0 + CS_M4[net][1], net)
            L.rect(M5, a, row.y0 + CS_M5[net][0], b, row.y0 + CS_M5[net][1], net)
            L.vias(VIA4, a, row.y0 + max(CS_M4[net][0], CS_M5[net][0]), b,
                   row.y0 + min(CS_M4[net][1], CS_M5[net][1]), net)
    if len(n3p_lanes) != 2 or not n3p_lanes[0][1] + 2 * N3P_M4_WIDEN + SP_M <= n3p_lanes[1][0]:
        raise ValueError(f"n3p lanes {n3p_lanes}: no room for their Metal4 between them")
    for dev, net in (("A", "n3p"), ("B", "n3n")):
        for kind, x0, x1 in CS_LANES[dev]:
            if kind != "n":
                continue
            if net == "n3p":             # straight up through B1 and B2 (gaps in A's covers there), Metal4 over it
                L.rect(M3, x0, Y_R2 + CS_N3P[0], x1, c_src[1], net)
                wa, wb = (x0, x1 + N3P_M4_WIDEN) if (x0, x1) == n3p_lanes[0] else (x0 - N3P_M4_WIDEN, x1)
                L.rect(M4, wa, Y_R2 + CS_M4[net][0], wb, c_src[1], net)
                nv = (L.vias(VIA3, x0, Y_R2 + CS_N3P[0], x1, via_top, net),)
                hits = cross_vias(L, M2, VIA2, x0, x1, Y_R2 + CS_N3P[0], Y_C, net)
            else:                        # Metal3 up to R1's top, Metal4 from R1's n3n track over the gcsn pin,
                # Metal3 again into C; above the pin both 1.2 um wider (the whole drain current)
                lo_top, hi_bot = GCSN_PIN[0] - SP_M, GCSN_PIN[1] + SP_M
                wa, wb = x0 - N3N_WIDEN, x1 + N3N_WIDEN
                L.rect(M3, x0, Y_R2 + CS_N3N[0], x1, lo_top, net)
                L.rect(M3, wa, hi_bot, wb, c_src[1], net)
                # Metal4 from R2's Metal4 n3n track up to R1's n3p one, again from R1's n3n track (and Metal5)
                m4_gap = Y_R1 + CS_M4["n3p"][0] - SP_M
                L.rect(M4, x0, Y_R2 + CS_M4[net][0], x1, m4_gap, net)
                L.rect(M4, wa, Y_R1 + CS_M4[net][0], wb, c_src[1], net)
                L.rect(M5, wa, Y_R1 + CS_M5[net][0], wb, strap[0], net)
                nv = (L.vias(VIA3, x0, Y_R2 + CS_M4[net][0], x1, m4_gap, net),
                      L.vias(VIA3, x0, Y_R1 + CS_M4[net][0], x1, lo_top, net),
                      L.vias(VIA3, wa, hi_bot, wb, via_top, net),
                      L.vias(VIA4, wa, Y_R1 + CS_M5[net][1] + 170, wb, via_top, net))
                hits = cross_vias(L, M2, VIA2, x0, x1, Y_R2 + CS_N3N[0], Y_C, net)
            # each lane: to both rows' drain tracks, to its Metal4
            if len(hits) != 2 or min(nv) == 0:
                raise ValueError(f"{net} lane at {x0}: Via2 {hits}, Via3 {nv}")
    # Metal3, Metal4 and Metal5 straps over each cascode's source track, from its n3 lanes across the cascode
    for net, (x0, x1) in (("n3p", (CS_LANES["A"][2][1], x_slot(69.5) + 150)),
                          ("n3n", (x_slot(71.5) - 150, XC2 - VCAS_TRUNKS[0][1] - SP_M))):
        for layer in (M3, M4, M5):
            L.rect(layer, x0, strap[0], x1, strap[1], net)
        L.vias(VIA2, x0, c_src[0], x1, c_src[1], net)
        L.vias(VIA3, x0, strap[0], x1, strap[1], net)
        L.vias(VIA4, x0, strap[0], x1, strap[1], net)
    for row in (r2, r1):
        for dev in ("A", "B"):
            for kind, x0, x1 in CS_LANES[dev]:
                if kind != "v":
                    continue
                # the stack: Metal3 and Metal4 between the row's Metal4 n3 tracks, Metal5 over two TopVia1
                y0, y1 = row.y0 + V_STACK[0], row.y0 + V_STACK[1]
                L.rect(M3, x0, y0, x1, y1, "vss")
                L.rect(M4, x0, y0, x1, y1, "vss")
                L.rect(M5, x0, row.y0 + V_M5[0], x1, row.y0 + V_M5[1], "vss")
                bar = (row.y0 + TM1_VSS[0], row.y0 + TM1_VSS[1])
                nv = (L.vias(VIA2, x0, row.y0 + CS_VSS[0], x1, row.y0 + CS_VSS[1], "vss"),
                      L.vias(VIA3, x0, y0, x1, y1, "vss"), L.vias(VIA4, x0, y0, x1, y1, "vss"),
                      L.vias(TV1, x0, max(row.y0 + V_M5[0] + 100, bar[0] + 420), x1,
                             min(row.y0 + V_M5[1] - 100, bar[1] - 420), "vss", size=TV, space=TV_SP, enc=0, encx=100))
                # n3 islands under and over the stack: the row's Metal2 n3 track to its Metal4 track
                for net, (ta, tb) in (("n3p", CS_N3P), ("n3n", CS_N3N)):
                    if not (band[row.name][net][0] <= x0 and x1 <= band[row.name][net][1]):
                        continue
                    ia, ib = CS_M4[net]                      # the island: the Metal4 track's height
                    L.rect(M3, x0, row.y0 + ia, x1, row.y0 + ib, net)
                    nv += (L.vias(VIA2, x0, row.y0 + max(ia, ta), x1, row.y0 + min(ib, tb), net),
                           L.vias(VIA3, x0, row.y0 + ia, x1, row.y0 + ib, net))
                if min(nv) == 0:
                    raise ValueError(f"vss stack at {x0}: vias {nv}")
        L.rect(TM1, RING[0], row.y0 + TM1_VSS[0], RING[2], row.y0 + TM1_VSS[1], "vss")
    for x0 in (RING[0], RING[2] - 1640):     # the two vss bars joined at both sides
        L.rect(TM1, x0, Y_R2 + TM1_VSS[0], x0 + 1640, Y_R1 + TM1_VSS[1], "vss")


def cascode_block(L, c, g):
    """Gate buses of the cascodes and the CG pair, the outputs, the inputs and their pin bars."""
    # B2: the cascodes' bottom bars under one vcas bus; B3: their top bars under another
    vb2 = L.line(M2, XL, Y_C - H_C - 50, XR, Y_C - 90, "vcas")
    vb3 = L.line(M2, XL, Y_C + WF + 90, XR, Y_C + WF + H_C + 50, "vcas")
    for bar in c.bars["bottom"]:
        L.stitch(VIA1, bar["line"], vb2)
    for bar in c.bars["top"]:
        L.stitch(VIA1, bar["line"], vb3)
    # the G row's bars: vcas buses over M5's and M6's; the CG pair's near bus over its bars (gcgn in
    # B3, gcgp in B4), the far bus beyond (the other net, reached by Metal1 stubs), then the pin bar
    # (Metal3) of the near bus's net: every lane of a net runs from its pin to the far bus across the
    # row, so no lane crosses the other net's pin; Metal3 over each bus, cut where the other's lanes pass
    cg_bars = [b for b in g.bars["bottom"] if b["net"] in ("gcgp", "gcgn")]
    cx = (min(b["box"][0] for b in cg_bars) + 100, max(b["box"][2] for b in cg_bars) - 100)
    lanes = {n: [] for n in ("gcgp", "gcgn")}
    for x0, x1, net in CG_LANES:
        for xa, xb, n in ((x0, x1, net), (XC2 - x1, XC2 - x0, mnet(net))):
            if n in lanes:
                lanes[n].append((xa, xb))
    buses, fills = {}, set()
    for side, near_net, far_y, pin_y in (("bottom", "gcgn", B3_FAR, B3_PIN), ("top", "gcgp", B4_FAR, B4_PIN)):
        far_net = mnet(near_net)
        bars = g.bars[side]
        ny = (bars[0]["box"][1], bars[0]["box"][3])
        near = L.line(M2, cx[0], ny[0], cx[1], ny[1], near_net)
        far = L.line(M2, cx[0], far_y[0], cx[1], far_y[1], far_net)
        pin = L.line(M3, cx[0], pin_y[0], cx[1], pin_y[1], near_net, pin=True)
        for bar in bars:
            b = bar["box"]
            if bar["net"] == "vcas":     # M5 and M6: a vcas bus over their bar, to the C row's in B3
                v = cover(L, bar["line"], M2, VIA1)
                buses.setdefault("vcas", []).append(v)
                if side == "bottom":
                    f = L.line(M2, b[0], L.lines[vb3]["box"][3] - 10, b[2], b[1] + 10, "vcas")
                    L.join(vb3, f)
                    L.join(f, v)
                    fills.add(f)
                continue
            if bar["net"] == near_net:
                L.stitch(VIA1, bar["line"], near, box=b)
            else:                        # far bus: a Metal1 stub from the bar across the gap
                fy = far_y
                y0, y1 = (fy[0], b[1]) if side == "bottom" else (b[3], fy[1])
                st = L.line(M1, b[0], y0, b[2], y1, bar["net"])
                L.join(bar["line"], st)
                L.stitch(VIA1, st, far, box=(b[0], fy[0], b[2], fy[1]))
        covers = {}
        for bus, net, y in ((near, near_net, ny), (far, far_net, far_y)):
            cuts = [(a - SP_M, b + SP_M, -10 ** 9, 10 ** 9) for a, b in lanes[mnet(net)]]
            covers[net] = []
            for a, b in pieces(cx[0], cx[1], y[0], y[1], cuts, least=1000):
                m3 = L.line(M3, a, y[0], b, y[1], net)
                L.stitch(VIA2, bus, m3)
                covers[net].append(m3)
        buses[side] = {"near": near, "far": far, "pin": pin, "covers": covers}
    # the CG lanes: each from its net's pin to its far bus, joined to every Metal3 of its net it meets
    for n, (pin_side, far_side) in (("gcgp", ("top", "bottom")), ("gcgn", ("bottom", "top"))):
        pin_box = L.lines[buses[pin_side]["pin"]]["box"]
        far_box = L.lines[buses[far_side]["far"]]["box"]
        lo, hi = min(pin_box[1], far_box[1]), max(pin_box[3], far_box[3])
        for xa, xb in lanes[n]:
            t = L.line(M3, xa, lo, xb, hi, n)
            L.join(t, buses[pin_side]["pin"])
            for side in ("bottom", "top"):
                for i in buses[side]["covers"].get(n, []):
                    bx = L.lines[i]["box"]
                    if bx[0] < xb and xa < bx[2]:
                        L.join(t, i)
    L.g_buses = buses
    # outputs: drain tracks to the TopMetal1 bars (the last trunk also up to M5's drains); beyond the last
    # trunk Metal3 and Metal4 over the drain track (M7's drains there flow to it), the Metal4 on up the trunk's
    # stack; the n3 straps 0.72 um below (less drain-source capacitance)
    for i, (x0, x1) in enumerate(OUT_TRUNKS):
        top = Y_G + G_TRACKS["inp"][1] if i == len(OUT_TRUNKS) - 1 else TM1_OUT[1]
        for xa, xb, n in ((x0, x1, "outp"), (XC2 - x1, XC2 - x0, "outn")):
            L.rect(M3, xa, Y_C + C_DRN[0], xb, top, n)
        for xa, xb, n, sgn in ((x0, x1, "outp", 1), (XC2 - x1, XC2 - x0, "outn", -1)):
            cross_vias(L, M2, VIA2, xa, xb, Y_C + C_DRN[0], top, n)
            stack_to_tm1(L, xa, xb, TM1_OUT[0], TM1_OUT[1], TM1_OUT, n)
    sx0, sx1 = OUT_TRUNKS[-1][1], x_slot(69.5) + 150
    L.pair(M3, sx0, Y_C + C_DRN[0], sx1, Y_C + C_DRN[1], "outp")
    L.pair(M4, sx0, Y_C + C_DRN[0], sx1, Y_C + C_DRN[1], "outp")
    tx0 = OUT_TRUNKS[-1][0]                  # its Metal4 into the last trunk and up through the trunk's stack
    L.pair(M4, tx0, Y_C + C_DRN[0], sx0, TM1_OUT[1], "outp")
    L.pair_vias(VIA2, sx0 + 170, Y_C + C_DRN[0], sx1, Y_C + C_DRN[1], "outp")
    L.pair_vias(VIA3, sx0 + 170, Y_C + C_DRN[0], sx1, Y_C + C_DRN[1], "outp")
    L.pair_vias(VIA3, tx0, Y_C + C_DRN[0], sx0, TM1_OUT[0] - 170, "outp")
    L.pair(TM1, RING[0], TM1_OUT[0], XC2 // 2 - 820, TM1_OUT[1], "outp")
    # vcas trunks: from the vcas bus in B2 (or B3) to the vcas pin bar, stitched to every vcas bus
    vpin = L.line(M4, RING[0], BAR_TOP["vcas"][0], RING[2], BAR_TOP["vcas"][1], "vcas", pin=True)
    vbuses = [i for i, ln in enumerate(L.lines) if ln["net"] == "vcas" and ln["layer"] == M2 and i not in fills]
    for x0, x1, frm in VCAS_TRUNKS:
        lo = L.lines[vb2 if frm == "B2" else vb3]["box"][1]
        hi = BAR_TOP["vcas"][1] if frm == "B2" else max(L.lines[i]["box"][3] for i in buses["vcas"])
        for xa, xb in ((x0, x1), (XC2 - x1, XC2 - x0)):
            t = L.line(M3, xa, lo, xb, hi, "vcas")
            for i in vbuses:
                b = L.lines[i]["box"]
                if b[0] <= xa - 50 and xb + 50 <= b[2] and lo <= b[1] and b[3] <= hi:
                    L.stitch(VIA2, t, i)
            L.stitch(VIA3, t, vpin)
    # the inputs: lanes from the source tracks to their Metal4 pin bars over the CG pair
    span = {n: (Y_G + G_TRACKS[n][0], Y_G + G_TRACKS[n][1]) for n in ("inp", "inn")}
    for n in ("inp", "inn"):
        L.rect(M4, x_slot(54) - 600, BAR_TOP[n][0], x_slot(87) + 600, BAR_TOP[n][1], n)
    for x0, x1, net in CG_LANES:
        for xa, xb, n in ((x0, x1, net), (XC2 - x1, XC2 - x0, mnet(net))):
            if n not in ("inp", "inn"):
                continue
            ys = [*span[n], *BAR_TOP[n]]
            L.rect(M3, xa, min(ys), xb, max(ys), n)
            hits = cross_vias(L, M2, VIA2, xa, xb, min(ys), max(ys), n)
            nv = L.vias(VIA3, xa, BAR_TOP[n][0], xb, BAR_TOP[n][1], n)
            if not hits or nv == 0:
                raise ValueError(f"{n} lane at {xa}: Via2 {hits}, Via3 {nv}")


def ring(L):
    """ptap ring (the substrate's only tie) with its Metal1."""
    x0, y0, x1, y1 = RING
    for rx0, ry0, rx1, ry1, vert in ((x0, y0, x1, y0 + RING_W, 0), (x0, y1 - RING_W, x1, y1, 0),
                                     (x0, y0, x0 + RING_W, y1, 1), (x1 - RING_W, y0, x1, y1, 1)):
        L.rect(ACTIV, rx0, ry0, rx1, ry1, "vss")
        L.rect(PSD, rx0 - 30, ry0 - 30, rx1 + 30, ry1 + 30)
        L.rect(M1, rx0, ry0, rx1, ry1, "vss")
        lo, hi = (ry0 + RING_W, ry1 - RING_W) if vert else (rx0, rx1)     # corners: the rows' contacts
        n = (hi - lo - 140 + 180) // 340
        for i in range(n):
            u = lo + (hi - lo - (n * 340 - 180)) // 2 + i * 340
            u -= u % 5
            v = (rx0 if vert else ry0) + (RING_W - 160) // 2
            cx, cy = (v, u) if vert else (u, v)
            L.rect(CONT, cx, cy, cx + 160, cy + 160, "vss")


# ---------------------------------------------------------------- gate path resistance
# a resistor network of the drawn gate wiring, solved per device
FINGER_SEG = 20                      # a finger is a line of 20 segments, each loaded at its middle


def finger(f, r_f, n=FINGER_SEG):
    """Resistors of one finger of total R_f: ends (f, "bottom") and (f, "top"), and the middles of its
    n segments, where its share of the gate current enters. Both ends driven give R_f / 12, one R_f / 3."""
    node = lambda i: f + ("bottom",) if i == 0 else f + ("top",) if i == n else f + (i,)
    res, mids = [], []
    for i in range(n):
        m = f + ("mid", i)
        res += [(node(i), m, r_f / (2 * n)), (m, node(i + 1), r_f / (2 * n))]
        mids.append(m)
    return res, mids


def gate_network(L, temp=T_REF):
    """Resistors (node, node, ohm) of every gate net at temp (C), and each device's load nodes: the
    fingers (finger()), each finger end's head (head_r()) to its Metal1 bar, and the lines (bars,
    buses, lanes, trunks) between their taps, with the via arrays between lines as links. A pin line
    is one node, "pin": the level above connects along the pin bar. Silicided poly and metal scale
    linearly with temp from T_REF; contacts and vias stay."""
    k_sil = 1 + TC_SIL * (temp - T_REF)
    k_m = 1 + TC_M * (temp - T_REF)
    r_f = R_SIL * k_sil * WF / 130                   # salicided poly over the 4 um finger
    res, loads = [], {}
    taps = {i: set() for i in range(len(L.lines))}

    def at(n):
        if n[0] == "L":
            if L.lines[n[1]]["pin"]:
                return "pin"
            taps[n[1]].add(n[2])
        return n

    for f, dev in L.fingers:
        r, mids = finger(f, r_f)
        res += r
        loads.setdefault(dev, []).extend(mids)
    for a, b, kind, v in L.links:
        r = v if kind == "r" else head_r(*v, k=k_sil)
        res.append((at(a), at(b), r))
    for i, ln in enumerate(L.lines):
        if ln["pin"]:
            continue
        x0, y0, x1, y1 = ln["box"]
        width = min(x1 - x0, y1 - y0)
        rsq = (R_M1 if ln["layer"] == M1 else R_MN) * k_m
        ps = sorted(taps[i])
        for u, v in zip(ps, ps[1:]):
            res.append((("L", i, u), ("L", i, v), rsq * (v - u) / width))
    return res, loads


def solve(res, loads):
    """{device: ohm}: the gate current shared equally among the device's load nodes, the resistance
    is the power-weighted mean potential (sum of I V over I squared) with "pin" at 0 V. A load with
    no path to the pin fails."""
    nodes = {"pin": -1}
    for a, b, r in res:
        if not r > 0:
            raise ValueError(f"resistor {a} - {b} of {r} ohm")
        for n in (a, b):
            nodes.setdefault(n, len(nodes) - 1)
    nn = len(nodes) - 1
    rows, cols, vals = [], [], []
    for a, b, r in res:
        i, j = nodes[a], nodes[b]
        for p, q in ((i, j), (j, i)):
            if p >= 0:
                rows.append(p), cols.append(p), vals.append(1 / r)
                if q >= 0:
                    rows.append(p), cols.append(q), vals.append(-1 / r)
    G = scipy.sparse.csc_matrix((vals, (rows, cols)), shape=(nn, nn))
    out = {}
    for dev, mids in sorted(loads.items()):
        cur = np.zeros(nn)
        for m in mids:
            if m not in nodes:
                raise ValueError(f"{dev}: load {m} is in no resistor")
            cur[nodes[m]] += 1 / len(mids)
        with np.errstate(all="ignore"), warnings.catch_warnings():
            warnings.simplefilter("ignore")
            v = scipy.sparse.linalg.spsolve(G, cur)
        if not np.all(np.isfinite(v)) or not np.allclose(G @ v, cur, atol=1e-9):
            raise ValueError(f"{dev}: some of its gate has no path to the pin")
        out[dev] = float(v @ cur)
    return out


def gate_resistance(L=None, temp=T_REF):
    """Each device's gate path resistance in ohm at temp (C), all its fingers in parallel, from the
    drawing. Each resistor of the network is linear in temp; their network is not quite (contacts
    without a TC in parallel with poly and metal): a line through 27 and 85 C misses -40 C by
    0.05 % (M1) to 0.4 % (M7, M8)."""
    if L is None:
        L = build()[0]
    return solve(*gate_network(L, temp))


# ---------------------------------------------------------------- metal currents
# each net that carries a drain current, as a resistor network of its drawn metal: a rectangle is a line along
# its longer side (its width the shorter), tapped where a via array, the net's metal of the same layer or a
# strip's contact meets it; a via array is one link a CHUNK of its length; a S/D region's current enters its
# strip at its contacts, shared equally; the net's pin bar is one node, where the level above takes the
# current (the bar's own check: the whole current along it)
DEVICE_NETS = {"M1": ("n1p", "inp"), "M2": ("n1n", "inn"), "M3": ("n3p", "vss"), "M4": ("n3n", "vss"),
               "M5": ("outp", "n1p"), "M6": ("outn", "n1n"), "M7": ("outp", "n3p"), "M8": ("outn", "n3n")}
STACKS = (("M1", "M5"), ("M2", "M6"), ("M3", "M7"), ("M4", "M8"))   # one drain current through each stack
DC_NETS = ("inp", "inn", "n1p", "n1n", "n3p", "n3n", "outp", "outn", "vss")
METALS = (M1, M2, M3, M4, M5, TM1)
VIA_LAYERS = {VIA1: (M1, M2), VIA2: (M2, M3), VIA3: (M3, M4), VIA4: (M4, M5), TV1: (M5, TM1)}
LAYER_NAME = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1",
              VIA1: "Via1", VIA2: "Via2", VIA3: "Via3", VIA4: "Via4", TV1: "TopVia1", CONT: "Cont"}
R_JOIN = 1e-3                        # ohm: metal of one net and layer where two rectangles overlap
SQUAT = 4                            # a rectangle under 4 times as long as wide: checked on its whole current too
TABLE_ROWS = 12                      # the most loaded wires printed


class CurrentError(ValueError):
    """The record cannot be read, a drain current has no path to its pin, or a wire is over its limit."""


def wire_limit(layer, width):
    """mA that a line of LAYER, WIDTH nm wide, may carry (section 2.15)."""
    w = width / 1000
    if layer == M1:
        return max(I_M1_NARROW, J_M1 * w)
    if layer == TM1:
        return J_TM1 * w
    return max(I_MN_NARROW, J_MN * w)


def sheet(layer):
    return R_M1 if layer == M1 else R_TM1 if layer == TM1 else R_MN


def device_currents(path=CURRENTS):
    """{device: mA}: the record's design currents, both devices of a stack at the larger of the two."""
    from sienca import currents
    try:
        ma = currents.design_currents(path)
    except currents.RecordError as err:
        raise CurrentError(f"device currents: {err}") from err
    out = {}
    for a, b in STACKS:
        out[a] = out[b] = max(ma[a], ma[b])
    return out


def finger_counts(L):
    n = {}
    for _, dev in L.fingers:
        n[dev] = n.get(dev, 0) + 1
    return n


def region_currents(rows, dev_ma, fingers):
    """[(row, x, net, mA)]: the current that each S/D region gives its net: each finger beside it its device's
    current over the device's fingers, out of the net at a drain, into it at a source."""
    out = []
    for row in rows:
        for x, net, beside in row.regions:
            ma = 0.0
            for dev in beside:
                drain, source = DEVICE_NETS[dev]
                if net not in (drain, source):
                    raise CurrentError(f"row {row.name}: region of {net} at x = {x} nm beside {dev} "
                                       f"({drain}, {source})")
                ma += (1 if net == source else -1) * dev_ma[dev] / fingers[dev]
            out.append((row, x, net, ma))
    return out


def _um(v):
    return f"{v / 1000:.2f}"


def wire_name(layer, box, net):
    x0, y0, x1, y1 = box
    return (f"{LAYER_NAME[layer]} {net} {_um(min(x1 - x0, y1 - y0))} um wide, x {_um(x0)}-{_um(x1)}, "
            f"y {_um(y0)}-{_um(y1)} um")



def line_segments(lines):
    """(index, line, width, [(tap, next tap, resistance ohm)]) of every line but the pin bars: each line a
    resistor along its longer side, cut at its taps."""
    for i, ln in enumerate(lines):
        if ln["pin"]:
            continue
        x0, y0, x1, y1 = ln["box"]
        w = min(x1 - x0, y1 - y0)
        ps = sorted(ln["taps"])
        yield i, ln, w, [(u, v, sheet(ln["layer"]) * (v - u) / w) for u, v in zip(ps, ps[1:])]

def net_currents(L, net, injections, pin):
    """[(use, name, mA, limit mA)] of every line, via array chunk and contact row of NET: the network solved
    with the region currents INJECTIONS [(x, y0 of the row, mA)] and the pin bar PIN ((layer, box) or None)
    as the one node that takes the current."""
    lines, seen = [], set()
    for lay, x0, y0, x1, y1, n in L.rects:
        key = (lay, x0, y0, x1, y1)
        if n == net and lay in METALS and key not in seen:
            seen.add(key)
            lines.append({"layer": lay, "box": key[1:], "pin": pin is not None and key == (pin[0], *pin[1]),
                          "taps": set()})
    if pin is not None and not any(ln["pin"] for ln in lines):
        raise CurrentError(f"{net}: no metal under its pin")
    links, inj, out = [], {}, []

    def node(i, x, y):
        ln = lines[i]
        if ln["pin"]:
            return "pin"
        x0, y0, x1, y1 = ln["box"]
        pos = min(max(int(x), x0), x1) if x1 - x0 >= y1 - y0 else min(max(int(y), y0), y1)
        ln["taps"].add(pos)
        return ("L", i, pos)

    by_layer = {}
    for i, ln in enumerate(lines):
        by_layer.setdefault(ln["layer"], []).append(i)
    # the net's metal of one layer where two rectangles overlap or abut
    for lay, idx in by_layer.items():
        for k, a in enumerate(idx):
            ba = lines[a]["box"]
            for b in idx[k + 1:]:
                bb = lines[b]["box"]
                o = (max(ba[0], bb[0]), max(ba[1], bb[1]), min(ba[2], bb[2]), min(ba[3], bb[3]))
                if o[2] < o[0] or o[3] < o[1] or (o[2] == o[0] and o[3] == o[1]):
                    continue
                horiz = o[2] - o[0] >= o[3] - o[1]
                lo, hi = (o[0], o[2]) if horiz else (o[1], o[3])
                n = max(1, (hi - lo) // CHUNK + 1)
                for j in range(n):
                    t = lo + (j + 0.5) * (hi - lo) / n
                    x, y = (t, (o[1] + o[3]) / 2) if horiz else ((o[0] + o[2]) / 2, t)
                    links.append((node(a, x, y), node(b, x, y), R_JOIN * n, None))
    # via arrays: the vias between one lower and one upper line, a link a CHUNK of the array's length
    boxes = {lay: np.array([lines[i]["box"] for i in idx]) for lay, idx in by_layer.items()}
    for vlay, (lo_lay, up_lay) in VIA_LAYERS.items():
        arrays = {}
        for lay, x0, y0, x1, y1, n in L.rects:
            if lay != vlay or n != net:
                continue
            ends = []
            for mlay in (lo_lay, up_lay):
                b = boxes.get(mlay)
                hit = [] if b is None else np.nonzero((b[:, 0] <= x0) & (b[:, 1] <= y0) & (x1 <= b[:, 2]) &
                                                      (y1 <= b[:, 3]))[0]
                if len(hit) == 0:
                    raise CurrentError(f"{net}: {LAYER_NAME[vlay]} at ({_um(x0)}, {_um(y0)}) um has no "
                                       f"{LAYER_NAME[mlay]} of its net around it")
                ends.append(by_layer[mlay][hit[0]])
            arrays.setdefault(tuple(ends), []).append(((x0 + x1) / 2, (y0 + y1) / 2))
        r_each = R_TV if vlay == TV1 else R_VIA
        for (a, b), pts in arrays.items():
            xs, ys = [p[0] for p in pts], [p[1] for p in pts]
            horiz = max(xs) - min(xs) >= max(ys) - min(ys)
            key = xs if horiz else ys
            groups = {}
            for k, p in zip(key, pts):
                groups.setdefault(int((k - min(key)) // CHUNK), []).append(p)
            for g in groups.values():
                x = sum(p[0] for p in g) / len(g)
                y = sum(p[1] for p in g) / len(g)
                box = (min(p[0] for p in g), min(p[1] for p in g), max(p[0] for p in g), max(p[1] for p in g))
                links.append((node(a, x, y), node(b, x, y), r_each / len(g), (vlay, len(g), len(pts), box)))
    # the regions' currents into their strips, at the contacts
    for x, y0, ma in injections:
        for yc in CONT_Y:
            y = y0 + yc + CNT // 2
            hit = [i for i in by_layer.get(M1, []) if lines[i]["box"][0] <= x <= lines[i]["box"][2]
                   and lines[i]["box"][1] <= y <= lines[i]["box"][3]]
            if not hit:
                raise CurrentError(f"{net}: no Metal1 strip over the contact at ({_um(x)}, {_um(y)}) um")
            n = node(hit[0], x, y)
            inj[n] = inj.get(n, 0.0) + ma / len(CONT_Y)
        out.append((abs(ma) / len(CONT_Y) / I_CNT, f"contacts of the {net} strip at x {_um(x)}, y {_um(y0)} um "
                    f"({len(CONT_Y)}, each)", abs(ma) / len(CONT_Y), I_CNT))
    # segments of every line between its taps
    res = [(a, b, r) for a, b, r, _ in links]
    for i, _, _, segs in line_segments(lines):
        res += [(("L", i, u), ("L", i, v), r) for u, v, r in segs]
    nodes = {}
    for a, b, _ in res:
        for n in (a, b):
            nodes.setdefault(n, len(nodes))
    for n in inj:
        if n not in nodes:
            raise CurrentError(f"{net}: a strip at {n} joins no other metal")
    nn = len(nodes)
    ia = np.array([nodes[a] for a, _, _ in res])
    ib = np.array([nodes[b] for _, b, _ in res])
    g = np.array([1 / r for _, _, r in res])
    G = scipy.sparse.coo_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([ia, ib, ia, ib]),
                                 np.concatenate([ia, ib, ib, ia]))), shape=(nn, nn)).tocsr()
    cur = np.zeros(nn)
    for n, ma in inj.items():
        cur[nodes[n]] += ma
    ncomp, comp = scipy.sparse.csgraph.connected_components(G, directed=False)
    ground = []
    for c in range(ncomp):
        members = np.nonzero(comp == c)[0]
        total, scale = cur[members].sum(), np.abs(cur[members]).sum()
        if "pin" in nodes and comp[nodes["pin"]] == c:
            ground.append(nodes["pin"])
        elif abs(total) > 1e-6 * max(scale, 1e-9) and scale > 0:
            raise CurrentError(f"{net}: {scale / 2:.3g} mA of drain current in metal that reaches "
                               f"{'no pin' if pin else 'no device that takes it'} ({total:+.3g} mA left)")
        else:
            ground.append(members[0])
    keep = np.setdiff1d(np.arange(nn), ground)
    v = np.zeros(nn)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        v[keep] = scipy.sparse.linalg.spsolve(G[keep][:, keep].tocsc(), cur[keep])
    if not np.all(np.isfinite(v)) or not np.allclose((G @ v)[keep], cur[keep], atol=1e-9):
        raise CurrentError(f"{net}: the network did not solve")
    # each line's largest segment current; a rectangle less than SQUAT times as long as wide may carry its
    # current across as well as along: there also the whole current that enters or leaves it sideways (from
    # the net's metal of its layer, or a strip's contacts), at its width; current between its via arrays is
    # taken as crossing it up or down
    flow = np.zeros((len(lines), 2))                  # current into, out of each line sideways
    for a, b, r, what in links:
        if what is not None:
            continue
        i = (v[nodes[a]] - v[nodes[b]]) / r
        for n, sign in ((a, -1), (b, 1)):
            if n != "pin":
                flow[n[1], 0 if sign * i > 0 else 1] += abs(i)
    for n, ma in inj.items():
        if n != "pin":
            flow[n[1], 0 if ma > 0 else 1] += abs(ma)
    for i, ln, w, segs in line_segments(lines):
        x0, y0, x1, y1 = ln["box"]
        top = max((abs(v[nodes[("L", i, a)]] - v[nodes[("L", i, b)]]) / r for a, b, r in segs), default=0.0)
        if max(x1 - x0, y1 - y0) < SQUAT * w:
            top = max(top, flow[i].max())
        lim = wire_limit(ln["layer"], w)
        out.append((top / lim, wire_name(ln["layer"], ln["box"], net), top, lim))
    for a, b, r, what in links:
        if what is None:
            continue
        vlay, n, of, box = what
        i = abs(v[nodes[a]] - v[nodes[b]]) / r
        lim = n * (I_TV if vlay == TV1 else I_VIA)
        out.append((i / lim, f"{n} {LAYER_NAME[vlay]} {net} (of an array of {of}) at x {_um(box[0])}-{_um(box[2])}, "
                    f"y {_um(box[1])}-{_um(box[3])} um", i, lim))
    if pin is not None:
        total = abs(sum(ma for _, _, ma in injections))
        lay, box = pin
        lim = wire_limit(lay, min(box[2] - box[0], box[3] - box[1]))
        out.append((total / lim, "pin bar: " + wire_name(lay, box, net) + " (the whole current along it)", total, lim))
    return out


def check_currents(L, rows, path=CURRENTS, show=True):
    """Every wire, via array and contact row of the DC nets against its limit at the record's design currents;
    prints the device currents and the most loaded wires; a wire over its limit fails, naming it."""
    dev_ma = device_currents(path)
    fingers = finger_counts(L)
    if sorted(fingers) != sorted(DEVICE_NETS):
        raise CurrentError(f"fingers of {sorted(fingers)}, not M1-M8")
    regions = region_currents(rows, dev_ma, fingers)
    pins_at = pin_boxes(L)
    entries = []
    for net in DC_NETS:
        injections = [(x, row.y0, ma) for row, x, n, ma in regions if n == net and ma != 0]
        entries += net_currents(L, net, injections, pins_at.get(net) if net in PORTS else None)
    if show:
        print(f"device currents ({path.name}: design = max(nominal, mean + 3 sigma), a stack at the larger):")
        print("  " + ", ".join(f"{d} {dev_ma[d]:.3f} mA ({dev_ma[d] / fingers[d]:.4f} a finger)" for d in sorted(dev_ma)))
        print(f"  outputs (M5 + M7) {dev_ma['M5'] + dev_ma['M7']:.3f} and {dev_ma['M6'] + dev_ma['M8']:.3f} mA; "
              f"vss (M3 + M4) {dev_ma['M3'] + dev_ma['M4']:.3f} mA; inputs (M1, M2) {dev_ma['M1']:.3f} and "
              f"{dev_ma['M2']:.3f} mA")
        print(f"most loaded of {len(entries)} wires, via arrays and contact rows (limits: SG13G2 Process "
              "Specification 2.15):")
        print(f"  {'mA':>7s} {'limit':>7s} {'use':>5s}  wire")
        for use, name, ma, lim in sorted(entries, key=lambda e: -e[0])[:TABLE_ROWS]:
            print(f"  {ma:7.3f} {lim:7.3f} {100 * use:4.0f}%  {name}")
    over = [e for e in entries if e[0] > 1]
    if over:
        raise CurrentError("over the kit's current limit:\n" + "\n".join(
            f"  {name}: {ma:.3f} mA against {lim:.3f} mA ({100 * use:.0f} %)"
            for use, name, ma, lim in sorted(over, key=lambda e: -e[0])))
    return entries


# ---------------------------------------------------------------- symmetry of the extraction
# each differential pair of nets: its two nets' total wiring capacitance (every C line of the extraction on the
# net, to every other net) and the coupling between them; the imbalance |C_p - C_n| is held to SYM_TOL_FF
# the tolerance: the imbalance whose cost, as the same capacitance more on one net alone, reaches 0.01 dB of NF
# (a seventh of the least NF margin, nf_typical's 0.068 dB), 0.05 dB of gain or 0.1 dB of S11, whichever comes
# first at typical or fast, rounded down to 5 fF; the cost of 20 fF to vss on each net in turn, trim bench at
# code 1111 (doc/core_currents.md, commit c93d382):
#   inp, inn    S11 +0.089 dB at fast         -> 22.6 fF
#   outp, outn  gain -0.029 dB at typical      -> 35.1 fF
#   gcgp, gcgn  S11 +0.079 dB at typical       -> 25.2 fF
#   gcsp, gcsn  S11 +0.073 dB at fast          -> 27.3 fF
#   n1p, n1n    gain -0.0082 dB at typical     -> 122 fF
#   n3p, n3n    gain -0.0048 dB at typical     -> 206 fF
# (to first order an imbalance moves the differential figures as its extra capacitance on one side does; a
# coupling to a moving net can cost more than one to vss, so the pairs' unequal couplings are printed too)
SYM_TOL_FF = {("inp", "inn"): 20.0, ("outp", "outn"): 35.0, ("gcgp", "gcgn"): 25.0, ("gcsp", "gcsn"): 25.0,
              ("n1p", "n1n"): 120.0, ("n3p", "n3n"): 205.0}
SYM_SHOWN = 3                        # a pair's most unequal mirrored couplings printed


class SymmetryError(ValueError):
    """The extraction cannot be read, a pair's net has no capacitance, or a pair is over its tolerance."""


def wiring_caps(text, subckt="sienca_core"):
    """{(net, net): fF} of the C elements of SUBCKT (each unordered pair of nets summed); a C line that is not
    two nets and a number raises."""
    from sienca import devices
    try:
        els = devices.elements(text, subckt)
    except devices.NetlistError as err:
        raise SymmetryError(f"extraction: {err}") from err
    caps = {}
    for name, nodes, value, _ in els:
        if not name.startswith("C"):
            continue
        if len(nodes) != 2 or nodes[0] == nodes[1]:
            raise SymmetryError(f"extraction: {name} between {nodes}, not two nets")
        try:
            c = devices.spice_number(value) * 1e15
        except ValueError as err:
            raise SymmetryError(f"extraction: {name}: {err}") from err
        if not np.isfinite(c) or c < 0:
            raise SymmetryError(f"extraction: {name} of {c} fF")
        key = tuple(sorted(nodes))
        caps[key] = caps.get(key, 0.0) + c
    if not caps:
        raise SymmetryError(f"extraction: no C line in {subckt}")
    return caps


def symmetry(text, tol=SYM_TOL_FF):
    """[{pair, c (fF each), coupling, imbalance, pct, tol, unequal}] of every pair in TOL; a net of a pair with no
    C line raises (a missing net)."""
    caps = wiring_caps(text)
    total = {}
    for (a, b), c in caps.items():
        for n in (a, b):
            total[n] = total.get(n, 0.0) + c
    out = []
    for p, n in tol:
        missing = [x for x in (p, n) if x not in total]
        if missing:
            raise SymmetryError(f"extraction: no capacitance on {missing}: a net of the pair {p}/{n} is missing")
        mirror = lambda x: n if x == p else p if x == n else mnet(x)
        unequal = []
        for other in sorted({b if a == p else a for a, b in caps if p in (a, b)} |
                            {mirror(b if a == n else a) for a, b in caps if n in (a, b)}):
            if other in (p, n):
                continue
            cp = caps.get(tuple(sorted((p, other))), 0.0)
            cn = caps.get(tuple(sorted((n, mirror(other)))), 0.0)
            unequal.append((abs(cp - cn), other, mirror(other), cp, cn))
        cp, cn = total[p], total[n]
        out.append({"pair": (p, n), "c": (cp, cn), "coupling": caps.get(tuple(sorted((p, n))), 0.0),
                    "imbalance": cp - cn, "pct": 100 * (cp - cn) / ((cp + cn) / 2), "tol": tol[(p, n)],
                    "unequal": sorted(unequal, reverse=True)[:SYM_SHOWN]})
    return out


def check_symmetry(path=EXTRACTED, tol=SYM_TOL_FF, show=True):
    """symmetry() of the extraction at PATH, printed; a pair over its tolerance fails, naming it."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise SymmetryError(f"extraction: {err} (make extract writes it)") from err
    rows = symmetry(text, tol)
    if show:
        print(f"symmetry of {path.name}: each net's wiring capacitance (fF), the pair's coupling, |imbalance| "
              f"against its tolerance")
        for r in rows:
            (p, n), (cp, cn) = r["pair"], r["c"]
            worst = "; ".join(f"{p}-{a} {x:.1f} / {n}-{b} {y:.1f}" for _, a, b, x, y in r["unequal"])
            print(f"  {p + '/' + n:11s} {cp:7.1f} {cn:7.1f}  coupling {r['coupling']:5.1f}  imbalance "
                  f"{r['imbalance']:+6.1f} fF ({r['pct']:+5.1f} %), tolerance {r['tol']:g} fF   unequal: {worst}")
    over = [r for r in rows if abs(r["imbalance"]) > r["tol"]]
    if over:
        raise SymmetryError("pairs over their tolerance: " + ", ".join(
            f"{r['pair'][0]}/{r['pair'][1]} {r['imbalance']:+.1f} fF (tolerance {r['tol']:g} fF)" for r in over))
    return rows


# ---------------------------------------------------------------- pins, GDS and checks
PORTS = ["inp", "inn", "outp", "outn", "gcgp", "gcgn", "gcsp", "gcsn", "vcas", "vss"]


def pin_boxes(L):
    """{port: (layer, box)}: the pin bar of each port's net."""
    where = {}
    for ln in L.lines:
        if ln["pin"] and ln["net"] not in where:
            where[ln["net"]] = (ln["layer"], *ln["box"])
    rank = {M3: 0, M4: 1, TM1: 2}        # the other ports: their topmost bar, the leftmost of those
    for lay, x0, y0, x1, y1, n in L.rects:
        if n in PORTS and lay in rank and (y1 - y0) >= 800 and (x1 - x0) >= 8000:
            if n not in where or (n not in GATE_NETS and (-rank[lay], x0) < (-rank[where[n][0]], where[n][1])):
                where[n] = (lay, x0, y0, x1, y1)
    missing = [n for n in PORTS if n not in where]
    if missing:
        raise ValueError(f"no pin bar for {missing}")
    return {n: (w[0], w[1:]) for n, w in where.items()}


def pins(L):
    """One label a port, in the schematic's order, on the pin bar of its net."""
    where = pin_boxes(L)
    for n in PORTS:
        lay, (x0, y0, x1, y1) = where[n]
        L.rect((lay[0], PIN), x0, y0, x1, y1, n)
        L.labels.append(((lay[0], TEXT), x0 + 500 if n != "outn" else x1 - 500, (y0 + y1) // 2, n))


def check_mirror(L):
    """outp and outn must be drawn as mirror images, shape for shape (equal wiring on both sides)."""
    shapes = {n: {(lay, x0, y0, x1, y1) for lay, x0, y0, x1, y1, m in L.rects if m == n} for n in ("outp", "outn")}
    mirrored = {(lay, XC2 - x1, y0, XC2 - x0, y1) for lay, x0, y0, x1, y1 in shapes["outp"]}
    if mirrored != shapes["outn"]:
        raise ValueError(f"outp and outn differ: {len(mirrored ^ shapes['outn'])} shapes")


def write(L, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("sienca_core")
    for lay, x0, y0, x1, y1, _ in L.rects:
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=lay[0], datatype=lay[1]))
    for lay, x, y, text in L.labels:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=lay[0], texttype=lay[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return cell


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gate-r", action="store_true", help="print each device's gate path resistance")
    ap.add_argument("-o", default=str(GDS), help="GDS to write")
    ap.add_argument("--symmetry", nargs="?", const=str(EXTRACTED), metavar="SPICE",
                    help="check the pairs' wiring capacitance in the extraction (default build/extracted/"
                         "sienca_core.spice), and nothing else")
    a = ap.parse_args()
    if a.symmetry:
        try:
            check_symmetry(a.symmetry)
        except SymmetryError as err:
            sys.exit(f"sienca_core: {err}")
        return
    L, rows = build()
    check_mirror(L)
    if not a.gate_r:
        try:
            check_currents(L, rows)
        except CurrentError as err:
            sys.exit(f"sienca_core: {err}")
    if a.gate_r:
        cold, room, hot = (gate_resistance(L, t) for t in (-40.0, T_REF, 85.0))
        print("device  fingers  gate path R (ohm) at -40 C  at 27 C  at 85 C   finger poly alone (R_f/12/n, 27 C)")
        n = {d: sum(1 for _, dv in L.fingers if dv == d) for d in room}
        for d in room:
            print(f"{d:6s}  {n[d]:7d}  {cold[d]:26.3f}  {room[d]:7.3f}  {hot[d]:7.3f}   "
                  f"{R_SIL * WF / 130 / 12 / n[d]:.3f}")
        return
    pins(L)
    cell = write(L, pathlib.Path(a.o))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"sienca_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 -> {a.o}")


if __name__ == "__main__":
    main()
