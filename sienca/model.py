# ==============================================================================================================
# model: SIENCA's noise factor in closed form, one half circuit a side
# ==============================================================================================================
"""The noise factor of the wideband noise-cancelling LNA with capacitive cross-coupling for LTE receivers,
section 2 (its equations (1)-(6): R_in = 1/(2 g_mCG), the output noise currents of the source and of each device, F),
with the differential cancellation condition of review case R4, x = k_c gm_CS Z_s = 1 (Z_s the half circuit's
R_s/2 // L_IN // C_IN), in place of the paper's half-circuit one, whose g_mM2 term counts M2 twice under
differential drive.

Half circuit of side p under differential drive (v(inn) = -v(inp) = -v): source R = RSP (EMF noise 4 k T0 R) into
inp; M1 (CG, source on inp, gate from inn through Cx), M3 (CS, gate from inn through Cc), cascodes M5 and M7 into
outp; side n the mirror. i_od is the differential current drawn from the outputs; a noise source of one half
enters once in full, and F = 1 + sum over both halves of S |h|^2 / (4 k T0 sum |P|^2 / R), h its i_od per unit
source, P the halves' i_od per unit current into their input. Every current of a half is taken per volt at its own
input, from the operating point and the differential AC run of the same netlist:

    k, k_c = -v(CG gate) / v(inp), -v(CS gate) / v(inp)      v(gate) / v(inn) when v(inn) = -v(inp)
    g1h  = gm1 (1 + k) + gmb1 + gds1                          M1's current per volt at its source, drain held
    g1   = g1h - gds1 v(n1p) / v(inp)                          the same, M1's drain as the AC run moves it
    G_cs = k_c gm3
    D1   = gm5'' + gds1 + Y_n1,  a5 = gm5'' / D1,  b1 = 1 - gds1 / D1     gm5'' = gm5 + gmb5 + gds5; Y_n1 the
    D3   = gm7'' + gds3 + Y_n3,  a7 = gm7'' / D3                          capacitance at M1's drain (M5's source)
    Y_LIN = 1 / (R_ls + j w L) + 1 / R_p                       the board inductor of benches/fixture.inc
    Y_C  = j w C_IN, C_IN = sum of every capacitance at inp times (1 - v(far end) / v(inp))
    Z_s  = 1 / (1/R + Y_LIN + Y_C),  Z_IN = 1 / (g1 + Y_LIN + Y_C)     the paper's R_s and R_in, each // L_IN // C_IN
    P    = (a5 g1h + a7 G_cs) Z_s / (1 + g1 Z_s),  A = P / R = (a5 g1h + a7 G_cs) Z_IN / (R + Z_IN)   the paper's (2)
    h_CG = a5 - b1 P = (a5 - a7 b1 G_cs Z_s) / (1 + b1 g1h Z_s) (drain held by D1)      the paper's (3), nil at x ~ 1
    h_CS = a7                                                                             the paper's (4)
    h_M5 = (1 - a5) - (1 - b1) P,  h_M7 = 1 - a7                                          cascodes, not in the paper
    F_CG = S_M1 |h_CG|^2 / (4 k T0 R |A|^2),  F_CS = S_M3 |h_CS|^2 / ...,  F_L = (4 k T / R_L) / ...
    F_LIN = (T / T0) R Re(Y_LIN)          the inductor's Norton noise 4 k T Re(Y_LIN) enters where the source's does
    F_CAS = (S_M5 |h_M5|^2 + S_M7 |h_M7|^2) / ...                 S = sid + sfl / f, and each cascode's rg:
           4 k T rg |(gm - j w C_dg) h_draw + (gm + j w C_sg) (h_M - h_draw)|^2 / |1 + j w rg C_gg|^2
           (h_draw: a current drawn from the output; h_M - h_draw: one put into the cascode's source net)
    F_RG  the bias resistors' currents into the gate nets and rg in series with each gate (gate_volts)
    rg   = PSP's rg (the silicide-to-poly interface) + the drawn gate path resistor in series (make extract)
    Rin  = 1 / Re(g1 + Y_C) per side: 1 / (gm (1 + k)) in the ideal case

Each channel noise also moves its own drain net (M1's, M3's), and the output's swing moves it again through the
cascodes' gds; M3's drain reaches its gate through 188 fF, and the gate the opposite input through Cc: that path
(drain_feedback) takes 6 % off F_CS and doubles F_CAS at 1.5 GHz, typical (doc/attempts/model.md, with the other
steps from the paper's equations to these and their figures). Admittances with far ends held count the net's
mirror on the other side at -1 V (the extraction's 25 fF between the CG gates: 50 fF in the half circuit).
a5 = a7 = b1 = 1, Y_C = Y_LIN = 0 and no drain feedback give the paper's (5) with R4's condition."""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sienca import devices

K_B = 1.380649e-23          # J/K
T0 = 290.0                  # K, the source's noise temperature in NF
ROOT = Path(__file__).resolve().parent.parent
TERMS = ("F_CG", "F_CS", "F_L", "F_RG", "F_LIN", "F_CAS")


class ModelError(ValueError):
    """An input of the model is missing, not finite or out of its range, or the netlist cannot be modelled."""


# ---------------------------------------------------------------- what the model reads, and why
# Bench nets at AC ground: the ground and the supply.
GROUND = ("0", "vdd")
# sienca's nets at AC ground: the bias lines (vbcg and vbcs reach the gates only through 32 and 8 kohm; every
# signal on them and on vcas is common-mode, which the differential output rejects) and the enable lines (static
# levels).
BIAS_NETS = ("vcas", "vbcg", "vbcs", "ena", "enb")
# Cell not read: the bias, whose nets are the bias lines.
SKIPPED_CELLS = ("sienca_bias",)
# Kit cells that touch no signal net: the enable buffer of the fixture.
SKIPPED_KIT = ("sg13g2_buf_1",)
# The differential source of benches/source.inc: its two resistors, the floating EMF between them.
SOURCE = ("rsp", "rsn")
INPUTS = ("inp", "inn")
OUTPUTS = ("outp", "outn")
MOS = devices.MOS
# The half circuits: input, opposite input, output; CG, CS and their cascodes (sienca_core's schematic names).
SIDES = {"inp": dict(opp="inn", out="outp", cg="XM1", cs="XM3", cgc="XM5", csc="XM7", src="rsp"),
         "inn": dict(opp="inp", out="outn", cg="XM2", cs="XM4", cgc="XM6", csc="XM8", src="rsn")}
