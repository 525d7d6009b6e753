# ==============================================================================================================
# model: SIENCA's noise factor by nodal analysis
# ==============================================================================================================
"""Starting point: the wideband noise-cancelling LNA with capacitive cross-coupling for LTE receivers, section 2,
equations (1)-(6); the differential cancellation k_c gm_CS Z_s = 1 (review case R4) replaces its half-circuit one."""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sienca import devices

K_B = 1.380649e-23          # J/K
T0 = 290.0                  # K, the source's noise temperature in NF
ROOT = Path(__file__).resolve().parent.parent


class ModelError(ValueError):
    """An input of the model is missing, not finite or out of its range, or the netlist cannot be modelled."""


# ---------------------------------------------------------------- what the model holds, and why
# Bench nets at AC ground: the ground and the supply.
GROUND = ("0", "vdd")
# sienca's nets at AC ground: the bias lines (vbcg and vbcs reach the gates only through 8 kohm; every signal on
# them and on vcas is common-mode, which the differential output rejects) and the enable lines (static levels).
BIAS_NETS = ("vcas", "vbcg", "vbcs", "ena", "enb")
# Cell not modelled: the bias, whose nets are the bias lines. The power-down network's pull-downs are off devices
# on the gate nets, modelled as such.
SKIPPED_CELLS = ("sienca_bias",)
# Kit cells that touch no signal net: the enable buffer of the fixture.
SKIPPED_KIT = ("sg13g2_buf_1",)
# The differential source of benches/source.inc: its two resistors, the floating EMF between them.
SOURCE = ("rsp", "rsn")
INPUTS = ("inp", "inn")
OUTPUTS = ("outp", "outn")
MOS = devices.MOS
# Gate groups whose coupling to the two inputs the AC run gives: CG pair, CS pair.
COUPLED = ("XM1", "XM2", "XM3", "XM4")
OPPOSITE = {"XM1": "inn", "XM2": "inp", "XM3": "inn", "XM4": "inp"}


# ---------------------------------------------------------------- the netlist, flattened
@dataclass
class Element:
    name: str          # ngspice's flat name, as .noise lists it
    kind: str          # r, c, l, mos, cmim
    nodes: tuple       # flat nets
    probe: str = ""    # the operating-point vector of its value (r, c, l)
    group: str = ""    # mos: the schematic device (XM1 ...) or its own name
    board: bool = False   # an element of the bench (fixture), not of the macro


@dataclass
class Netlist:
    elements: list
    nodes: list        # the modelled nets (AC ground left out), inputs and outputs first
    groups: dict       # devices.core_groups
    gates: dict        # {XM1: gate net} of the coupled groups

    def mos(self):
        return [e for e in self.elements if e.kind == "mos"]

    def probes(self):
        """Operating-point vectors: element values, each MOS's figures, each node's DC voltage."""
        out = [e.probe for e in self.elements if e.probe]
        out += [f"@{e.name}[{p}]" for e in self.mos() for p in devices.OP]
        return out + [f"v({n})" for n in self.nodes]

    def ac_vectors(self):
        return [f"v({n})" for n in self.nodes] + ["i(vsrc)"]


def _flat(path, net):
    return net if not path else f"{path}.{net}"


