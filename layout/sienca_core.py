# ==============================================================================================
# sienca_core.py: SIENCA's drawn core (M1-M8) in plain polygons, gdstk
# ==============================================================================================
"""Draws build/gds/sienca_core.gds; --gate-r prints each device's gate path resistance."""
import argparse
import pathlib
import warnings

import gdstk
import numpy as np
import scipy.sparse
import scipy.sparse.linalg

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sienca_core.gds"

# ------------------------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype) and rules used here, in nm (SG13G2 Layout Rules, rev. 0.4, sect. 5)
# ------------------------------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN, TEXT = 2, 25                      # datatypes of pin shapes and labels
VIA, VIA_SP, VIA_ENC = 190, 290, 50    # Via1-4: V1.a, V1.b1 (arrays), endcap enclosure
TV, TV_SP = 420, 420                   # TopVia1: TV1.a, TV1.b; Metal5 100, TopMetal1 420 around
SP_M = 240                             # Metal2-5 space next to wide lines (Mn.e)

# ------------------------------------------------------------------------------------------------
# Sheet and contact resistances at 27 C, current limits (SG13G2 Process Specification, rev. 1.2)
# ------------------------------------------------------------------------------------------------
R_SIL = 7.0          # ohm/sq  salicided n+ GatPoly (Rsil, section 2.7: RSNRSIL 6.2/7.0/7.8)
R_M1 = 0.110         # ohm/sq  Metal1 (section 2.13: RSMET1)
R_MN = 0.088         # ohm/sq  Metal2-5 (RSMET2-5)
R_CNT = 15.0         # ohm     Metal1 to silicided GatPoly, per contact (section 2.14: RCM1NPLY)
R_VIA = 9.0          # ohm     Via1-4, per via (RVIA1-4)
TC_SIL, TC_M = 3100e-6, 3500e-6        # /K (TC1NRSIL, TC1RSMET2-5); contacts and vias: no TC given
# Current limits (section 2.15, 11 years at 105 C, so they hold at 85 C): Metal1 0.36 mA up to
# 0.36 um wide; Metal2-5 2 mA/um; TopMetal1 15 mA/um; contact 0.3 mA; Via1-4 0.4 mA; TopVia1 1.4 mA.
# Currents at trim 1111 and 85 C: each CS pair side 7.2 mA (M3 0.051 mA a finger, M7 0.103), each
# CG side 1.1 mA (M1 0.1 mA a finger, M5 0.033), each output 8.3 mA, vss 14.4 mA.
I_M1_NARROW, I_CNT, I_VIA = 0.36, 0.3, 0.4

# ------------------------------------------------------------------------------------------------
# Device grid: every gate sits on one slot grid, 0.51 um apart, so facing rows line up
# ------------------------------------------------------------------------------------------------
P = 510              # gate pitch: 0.16 contact + 2 x 0.11 (Cnt.f) + 0.13 gate
WF = 4000            # finger width (4 um fingers, as the schematic)
XC2 = 141 * P        # twice the mirror axis: slot k mirrors to slot 141 - k
SWAP = {"p": "n", "n": "p"}


def mnet(net):
    """The net that the mirror image of NET carries (outp <-> outn, gcsp <-> gcsn ...)."""
    if net and net[-1] in SWAP and net not in ("vss", "vcas"):
        return net[:-1] + SWAP[net[-1]]
    return net