# A gate resistor's temperature coefficients and the run's temperature: its value at the run, from its value at tnom.
RG_PROBES = ("tc1", "tc2", "temp")
# Inputs outside these bounds are not a circuit the closed form describes.
K_MAX = 1.5                 # a gate's AC voltage over the inputs': a capacitive divider gives at most 1


# ---------------------------------------------------------------- the netlist, flattened
@dataclass
class Element:
    name: str          # ngspice's flat name, as .noise lists it
    kind: str          # r, c, l, mos, pmos, cmim, src; rg: a resistor in series with a core device's gate
    nodes: tuple       # flat nets
    probe: str = ""    # the operating-point vector of its value (r, c, l, cmim, src)
    group: str = ""    # mos: the schematic device (XM1 ...) or its own name
    board: bool = False   # an element of the bench (fixture), not of the macro
    member: str = ""   # rg: the flat name of the MOS whose gate it feeds


@dataclass
class Netlist:
    elements: list
    nodes: list        # the nets reached from the inputs and outputs (AC ground left out), inputs and outputs first
    groups: dict       # devices.core_groups
    gates: dict = field(default_factory=dict)   # the trim's gate-drive run: none, the closed form needs one AC run

    def mos(self):
        return [e for e in self.elements if e.kind == "mos"]

    def probes(self):
        """Operating-point vectors: element values, each MOS's figures, each node's DC voltage."""
        out = [e.probe for e in self.elements if e.probe]
        out += [f"@{e.name}[{p}]" for e in self.elements if e.kind == "rg" for p in RG_PROBES]
        out += [f"@{e.name}[{p}]" for e in self.mos() for p in devices.OP]
        return out + [f"v({n})" for n in self.nodes]

    def ac_vectors(self):
        """The differential AC run's vectors: every node's voltage (k, k_c and the far ends of C_IN) and the
        source current (the AC run's own input admittance, printed beside the model's)."""
        return [f"v({n})" for n in self.nodes] + ["i(vsrc)"]


def _flat(path, net):
    return net if not path else f"{path}.{net}"


def flatten(cells_text, top_text, bench_texts, groups):
    """Elements of the bench (fixture, source) and of the macro below it, with flat net names (xdut.gcgp ...),
    and the nodes reached from the inputs and outputs through them. A core device's series gate resistor
    (groups' series) is an element of kind rg, its device's gate on the resistor's labelled net: the model puts
    it in series with PSP's rg."""
    library = cells_text + "\n" + top_text
    members = {m.upper(): name for name, gr in groups.items() for m in gr.members}
    series = {m.upper(): r for gr in groups.values() for m, r in gr.series.items()}
    fed = {r.name.upper(): m for m, r in series.items()}
    out = []

    def walk(items, path, nets, board):
        for name, nodes, model, params in items:
            flat = [nets.get(n, _flat(path, n)) for n in nodes]
            inst = _flat(path, name.lower())
            kind = name[0].lower()
            core = path.endswith("xcore")
            if kind in "rcl" and name.lower() in SOURCE and not path:
                out.append(Element(name.lower(), "src", tuple(flat[:2]), f"@{name.lower()}[resistance]"))
            elif kind == "r" and core and name.upper() in fed:
                ng = f"r.{inst}"
                member = fed[name.upper()]
                labelled = nets.get(series[member].nodes[0], _flat(path, series[member].nodes[0]))
                out.append(Element(ng, "rg", (labelled, _flat(path, series[member].nodes[1])),
                                   f"@{ng}[resistance]", group=members[member],
                                   member=f"n.{_flat(path, member.lower())}.nsg13_lv_nmos"))
            elif kind in "rcl":
                what = {"r": "resistance", "c": "capacitance", "l": "inductance"}[kind]
                ng = (f"{kind}.{inst}" if path else name.lower())
                out.append(Element(ng, kind, tuple(flat[:2]), f"@{ng}[{what}]", board=board))
            elif kind in "vi":
                continue
            elif kind == "x" and model in MOS:
                group = members.get(name.upper(), "") if core else ""
                ng = f"n.{inst}.n{model}"
                if core and name.upper() in series:
                    flat[1] = nets.get(series[name.upper()].nodes[0], _flat(path, series[name.upper()].nodes[0]))
                out.append(Element(ng, "mos" if model == "sg13_lv_nmos" else "pmos", tuple(flat[:3]),
                                   group=group or ng, board=board))
            elif kind == "x" and model == "rppd":
                ng = f"n.{inst}.nr1"
                out.append(Element(ng, "r", tuple(flat[:2]), f"@{ng}[r_dc]", board=board))
            elif kind == "x" and model == "cap_cmim":
                ng = f"c.{inst}.c1"          # its 55 mohm series R left out (0.04 % of F - 1 in .noise's list)
                out.append(Element(ng, "cmim", tuple(flat[:2]), f"@{ng}[capacitance]", board=board))
            elif kind == "x" and (model in SKIPPED_CELLS or model in SKIPPED_KIT):
                continue
            elif kind == "x":
                try:
                    ports, _ = devices.parse_subckt(library, model)
                except devices.NetlistError as err:
                    raise ModelError(f"{inst}: {err}") from err
                if len(ports) != len(flat):
                    raise ModelError(f"{inst}: {len(flat)} nodes for the {len(ports)} ports of {model}")
                walk(devices.elements(library, model), inst, dict(zip(ports, flat)), board=False)
            else:
                raise ModelError(f"{inst}: no model of element kind {kind!r}")

    for text in bench_texts:
        walk(devices.elements(text), "", {}, board=True)
    ground = set(GROUND) | {f"xdut.{n}" for n in BIAS_NETS}
    signal = [e for e in out if e.kind not in ("src", "rg")]
    reached, todo = set(), list(INPUTS + OUTPUTS)
    while todo:
        net = todo.pop()
        if net in reached or net in ground:
            continue
        reached.add(net)
        todo += [n for e in signal if net in e.nodes for n in e.nodes]
    kept = [e for e in out if e.kind == "src" or (e.kind != "rg" and any(n in reached for n in e.nodes))]
    kept += [e for e in out if e.kind == "rg" and any(m.name == e.member for m in kept)]
    for e in kept:
        if e.kind == "pmos":
            raise ModelError(f"{e.name}: a pMOS on a signal net; the model holds nMOS only")
    nodes = list(INPUTS + OUTPUTS) + sorted(reached - set(INPUTS + OUTPUTS))
    for side in SIDES.values():
        for role in ("cg", "cs", "cgc", "csc"):
            if side[role] not in groups:
                raise ModelError(f"no device {side[role]} in the core")
    for src in SOURCE:
        if not any(e.name == src for e in kept):
            raise ModelError(f"no source resistor {src} in the bench")
    return Netlist(kept, nodes, groups)