def flatten(cells_text, top_text, bench_texts, groups):
    """Elements of the bench (fixture, source) and of the macro below it, with flat net names (xdut.gcgp ...),
    and the modelled nodes: the nets reached from the inputs and outputs through them."""
    library = cells_text + "\n" + top_text
    members = {m.upper(): name for name, gr in groups.items() for m in gr.members}
    out = []

    def walk(items, path, nets, board):
        for name, nodes, model, params in items:
            flat = [nets.get(n, _flat(path, n)) for n in nodes]
            inst = _flat(path, name.lower())
            kind = name[0].lower()
            if kind in "rcl" and name.lower() in SOURCE and not path:
                out.append(Element(name.lower(), "src", tuple(flat[:2]), f"@{name.lower()}[resistance]"))
            elif kind in "rcl":
                what = {"r": "resistance", "c": "capacitance", "l": "inductance"}[kind]
                ng = (f"{kind}.{inst}" if path else name.lower())
                out.append(Element(ng, kind, tuple(flat[:2]), f"@{ng}[{what}]", board=board))
            elif kind in "vi":
                continue
            elif kind == "x" and model in MOS:
                group = members.get(name.upper(), "") if path.endswith("xcore") else ""
                ng = f"n.{inst}.n{model}"
                out.append(Element(ng, "mos" if model == "sg13_lv_nmos" else "pmos", tuple(flat[:3]),
                                   group=group or ng, board=board))
            elif kind == "x" and model == "rppd":
                ng = f"n.{inst}.nr1"
                out.append(Element(ng, "r", tuple(flat[:2]), f"@{ng}[r_dc]", board=board))
            elif kind == "x" and model == "cap_cmim":
                ng = f"c.{inst}.c1"          # value printed, never used: the AC runs give the coupling; its 55 mohm
                                             # series R is left out (0.3 % of F - 1 in .noise's list)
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
    signal = [e for e in out if e.kind != "src"]
    reached, todo = set(), list(INPUTS + OUTPUTS)
    while todo:
        net = todo.pop()
        if net in reached or net in ground:
            continue
        reached.add(net)
        todo += [n for e in signal if net in e.nodes for n in e.nodes]
    kept = [e for e in out if e.kind == "src" or any(n in reached for n in e.nodes)]
    for e in kept:
        if e.kind == "pmos":
            raise ModelError(f"{e.name}: a pMOS on a signal net; the model holds nMOS only")
    nodes = list(INPUTS + OUTPUTS) + sorted(reached - set(INPUTS + OUTPUTS))
    gates = {}
    for name in COUPLED:
        if name not in groups:
            raise ModelError(f"no device {name} in the core")
        gates[name] = "xdut." + groups[name].nets[1]
    for src in SOURCE:
        if not any(e.name == src for e in kept):
            raise ModelError(f"no source resistor {src} in the bench")
    return Netlist(kept, nodes, groups, gates)


def netlist_for_run(cell_files, groups, top=ROOT / "netlist" / "sienca.sp",
                    bench=(ROOT / "benches" / "fixture.inc", ROOT / "benches" / "source.inc")):
    """flatten() of the files a run includes."""
    try:
        cells = "\n".join(Path(f).read_text() for f in cell_files)
        return flatten(cells, Path(top).read_text(), [Path(b).read_text() for b in bench], groups)
    except (OSError, devices.NetlistError) as err:
        raise ModelError(str(err)) from err


# ---------------------------------------------------------------- the circuit at one operating point
@dataclass
class Mosfet:
    """One device at its operating point, terminals in its own orientation (d the higher node), bulk at ground."""
    name: str
    group: str
    d: str
    g: str
    s: str
    op: dict           # devices.OP figures
    board: bool = False


@dataclass
class Circuit:
    freq: np.ndarray
    temp_c: float
    nodes: list
    r_source: float                                  # ohm, RSP + RSN
    passives: list = field(default_factory=list)     # (name, kind, a, b, value, board)
    mosfets: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)        # {XM1: gate net} of the coupled groups
    couplings: dict = field(default_factory=dict)    # {gate net: (y to inp, y to inn)}, arrays over freq
    cmim: dict = field(default_factory=dict)         # {name: (plus, minus, C)}: the kit's value, for the print


def _value(op, vector):
    try:
        v = float(op[vector][0].real)
    except (KeyError, IndexError, ValueError, TypeError) as err:
        raise ModelError(f"no operating-point value {vector}") from err
    if not math.isfinite(v):
        raise ModelError(f"{vector} is not finite")
    return v


def circuit_at(net, op, temp_c, freq):
    """The Circuit of a netlist at one operating point (op: vectors by name), couplings still empty."""
    freq = np.asarray(freq, dtype=float)
    src = [_value(op, e.probe) for e in net.elements if e.kind == "src"]
    circ = Circuit(freq, float(temp_c), list(net.nodes), sum(src), gates=dict(net.gates))
    for e in net.elements:
        if e.kind in ("r", "c", "l"):
            v = _value(op, e.probe)
            if not v > 0:
                raise ModelError(f"{e.name}: value {v} is not positive")
            circ.passives.append((e.name, e.kind, *e.nodes, v, e.board))
        elif e.kind == "cmim":
            circ.cmim[e.name] = (*e.nodes, _value(op, e.probe))
        elif e.kind == "mos":
            fig = {p: _value(op, f"@{e.name}[{p}]") for p in devices.OP}
            d, g, s = e.nodes
            dc = {n: (_value(op, f"v({n})") if n in net.nodes else 0.0) for n in (d, s)}
            if dc[s] > dc[d]:
                d, s = s, d                              # PSP reports in its own orientation
            circ.mosfets.append(Mosfet(e.name, e.group, d, g, s, fig, e.board))
    check(circ)
    return circ


