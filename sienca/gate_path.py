# ==============================================================================================================
# gate_path: the drawn gate path resistors in series with M1-M8's gates of the merged extraction
# ==============================================================================================================
"""`python -m sienca.gate_path IN OUT` (make extract): the merged extraction IN with each of M1-M8's drawn gate path
resistances in series with its gates, written to OUT and read back by the check; `python -m sienca.gate_path
--check FILE` checks a netlist alone.

The values are layout/sienca_core.py's gate_resistance() at -40, 27 and 85 C, each device's fingers in parallel.
Each resistor is written at ngspice's tnom (27 C: devices.TNOM) with tc1 and tc2 through the three figures, so
that every corner's run sees its own. The check fails where a member of M1-M8 has no resistor in series with its
gate, or where one differs from the layout's at any of the three temperatures.
"""
import importlib.util
import sys
from pathlib import Path

from sienca import devices

# ---------------------------------------------------------------- names, temperatures, tolerance
ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sienca_core.py"
SCHEMATIC = ROOT / "netlist" / f"{devices.CORE}.sp"
TEMPS = (-40.0, devices.TNOM, 85.0)     # C: slow; typical and the test condition; fast and slow_hot
REL_TOL = 1e-4                          # netlist against layout: six digits written, the fit exact at TEMPS
PREFIX = "RG_"                          # RG_<member>, from the gate net to <net>_rg_<member>


class GatePathError(ValueError):
    """A member of M1-M8 lacks its series gate resistor, or one differs from the layout's."""