def netlist_for_run(cell_files, groups, top=ROOT / "netlist" / "sienca.sp",
                    bench=(ROOT / "benches" / "fixture.inc", ROOT / "benches" / "source.inc")):
    """flatten() of the files a run includes."""
    try:
        cells = "\n".join(Path(f).read_text() for f in cell_files)
        return flatten(cells, Path(top).read_text(), [Path(b).read_text() for b in bench], groups)
    except (OSError, devices.NetlistError) as err:
        raise ModelError(str(err)) from err


# ---------------------------------------------------------------- the closed form's inputs
@dataclass
class Device:
    """One device group at its operating point: conductances (S), noise densities (A^2/Hz; sfl at 1 Hz), its
    gate's resistance in series (ohm, members in parallel: PSP's rg and the drawn gate path), and its internal
    gate's capacitances (F): to the drain and to the source (transcapacitances with the overlaps) and in all."""
    gm: float
    gmb: float = 0.0
    gds: float = 0.0
    sid: float = 0.0
    sfl: float = 0.0
    rg: float = 0.0
    c_dg: float = 0.0
    c_sg: float = 0.0
    c_gg: float = 0.0

    def noise(self, freq):
        """Drain noise density: white channel noise (PSP's sid, its correlated induced part with it) and 1/f."""
        return self.sid + self.sfl / freq


@dataclass
class Gate:
    """A gate net of M1-M4 at each frequency: the admittance of its device's gate (far ends held, y_dev) and of
    everything else on the net (y_ext: couplings, wiring, pull-down, the bias resistor r_bias, ohm, 0 for none);
    the currents that a volt on the net drives into each input (ext: {input: Y}) and that a volt on the device's
    internal gate drives into its source where that is an input (dev)."""
    y_dev: np.ndarray
    y_ext: np.ndarray
    r_bias: float = 0.0
    ext: dict = field(default_factory=dict)
    dev: dict = field(default_factory=dict)


@dataclass
class Drain:
    """The drain net of M1 or M3, its cascode's source: its admittance with far ends held (y, the
    transconductances left out; y_ac with them as the AC run moves them, for the signal), its capacitance to the
    device's gate net (c_gate: cgd, cgdol, wiring), the admittance from the output into it (y_out: the cascode's
    gds and csd, wiring), and the currents that an excess volt on it drives into each input (ext: capacitance;
    g_in: the device's gds where its source is an input)."""
    y: np.ndarray = 0.0
    c_gate: float = 0.0
    y_out: np.ndarray = 0.0
    ext: dict = field(default_factory=dict)
    g_in: dict = field(default_factory=dict)
    y_ac: np.ndarray = None  # the same admittance, each far end as the AC run moves it (the output held); None: y


@dataclass
class Half:
    """One half circuit's inputs, arrays over frequency where they depend on it."""
    r: float                 # ohm, its source resistor (RSP or RSN)
    k: np.ndarray            # -v(CG gate) / v(input), AC run: v(CG gate) / v(opposite input) when that is -v(input)
    k_c: np.ndarray          # -v(CS gate) / v(input): every current of the half per volt at its own input
    y_lin: np.ndarray        # S, the board inductor with its loss
    y_c: np.ndarray          # S, the input's capacitance, each far end as the AC run moves it
    cg: Device
    cs: Device
    cgc: Device = None       # cascodes; None: ideal (a5 = a7 = b1 = 1)
    csc: Device = None
    r_l: float = 1.0         # ohm, the load
    swing: np.ndarray = 0.0  # v(M1's drain) / v(input), the AC run's (0: drain held)
    y_out: np.ndarray = 0.0  # S, capacitance at the output, each far end as the AC run moves it (gain only)
    drains: dict = field(default_factory=dict)  # {"cg": Drain, "cs": Drain}
    gates: dict = field(default_factory=dict)   # {"cg": Gate, "cs": Gate}


def _finite(name, value):
    v = np.asarray(value)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ModelError(f"{name} is missing or not finite")
    return value


