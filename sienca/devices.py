# ==============================================================================================================
# devices: M1-M8 of sienca_core found by their terminal nets
# ==============================================================================================================
"""M1-M8 of sienca_core found by their terminal nets, in a schematic or an extracted netlist; a gate reached through a
resistor in series (the drawn gate path of `make extract`, sienca/gate_path.py) is followed to its labelled net."""
import re
from dataclasses import dataclass, field
from pathlib import Path

# ---------------------------------------------------------------- names, probes and units
ROOT = Path(__file__).resolve().parent.parent
CORE = "sienca_core"
CORE_PATH = "xdut.xcore"            # the core's instance path in every bench (benches/fixture.inc, netlist/sienca.sp)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIDTH_TOL = 0.01                    # a group's total width against the schematic's
TNOM = 27.0                         # C: ngspice's default tnom; neither signoff's header nor ngspice.header_at sets one
# PSP's operating point, in its own orientation (drain the higher node of an nMOS)
OP = ("vds", "vdss", "ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "css", "csg", "csd",
      "cgsol", "cgdol", "cjs", "cjd", "rg", "sid", "sfl")
SUMMED = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "css", "csg", "csd", "cgsol",
          "cgdol", "cjs", "cjd", "sid", "sfl")
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """The netlist cannot be read, or its devices do not make up M1-M8."""


# ---------------------------------------------------------------- netlist text
def spice_number(text):
    """A SPICE number with an optional scale suffix (case-insensitive, unit letters after it ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * UNITS.get(m.group(2) or "", 1.0)


def _lines(text):
    """Logical lines: comments dropped ('*' lines, '$' or ';' tails), '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def parse_subckt(text, subckt):
    """(ports, instances) of one .subckt; instances {NAME: {'nodes', 'model', 'kind', numeric params}}.

    'kind' is the first letter of the instance (x for a subcircuit, m for a MOSFET ...). A missing subckt, or an
    X or M line without nodes and model, raises NetlistError.
    """
    inside, ports, devices = False, None, {}
    for line in _lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
            ports = [w.lower() for w in words[2:] if "=" not in w]
        elif key == ".ends" and inside:
            inside = False
        elif inside and key[0] in "xm":
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes and model: {line!r}")
            params = {}
            for w in words[1:]:
                if "=" in w:
                    k, v = w.lower().split("=", 1)
                    if not v.startswith(("{", "'")):
                        try:
                            params[k] = spice_number(v)
                        except ValueError as err:
                            raise NetlistError(f"{words[0]}: {err}") from err
            devices[words[0].upper()] = {"nodes": [n.lower() for n in positional[:-1]],
                                         "model": positional[-1].lower(), "kind": key[0], **params}
    if ports is None:
        raise NetlistError(f"no .subckt {subckt} found")
    return ports, devices


def elements(text, subckt=None):
    """Element lines [(NAME, nodes, model or value, {param: text})] of one .subckt, or of the lines outside every
    .subckt (subckt None). Nodes are the words before the first 'key=' or brace, the last of them the model or
    value; raise NetlistError for a named .subckt that is not there."""
    inside, found, out = None, subckt is None, []
    for line in _lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() if len(words) > 1 else ""
            found = found or inside == (subckt or "").lower()
            continue
        if key == ".ends":
            inside = None
            continue
        if key.startswith(".") or inside != (subckt.lower() if subckt else None):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) < 2:
            raise NetlistError(f"element without nodes: {line!r}")
        out.append((words[0].upper(), [n.lower() for n in positional[:-1]], positional[-1].lower(), params))
    if not found:
        raise NetlistError(f"no .subckt {subckt} found")
    return out


def parse_instances(text, subckt):
    """Instances of one .subckt (parse_subckt without the ports)."""
    return parse_subckt(text, subckt)[1]


