# ==============================================================================================
# sienca_core.py: SIENCA's drawn core (M1-M8) in plain polygons, gdstk
# ==============================================================================================
"""Draws build/gds/sienca_core.gds; --gate-r prints each device's gate path resistance."""
import argparse
import pathlib
import sys

import gdstk
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sienca_core.gds"

# ------------------------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype) and rules used here, in nm (SG13G2 layout rules, section 5)
# ------------------------------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN, TEXT = 2, 25                      # datatypes of pin shapes and labels
VIA, VIA_SP, VIA_ENC = 190, 290, 50    # Via1-4: V1.a, V1.b1 (arrays), endcap enclosure
TV, TV_SP = 420, 420                   # TopVia1: TV1.a, TV1.b; Metal5 100, TopMetal1 420 around
SP_M = 240                             # Metal2-5 space next to wide lines (Mn.e)

# ------------------------------------------------------------------------------------------------
# Sheet and contact resistances at 27 C and current limits (SG13G2 process specification)
# ------------------------------------------------------------------------------------------------
R_SIL = 7.0          # ohm/sq  salicided n+ GatPoly (Rsil, section 2.7: RSNRSIL 6.2/7.0/7.8)
R_M1 = 0.110         # ohm/sq  Metal1 (section 2.13: RSMET1)
R_MN = 0.088         # ohm/sq  Metal2-5 (RSMET2-5)
R_CNT = 15.0         # ohm     Metal1 to silicided GatPoly, per contact (section 2.14: RCM1NPLY)
R_VIA = 9.0          # ohm     Via1-4, per via (RVIA1-4)
R_TV1 = 2.2          # ohm     TopVia1, per via (RTV1)
TC_SIL, TC_M = 3100e-6, 3500e-6        # /K (TC1NRSIL, TC1RSMET2-5); contacts and vias: no TC given
# Current limits (section 2.15, 11 years at 105 C, so they hold at 85 C): Metal1 1 mA/um above
# 0.36 um and 0.36 mA below; Metal2-5 2 mA/um; TopMetal1 15 mA/um; contact 0.3 mA; Via1-4 0.4 mA;
# TopVia1 1.4 mA.
J_M1, I_M1_NARROW, J_MN, J_TM1 = 1.0, 0.36, 2.0, 15.0
I_CNT, I_VIA, I_TV1 = 0.3, 0.4, 1.4

# ------------------------------------------------------------------------------------------------
# Device grid: every gate sits on one slot grid, 0.51 um apart, so facing rows line up
# ------------------------------------------------------------------------------------------------
P = 510              # gate pitch: 0.16 contact + 2 x 0.11 (Cnt.f) + 0.13 gate
WF = 4000            # finger width (4 um fingers, as the schematic)
XC2 = 141 * P        # twice the mirror axis: slot k mirrors to slot 141 - k
DRAIN_MA = {"n3p": 7.2 / 140, "n1p": 1.1 / 11, "outp7": 7.2 / 70, "outp5": 1.1 / 33}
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
NEAR = 400                             # a near track covers the pads: edge - 200 .. edge + 400


def x_slot(k):
    return int(round(k * P))


class Row:
    """One row: islands, strap tracks and the heads that the boundaries above and below connect."""

    def __init__(self, name, y0, tracks):
        self.name, self.y0 = name, y0
        self.tracks = tracks             # [(y0, y1, [(x0, x1, net)])] in local y
        self.regions = []                # (x, net, mA)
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
    for x, net, _ in row.regions:
        for ty0, ty1, segs in row.tracks:
            for sx0, sx1, snet in segs:
                if snet == net and sx0 <= x - 145 and x + 145 <= sx1:
                    L.vias(VIA1, x - 105, y0 + ty0, x + 105, y0 + ty1, net, encx=10)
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
def draw_boundary(L, name, lower, upper, tracks, y_low):
    """TRACKS from bottom to top: (width, [(x0, x1, net)]). Each gate head takes the nearest track
    that carries its net: on its pad (one via) or at the end of a Metal1 stub (two vias)."""
    ys, y = [], y_low
    for i, (w, segs) in enumerate(tracks):
        for j, (sx0, sx1, net) in enumerate(segs):
            sid = (name, i, j)
            L.rect(M2, sx0, y, sx1, y + w, net)
            L.gsegs[sid] = (net, sx0, sx1, y, y + w)
        ys.append((y, y + w, segs))
        y += w + SP_M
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
        L.gheads.append({"dev": dev, "finger": (row.name, slot), "x": x, "sid": (name, hit, seg),
                         "r_end": R_CNT + R_M1 * (stub_len + 150) / 210 + R_VIA / nv})
    return [(a, b) for a, b, _ in ys]