def check_half(side, h, freq):
    """Raise ModelError for an input of one half circuit that the closed form cannot use."""
    for name in ("r", "k", "k_c", "y_lin", "y_c", "r_l", "swing", "y_out"):
        _finite(f"{side}: {name}", getattr(h, name))
    if not h.r > 0 or not h.r_l > 0:
        raise ModelError(f"{side}: source {h.r} or load {h.r_l} ohm is not positive")
    for role in ("cg", "cs", "cgc", "csc"):
        d = getattr(h, role)
        if d is None and role in ("cgc", "csc"):
            continue
        if not isinstance(d, Device):
            raise ModelError(f"{side} {role}: no device")
        for p in ("gm", "gmb", "gds", "sid", "sfl", "rg"):
            _finite(f"{side} {role}: {p}", getattr(d, p))
        if not d.gm > 0 or d.gds < 0 or d.gmb < 0 or d.sid < 0 or d.sfl < 0 or d.rg < 0:
            raise ModelError(f"{side} {role}: gm not positive, or a negative gmb, gds, sid, sfl or rg")
    if np.any(np.real(h.y_lin) < 0):
        raise ModelError(f"{side}: the input inductor has a negative loss")
    for name, g in h.gates.items():
        _finite(f"{side} gate {name}: y_dev", g.y_dev)
        _finite(f"{side} gate {name}: y_ext", g.y_ext)
        if not g.r_bias >= 0:
            raise ModelError(f"{side} gate {name}: negative bias resistor")
    for name, d in h.drains.items():
        _finite(f"{side} drain {name}: y", d.y)
        _finite(f"{side} drain {name}: y_out", d.y_out)
    if np.asarray(freq).size == 0 or not np.all(np.asarray(freq) > 0):
        raise ModelError("no frequencies, or one not above 0 Hz")


# ---------------------------------------------------------------- the closed form
@dataclass
class Transfers:
    """One half circuit's figures at each frequency (the module's docstring), i_od in its own side's sign."""
    g1: np.ndarray           # M1's current per volt at its source, its drain as the AC run moves it
    g_cs: np.ndarray
    a5: np.ndarray
    a7: np.ndarray
    b1: np.ndarray
    d1: np.ndarray           # S, what M1's drain net's excess voltage sees (gm5'' + gds1 + Y_n1)
    d3: np.ndarray
    z_s: np.ndarray
    p: np.ndarray            # i_od per unit current into the half's input
    h_cg: np.ndarray         # i_od per unit channel noise current of the CG device
    h_cs: np.ndarray
    h_cgc: np.ndarray
    h_csc: np.ndarray
    y_in: np.ndarray         # the macro's admittance at the input, g1 + Y_C
    z_l: np.ndarray          # the output node's impedance

    @property
    def x(self):
        """The cancellation ratio x = Z_s G_cs (complex): F_CG vanishes near x = 1 (R4)."""
        return self.z_s * self.g_cs


def _cascode(dev, gds_below, y_node):
    """(gm'' = gm + gmb + gds, D = gm'' + gds of the device below + the node's admittance) of a cascode; an ideal
    one (None) as a 1 kS device."""
    if dev is None:
        return 1e3, 1e3
    gm = dev.gm + dev.gmb + dev.gds
    return gm, gm + gds_below + y_node


def transfers(h):
    g1_held = h.cg.gm * (1 + h.k) + h.cg.gmb + h.cg.gds
    g1 = g1_held - h.cg.gds * h.swing                      # gds1 (1 - v(drain)/v(source)), as for C_IN
    g_cs = h.k_c * h.cs.gm
    dr1, dr3 = h.drains.get("cg", Drain()), h.drains.get("cs", Drain())
    gm5, d1 = _cascode(h.cgc, h.cg.gds, dr1.y)
    gm7, d3 = _cascode(h.csc, h.cs.gds, dr3.y)
    a5, a7, b1 = gm5 / d1, gm7 / d3, 1 - h.cg.gds / d1
    # the signal's cascode gains: the drain nets' far ends as the AC run moves them (M3's gate at -k_c v)
    a5s = gm5 / _cascode(h.cgc, h.cg.gds, dr1.y if dr1.y_ac is None else dr1.y_ac)[1]
    a7s = gm7 / _cascode(h.csc, h.cs.gds, dr3.y if dr3.y_ac is None else dr3.y_ac)[1]
    if h.cgc is None:
        a5, a5s, b1 = 1.0, 1.0, 1.0
    if h.csc is None:
        a7, a7s = 1.0, 1.0
    z_s = 1 / (1 / h.r + h.y_lin + h.y_c)
    p = (a5s * g1_held + a7s * g_cs) * z_s / (1 + g1 * z_s)
    h_cg = a5 - b1 * p                 # (a5 - a7 b1 G_cs Z_s) / (1 + b1 g1 Z_s) with the drain held by D1 alone
    h_cgc = (1 - a5) - (1 - b1) * p
    g_out = 0.0
    if h.cgc is not None:
        g_out = g_out + h.cgc.gds * (1 - a5)
    if h.csc is not None:
        g_out = g_out + h.csc.gds * (1 - a7)               # the cascodes' output conductance
    z_l = 1 / (1 / h.r_l + h.y_out + g_out)
    one = np.ones(np.shape(z_s))
    return Transfers(g1 * one, g_cs * one, a5 * one, a7 * one, b1 * one, d1 * one, d3 * one, z_s, p, h_cg,
                     a7 * one, h_cgc * one, (1 - a7) * one, g1 + h.y_c, z_l * one)


def gate_volts(g, rg):
    """((v_g, v_i) per unit current into the net, (v_g, v_i) per unit voltage behind rg): nodes g (the net) and i
    (the device's internal gate), conductance G = 1/rg between them, det = Y_ext Y_dev + G (Y_ext + Y_dev):
        current i into the net:  v_g = (Y_dev + G) i / det,  v_i = G i / det
        voltage e behind rg:     v_g = Y_dev G e / det,      v_i = -Y_ext G e / det
    (v_g = v_i = i / (Y_ext + Y_dev) at rg = 0, and no rg noise)."""
    if rg > 0:
        big_g = 1 / rg
        det = g.y_ext * g.y_dev + big_g * (g.y_ext + g.y_dev)
        return ((g.y_dev + big_g) / det, big_g / det), (g.y_dev * big_g / det, -g.y_ext * big_g / det)
    v = 1 / (g.y_ext + g.y_dev)
    return (v, v), (0 * v, 0 * v)