# ---------------------------------------------------------------- resistors in series with a gate
@dataclass
class Resistor:
    """A two-terminal resistor: its nets (the labelled one first), its value at TNOM and ngspice's tc1 and tc2."""
    name: str
    nodes: tuple
    r: float
    tc1: float = 0.0
    tc2: float = 0.0

    def at(self, temp_c):
        """ohm at temp_c (C), as ngspice takes it: r (1 + tc1 dT + tc2 dT^2), dT from TNOM."""
        dt = temp_c - TNOM
        return self.r * (1 + self.tc1 * dt + self.tc2 * dt * dt)


def gate_resistors(text, subckt=CORE):
    """{MOS name: Resistor} of the MOS whose gate net is a resistor's far end alone: a net that is no port, on
    exactly one resistor and on nothing else but MOS gates and capacitors. Resistor.nodes: (the other end, the
    gate's net). A resistor's value or tc that is not a number raises NetlistError."""
    ports, _ = parse_subckt(text, subckt)
    on = {}                                        # net: [(element, role)]
    res = {}
    for name, nodes, model, params in elements(text, subckt):
        kind = name[0].lower()
        if kind in "xm" and model in MOS and len(nodes) == 4:
            roles = ("diffusion", "gate", "diffusion", "diffusion")
        elif kind == "r" and len(nodes) == 2:
            roles = ("r", "r")
            try:
                res[name] = (tuple(nodes), spice_number(model),
                             *(spice_number(params.get(k, "0")) for k in ("tc1", "tc2")))
            except ValueError as err:
                raise NetlistError(f"{name}: {err}") from err
        elif kind == "c":
            roles = ("c",) * len(nodes)
        else:
            roles = ("other",) * len(nodes)
        for n, role in zip(nodes, roles):
            on.setdefault(n, []).append((name, role))
    out = {}
    for net, users in on.items():
        rs = [e for e, role in users if role == "r"]
        gates = [e for e, role in users if role == "gate"]
        if net in ports or len(rs) != 1 or not gates or any(r not in ("gate", "c", "r") for _, r in users):
            continue
        nodes, r, tc1, tc2 = res[rs[0]]
        far = nodes[1] if nodes[0] == net else nodes[0]
        if far == net:
            continue
        for g in gates:
            out[g] = Resistor(rs[0], (far, net), r, tc1, tc2)
    return out


# ---------------------------------------------------------------- groups
@dataclass
class Group:
    """One schematic device (M1 ...) and the extracted devices that make it up."""
    name: str
    gate: str
    diffusion: tuple
    width: float                                  # m, the schematic's total
    members: list = field(default_factory=list)   # extracted instance names
    nets: tuple = ()                              # drain, gate, source in the netlist's names
    series: dict = field(default_factory=dict)    # {member: Resistor} between the gate net and the member's gate


def probe(member, param):
    """ngspice name of an operating-point parameter of one core device (the kit's MOS is a subcircuit around
    its PSP instance N<model>)."""
    return f"@n.{CORE_PATH}.{member.lower()}.nsg13_lv_nmos[{param}]"


def _net(name):
    """A net's own name: an RC extraction's pieces NET__1, NET__2 ... belong to NET."""
    return name.split("__")[0]


def _mos(devices, series=None):
    """{name: (drain, gate, source, width)} of the sg13_lv MOS among devices (nodes d g s b); a gate behind a
    resistor in series (series: gate_resistors()) on the resistor's other end."""
    out = {}
    for name, dev in devices.items():
        if dev["model"] in MOS:
            if len(dev["nodes"]) != 4 or "w" not in dev:
                raise NetlistError(f"{name}: a MOS needs four nodes and a width")
            d, g, s, _ = dev["nodes"]
            if series and name in series:
                g = series[name].nodes[0]
            out[name] = (_net(d), _net(g), _net(s), dev["w"] * dev.get("m", 1.0))
    return out