# ---------------------------------------------------------------- the layout's figures
def layout_values(temps=TEMPS):
    """{temp: {'M1': ohm, ...}}: layout/sienca_core.py's gate_resistance() of one drawing at each temp (C)."""
    spec = importlib.util.spec_from_file_location("sienca_core_layout", LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    drawing = module.build()[0]
    return {t: module.gate_resistance(drawing, temp=t) for t in temps}


def coefficients(values):
    """{device: (r at TNOM, tc1, tc2)} through the figures at TNOM and two other temperatures exactly:
    r(T) = r0 (1 + tc1 dT + tc2 dT^2), dT = T - TNOM. values: {temp: {device: ohm}}."""
    others = sorted(t for t in values if t != devices.TNOM)
    if devices.TNOM not in values or len(others) != 2:
        raise GatePathError(f"figures at {sorted(values)} C: need {devices.TNOM:g} C and two others")
    (a, b), r0 = (t - devices.TNOM for t in others), values[devices.TNOM]
    out = {}
    for dev, r in r0.items():
        if not r > 0:
            raise GatePathError(f"{dev}: gate path of {r} ohm")
        ya, yb = values[others[0]][dev] / r - 1, values[others[1]][dev] / r - 1
        tc2 = (yb / b - ya / a) / (b - a)
        out[dev] = (r, ya / a - tc2 * a, tc2)
    return out


def shares(groups, ext):
    """{member: (group's device 'M1' ..., W_group / W_member)}: the fingers in parallel make the group's R, so
    each member takes R_group W_group / W_member. ext: parse_subckt's instances."""
    out = {}
    for name, gr in groups.items():
        widths = {m: ext[m]["w"] * ext[m].get("m", 1.0) for m in gr.members}
        total = sum(widths.values())
        for m, w in widths.items():
            out[m] = (name[1:], total / w)
    return out


# ---------------------------------------------------------------- the netlist with and without them
def insert(text, schematic_text, coeffs):
    """The netlist text with RG_<member> from each member's gate net to its own gate net <net>_rg_<member>:
    R_group W_group / W_member at TNOM, the group's tc1 and tc2. A netlist that has them already, or a group
    without coefficients, raises GatePathError."""
    groups = devices.group(schematic_text, text)
    if any(name.startswith(PREFIX) for name, *_ in devices.elements(text, devices.CORE)):
        raise GatePathError(f"the netlist has {PREFIX}* resistors already")
    _, ext = devices.parse_subckt(text, devices.CORE)
    share = shares(groups, ext)
    missing = sorted({dev for dev, _ in share.values()} - set(coeffs))
    if missing:
        raise GatePathError(f"no gate path resistance for {missing}")

    def edit(words):
        name = words[0].upper()
        if name not in share:
            return [" ".join(words)]
        dev, k = share[name]
        r0, tc1, tc2 = coeffs[dev]
        gate, words[2] = words[2], f"{words[2]}_rg_{name.lower()}"
        return [f"{PREFIX}{name} {gate} {words[2]} {r0 * k:.6g} tc1={tc1:.6g} tc2={tc2:.6g}", " ".join(words)]
    return core_edit(text, edit)


def strip(text, schematic_text):
    """The netlist text with M1-M8's series gate resistors (RG_*) taken out, each member's gate back on its net."""
    groups = devices.group(schematic_text, text)
    back = {m: r for gr in groups.values() for m, r in gr.series.items() if r.name.startswith(PREFIX)}
    drop = {r.name for r in back.values()}

    def edit(words):
        name = words[0].upper()
        if name in drop:
            return []
        if name in back:
            words[2] = back[name].nodes[0]
        return [" ".join(words)]
    return core_edit(text, edit)


def core_edit(text, edit):
    """The netlist's logical lines, each element line inside .subckt sienca_core replaced by edit(its words), a
    list of lines (none drops it); every other line kept as it is."""
    out, inside = [], False
    for line in devices._lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == devices.CORE:
            inside = True
        elif key == ".ends":
            inside = False
        elif inside:
            out += edit(words)
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the check
def check(text, schematic_text, values):
    """{device: {temp: ohm}} of each group's series resistors in parallel, as ngspice takes them at each temp of
    values ({temp: {device: ohm}}, the layout's); GatePathError where a member of M1-M8 has none, or where a
    member's differs from the layout's share by more than REL_TOL at any temp."""
    try:
        groups = devices.group(schematic_text, text)
        _, ext = devices.parse_subckt(text, devices.CORE)
    except devices.NetlistError as err:
        raise GatePathError(str(err)) from err
    share = shares(groups, ext)
    out = {}
    for name, gr in sorted(groups.items()):
        dev = name[1:]
        lacking = [m for m in gr.members if m not in gr.series]
        if lacking:
            raise GatePathError(f"{dev}: no resistor in series with the gate of {', '.join(lacking)}")
        out[dev] = {}
        for t, figures in sorted(values.items()):
            if dev not in figures:
                raise GatePathError(f"{dev}: no layout figure at {t:g} C")
            for m in gr.members:
                want, got = figures[dev] * share[m][1], gr.series[m].at(t)
                if not abs(got / want - 1) <= REL_TOL:
                    raise GatePathError(f"{dev}: {gr.series[m].name} is {got:.6g} ohm at {t:g} C, the layout's "
                                        f"share {want:.6g} ohm")
            out[dev][t] = 1 / sum(1 / gr.series[m].at(t) for m in gr.members)
    return out


# ---------------------------------------------------------------- command
def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "--check":
            path = Path(argv[1])
            got = check(path.read_text(), SCHEMATIC.read_text(), layout_values())
        elif len(argv) == 2:
            src, path = Path(argv[0]), Path(argv[1])
            values = layout_values()
            text = insert(src.read_text(), SCHEMATIC.read_text(), coefficients(values))
            path.parent.mkdir(parents=True, exist_ok=True)
            head = [ln for ln in src.read_text().splitlines()[:5] if ln.startswith("*")]
            path.write_text(f"* {path.name}: {src.name} with M1-M8's drawn gate path resistances in series "
                            "(python -m sienca.gate_path)\n" + "".join(ln + "\n" for ln in head) + text)
            got = check(path.read_text(), SCHEMATIC.read_text(), values)
        else:
            print("usage: python -m sienca.gate_path IN OUT | --check FILE", file=sys.stderr)
            return 2
    except (OSError, devices.NetlistError, GatePathError) as err:
        print(f"gate_path: {err}", file=sys.stderr)
        return 1
    temps = sorted(next(iter(got.values())))
    print(f"{path}: M1-M8's series gate resistors equal the layout's (ohm, members in parallel, within "
          f"{REL_TOL:g})")
    print("device " + "".join(f"{t:>9g} C" for t in temps))
    for dev, r in got.items():
        print(f"{dev:6s} " + "".join(f"{r[t]:11.4f}" for t in temps))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