def gate_out(g, gm, h_channel, h_input, v_g, v_i):
    """i_od of a gate net moved by v_g (the net) and v_i (the device's internal gate): through the channel (gm v_i,
    as the device's own noise: h_channel), the net's couplings to the inputs (v_g ext) and the device's
    capacitance to its source where that is an input (v_i dev); h_input {input: i_od per unit current into it}.
    A current i into the CS gate so raises it by about i k_c / (j w Cc) and drives k_c i into the opposite input."""
    total = gm * v_i * h_channel
    for node, y in g.ext.items():
        total = total + y * v_g * h_input[node]
    for node, y in g.dev.items():
        total = total + y * v_i * h_input[node]
    return total


def drain_feedback(dr, d_total, z_l, h_gate, h_input, jw, inject, direct):
    """i_od through the drain net of M1 or M3 for a source that injects `inject` into the net and draws `direct`
    from its output (M1's or M3's channel: -1 and a; the cascode's: +1 and 1 - a; a the cascode's gain). Its
    excess voltage, beyond the AC run's pattern for the same input voltage,
        dv = (inject - y_out Z_L direct) / D           (the output's swing -Z_L direct fed back by y_out)
    drives the gate net through c_gate (h_gate: i_od per unit current into the net), the inputs through ext, and
    through g_in the swing's part (-y_out Z_L direct / D; the rest is in b1). M3's drain: 188 fF to its gate, whose
    net Cc ties to the opposite input (doc/attempts/model.md, step 2)."""
    swing = dr.y_out * z_l * direct / d_total
    dv = inject / d_total - swing
    total = h_gate * jw * dr.c_gate * dv
    for node, y in dr.ext.items():
        total = total + y * dv * h_input[node]
    for node, g in dr.g_in.items():
        total = total - g * swing * h_input[node]
    return total


@dataclass
class Result:
    freq: np.ndarray
    nf_db: np.ndarray
    terms: dict         # {F_CG ...: its part of F, array over freq}
    gain_db: np.ndarray
    halves: dict        # {inp, inn: Transfers}
    parts: dict = field(default_factory=dict)   # {name: part of F}: the terms by device pair and element kind
    inputs: dict = field(default_factory=dict)  # {inp, inn: Half}

    def rin(self, side):
        """Rin per side (ohm): 1 / Re(g1 + Y_C)."""
        return 1 / self.halves[side].y_in.real

    def cin(self, side):
        """C_IN per side (F): Im(Y_C) / w, from the capacitances at the input."""
        return np.imag(self.inputs[side].y_c) / (2 * np.pi * self.freq)

    def x(self, side):
        """x = Z_s G_cs, complex, per side."""
        return self.halves[side].x


# parts of F - 1 and the term each belongs to
PARTS = {"cg": "F_CG", "cs": "F_CS", "load": "F_L", "lin": "F_LIN", "cgc": "F_CAS", "csc": "F_CAS",
         "rb_cg": "F_RG", "rb_cs": "F_RG", "rg_cg": "F_RG", "rg_cs": "F_RG"}


def noise_factor(halves, freq, temp_c):
    """The Result of two half circuits ({inp: Half, inn: Half}) at freq (Hz), devices at temp_c (C)."""
    freq = np.asarray(freq, dtype=float)
    if set(halves) != set(SIDES):
        raise ModelError(f"half circuits {sorted(halves)}, not {sorted(SIDES)}")
    if not temp_c + 273.15 > 0:
        raise ModelError(f"temperature {temp_c} C is not above 0 K")
    for side, h in halves.items():
        check_half(side, h, freq)
    kt = K_B * (temp_c + 273.15)
    jw = 2j * np.pi * freq
    tr = {side: transfers(h) for side, h in halves.items()}
    sign = {"inp": 1, "inn": -1}                     # i_od = i(outp) - i(outn)
    # i_od per unit current into each input: -P on its own side (a current into the opposite input is one out
    # of this side's input in the differential half circuit)
    h_input = {side: -sign[side] * tr[side].p for side in SIDES}
    source = sum(4 * K_B * T0 * np.abs(tr[s].p) ** 2 / halves[s].r for s in SIDES)
    parts = {name: np.zeros(freq.shape) for name in PARTS}
    for side, h in halves.items():
        t, s = tr[side], sign[side]
        channel = {"cg": s * t.h_cg, "cs": s * t.h_cs}
        cascode = {"cg": s * t.h_cgc, "cs": s * t.h_csc}
        gain = {"cg": t.a5, "cs": t.a7}
        d_total = {"cg": t.d1, "cs": t.d3}
        volts = {role: gate_volts(g, getattr(h, role).rg) for role, g in h.gates.items()}
        roles = [role for role in ("cg", "cs") if role in h.gates and role in h.drains]
        h_gate = {role: gate_out(h.gates[role], getattr(h, role).gm, channel[role], h_input, *volts[role][0])
                  for role in roles}

        def feedback(inject, direct):
            """drain_feedback on both drain nets: `inject` into one ({role: A}), the output's swing on both."""
            return sum(drain_feedback(h.drains[role], d_total[role], t.z_l, h_gate[role], h_input, jw,
                                      inject.get(role, 0), direct) for role in roles)

        draw = s + feedback({}, 1.0) if roles else s              # a current drawn from the output: i_od +-1, its swing
        for role in roles:
            channel[role] = channel[role] + feedback({role: -1}, gain[role])
            cascode[role] = cascode[role] + feedback({role: 1}, 1 - gain[role])
        parts["cg"] += h.cg.noise(freq) * np.abs(channel["cg"]) ** 2
        parts["cs"] += h.cs.noise(freq) * np.abs(channel["cs"]) ** 2
        parts["load"] += 4 * kt / h.r_l * np.abs(draw) ** 2
        parts["lin"] += 4 * kt * np.real(h.y_lin) * np.abs(t.p) ** 2
        # cascodes: channel noise (drawn from the output, into the source net: cascode), and rg's voltage e behind
        # the gate (its line at AC ground): e / (1 + j w rg C_gg) on the internal gate draws (gm - j w C_dg) e from
        # the output and puts (gm + j w C_sg) e into the source net, whose transfer is cascode - draw
        for role, dev in (("cg", h.cgc), ("cs", h.csc)):
            if dev is not None:
                parts[role + "c"] += dev.noise(freq) * np.abs(cascode[role]) ** 2
                if dev.rg > 0:
                    into = cascode[role] - draw
                    h_e = ((dev.gm - jw * dev.c_dg) * draw + (dev.gm + jw * dev.c_sg) * into) / (
                        1 + jw * dev.rg * dev.c_gg)
                    parts[role + "c"] += 4 * kt * dev.rg * np.abs(h_e) ** 2
        for role, g in h.gates.items():
            dev = getattr(h, role)
            if g.r_bias > 0:
                parts["rb_" + role] += 4 * kt / g.r_bias * np.abs(
                    gate_out(g, dev.gm, channel[role], h_input, *volts[role][0])) ** 2
            if dev.rg > 0:
                parts["rg_" + role] += 4 * kt * dev.rg * np.abs(
                    gate_out(g, dev.gm, channel[role], h_input, *volts[role][1])) ** 2
    parts = {name: density / source for name, density in parts.items()}
    terms = {name: sum(parts[p] for p, t in PARTS.items() if t == name) for name in TERMS}
    f = 1 + sum(terms.values())
    # differential EMF E: e = E/2 a half, each half's i_od P e / R in phase; |v(outp) - v(outn)| / (E/2)
    gain = np.abs(sum(tr[s].z_l * tr[s].p / halves[s].r for s in SIDES))
    return Result(freq, 10 * np.log10(f), terms, 20 * np.log10(gain), tr, parts, dict(halves))