# ------------------------------------------------------------------------------------------------
# Floorplan, bottom to top: R2, R1 (CS pair M3/M4), C (cascodes M7 | M8), G (M5 | CG pair M1/M2 | M6)
# ------------------------------------------------------------------------------------------------
H = ("ABBA" * 9)[:35]
CS_SEQ = H + "".join("B" if c == "A" else "A" for c in reversed(H))   # mirror swaps A and B
G_GAP = 1980                          # Activ to Activ across a boundary of three buses
Y_R2, Y_R1 = 0, WF + G_GAP
Y_C, Y_G = Y_R1 + WF + G_GAP, Y_R1 + 2 * (WF + G_GAP)
XL, XR = x_slot(-0.5) - 150, x_slot(141.5) + 150          # extent of the CS rows' tracks
HL, HR = XC2 // 2 - 110, XC2 // 2 + 110                    # gate buses split at the axis (0.22 um)
RING = (x_slot(-2) - 405 - 615 - 600, -2160, XC2 - (x_slot(-2) - 405 - 615 - 600), Y_G + WF + 2160)
RING_W = 600


def cs_row(name, y0, seq):
    """CS row: dummies at slots 0 and 141 share the vss diffusion; units of two fingers around a
    drain, A = M3 (gcsp, n3p), B = M4 (gcsn, n3n), in the order SEQ."""
    row = Row(name, y0, [(440, 1440, [(XL, XR, "n3p")]),          # n3p: <= 1.8 mA (half row), 2 mA/um
                         (1680, 2320, [(XL, XR, "vss")]),         # vss: <= 0.5 mA between trunks
                         (2560, 3560, [(XL, XR, "n3n")])])        # n3n: as n3p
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


def cascode_row(y0):
    """M7 (slots 0-69) and M8 (72-141), 70 fingers each; separate dummy islands at -2 and 143."""
    src = (x_slot(-0.5) - 150, x_slot(69.5) + 150)
    row = Row("C", y0, [(440, 1880, [(src[0], src[1], "n3p"), (XC2 - src[1], XC2 - src[0], "n3n")]),
                        (2120, 3560, [(src[0], src[1], "outp"), (XC2 - src[1], XC2 - src[0], "outn")])])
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
GROUPS = [1850, 10850, 19850, 28850]  # left half; each group: gcsp, vss, n3p, gcsn trunks
CG_TRUNKS = [(28000, "gcgp"), (29900, "inp"), (31800, "gcgn"), (33700, "inn")]   # 0.8 um each
BAR_BOT = {"gcsp": (-730, 70), "gcsn": (310, 1110)}                         # Metal4 pins
BAR_TOP = {"inp": (18900, 19700), "inn": (19940, 20740), "gcgp": (20980, 21780),
           "gcgn": (22020, 22820), "vcas": (23060, 23860)}                  # Metal4 pins
TM1_VSS = (-2190, -550)              # vss pin: 14.4 mA, TopMetal1 1.64 um carries 24.6 mA
TM1_OUT = (Y_C + WF + 40, Y_C + WF + 1680)   # outp/outn pins: 8.3 mA each, 1.64 um x 15 mA/um