def group(schematic_text, netlist_text, subckt=CORE):
    """The schematic's MOS devices, each with the extracted devices on its gate net and its two diffusion nets
    (drain and source in either order); a device whose gate sits behind a resistor in series (gate_resistors())
    is on the resistor's other end, the resistor in its group's series. Ports keep their names; an internal net
    of the schematic (M1's drain, say) is found through the devices that share it. Raise NetlistError for an
    empty group, a group whose total width is more than 1 % off the schematic's, or a device that could join two
    groups."""
    ports, sch = parse_subckt(schematic_text, subckt)
    ext_ports, ext = parse_subckt(netlist_text, subckt)
    if ext_ports != ports:
        raise NetlistError(f"{subckt}: ports {ext_ports} differ from the schematic's {ports}")
    series = gate_resistors(netlist_text, subckt)
    sch, ext = _mos(sch), _mos(ext, series)
    nets = {p: p for p in ports}                       # schematic net -> netlist net
    groups, todo = {}, dict(sch)
    while todo:
        progress = False
        for name, (d, g, s, w) in list(todo.items()):
            if g not in nets or (d not in nets and s not in nets):
                continue
            known, other = (d, s) if d in nets else (s, d)
            cands = [e for e, (ed, eg, es, _) in ext.items() if eg == nets[g] and nets[known] in (ed, es)]
            far = {ext[e][2] if ext[e][0] == nets[known] else ext[e][0] for e in cands}
            if other in nets:
                cands = [e for e in cands if {ext[e][0], ext[e][2]} == {nets[known], nets[other]}]
            elif len(far) == 1 and next(iter(far)) not in nets.values():
                nets[other] = next(iter(far))
            else:
                continue                               # ambiguous yet: wait for another device to name the net
            groups[name] = Group(name, g, (d, s), w, sorted(cands), (nets[d], nets[g], nets[s]),
                                 {e: series[e] for e in sorted(cands) if e in series})
            del todo[name]
            progress = True
        if not progress:
            raise NetlistError(f"{subckt}: no extracted devices found for {sorted(todo)}")
    seen = {}
    for gr in groups.values():
        if not gr.members:
            raise NetlistError(f"{subckt}: {gr.name} has no extracted device")
        total = sum(ext[m][3] for m in gr.members)
        if abs(total / gr.width - 1) > WIDTH_TOL:
            raise NetlistError(f"{subckt}: {gr.name} is {total * 1e6:.3f} um wide in the netlist, "
                               f"{gr.width * 1e6:.3f} um in the schematic")
        for m in gr.members:
            if m in seen:
                raise NetlistError(f"{subckt}: {m} belongs to {seen[m]} and {gr.name}")
            seen[m] = gr.name
    return groups


def core_groups(netlist_path, schematic_path=ROOT / "netlist" / f"{CORE}.sp"):
    """Groups of M1-M8 (names XM1 ... XM8 as the schematic gives them) in the netlist a bench simulates."""
    try:
        return group(Path(schematic_path).read_text(), Path(netlist_path).read_text())
    except OSError as err:
        raise NetlistError(str(err)) from err


def probes(groups, params=OP):
    """Every probe that the groups' figures need."""
    return [probe(m, p) for gr in groups.values() for m in gr.members for p in params]


def figures(groups, op):
    """{device: {param: value}} from an operating-point plot (vectors by probe name): summed currents,
    conductances and capacitances, and the least V_DS - V_DSsat of the members ('headroom', V)."""
    out = {}
    for name, gr in groups.items():
        val = {p: 0.0 for p in SUMMED}
        margins = []
        for m in gr.members:
            for p in SUMMED:
                val[p] += float(op[probe(m, p)][0].real)
            margins.append(abs(float(op[probe(m, "vds")][0].real)) - float(op[probe(m, "vdss")][0].real))
        val["headroom"] = min(margins)
        out[name] = val
    return out


def headroom_mv(groups, op):
    """Least V_DS - V_DSsat over M1-M8, mV (the plan asks >= 50 mV), and the device that has it."""
    fig = figures(groups, op)
    worst = min(fig, key=lambda n: fig[n]["headroom"])
    return 1e3 * fig[worst]["headroom"], worst