def check(circ):
    """Raise ModelError for an input the model cannot use."""
    if circ.freq.size == 0 or not np.all(circ.freq > 0):
        raise ModelError("no frequencies, or one not above 0 Hz")
    if not circ.r_source > 0:
        raise ModelError(f"source resistance {circ.r_source} is not positive")
    if not circ.temp_c + 273.15 > 0:
        raise ModelError(f"temperature {circ.temp_c} C is not above 0 K")
    for m in circ.mosfets:
        for p in devices.OP:
            if p not in m.op or not math.isfinite(m.op[p]):
                raise ModelError(f"{m.name}: no finite {p}")
        scale = m.op["gm"] + m.op["gds"]
        if m.op["gm"] < -1e-6 * scale or m.op["gds"] < 0 or m.op["sid"] < 0 or m.op["rg"] < 0:
            raise ModelError(f"{m.name}: negative gm, gds, sid or rg")   # gm of a device at V_DS = 0: about 0


# ---------------------------------------------------------------- nodal analysis
class Nodal:
    """Y v = I over every frequency at once: Y[f] is the nodal admittance matrix, ground left out."""

    def __init__(self, nodes, freq):
        self.index = {n: i for i, n in enumerate(nodes)}
        self.jw = 2j * np.pi * np.asarray(freq)
        self.y = np.zeros((len(freq), len(nodes), len(nodes)), dtype=complex)

    def at(self, name):
        return self.index.get(name)                      # None: ground

    def admittance(self, a, b, y):
        """y between a and b."""
        self.transadmittance(a, b, a, b, y)

    def transadmittance(self, a, b, c, d, g):
        """A current g (v_c - v_d) from a to b through the element."""
        ia, ib, ic, id_ = (self.at(n) for n in (a, b, c, d))
        for row, sr in ((ia, 1), (ib, -1)):
            for col, sc in ((ic, 1), (id_, -1)):
                if row is not None and col is not None:
                    self.y[:, row, col] += sr * sc * g


def stamp_mosfet(nodal, m):
    """i_d = gm v_gs + gds v_ds + gmb v_bs with v_b = 0; charges' derivatives C_xy = -dQ_x/dV_y (PSP's cxy, x != y)
    with the overlaps (cgsol, cgdol) and junctions (cjs, cjd) beside them; rg from g to the internal gate."""
    o = m.op
    gi = internal_gate(m)
    if gi != m.g:
        nodal.admittance(m.g, gi, 1 / o["rg"])
    t = {"d": m.d, "g": gi, "s": m.s}
    cap = {
        ("d", "d"): o["cdd"] + o["cgdol"] + o["cjd"], ("d", "g"): -(o["cdg"] + o["cgdol"]), ("d", "s"): -o["cds"],
        ("g", "d"): -(o["cgd"] + o["cgdol"]), ("g", "g"): o["cgg"] + o["cgsol"] + o["cgdol"],
        ("g", "s"): -(o["cgs"] + o["cgsol"]),
        ("s", "d"): -o["csd"], ("s", "g"): -(o["csg"] + o["cgsol"]), ("s", "s"): o["css"] + o["cgsol"] + o["cjs"],
    }
    for (x, y), c in cap.items():
        ix, iy = nodal.at(t[x]), nodal.at(t[y])
        if ix is not None and iy is not None:
            nodal.y[:, ix, iy] += nodal.jw * c
    nodal.transadmittance(m.d, m.s, gi, m.s, o["gm"])              # gm v_gs
    nodal.transadmittance(m.d, m.s, m.d, m.s, o["gds"])            # gds v_ds
    nodal.transadmittance(m.d, m.s, m.s, "0", -o["gmb"])           # gmb v_bs = -gmb v_s
    return gi


def internal_gate(m):
    """The node behind the gate electrode's rg (the gate itself where rg is 0)."""
    return f"{m.name}#g" if m.op["rg"] > 0 else m.g