# ---------------------------------------------------------------- the inputs from a run's operating point and AC run
@dataclass
class Mosfet:
    """One device at its operating point, terminals in PSP's orientation (d the higher node), bulk at ground."""
    name: str
    group: str
    d: str
    g: str
    s: str
    op: dict           # devices.OP figures

    def caps(self):
        """{(x, y): C}: the current into terminal x is j w sum_y C[x, y] v_y (PSP's cxx, -cxy, with the overlaps
        cgsol, cgdol and the junctions cjs, cjd to the bulk)."""
        o = self.op
        return {("d", "d"): o["cdd"] + o["cgdol"] + o["cjd"], ("d", "g"): -(o["cdg"] + o["cgdol"]),
                ("d", "s"): -o["cds"],
                ("g", "d"): -(o["cgd"] + o["cgdol"]), ("g", "g"): o["cgg"] + o["cgsol"] + o["cgdol"],
                ("g", "s"): -(o["cgs"] + o["cgsol"]),
                ("s", "d"): -o["csd"], ("s", "g"): -(o["csg"] + o["cgsol"]),
                ("s", "s"): o["css"] + o["cgsol"] + o["cjs"]}

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s}


def _value(op, vector):
    try:
        v = float(op[vector][0].real)
    except (KeyError, IndexError, ValueError, TypeError) as err:
        raise ModelError(f"no operating-point value {vector}") from err
    if not math.isfinite(v):
        raise ModelError(f"{vector} is not finite")
    return v