class Layout:
    """Rectangles with their nets, drawn into one gdstk cell at the end."""

    def __init__(self):
        self.rects = []          # (layer, x0, y0, x1, y1, net)
        self.labels = []         # (layer, x, y, text)
        self.gsegs = {}          # gate buses: id -> (net, x0, x1, y0, y1)
        self.gheads = []         # finger ends: device, finger, x, bus id, series R of the end
        self.gtrunks = []        # gate trunks (Metal3): (net, x0, x1, y0, y1)
        self.gvias = []          # (trunk index, bus id or "pin", y, number of vias, ohm per via)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((int(round(x0)), int(round(x1))))
        y0, y1 = sorted((int(round(y0)), int(round(y1))))
        self.rects.append((layer, x0, y0, x1, y1, net))

    def pair(self, layer, x0, y0, x1, y1, net=None):
        """A rectangle left of the axis and its mirror image (net mirrored)."""
        self.rect(layer, x0, y0, x1, y1, net)
        self.rect(layer, XC2 - x1, y0, XC2 - x0, y1, mnet(net))

    def vias(self, layer, x0, y0, x1, y1, net=None, size=VIA, space=VIA_SP, enc=VIA_ENC, encx=None):
        """Fill a crossing with a via array; returns the number of vias."""
        ex = enc if encx is None else encx
        nx = max(0, (x1 - x0 - 2 * ex + space) // (size + space))
        ny = max(0, (y1 - y0 - 2 * enc + space) // (size + space))
        if size == VIA and (nx <= 3 or ny <= 3):   # V1.b 0.22 um unless larger than 3 x 3 (V1.b1)
            space = 220
            nx = max(0, (x1 - x0 - 2 * ex + space) // (size + space))
            ny = max(0, (y1 - y0 - 2 * enc + space) // (size + space))
            if nx > 3 and ny > 3:
                nx = 3
        if nx == 0 or ny == 0:
            raise ValueError(f"no room for a via {layer} in {x0},{y0},{x1},{y1}")
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        ox = x0 + (x1 - x0 - wx) // 2
        oy = y0 + (y1 - y0 - wy) // 2
        ox -= ox % 5
        oy -= oy % 5
        for i in range(nx):
            for j in range(ny):
                xa = ox + i * (size + space)
                ya = oy + j * (size + space)
                self.rect(layer, xa, ya, xa + size, ya + size, net)
        return nx * ny


# ------------------------------------------------------------------------------------------------
# Rows: islands of fingers with shared diffusion; local y from 0 (bottom of Activ) to WF
# ------------------------------------------------------------------------------------------------
STRIP_Y = (90, 3910)                   # S/D Metal1 strips (0.18 um from the gate pads)
CONT_Y = [220 + 340 * i for i in range(11)]
PAD = (90, 380)                        # gate Metal1 pad: this far beyond the Activ edge, both ends


def x_slot(k):
    return int(round(k * P))


class Row:
    """One row: islands, strap tracks and the heads that the boundaries above and below connect."""

    def __init__(self, name, y0, tracks):
        self.name, self.y0 = name, y0
        self.tracks = tracks             # [(y0, y1, [(x0, x1, net)])] in local y
        self.regions = []                # (x, net, mA): S/D strips and their current
        self.gates = []                  # (slot, net, device)
        self.islands = []                # (slot_first, slot_last)
        self.dummies = []                # (slot, outer_x, inner_x)

    def island(self, first, gate_nets, region_nets, devices, currents):
        self.islands.append((first, first + len(gate_nets) - 1))
        for i, (g, d) in enumerate(zip(gate_nets, devices)):
            self.gates.append((first + i, g, d))
        for j, (r, ma) in enumerate(zip(region_nets, currents)):
            self.regions.append((x_slot(first + j - 0.5), r, ma))


def draw_row(L, row, ring_x):
    y0 = row.y0
    for a, b in row.islands:
        L.rect(ACTIV, x_slot(a) - 405, y0, x_slot(b) + 405, y0 + WF)
    for slot, net, dev in row.gates:
        x = x_slot(slot)
        L.rect(GATPOLY, x - 65, y0 - 370, x + 65, y0 + WF + 370, net)
        for yb in (y0 + WF + 70, y0 - 370):          # heads at both ends (Gat.d, Cnt.e, Cnt.d)
            L.rect(GATPOLY, x - 150, yb, x + 150, yb + 300, net)
            L.rect(CONT, x - 80, yb + 70, x + 80, yb + 230, net)
        L.rect(M1, x - 165, y0 + WF + PAD[0], x + 165, y0 + WF + PAD[1], net)    # 0.33 x 0.29: M1.d
        L.rect(M1, x - 165, y0 - PAD[1], x + 165, y0 - PAD[0], net)
    for x, net, _ in row.regions:
        L.rect(M1, x - 105, y0 + STRIP_Y[0], x + 105, y0 + STRIP_Y[1], net)
        for yc in CONT_Y:
            L.rect(CONT, x - 80, y0 + yc, x + 80, y0 + yc + 160, net)
    # strap tracks (Metal2) and the strips' vias to them
    for ty0, ty1, segs in row.tracks:
        for sx0, sx1, net in segs:
            L.rect(M2, sx0, y0 + ty0, sx1, y0 + ty1, net)
    for x, net, ma in row.regions:
        nv = 0
        for ty0, ty1, segs in row.tracks:
            for sx0, sx1, snet in segs:
                if snet == net and sx0 <= x - 145 and x + 145 <= sx1:
                    nv += L.vias(VIA1, x - 105, y0 + ty0, x + 105, y0 + ty1, net, enc=10, encx=10)
        # a strip: Metal1 0.21 um (0.36 mA), 11 contacts (3.3 mA), its Via1 (0.4 mA each)
        if net != "vss" and nv == 0 or ma > min(I_M1_NARROW, 11 * I_CNT, max(nv, 1) * I_VIA):
            raise ValueError(f"row {row.name}: strip of {net} at x = {x} nm: {nv} Via1 for {ma} mA")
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


# ------------------------------------------------------------------------------------------------
# Boundaries between rows: Metal2 gate buses ("tracks") and the Metal1 stubs from each gate head
# ------------------------------------------------------------------------------------------------
def draw_boundary(L, name, lower, upper, tracks, y_low, spaces):
    """TRACKS from bottom to top: (width, [(x0, x1, net)]), SPACES between them. Each gate head takes
    the nearest track that carries its net: on its pad (one via) or at the end of a Metal1 stub."""
    ys, y = [], y_low
    for i, (w, segs) in enumerate(tracks):
        for j, (sx0, sx1, net) in enumerate(segs):
            sid = (name, i, j)
            L.rect(M2, sx0, y, sx1, y + w, net)
            L.gsegs[sid] = (net, sx0, sx1, y, y + w)
        ys.append((y, y + w, segs))
        y += w + (spaces[i] if i < len(spaces) else 0)
    heads = []
    if lower is not None:
        heads += [(lower, s, n, d, "lo") for s, n, d in lower.gates]
    if upper is not None:
        heads += [(upper, s, n, d, "up") for s, n, d in upper.gates]
    spans = {}
    for row, slot, net, dev, side in heads:
        if net == "vss":                 # dummies are tied in their row
            continue
        x = x_slot(slot)
        if side == "lo":
            pad = (row.y0 + WF + PAD[0], row.y0 + WF + PAD[1])
            order = range(len(ys))
        else:
            pad = (row.y0 - PAD[1], row.y0 - PAD[0])
            order = range(len(ys) - 1, -1, -1)
        hit = next((i for i in order for j, (sx0, sx1, sn) in enumerate(ys[i][2])
                    if sn == net and sx0 <= x - 145 and x + 145 <= sx1), None)
        if hit is None:
            raise ValueError(f"{name}: no bus for {net} at slot {slot}")
        seg = next(j for j, (sx0, sx1, sn) in enumerate(ys[hit][2])
                   if sn == net and sx0 <= x - 145 and x + 145 <= sx1)
        ty0, ty1, _ = ys[hit]
        vy = pad[0] + 50 if side == "lo" else pad[1] - 50 - VIA
        if ty0 + 5 <= vy and vy + VIA <= ty1 - 5:          # the track covers the pad: one via
            L.rect(VIA1, x - 95, vy, x + 95, vy + VIA, net)
            stub, nv = pad, 1
        else:                                              # a far track: stub and two vias
            stub = (min(pad[0], ty0), max(pad[1], ty1))
            nv = L.vias(VIA1, x - 105, ty0, x + 105, ty1, net, encx=10)
        L.rect(M1, x - 105, stub[0], x + 105, stub[1], net)
        for o_net, o0, o1 in spans.get(slot, []):
            if o_net != net and not (stub[1] + 180 <= o0 or o1 + 180 <= stub[0]):
                raise ValueError(f"{name}: stubs of {net} and {o_net} meet at slot {slot}")
        spans.setdefault(slot, []).append((net, stub[0], stub[1]))
        stub_len = max(0, abs(stub[1] - stub[0]) - (pad[1] - pad[0]))
        L.gheads.append({"dev": dev, "finger": (row.name, slot), "end": "top" if side == "lo" else "bottom",
                         "x": x, "sid": (name, hit, seg),
                         "r_end": R_CNT + R_M1 * (stub_len + 150) / 210 + R_VIA / nv})
    return [(a, b) for a, b, _ in ys]


# ------------------------------------------------------------------------------------------------
# Floorplan, bottom to top: R2, R1 (CS pair M3/M4), C (cascodes M7 | M8), G (M5 | CG pair M1/M2 | M6)
# ------------------------------------------------------------------------------------------------
H = ("ABBA" * 9)[:35]
CS_SEQ = H + "".join("B" if c == "A" else "A" for c in reversed(H))   # mirror swaps A and B
XL, XR = x_slot(-0.5) - 150, x_slot(141.5) + 150          # extent of the CS rows' tracks
HL, HR = XC2 // 2 - 110, XC2 // 2 + 110                    # gate buses split at the axis (0.22 um)
NEAR_W, FAR_W = 350, 350             # a bus holds one via a head, on the pad or at a stub's end
SP_GATE = 800                        # between buses of opposite phase (M2 sidewall 53 aF/um, not 198)
# Boundaries: tracks from bottom to top and the spaces between them (nm)
GCS_BAR = 1000                       # the CS gates' pins: Metal3 bars, one under the rows, one in B2
B_SPACE = {"B0": [SP_GATE], "B1": [SP_GATE, SP_GATE], "B2": [SP_GATE, SP_GATE + GCS_BAR + SP_M],
           "B3": [SP_M, SP_GATE],
           "B4": [SP_GATE]}
B_WIDTH = {"B0": [FAR_W, NEAR_W], "B1": [NEAR_W, FAR_W, NEAR_W], "B2": [NEAR_W, FAR_W, NEAR_W],
           "B3": [NEAR_W, FAR_W, NEAR_W], "B4": [NEAR_W, FAR_W]}
B_H = {k: sum(B_WIDTH[k]) + sum(B_SPACE[k]) for k in B_WIDTH}   # 50 nm beyond each Activ edge too
Y_R2 = 0
Y_R1 = Y_R2 + WF + B_H["B1"] + 100
Y_C = Y_R1 + WF + B_H["B2"] + 100
Y_G = Y_C + WF + B_H["B3"] + 100
RING_W = 600
X_RING = x_slot(-2) - 405 - 615 - RING_W                   # 0.21 um Activ space, 0.18 pSD
Y_B0 = Y_R2 - 50 - B_H["B0"]                               # bottom of the lowest gate bus
RING = (X_RING, Y_B0 - SP_M - GCS_BAR, XC2 - X_RING, Y_G + WF + 50 + B_H["B4"] + 220 + RING_W)


def cs_row(name, y0, seq):
    """CS row: dummies at slots 0 and 141 share the vss diffusion; units of two fingers around a
    drain, A = M3 (gcsp, n3p), B = M4 (gcsn, n3n), in the order SEQ."""
    # n3p 1.07 um (2.14 mA): the A drains right of the last n3p trunk, 1.95 mA, flow left to it;
    # vss 0.5 um (1.0 mA): at most 0.9 mA between two vss trunks 9 um apart; n3n as n3p (mirror)
    row = Row(name, y0, [(440, 1510, [(XL, XR, "n3p")]),
                         (1750, 2250, [(XL, XR, "vss")]),
                         (2490, 3560, [(XL, XR, "n3n")])])
    gates, devs, regions, ma = ["vss"], ["dummy"], ["vss", "vss"], [0, 0.103]
    for u, c in enumerate(seq):
        g, d, dr = ("gcsp", "M3", "n3p") if c == "A" else ("gcsn", "M4", "n3n")
        gates += [g, g]
        devs += [d, d]
        regions += [dr, "vss"]
        ma += [0.103, 0.103]
    gates.append("vss")
    devs.append("dummy")
    regions.append("vss")
    ma.append(0)
    row.island(0, gates, regions, devs, ma)
    row.dummies = [(0, x_slot(-0.5), None), (141, x_slot(141.5), None)]
    return row


C_SRC, C_DRN = (200, 1640), (2360, 3800)   # the cascodes' source and drain tracks, 0.72 um apart


def cascode_row(y0):
    """M7 (slots 0-69) and M8 (72-141), 70 fingers each; separate dummy islands at -2 and 143."""
    src = (x_slot(-0.5) - 150, x_slot(69.5) + 150)
    # n3p 1.44 um (2.88 mA): at most 1.8 mA between two n3p trunks; outp 1.44 um: M7's drains right
    # of the last outp trunk, 2.4 mA, flow left to it
    row = Row("C", y0, [(*C_SRC, [(src[0], src[1], "n3p"), (XC2 - src[1], XC2 - src[0], "n3n")]),
                        (*C_DRN, [(src[0], src[1], "outp"), (XC2 - src[1], XC2 - src[0], "outn")])])
    row.island(-2, ["vss"], ["vss", "vss"], ["dummy"], [0, 0])
    row.island(0, ["vcas"] * 70, ["n3p" if j % 2 == 0 else "outp" for j in range(71)], ["M7"] * 70,
               [0.103 if j in (0, 70) else 0.206 for j in range(71)])
    row.island(72, ["vcas"] * 70, ["n3n" if j % 2 == 0 else "outn" for j in range(71)], ["M8"] * 70,
               [0.103 if j in (0, 70) else 0.206 for j in range(71)])
    row.island(143, ["vss"], ["vss", "vss"], ["dummy"], [0, 0])
    row.dummies = [(-2, x_slot(-2.5), x_slot(-1.5)), (143, x_slot(143.5), x_slot(142.5))]
    return row


# CG group, slots 54-87: A BB AA BB AA BB | AA BB AA BB AA B (A = M1, B = M2), two empty slots at the axis
CG_LEFT = [("A", 54, 1), ("B", 56, 2), ("A", 59, 2), ("B", 62, 2), ("A", 65, 2), ("B", 68, 2)]
CG = CG_LEFT + [("B" if d == "A" else "A", 141 - s - n + 1, n) for d, s, n in reversed(CG_LEFT)]


def cg_row(y0):
    """M5 (20-52) | CG pair (54-87) | M6 (89-121); dummy islands at 18 and 123."""
    m5 = (x_slot(19.5) - 150, x_slot(51.5) + 150)               # M5 drains (outp)
    n1p = (x_slot(20.5) - 150, x_slot(84.5) + 150)               # M5 sources to the last M1 drain
    inp = (x_slot(54.5) - 150, x_slot(85.5) + 150)               # M1 sources
    # 0.6 um tracks (1.2 mA): outp (M5's 1.1 mA), n1p (M1's 1.1 mA into M5), inp (M1's 1.1 mA)
    row = Row("G", y0, [(440, 1040, [(m5[0], m5[1], "outp"), (inp[0], inp[1], "inp"),
                                      (XC2 - m5[1], XC2 - m5[0], "outn")]),
                        (1280, 1880, [(n1p[0], n1p[1], "n1p")]),
                        (2120, 2720, [(XC2 - n1p[1], XC2 - n1p[0], "n1n")]),
                        (2960, 3560, [(XC2 - inp[1], XC2 - inp[0], "inn")])])
    row.island(18, ["vss"], ["vss", "vss"], ["dummy"], [0, 0])
    row.island(20, ["vcas"] * 33, ["outp" if j % 2 == 0 else "n1p" for j in range(34)], ["M5"] * 33,
               [0.033 if j in (0, 33) else 0.067 for j in range(34)])
    for dev, first, n in CG:
        g, d, sn, dn = ("gcgp", "M1", "inp", "n1p") if dev == "A" else ("gcgn", "M2", "inn", "n1n")
        if n == 2:
            regions, ma = [sn, dn, sn], [0.1, 0.2, 0.1]
        elif first < 70:
            regions, ma = [dn, sn], [0.1, 0.1]
        else:
            regions, ma = [sn, dn], [0.1, 0.1]
        row.island(first, [g] * n, regions, [d] * n, ma)
    row.island(89, ["vcas"] * 33, ["n1n" if j % 2 == 0 else "outn" for j in range(34)], ["M6"] * 33,
               [0.033 if j in (0, 33) else 0.067 for j in range(34)])
    row.island(123, ["vss"], ["vss", "vss"], ["dummy"], [0, 0])
    row.dummies = [(18, x_slot(17.5), x_slot(18.5)), (123, x_slot(123.5), x_slot(122.5))]
    return row


# ------------------------------------------------------------------------------------------------
# Metal3 trunks, Metal4 pin bars and TopMetal1 pin bars
# ------------------------------------------------------------------------------------------------
GATE_NETS = ("gcsp", "gcsn", "gcgp", "gcgn", "vcas")
GROUPS = [1150, 10150, 19150, 28150]  # left half; each group: gcsp, vss, n3p, gcsn trunks
G_GCSP, G_VSS, G_N3, G_GCSN = (0, 1000), (2000, 3200), (3500, 4700), (5700, 6700)   # gates 1 um off
# CG pair's trunks: gates 0.8 um (AC only); inp, inn 1.2 um (2.4 mA; 3 Via2 to the sources' track,
# 1.2 mA, two trunks a net for 1.1 mA)
CG_TRUNKS = [(28000, 800, "gcgp"), (29700, 1200, "inp"), (31800, 800, "gcgn"), (33500, 1200, "inn")]
# Pins. gcsp and gcsn: Metal3 bars joined to their trunks without vias, gcsp under the rows and gcsn
# in B2; the others Metal4 bars 0.8 um, gate lines of opposite phase 1.4 um apart.
BAR_M3 = {"gcsp": (RING[1], RING[1] + GCS_BAR),
          "gcsn": (Y_R1 + WF + 50 + B_H["B2"] - NEAR_W - SP_M - GCS_BAR, Y_R1 + WF + 50 + B_H["B2"] - NEAR_W - SP_M)}
_t = Y_G + 1040 - 720                 # the top bars start under the inputs' Metal2 tracks
BAR_TOP = {n: (_t + i * 1400, _t + i * 1400 + 800) for i, n in enumerate(["inp", "gcgn", "vcas", "gcgp", "inn"])}
TM1_VSS = (Y_R2 + 1200, Y_R2 + 2840)  # vss pin over R2: 14.4 mA, TopMetal1 1.64 um carries 24.6 mA
TM1_OUT = (Y_C + WF + 50, Y_C + WF + 1690)        # outp/outn pins: 8.3 mA each, 1.64 um carries 24.6 mA


def connect(L, layer, vlayer, x0, x1, y0, y1, net):
    """Vias of VLAYER wherever the rectangle crosses a same-net shape of LAYER; returns crossings."""
    hits, done = [], []
    for lay, a0, b0, a1, b1, n in list(L.rects):
        if lay == layer and n == net:
            cx0, cx1, cy0, cy1 = max(x0, a0), min(x1, a1), max(y0, b0), min(y1, b1)
            if any(cx0 < d1 and d0 < cx1 and cy0 < e1 and e0 < cy1 for d0, e0, d1, e1 in done):
                continue                 # overlapping shapes of the net: one via array
            # the vertical line's ends (y) and the horizontal shape's ends (x) need 50 nm (endcaps,
            # Vn.c1); their sides 5 nm (Vn.c): 10 nm is kept there
            ex0, ex1 = (50 if cx0 == a0 else 10), (50 if cx1 == a1 else 10)
            ey0, ey1 = (50 if cy0 == y0 else 10), (50 if cy1 == y1 else 10)
            if cx1 - cx0 - ex0 - ex1 >= VIA and cy1 - cy0 - ey0 - ey1 >= VIA:
                done.append((cx0, cy0, cx1, cy1))
                nv = L.vias(vlayer, cx0 + ex0, cy0 + ey0, cx1 - ex1, cy1 - ey1, net, enc=0)
                hits.append(((cy0 + cy1) // 2, nv, (a0, b0)))
    return hits


def trunk(L, x0, x1, y0, y1, net, mirror=True, tab=0):
    """A Metal3 trunk and its Via2 to every same-net Metal2 shape it crosses (and the mirror image);
    a gate trunk grows TAB nm on each side over its own buses, for more Via2 where it feeds them."""
    for xa, xb, n in ((x0, x1, net), (XC2 - x1, XC2 - x0, mnet(net))) if mirror else ((x0, x1, net),):
        L.rect(M3, xa, y0, xb, y1, n)
        if tab:
            for sn, a0, a1, b0, b1 in list(L.gsegs.values()):
                if sn == n and a0 <= xa - tab and xb + tab <= a1 and y0 <= b0 and b1 <= y1:
                    L.rect(M3, xa - tab, b0, xb + tab, b1, n)
        hits = connect(L, M2, VIA2, xa - tab, xb + tab, y0, y1, n)
        if n in GATE_NETS:
            k = len(L.gtrunks)
            L.gtrunks.append((n, xa, xb, y0, y1))
            for yc, nv, corner in hits:
                sid = next((s for s, (sn, a0, a1, b0, b1) in L.gsegs.items()
                            if sn == n and (a0, b0) == corner), None)
                if sid is not None:
                    L.gvias.append((k, sid, yc, nv, R_VIA))


def stack_to_tm1(L, x0, x1, y0, y1, bar, net, grow=0):
    """Via3, Via4 and TopVia1 from a Metal3 trunk to a TopMetal1 bar (TopVia1 420 nm inside it);
    Metal4/5 may GROW beyond the trunk to hold more TopVia1."""
    L.rect(M4, x0 - grow, y0, x1 + grow, y1, net)
    L.rect(M5, x0 - grow, y0, x1 + grow, y1, net)
    n = L.vias(VIA3, x0, y0, x1, y1, net), L.vias(VIA4, x0 - grow, y0, x1 + grow, y1, net)
    ta, tb = max(y0 + 100, bar[0] + 420), min(y1 - 100, bar[1] - 420)
    return n + (L.vias(TV1, x0 - grow, ta, x1 + grow, tb, net, size=TV, space=TV_SP, enc=0, encx=100),)


def build():
    L = Layout()
    r2 = cs_row("R2", Y_R2, "".join("B" if c == "A" else "A" for c in CS_SEQ))
    r1, c, g = cs_row("R1", Y_R1, CS_SEQ), cascode_row(Y_C), cg_row(Y_G)
    ring_in = (RING[0] + RING_W, RING[2] - RING_W)
    for row in (r2, r1, c, g):
        draw_row(L, row, ring_in)
    # gate buses (Metal2); A = gcsp on the left half, gcsn on the right (mirror)
    near, far = [(XL, HL, "gcsp"), (HR, XR, "gcsn")], [(XL, HL, "gcsn"), (HR, XR, "gcsp")]
    full = [(XL, XR, "vcas")]
    m5 = (x_slot(20) - 150, x_slot(52) + 150)
    cgl, cgr = (x_slot(54) - 150, HL), (HR, x_slot(87) + 150)
    top_near = [(m5[0], m5[1], "vcas"), (cgl[0], cgl[1], "gcgp"), (cgr[0], cgr[1], "gcgn"),
                (XC2 - m5[1], XC2 - m5[0], "vcas")]
    top_far = [(cgl[0], cgl[1], "gcgn"), (cgr[0], cgr[1], "gcgp")]
    spec = {"B0": (None, r2, [far, near], Y_R2 - 50 - B_H["B0"]),
            "B1": (r2, r1, [near, far, near], Y_R2 + WF + 50),
            "B2": (r1, c, [near, far, full], Y_R1 + WF + 50),
            "B3": (c, g, [full, top_far, top_near], Y_C + WF + 50),
            "B4": (g, None, [top_near, top_far], Y_G + WF + 50)}
    b = {k: draw_boundary(L, k, lo, up, list(zip(B_WIDTH[k], segs)), y, B_SPACE[k])
         for k, (lo, up, segs, y) in spec.items()}
    for k, ((ya, _), (_, yb)) in enumerate(((b["B3"][0], b["B3"][2]), (b["B4"][0], b["B4"][1]))):
        L.pair(M2, m5[0], ya, m5[1], yb, "vcas")                          # vcas over M5 and M6
        L.gsegs[("V", k, 0)] = ("vcas", m5[0], m5[1], ya, yb)
        L.gsegs[("V", k, 1)] = ("vcas", XC2 - m5[1], XC2 - m5[0], ya, yb)
    # ptap ring (the substrate's only tie) with its Metal1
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
    # Metal3 trunks over the CS rows, per group: gate trunks 1 um (AC only); vss and n3p 1.2 um
    # (2.4 mA): each vss trunk takes 14.4 mA / 8 = 1.8 mA to its pin stack over R2 (R1's half,
    # 0.9 mA, through 3 Via2 at 1.2 mA), each n3p trunk 7.2 mA / 4 = 1.8 mA up to M7's sources.
    for s in GROUPS:
        for (a0, a1), net in ((G_GCSP, "gcsp"), (G_GCSN, "gcsn")):
            for xa, xb, n in ((s + a0, s + a1, net), (XC2 - s - a1, XC2 - s - a0, mnet(net))):
                lo = BAR_M3["gcsp"][0] if n == "gcsp" else b["B0"][0][0]
                hi = BAR_M3["gcsn"][1] if n == "gcsn" else b["B2"][1][1]
                trunk(L, xa, xb, lo, hi, n, mirror=False, tab=600)   # 0.4 um from the S/D trunks
        trunk(L, s + G_VSS[0], s + G_VSS[1], TM1_VSS[0] - 200, Y_R1 + 2250, "vss")
        # n3p: Metal3 from R2 to the top of R1, Metal4 over B2 (the gcsn bar), Metal3 again on C's sources
        trunk(L, s + G_N3[0], s + G_N3[1], Y_R2 + 440, Y_R1 + 3560, "n3p")
        trunk(L, s + G_N3[0], s + G_N3[1], Y_C + C_SRC[0], Y_C + C_SRC[1], "n3p")
        L.pair(M4, s + G_N3[0], Y_R1 + 2000, s + G_N3[1], Y_C + C_SRC[1], "n3p")
        for ya, yb in ((Y_R1 + 2000, Y_R1 + 3560), (Y_C + C_SRC[0], Y_C + C_SRC[1])):   # 1.8 mA: 10 Via3
            L.vias(VIA3, s + G_N3[0], ya, s + G_N3[1], yb, "n3p")
            L.vias(VIA3, XC2 - s - G_N3[1], ya, XC2 - s - G_N3[0], yb, "n3n")
    # cascode block: outp trunks 2.7 um (at most 3.3 mA each, 5.4 mA allowed), vcas trunks 1 um
    for i, s in enumerate(GROUPS[:3]):
        top = Y_G + 1040 if i else TM1_OUT[1]
        trunk(L, s + G_VSS[0], s + G_N3[1], Y_C + C_DRN[0], top, "outp")
        for a in (G_GCSP, G_GCSN):
            trunk(L, s + a[0], s + a[1], b["B2"][2][0], max(BAR_TOP["vcas"][1], b["B4"][1][1]), "vcas")
    span = {"gcgp": (b["B3"][2][0], b["B4"][0][1]), "gcgn": (b["B3"][1][0], b["B4"][1][1]),
            "inp": (Y_G + 440, Y_G + 1040), "inn": (Y_G + 2960, Y_G + 3560)}
    for x, w, net in CG_TRUNKS:          # each trunk and its mirror image reach both nets' buses and pins
        ys = [*span[net], *span[mnet(net)], *BAR_TOP[net], *BAR_TOP[mnet(net)]]
        trunk(L, x, x + w, min(ys), max(ys), net, tab=300 if net.startswith("gc") else 0)
    # pins: Metal3 bars for the CS gates; Metal4 for the CG gates, vcas and the inputs (1.1 mA: 0.8 um
    # carries 1.6 mA, 4 Via3 a trunk); TopMetal1 for vss and the outputs
    for net, (ya, yb) in BAR_M3.items():
        L.rect(M3, RING[0], ya, RING[2], yb, net)
        for k, (tn, tx0, tx1, ty0, ty1) in enumerate(L.gtrunks):
            if tn == net and ty0 <= yb and ya <= ty1:
                L.gvias.append((k, "pin", (ya + yb) // 2, 1, 1e-3))
    for net, (ya, yb) in BAR_TOP.items():
        xa, xb = (RING[0], RING[2]) if net == "vcas" else (x_slot(54) - 150, x_slot(87) + 150)
        L.rect(M4, xa, ya, xb, yb, net)
        for lay, a0, b0, a1, b1, n in list(L.rects):
            if lay == M3 and n == net and b0 <= ya and yb <= b1:
                nv = L.vias(VIA3, a0, ya, a1, yb, net)
                for k, (tn, tx0, tx1, ty0, ty1) in enumerate(L.gtrunks):
                    if (tn, tx0, ty0) == (net, a0, b0):
                        L.gvias.append((k, "pin", (ya + yb) // 2, nv, R_VIA))
    for lay, a0, b0, a1, b1, n in list(L.rects):
        if lay == M3 and n == "vss":
            # 1.8 mA: 15 Via3, 16 Via4 (6 mA), 2 TopVia1 on Metal4/5 grown 0.3 um (2.8 mA)
            stack_to_tm1(L, a0, a1, TM1_VSS[0] - 200, TM1_VSS[1] + 200, TM1_VSS, "vss", grow=300)
        if lay == M3 and n in ("outp", "outn") and b0 == Y_C + C_DRN[0]:
            # at most 3.3 mA: 12 Via3 and Via4 (4.8 mA), 3 TopVia1 (4.2 mA)
            stack_to_tm1(L, a0, a1, TM1_OUT[0], TM1_OUT[1], TM1_OUT, n)
    L.rect(TM1, RING[0], TM1_VSS[0], RING[2], TM1_VSS[1], "vss")
    L.pair(TM1, RING[0], TM1_OUT[0], XC2 // 2 - 820, TM1_OUT[1], "outp")
    return L, (r2, r1, c, g)


# ------------------------------------------------------------------------------------------------
# Gate path resistance: a resistor network of the drawn gate wiring, solved per device
# ------------------------------------------------------------------------------------------------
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


def gate_network(L, hot=False):
    """Resistors (node, node, ohm) of every gate net, and each device's load nodes: the fingers
    (finger()), their contacts, pads and stubs, Via1, the Metal2 buses between their taps, Via2, the
    Metal3 trunks and Via3 to the pin ("pin": the level above connects along the pin bar)."""
    k_sil = 1 + TC_SIL * 58 if hot else 1.0          # 85 C against 27 C
    k_m = 1 + TC_M * 58 if hot else 1.0
    r_f = R_SIL * k_sil * WF / 130                   # salicided poly over the 4 um finger
    res, loads, done = [], {}, set()
    taps = {sid: set() for sid in L.gsegs}
    for h in L.gheads:
        f = ("f",) + h["finger"]
        if f not in done:
            done.add(f)
            r, mids = finger(f, r_f)
            res += r
            loads.setdefault(h["dev"], []).extend(mids)
        res.append((f + (h["end"],), ("b", h["sid"], h["x"]), h["r_end"]))
        taps[h["sid"]].add(h["x"])
    for k, sid, y, nv, rv in L.gvias:
        tn, tx0, tx1, ty0, ty1 = L.gtrunks[k]
        xc = (tx0 + tx1) // 2
        if sid == "pin":
            res.append((("t", k, y), "pin", rv / nv))
        else:
            res.append((("t", k, y), ("b", sid, xc), rv / nv))
            taps[sid].add(xc)
    for s1, (n1, a0, a1, b0, b1) in L.gsegs.items():              # overlapping buses of a net
        for s2, (n2, c0, c1, d0, d1) in L.gsegs.items():
            if s1 < s2 and n1 == n2 and a0 < c1 and c0 < a1 and b0 < d1 and d0 < b1:
                xo = (max(a0, c0) + min(a1, c1)) // 2
                taps[s1].add(xo)
                taps[s2].add(xo)
                res.append((("b", s1, xo), ("b", s2, xo), 1e-3))
    for sid, xs in taps.items():
        n, a0, a1, b0, b1 = L.gsegs[sid]
        xs = sorted(xs)
        for u, v in zip(xs, xs[1:]):
            res.append((("b", sid, u), ("b", sid, v), R_MN * k_m * (v - u) / (b1 - b0)))
    for k, (tn, tx0, tx1, ty0, ty1) in enumerate(L.gtrunks):
        ys = sorted({y for kk, _, y, _, _ in L.gvias if kk == k})
        for u, v in zip(ys, ys[1:]):
            res.append((("t", k, u), ("t", k, v), R_MN * k_m * (v - u) / (tx1 - tx0)))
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


def gate_resistance(L=None, hot=False):
    """Each device's gate path resistance in ohm, all its fingers in parallel, from the drawing."""
    if L is None:
        L = build()[0]
    return solve(*gate_network(L, hot))


# ------------------------------------------------------------------------------------------------
# Pins, GDS and checks
# ------------------------------------------------------------------------------------------------
PORTS = ["inp", "inn", "outp", "outn", "gcgp", "gcgn", "gcsp", "gcsn", "vcas", "vss"]


def pins(L):
    """One label a port, in the schematic's order, on the pin bar of its net."""
    where = {}
    for lay, x0, y0, x1, y1, n in L.rects:
        if n in PORTS and lay in (M3, M4, TM1) and (y1 - y0) >= 800 and (x1 - x0) >= 8000:
            if n not in where or x0 < where[n][1]:
                where[n] = (lay, x0, y0, x1, y1)
    for n in PORTS:
        lay, x0, y0, x1, y1 = where[n]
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
    a = ap.parse_args()
    L, rows = build()
    check_mirror(L)
    if a.gate_r:
        cold, hot = gate_resistance(L), gate_resistance(L, hot=True)
        print("device  fingers  gate path R (ohm) at 27 C  at 85 C   finger poly alone (R_f/12/n, 27 C)")
        n = {d: len({h["finger"] for h in L.gheads if h["dev"] == d}) for d in cold}
        for d in cold:
            print(f"{d:6s}  {n[d]:7d}  {cold[d]:25.3f}  {hot[d]:7.3f}   {R_SIL * WF / 130 / 12 / n[d]:.3f}")
        return
    pins(L)
    cell = write(L, pathlib.Path(a.o))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"sienca_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 -> {a.o}")


if __name__ == "__main__":
    main()