def build(circ, with_couplings=True, only=None):
    """Nodal matrices of the circuit; only(element name, board) may leave elements out (the LNA alone, say):
    the nodes stay the same. Returns (nodal, noise sources [(name, a, b, S(f) in A^2/Hz)])."""
    inner = [internal_gate(m) for m in circ.mosfets if internal_gate(m) != m.g]
    nodal = Nodal(circ.nodes + inner, circ.freq)
    kt = K_B * (circ.temp_c + 273.15)
    noise = []
    keep = only or (lambda name, board: True)
    if keep("source", False):
        nodal.admittance("inp", "inn", 1 / circ.r_source)
    for name, kind, a, b, value, board in circ.passives:
        if not keep(name, board):
            continue
        y = {"r": 1 / value, "c": nodal.jw * value, "l": 1 / (nodal.jw * value)}[kind]
        nodal.admittance(a, b, y)
        if kind == "r":
            noise.append((name, a, b, np.full(circ.freq.shape, 4 * kt / value)))
    for m in circ.mosfets:
        if not keep(m.name, m.board):
            continue
        gi = stamp_mosfet(nodal, m)
        noise.append((m.name, m.d, m.s, m.op["sid"] + m.op["sfl"] / circ.freq))       # channel: white and 1/f
        if m.op["rg"] > 0:
            noise.append((m.name, m.g, gi, np.full(circ.freq.shape, 4 * kt / m.op["rg"])))
    if with_couplings:
        for gate, (y_p, y_n) in circ.couplings.items():
            if keep("coupling", False):
                nodal.admittance(gate, "inp", y_p)
                nodal.admittance(gate, "inn", y_n)
    return nodal, noise


@dataclass
class Result:
    freq: np.ndarray
    nf_db: np.ndarray
    shares: dict        # {element or group: its part of F - 1, array over freq}
    gain_db: np.ndarray
    y_lna: dict         # {inp, inn: the macro's admittance at that input, differential drive}

    def rin(self, side):
        return 1 / self.y_lna[side].real

    def cin(self, side):
        return self.y_lna[side].imag / (2 * np.pi * self.freq)


def solve(circ):
    """F(f) = 1 + sum_k S_k |z_a - z_b|^2 / (4 k T0 / R_s |z_inp - z_inn|^2), z the adjoint of the output
    v(outp) - v(outn): the reference's equation (5) with every element's transfer found by the nodal analysis."""
    if len(circ.couplings) != len(COUPLED):
        raise ModelError(f"couplings of {len(circ.couplings)} gates, not {len(COUPLED)}: the AC run is needed")
    nodal, noise = build(circ)
    n = nodal.y.shape[1]
    c = np.zeros(n)
    c[nodal.at("outp")], c[nodal.at("outn")] = 1, -1
    try:
        z = np.linalg.solve(np.swapaxes(nodal.y, 1, 2), np.broadcast_to(c, (len(circ.freq), n))[..., None])[..., 0]
    except np.linalg.LinAlgError as err:
        raise ModelError(f"the nodal matrix is singular: {err}") from err

    def h2(a, b):
        za = z[:, nodal.at(a)] if nodal.at(a) is not None else 0
        zb = z[:, nodal.at(b)] if nodal.at(b) is not None else 0
        return np.abs(za - zb) ** 2

    source = 4 * K_B * T0 / circ.r_source * h2("inp", "inn")
    shares = {}
    group = {m.name: m.group for m in circ.mosfets}
    for name, a, b, s in noise:
        key = group.get(name, name)
        shares[key] = shares.get(key, 0) + s * h2(a, b) / source
    f = 1 + sum(shares.values())
    # differential drive: EMF 1 V behind R_s (a Norton current 1/R_s into inp, out of inn)
    i = np.zeros((len(circ.freq), n), dtype=complex)
    i[:, nodal.at("inp")], i[:, nodal.at("inn")] = 1 / circ.r_source, -1 / circ.r_source
    v = np.linalg.solve(nodal.y, i[..., None])[..., 0]
    gain = np.abs(v[:, nodal.at("outp")] - v[:, nodal.at("outn")]) / 0.5
    lna, _ = build(circ, only=lambda name, board: not board and name != "source")
    y_lna = {}
    for side in INPUTS:
        k = nodal.at(side)
        cur = np.einsum("fj,fj->f", lna.y[:, k, :], v)
        y_lna[side] = cur / v[:, k]
    return Result(circ.freq, 10 * np.log10(f), shares, 20 * np.log10(gain), y_lna)