class Run:
    """A netlist at one operating point with its differential AC run: element values, devices, node voltages."""

    def __init__(self, net, op, run, freq):
        self.net = net
        self.freq = np.asarray(freq, dtype=float)
        if self.freq.size == 0 or not np.all(self.freq > 0):
            raise ModelError("no frequencies, or one not above 0 Hz")
        self.jw = 2j * np.pi * self.freq
        self.values = {}
        self.series = {}                                 # {MOS name: its series gate resistor, ohm at the run}
        for e in net.elements:
            if e.kind in ("r", "c", "l", "cmim", "src", "rg"):
                v = _value(op, e.probe)
                if e.kind == "rg":                       # ngspice's resistance is the value at tnom
                    tc1, tc2, temp = (_value(op, f"@{e.name}[{p}]") for p in RG_PROBES)
                    v = devices.Resistor(e.name, e.nodes, v, tc1, tc2).at(temp)
                    self.series[e.member] = v
                if not v > 0:
                    raise ModelError(f"{e.name}: value {v} is not positive")
                self.values[e.name] = v
        self.mosfets = []
        for e in net.mos():
            fig = {p: _value(op, f"@{e.name}[{p}]") for p in devices.OP}
            d, g, s = e.nodes
            dc = {n: (_value(op, f"v({n})") if n in net.nodes else 0.0) for n in (d, s)}
            if dc[s] > dc[d]:
                d, s = s, d                              # PSP reports in its own orientation
            self.mosfets.append(Mosfet(e.name, e.group, d, g, s, fig))
        self.v = {}
        for n in net.nodes:
            try:
                self.v[n] = np.asarray(run[f"v({n})"], dtype=complex)
            except (KeyError, ValueError) as err:
                raise ModelError(f"the AC run has no vector v({n})") from err
            if self.v[n].shape != self.freq.shape or not np.all(np.isfinite(self.v[n])):
                raise ModelError(f"v({n}) of the AC run: not finite, or not at the model's frequencies")
        try:
            self.i_src = np.asarray(run["i(vsrc)"], dtype=complex)
        except (KeyError, ValueError) as err:
            raise ModelError("the AC run has no vector i(vsrc)") from err
        for side in INPUTS:
            if np.any(self.v[side] == 0):
                raise ModelError(f"v({side}) is 0 in the AC run: no differential drive")
        # each half's nets and their mirrors: at -v of each other in the differential half circuit
        self.mirror = {}
        p, n = SIDES["inp"], SIDES["inn"]
        pairs = [("inp", "inn"), (p["out"], n["out"])]
        for role in ("cg", "cs"):
            a, b = self.nets(p[role]), self.nets(n[role])
            pairs += [(a[0], b[0]), (a[1], b[1])]
        for a, b in pairs:
            if a != b:
                self.mirror[a], self.mirror[b] = b, a

    def volts(self, node):
        return self.v.get(node, np.zeros(self.freq.shape, dtype=complex))   # AC ground: 0

    def members(self, name):
        ms = [m for m in self.mosfets if m.group == name]
        if not ms:
            raise ModelError(f"no member of {name} among the run's devices")
        return ms

    def group(self, name):
        """Device of a group, members in parallel (rg: each member's PSP rg and series gate resistor in series,
        their conductances summed)."""
        ms = self.members(name)
        s = {p: sum(m.op[p] for m in ms) for p in ("gm", "gmb", "gds", "sid", "sfl")}
        each = [m.op["rg"] + self.series.get(m.name, 0.0) for m in ms]
        rg = 1 / sum(1 / r for r in each) if all(r > 0 for r in each) else 0.0
        c = [m.caps() for m in ms]
        return Device(s["gm"], s["gmb"], s["gds"], s["sid"], s["sfl"], rg, sum(-x[("d", "g")] for x in c),
                      sum(-x[("s", "g")] for x in c), sum(x[("g", "g")] for x in c))

    def gate_parts(self, name):
        """(PSP's rg, the series gate resistors) of a group, ohm, each with the members in parallel (0: none)."""
        ms = self.members(name)
        kit = [m.op["rg"] for m in ms]
        drawn = [self.series.get(m.name, 0.0) for m in ms]
        return tuple(1 / sum(1 / r for r in rs) if all(r > 0 for r in rs) else 0.0 for rs in (kit, drawn))

    def series_elements(self, name):
        """The rg elements in series with a group's gates."""
        names = {m.name for m in self.members(name)}
        return [e for e in self.net.elements if e.kind == "rg" and e.member in names]

    def nets(self, name):
        """(drain, gate, source) flat nets of a group, its first member's, in PSP's orientation."""
        m = next((m for m in self.mosfets if m.group == name), None)
        if m is None:
            raise ModelError(f"no member of {name} among the run's devices")
        return m.d, m.g, m.s

    def capacitors(self):
        return [(e, self.values[e.name]) for e in self.net.elements if e.kind in ("c", "cmim")]

    def current(self, node, held=False, skip_group=None, hold=()):
        """The capacitive current out of node into its elements per the AC run's voltages (the nets in hold at
        AC ground), or (held) its admittance with every far end held at AC ground but its mirror on the other
        side, at -1 V (the differential half circuit); skip_group: that device group's gate left out."""
        one = np.ones(self.freq.shape, dtype=complex)

        def volts(n):
            if held:
                return one if n == node else (-one if n == self.mirror.get(node) else 0 * one)
            return 0 * one if n in hold else self.volts(n)

        total = np.zeros(self.freq.shape, dtype=complex)
        for e, c in self.capacitors():
            if node in e.nodes:
                total = total + self.jw * c * (volts(node) - volts(e.nodes[1] if e.nodes[0] == node else e.nodes[0]))
        for m in self.mosfets:
            cap = m.caps()
            for t, n in m.terminals().items():
                if n != node or (skip_group and m.group == skip_group and t == "g"):
                    continue
                total = total + self.jw * sum(cap[(t, y)] * volts(ny) for y, ny in m.terminals().items())
        return total

    def couplings(self, node, to):
        """{input: j w C}: the capacitors from node to each input in to."""
        out = {}
        for e, c in self.capacitors():
            if node in e.nodes:
                far = e.nodes[1] if e.nodes[0] == node else e.nodes[0]
                if far in to and far != node:
                    out[far] = out.get(far, 0) + self.jw * c
        return out

    def resistors(self, node):
        """[(element, value, far node)] of the resistors at node."""
        out = []
        for e in self.net.elements:
            if e.kind == "r" and node in e.nodes:
                far = e.nodes[1] if e.nodes[0] == node else e.nodes[0]
                out.append((e, self.values[e.name], far))
        return out

    def at_ground(self, node):
        return node not in self.net.nodes

    def y_lin(self, side):
        """The board's inductor at an input: L in series with its loss R_s to ground, and its shunt R_p."""
        y = np.zeros(self.freq.shape, dtype=complex)
        found = False
        for e in self.net.elements:
            if side not in e.nodes or not e.board:
                continue
            far = e.nodes[1] if e.nodes[0] == side else e.nodes[0]
            if e.kind == "r" and self.at_ground(far):
                y = y + 1 / self.values[e.name]
            elif e.kind == "l":
                series = [(r, v) for r, v, f in self.resistors(far) if self.at_ground(f)]
                others = [x for x in self.net.elements if far in x.nodes and x is not e and x.kind != "r"]
                if len(series) != 1 or others:
                    raise ModelError(f"{e.name}: not an inductor with one series resistor to ground")
                y = y + 1 / (series[0][1] + self.jw * self.values[e.name])
                found = True
            elif e.kind in ("r", "c", "mos"):
                raise ModelError(f"{e.name}: a board element at {side} that the model does not hold")
        if not found:
            raise ModelError(f"no board inductor at {side}")
        return y

    def gate(self, group, inputs_):
        """The Gate of a group's gate net."""
        d, g, s = self.nets(group)
        ms = [m for m in self.mosfets if m.group == group]
        y_dev = sum(self.jw * m.caps()[("g", "g")] for m in ms)
        dev = {}
        if s in inputs_:
            dev[s] = sum(-self.jw * m.caps()[("s", "g")] for m in ms)
        y_ext = self.current(g, held=True, skip_group=group)
        bias = [v for e, v, far in self.resistors(g) if self.at_ground(far)]
        if len(bias) != len(self.resistors(g)):
            raise ModelError(f"{g}: a resistor to a signal net; the model holds bias resistors to AC ground")
        r_bias = 1 / sum(1 / v for v in bias) if bias else 0.0
        y_ext = y_ext + (1 / r_bias if bias else 0)
        return Gate(y_dev, y_ext, r_bias, self.couplings(g, inputs_), dev)

    def between(self, a, b):
        """Capacitance (F) of the capacitors between nets a and b."""
        return sum(c for e, c in self.capacitors() if set(e.nodes) == {a, b} and a != b)

    def drain(self, group, cascode, out, inputs_):
        """The Drain of a group's drain net, the source of its cascode."""
        d, g, s = self.nets(group)
        ms = [m for m in self.mosfets if m.group == group]
        cs = [m for m in self.mosfets if m.group == cascode]
        c_gate = sum(-m.caps()[("g", "d")] for m in ms) + self.between(d, g)
        y_out = sum(m.op["gds"] + self.jw * -m.caps()[("s", "d")] for m in cs) + self.jw * self.between(d, out)
        ext = self.couplings(d, inputs_)
        g_in = {}
        if s in inputs_:
            ext[s] = ext.get(s, 0) + sum(self.jw * -m.caps()[("s", "d")] for m in ms)
            g_in[s] = sum(m.op["gds"] for m in ms)
        y_ac = self.current(d, hold=(out,)) / self.volts(d)      # the output's swing: y_out, common to all
        return Drain(self.current(d, held=True), c_gate, y_out, ext, g_in, y_ac)

    def owners(self):
        """{part: [(element name, its .noise part or None for the whole element)]}: the elements whose noise each
        part of F - 1 (PARTS) models, for the comparison with .noise's list."""
        out = {name: [] for name in PARTS}
        for side, roles in SIDES.items():
            for part, group, sub in (("cg", roles["cg"], "channel"), ("rg_cg", roles["cg"], "rgate"),
                                     ("cs", roles["cs"], "channel"), ("rg_cs", roles["cs"], "rgate"),
                                     ("cgc", roles["cgc"], None), ("csc", roles["csc"], None)):
                out[part] += [(m.name, sub) for m in self.mosfets if m.group == group]
                if part.startswith("rg_") or sub is None:        # the series gate resistors, whole
                    out[part] += [(e.name, None) for e in self.series_elements(group)]
            out["load"] += [(e.name, None) for e, v, far in self.resistors(roles["out"])]
            for e in self.net.elements:
                if e.board and side in e.nodes and e.kind == "r":
                    out["lin"].append((e.name, None))
                elif e.board and side in e.nodes and e.kind == "l":
                    far = e.nodes[1] if e.nodes[0] == side else e.nodes[0]
                    out["lin"] += [(r.name, None) for r, v, f in self.resistors(far)]
            for role in ("cg", "cs"):
                gate = self.nets(roles[role])[1]
                out["rb_" + role] += [(e.name, None) for e, v, far in self.resistors(gate)]
        return out

    def half(self, side):
        """The Half of one input."""
        roles = SIDES[side]
        r = self.values[roles["src"]]
        d1, g1, s1 = self.nets(roles["cg"])
        d3, g3, s3 = self.nets(roles["cs"])
        d5, _, s5 = self.nets(roles["cgc"])
        d7, _, s7 = self.nets(roles["csc"])
        out = roles["out"]
        if s1 != side or d1 != s5 or d3 != s7 or d5 != out or d7 != out or not self.at_ground(s3):
            raise ModelError(f"{side}: M1-M8 are not the CG, CS and cascode devices of this half circuit")
        own = -self.volts(side)            # the half circuit's opposite input: -v(own input) (differential drive)
        inputs_ = np.maximum(abs(self.volts("inp")), abs(self.volts("inn")))
        for gate in (g1, g3):
            if np.any(abs(self.volts(gate)) > K_MAX * inputs_):
                raise ModelError(f"{gate}: over {K_MAX} times the inputs' voltage: not a capacitive divider")
        loads = [v for e, v, far in self.resistors(out) if self.at_ground(far)]
        if not loads or len(loads) != len(self.resistors(out)):
            raise ModelError(f"{out}: no load resistor, or a resistor to a signal net")
        return Half(r=r, k=self.volts(g1) / own, k_c=self.volts(g3) / own, y_lin=self.y_lin(side),
                    y_c=self.current(side) / self.volts(side),
                    cg=self.group(roles["cg"]), cs=self.group(roles["cs"]), cgc=self.group(roles["cgc"]),
                    csc=self.group(roles["csc"]), r_l=1 / sum(1 / v for v in loads),
                    swing=self.volts(d1) / self.volts(side),
                    y_out=self.current(out) / self.volts(out),
                    drains={"cg": self.drain(roles["cg"], roles["cgc"], out, INPUTS),
                            "cs": self.drain(roles["cs"], roles["csc"], out, INPUTS)},
                    gates={"cg": self.gate(roles["cg"], INPUTS), "cs": self.gate(roles["cs"], INPUTS)})

    def y_ac(self, side):
        """The macro's admittance at an input in the AC run: the source's current less the board's."""
        i = -self.i_src if side == "inp" else self.i_src            # into inp, out of inn
        return (i - self.y_lin(side) * self.volts(side)) / self.volts(side)


def evaluate(net, op, runs, temp_c, freq):
    """The model's Result at one operating point; runs: [the differential AC run] (a second run is not read)."""
    if not runs:
        raise ModelError("the differential AC run is needed")
    run = Run(net, op, runs[0], freq)
    run.temp_c = float(temp_c)
    halves = {side: run.half(side) for side in INPUTS}
    res = noise_factor(halves, run.freq, temp_c)
    res.run = run
    return res