def connect(L, layer, vlayer, x0, x1, y0, y1, net):
    """Vias of VLAYER wherever the rectangle crosses a same-net shape of LAYER; returns crossings."""
    hits, done = [], []
    for lay, a0, b0, a1, b1, n in list(L.rects):
        if lay == layer and n == net:
            cx0, cx1, cy0, cy1 = max(x0, a0), min(x1, a1), max(y0, b0), min(y1, b1)
            if any(cx0 < d1 and d0 < cx1 and cy0 < e1 and e0 < cy1 for d0, e0, d1, e1 in done):
                continue                 # overlapping shapes of the net: one via array
            if cx1 - cx0 >= VIA + 100 and cy1 - cy0 >= VIA + 100:
                done.append((cx0, cy0, cx1, cy1))
                hits.append(((cy0 + cy1) // 2, L.vias(vlayer, cx0, cy0, cx1, cy1, net), (a0, b0)))
    return hits


def trunk(L, x0, x1, y0, y1, net, mirror=True):
    """A Metal3 trunk and its Via2 to every same-net Metal2 shape it crosses (and the mirror image)."""
    for xa, xb, n in ((x0, x1, net), (XC2 - x1, XC2 - x0, mnet(net))) if mirror else ((x0, x1, net),):
        L.rect(M3, xa, y0, xb, y1, n)
        hits = connect(L, M2, VIA2, xa, xb, y0, y1, n)
        if n in GATE_NETS:
            k = len(L.gtrunks)
            L.gtrunks.append((n, xa, xb, y0, y1))
            for yc, nv, corner in hits:
                sid = next((s for s, (sn, a0, a1, b0, b1) in L.gsegs.items()
                            if sn == n and (a0, b0) == corner), None)
                if sid is not None:
                    L.gvias.append((k, sid, yc, nv, R_VIA))


def stack_to_tm1(L, x0, x1, y0, y1, bar, net):
    """Via3, Via4 and TopVia1 from a Metal3 trunk to a TopMetal1 bar (TopVia1 420 nm inside it)."""
    L.rect(M4, x0, y0, x1, y1, net)
    L.rect(M5, x0, y0, x1, y1, net)
    n = L.vias(VIA3, x0, y0, x1, y1, net), L.vias(VIA4, x0, y0, x1, y1, net)
    ta, tb = max(y0 + 100, bar[0] + 420), min(y1 - 100, bar[1] - 420)
    return n + (L.vias(TV1, x0, ta, x1, tb, net, size=TV, space=TV_SP, enc=0, encx=100),)


def build():
    L = Layout()
    r2, r1 = cs_row("R2", Y_R2, "".join("B" if c == "A" else "A" for c in CS_SEQ)), cs_row("R1", Y_R1, CS_SEQ)
    c, g = cascode_row(Y_C), cg_row(Y_G)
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
    draw_boundary(L, "B0", None, r2, [(700, far), (600, near)], Y_R2 - 1340)
    draw_boundary(L, "B1", r2, r1, [(600, near), (700, far), (600, near)], Y_R2 + WF - 200)
    draw_boundary(L, "B2", r1, c, [(600, near), (700, far), (600, full)], Y_R1 + WF - 200)
    b3 = draw_boundary(L, "B3", c, g, [(600, full), (700, top_far), (600, top_near)], Y_C + WF - 200)
    b4 = draw_boundary(L, "B4", g, None, [(600, top_near), (700, top_far)], Y_G + WF - 200)
    for k, ((ya, _), (_, yb)) in enumerate(((b3[0], b3[2]), (b4[0], b4[1]))):   # vcas over M5, M6
        L.pair(M2, m5[0], ya, m5[1], yb, "vcas")
        L.gsegs[("V", k, 0)] = ("vcas", m5[0], m5[1], ya, yb)
        L.gsegs[("V", k, 1)] = ("vcas", XC2 - m5[1], XC2 - m5[0], ya, yb)
    # ptap ring (the substrate's only tie) with its Metal1
    x0, y0, x1, y1 = RING
    for rx0, ry0, rx1, ry1, vert in ((x0, y0, x1, y0 + RING_W, 0), (x0, y1 - RING_W, x1, y1, 0),
                                     (x0, y0, x0 + RING_W, y1, 1), (x1 - RING_W, y0, x1, y1, 1)):
        L.rect(ACTIV, rx0, ry0, rx1, ry1, "vss")
        L.rect(PSD, rx0 - 30, ry0 - 30, rx1 + 30, ry1 + 30)
        L.rect(M1, rx0, ry0, rx1, ry1, "vss")
        a, b = (ry0 + RING_W, ry1 - RING_W) if vert else (rx0, rx1)     # corners: the rows' contacts
        n = (b - a - 140 + 180) // 340
        for i in range(n):
            u = a + (b - a - (n * 340 - 180)) // 2 + i * 340
            u -= u % 5
            v = (rx0 if vert else ry0) + (RING_W - 160) // 2
            cx, cy = (v, u) if vert else (u, v)
            L.rect(CONT, cx, cy, cx + 160, cy + 160, "vss")
    # Metal3 trunks. CS array, per group: gate trunks 1 um (AC only), vss and n3p 1.2 um:
    # each vss trunk carries 7.2 mA / 4 = 1.8 mA down to the pin (2.4 mA allowed), each n3p trunk
    # 1.8 mA up to M7's sources (2.4 mA allowed).
    for s in GROUPS:
        trunk(L, s, s + 1000, BAR_BOT["gcsp"][0], b_top(L, "B2", 0), "gcsp")
        trunk(L, s + 4300, s + 5300, Y_R2 - 1340, b_top(L, "B2", 1), "gcsn")
        trunk(L, s + 1300, s + 2500, y0, Y_R1 + 2320, "vss")
        trunk(L, s + 2800, s + 4000, Y_R2 + 440, Y_C + 1880, "n3p")
    # cascode block: outp trunks 2.7 um (at most 2.8 mA each, 5.4 mA allowed), vcas trunks 1 um
    for i, s in enumerate(GROUPS[:3]):
        top = Y_G + 1040 if i else TM1_OUT[1]
        trunk(L, s + 1300, s + 4000, Y_C + 2120, top, "outp")
        trunk(L, s, s + 1000, Y_C - 400, BAR_TOP["vcas"][1], "vcas")
        trunk(L, s + 4300, s + 5300, Y_C - 400, BAR_TOP["vcas"][1], "vcas")
    # CG pair: gate trunks from the buses under the row to their pins; inp/inn (1.1 mA) 0.8 um
    span = {"gcgp": (b3[2][0], b4[0][1]), "gcgn": (b3[1][0], b4[1][1]),
            "inp": (Y_G + 440, Y_G + 1040), "inn": (Y_G + 2960, Y_G + 3560)}
    for x, net in CG_TRUNKS:             # each trunk and its mirror image reach both nets' buses and pins
        ys = [*span[net], *span[mnet(net)], *BAR_TOP[net], *BAR_TOP[mnet(net)]]
        trunk(L, x, x + 800, min(ys), max(ys), net)
    # pins: Metal4 bars for the gates, vcas and the inputs; TopMetal1 for vss and the outputs
    for net, (ya, yb) in list(BAR_BOT.items()) + list(BAR_TOP.items()):
        xa, xb = (RING[0], RING[2]) if net in ("gcsp", "gcsn", "vcas") else (x_slot(54) - 150, x_slot(87) + 150)
        L.rect(M4, xa, ya, xb, yb, net)
        for lay, a0, b0, a1, b1, n in list(L.rects):
            if lay == M3 and n == net and b0 <= ya and yb <= b1:
                nv = L.vias(VIA3, a0, ya, a1, yb, net)
                for k, (tn, tx0, tx1, ty0, ty1) in enumerate(L.gtrunks):
                    if (tn, tx0, ty0) == (net, a0, b0):
                        L.gvias.append((k, "pin", (ya + yb) // 2, nv, R_VIA))
    for lay, a0, b0, a1, b1, n in list(L.rects):
        if lay == M3 and n == "vss" and b0 <= y0:              # vss trunks: ring and pin
            L.rect(M2, a0, y0, a1, y0 + RING_W - 20, "vss")
            L.vias(VIA1, a0, y0, a1, y0 + RING_W - 20, "vss")
            L.vias(VIA2, a0, y0, a1, y0 + RING_W - 20, "vss")
            stack_to_tm1(L, a0, a1, TM1_VSS[0] + 150, -1040, TM1_VSS, "vss")
        if lay == M3 and n in ("outp", "outn") and b0 == Y_C + 2120:
            stack_to_tm1(L, a0, a1, TM1_OUT[0], TM1_OUT[1], TM1_OUT, n)
    L.rect(TM1, RING[0], TM1_VSS[0], RING[2], TM1_VSS[1], "vss")
    L.pair(TM1, RING[0], TM1_OUT[0], XC2 // 2 - 820, TM1_OUT[1], "outp")
    return L, (r2, r1, c, g)


def b_top(L, name, i):
    """Top edge of the highest gate bus of boundary NAME in track I."""
    return max(y1 for (n, t, j), (_, _, _, y0, y1) in L.gsegs.items() if n == name and t == i)


# ------------------------------------------------------------------------------------------------
# Pins, GDS and checks
# ------------------------------------------------------------------------------------------------
PORTS = ["inp", "inn", "outp", "outn", "gcgp", "gcgn", "gcsp", "gcsn", "vcas", "vss"]


def pins(L):
    """One label a port, in the schematic's order, on the pin bar of its net."""
    where = {}
    for lay, x0, y0, x1, y1, n in L.rects:
        if n in PORTS and lay in (M4, TM1) and (y1 - y0) >= 800 and (x1 - x0) >= 8000:
            if n not in where or x0 < where[n][1]:
                where[n] = (lay, x0, y0, x1, y1)
    for n in PORTS:
        lay, x0, y0, x1, y1 = where[n]
        L.rect((lay[0], PIN), x0, y0, x1, y1, n)
        L.labels.append(((lay[0], TEXT), x0 + 500 if n != "outn" else x1 - 500, (y0 + y1) // 2, n))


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
    pins(L)
    cell = write(L, pathlib.Path(a.o))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"sienca_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 -> {a.o}")


if __name__ == "__main__":
    main()