# ---------------------------------------------------------------- couplings from the AC run
def couplings(circ, runs, injections=({}, {})):
    """Admittances from each coupled gate net to inp and to inn, at each frequency, from two AC runs with
    independent drives (runs: [{node: complex array over freq}]; injections: [{node: A}], the test currents of
    each run): KCL at the gate,
        Y_p (v_g - v_inp) + Y_n (v_g - v_inn) = I_g - (Y_rest v)_g,
    Y_rest every other element at the gate (devices with rg folded in, gate resistor, pull-down, wiring)."""
    if len(runs) != 2:
        raise ModelError("two AC runs are needed for the couplings")
    nodal, _ = build(circ, with_couplings=False)
    n_ext = len(circ.nodes)
    y = nodal.y
    if y.shape[1] > n_ext:                              # fold the internal gate nodes into their terminals
        a, b = y[:, :n_ext, :n_ext], y[:, :n_ext, n_ext:]
        y = a - b @ np.linalg.solve(y[:, n_ext:, n_ext:], y[:, n_ext:, :n_ext])
    volts = []
    for run in runs:
        try:
            volts.append(np.stack([np.asarray(run[f"v({n})"], dtype=complex) for n in circ.nodes], axis=1))
        except KeyError as err:
            raise ModelError(f"the AC run has no vector {err}") from err
    if any(v.shape[0] != len(circ.freq) for v in volts):
        raise ModelError("the AC runs' frequencies differ from the model's")
    ip, inn = circ.nodes.index("inp"), circ.nodes.index("inn")
    out = {}
    for gate in circ.gates.values():
        k = circ.nodes.index(gate)
        a = np.stack([np.stack([v[:, k] - v[:, ip], v[:, k] - v[:, inn]], axis=1) for v in volts], axis=1)
        rhs = np.stack([inj.get(gate, 0) - np.einsum("fj,fj->f", y[:, k, :], v)
                        for v, inj in zip(volts, injections)], axis=1)
        try:
            yy = np.linalg.solve(a, rhs[..., None])[..., 0]
        except np.linalg.LinAlgError as err:
            raise ModelError(f"{gate}: the two AC runs do not separate its couplings: {err}") from err
        out[gate] = (yy[:, 0], yy[:, 1])
    return out


def model_circuit(net, op, runs, temp_c, freq, injections=({}, {})):
    """The circuit of a run at one operating point, couplings from its two AC runs (the differential source; 1 A
    into each coupled gate)."""
    circ = circuit_at(net, op, temp_c, freq)
    circ.couplings = couplings(circ, runs, injections)
    return circ


def evaluate(net, op, runs, temp_c, freq):
    """The model's Result at one operating point: runs are the AC runs of the trim deck, the differential one
    first, then one with 1 A into each of net.gates where net.gates is not empty."""
    injections = ({}, dict.fromkeys(net.gates.values(), 1.0))
    circ = model_circuit(net, op, runs, temp_c, freq, injections)
    res = solve(circ)
    res.circuit = circ
    return res


# ---------------------------------------------------------------- figures of the AC run beside the model's
def ac_y_lna(circ, run):
    """The macro's admittance at each input in the differential AC run: the source current less the board's."""
    nodal, _ = build(circ, with_couplings=False, only=lambda name, board: board and name != "source")
    v = np.stack([np.asarray(run[f"v({n})"], dtype=complex) for n in circ.nodes], axis=1)
    i_src = -np.asarray(run["i(vsrc)"], dtype=complex)             # into inp, out of inn
    n = len(circ.nodes)
    out = {}
    for side, sign in (("inp", 1), ("inn", -1)):
        k = circ.nodes.index(side)
        board = np.einsum("fj,fj->f", nodal.y[:, k, :n], v)
        out[side] = (sign * i_src - board) / v[:, k]
    return out


def k_factors(circ, run, f_index):
    """k (CG) and k_c (CS) of each side in the differential AC run: the gate's voltage over the opposite input's."""
    out = {}
    for name, gate in circ.gates.items():
        out[name] = complex(run[f"v({gate})"][f_index] / run[f"v({OPPOSITE[name]})"][f_index])
    return out

