# ==============================================================================================================
# gate_r: the record of the drawn gate path resistors that every bench holds
# ==============================================================================================================
"""`make gate-r`: doc/gate_resistance.md, the record of M1-M8's drawn gate path resistors in the merged extraction
(build/extracted/sienca_core.merged.spice, make extract, sienca/gate_path.py):

1. each device's resistance at -40, 27 and 85 C: the layout's (gate_resistance() of layout/sienca_core.py), the
   netlist's as the check reads it, and ngspice's (an op run of the netlist's own resistor lines, 1 A each group);
2. NF at typical and fast at the held code, on the netlist and on a copy with the resistors taken out;
3. PSP 103's gate resistance equation and the sg13_lv card values read from the kit, against the run's rg;
4. the check that `make extract` makes.
"""
import re
import sys
from pathlib import Path

from sienca import crossings, devices, gate_path, ngspice, rf, trim

# ---------------------------------------------------------------- runs, files
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gate_r"              # the copy without the resistors and the runs; never the product's
DOC = ROOT / "doc" / "gate_resistance.md"
CORNERS = ("typical", "fast")
KIT = ngspice.KIT
CARDS = ngspice.MODELS / "sg13g2_moslv_parm.lib"
SUBCKTS = ngspice.MODELS / "sg13g2_moslv_mod.lib"
PSP = KIT / "libs.tech" / "verilog-a" / "psp103" / "PSP103_module.include"
CARD = "sg13g2_lv_nmos_psp"                  # sg13_lv_nmos's card at rfmode 0
GATE_PARAMS = ("rshg", "rint", "rvpoly", "rgo", "swgeo")
FINGER = (4e-6, 0.13e-6)                     # m: every finger of M1-M8, W_f and L_f as drawn


class RecordError(RuntimeError):
    """A part of the record cannot be read or run."""


# ---------------------------------------------------------------- the kit's gate term
def card_values(cards_text, card=CARD):
    """{param: text} of one .model card of the kit ('name = value' pairs on its + lines)."""
    m = re.search(rf"^\.model\s+{card}\s+\S+(.*?)(?=^\.model|\Z)", cards_text, re.S | re.M | re.I)
    if not m:
        raise RecordError(f"no .model {card} in the kit's cards")
    body = " ".join(ln.lstrip("+") for ln in m.group(1).splitlines() if not ln.lstrip().startswith("*"))
    return {k.lower(): v.strip("'") for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body)}


def psp_defaults(module_text, names=GATE_PARAMS):
    """{param: default} of PSP 103's model parameters, from its `MPR../`MPI.. declarations."""
    out = {}
    for name in names:
        m = re.search(rf"`MP\w+\(\s*{name}\s*,\s*([^,]+),", module_text, re.I)
        if not m:
            raise RecordError(f"PSP 103 declares no parameter {name.upper()}")
        out[name] = m.group(1).strip()
    return out


def rfmode_default(subckt_text):
    m = re.search(r"^\.subckt\s+sg13_lv_nmos\b[^\n]*\n(?:\+[^\n]*\n)*?\+[^\n]*\brfmode=(\d+)", subckt_text, re.M)
    if not m:
        raise RecordError("sg13_lv_nmos has no rfmode default in the kit's subcircuit")
    return int(m.group(1))


def kit_gate_term():
    """{param: (value, 'card' or 'PSP default')} of the gate parameters as the card leaves them, the rfmode
    default, and RINT / (W_f L_f) of one drawn finger (ohm)."""
    try:
        cards, module, subckts = CARDS.read_text(), PSP.read_text(), SUBCKTS.read_text()
    except OSError as err:
        raise RecordError(str(err)) from err
    card, default = card_values(cards), psp_defaults(module)
    got = {p: (card[p], "card") if p in card else (default[p], "PSP default") for p in GATE_PARAMS}
    try:
        vals = {p: devices.spice_number(v) for p, (v, _) in got.items()}
    except ValueError as err:
        raise RecordError(f"{CARD}: {err}") from err
    return got, vals, rfmode_default(subckts), (vals["rint"] + vals["rvpoly"]) / (FINGER[0] * FINGER[1])


# ---------------------------------------------------------------- ngspice's value of each resistor line
def ngspice_values(text, schematic_text, temps=gate_path.TEMPS, folder=OUT / "op"):
    """{device: {temp: ohm}}: the netlist's series gate resistor lines as written, each group's on a node of its
    own with their gate ends grounded and 1 A into it, op at each temp (option temp after reset, as the trim
    deck sets its phases); and the TNOM that ngspice prints."""
    groups = devices.group(schematic_text, text)
    lines = {r.name: ln for ln in devices._lines(text) for r in
             (rs for gr in groups.values() for rs in gr.series.values()) if ln.split()[0].upper() == r.name}
    deck = ["* series gate resistors of the merged extraction, as written"]
    for name, gr in sorted(groups.items()):
        dev = name[1:].lower()
        deck.append(f"I{dev} 0 g_{dev} dc 1")
        for m, r in gr.series.items():
            words = lines[r.name].split()
            words[1:3] = [f"g_{dev}", "0"]               # labelled end, gate end
            deck.append(" ".join(words))
    deck.append(".control")
    for t in temps:
        deck += ["reset", f"option temp={t:g}", "op",
                 "print " + " ".join(f"v(g_{n[1:].lower()})" for n in sorted(groups))]
    log = ngspice.run("\n".join(deck + [".endc", ".end"]) + "\n", folder, "rg")
    tnom = sorted(set(re.findall(r"TNOM = ([-\d.]+)", log)))
    values = {}
    for line in log.splitlines():
        m = re.match(r"\s*v\(g_(m\d)\)\s*=\s*(\S+)", line)
        if m:
            values.setdefault(m.group(1).upper(), []).append(float(m.group(2)))
    if sorted(values) != sorted(n[1:] for n in groups) or any(len(v) != len(temps) for v in values.values()):
        raise RecordError(f"{folder}/rg.log: not one voltage a device and temperature")
    if tnom != [f"{devices.TNOM:f}"]:
        raise RecordError(f"{folder}/rg.log: TNOM {tnom}, not {devices.TNOM:g} C")
    return {d: dict(zip(temps, v)) for d, v in values.items()}


def same_as_layout(sim, layout, tol=gate_path.REL_TOL):
    """RecordError where ngspice's value of a device at a temperature ({device: {temp: ohm}}) is more than tol
    off the layout's ({temp: {device: ohm}}), or is missing."""
    for temp, figures in layout.items():
        for d, want in figures.items():
            got = sim.get(d, {}).get(temp)
            if got is None or not abs(got / want - 1) <= tol:
                raise RecordError(f"ngspice takes {d} as {got} ohm at {temp:g} C, the layout {want:.6g}")


# ---------------------------------------------------------------- NF with and without
def nf_rows(core, stripped, corner):
    """The trim procedure on the netlist (the held code), then that code on the copy without the resistors, at
    the corner's own supply and temperature: [(label, code, figures), ...] and each group's PSP rg (ohm, members
    in parallel) and finger count."""
    includes, _, folder, temp = trim.hand_inputs(corner, core, "_gate_r")
    vdd = ngspice.CORNERS[corner][1]
    fig = trim.measure_trim(includes, core, folder, vdd, temp)
    held, _ = trim.pick(fig["test"])
    with_r = fig["corner"][held]
    includes, _, folder, temp = trim.hand_inputs(corner, stripped, "_gate_r_out")
    without = trim.measure(includes, stripped, folder, temp, codes=[held], with_model=False)[held]
    groups = devices.core_groups(core)
    _, ext = devices.parse_subckt(core.read_text(), devices.CORE)
    kit = {}
    for name, gr in groups.items():
        rs = [float(with_r["op"][devices.probe(m, "rg")][0].real) for m in gr.members]
        kit[name[1:]] = (1 / sum(1 / r for r in rs), sum(ext[m].get("ng", 1) * ext[m].get("m", 1)
                                                          for m in gr.members))
    return [("with the drawn gate resistors (the product)", held, with_r),
            ("a copy with them taken out", held, without)], kit


def nf_cells(fig):
    nf = {f: trim.at(fig["freq"], fig["nf"], f) for f in (0.8e9, 1.5e9, 2.5e9)}
    return [rf.worst(fig["nf"], "max"), nf[0.8e9], nf[1.5e9], nf[2.5e9], rf.worst(fig["gain"], "min")]


# ---------------------------------------------------------------- the record
def write(layout, netlist, sim, runs, kit, commit):
    got, vals, rfmode, finger = kit
    temps = gate_path.TEMPS
    rg_kit = runs[CORNERS[0]][1]             # typical, 27 C
    nf = {c: [(label, code, nf_cells(f)) for label, code, f in runs[c][0]] for c in CORNERS}
    cost = {c: nf[c][0][2][0] - nf[c][1][2][0] for c in CORNERS}
    t = [f"{x:g} C" for x in temps]
    lines = [
        "# Gate path resistance: the drawn gate resistors of every bench",
        "",
        "Every bench simulates build/extracted/sienca_core.merged.spice, which `make extract` writes with each of",
        "M1-M8's drawn gate path resistances in series with its gates (sienca/gate_path.py): the lateral path from",
        "the gate net's pin to the channel (finger poly, heads, contacts, vias and metal) that layout/sienca_core.py",
        "solves from its own drawing, gate_resistance(). Each member of a group gets R_group W_group / W_member.",
        "Each resistor is written at 27 C, ngspice's tnom in signoff's runs and in the project's (neither sets",
        "one), with tc1 and tc2 through the layout's figures at -40, 27 and 85 C: each part of the path is linear",
        "in T (silicided poly 3100 ppm/K, metal 3500 ppm/K, contacts and vias none), but their network is not",
        "quite (contacts in parallel with poly): one tc1 through 27 and 85 C misses -40 C by 0.05 % (M1) to 0.4 %",
        "(M7, M8); tc2 takes that up, and ngspice's values equal the layout's at all three (section 1).",
        "",
        "## 1. Each device's resistance, all its fingers in parallel (ohm)",
        "",
        "Layout: gate_resistance() at each temperature. Netlist: the series resistors as the check reads them,",
        "r (1 + tc1 dT + tc2 dT^2). ngspice: the netlist's resistor lines as written, 1 A into each group's, an op",
        f"run at each temperature (option temp after reset, as the trim deck sets its phases; TNOM = "
        f"{devices.TNOM:g} C in its log).",
        "",
        "| device | " + " | ".join(f"layout {x}" for x in t) + " | " + " | ".join(f"ngspice {x}" for x in t) + " |",
        "|---|" + "---|" * (2 * len(temps)),
        *[f"| {d} | " + " | ".join(f"{layout[x][d]:.4f}" for x in temps) + " | "
          + " | ".join(f"{sim[d][x]:.4f}" for x in temps) + " |" for d in sorted(netlist)],
        "",
        f"Largest difference of ngspice's against the layout's: "
        f"{max(abs(sim[d][x] / layout[x][d] - 1) for d in sim for x in temps):.1e} (relative); of the",
        f"netlist's: {max(abs(netlist[d][x] / layout[x][d] - 1) for d in netlist for x in temps):.1e}.",
        "",
        "## 2. NF with the drawn gate resistors and without",
        "",
        "The trim procedure (sienca/trim.py) by hand at each corner's own supply and temperature on the merged",
        "extraction, at the code it holds; then the same code on a copy with the series resistors taken out",
        "(gate_path.strip, build/gate_r/). NF in dB, worst over 0.8-2.5 GHz and at three points; gain in dB, the",
        "least over the band.",
        "",
        "| corner | netlist | held code | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | gain min |",
        "|---|---|---|---|---|---|---|---|",
        *[f"| {c} | {label} | {code} | " + " | ".join(f"{v:.3f}" if i < 4 else f"{v:.2f}" for i, v in
                                                    enumerate(cells)) + " |"
          for c in CORNERS for label, code, cells in nf[c]],
        "",
        "Their cost on the worst NF: " + ", ".join(f"{cost[c]:+.3f} dB at {c}" for c in CORNERS) + ".",
        "",
        "## 3. The kit's own gate resistance",
        "",
        "PSP 103's gate resistance (PSP103_module.include, RG_p, for swgeo 1 or 2) is, per finger,",
        "",
        "    RG_p = RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L_slif) + (RINT + RVPOLY) / (W_f L_f) + NF RGO",
        "",
        "with the NF fingers in parallel (MULT_i = MULT NF). The sg13_lv_nmos subcircuit defaults to rfmode "
        f"{rfmode}, which",
        f"takes the card {CARD}; from the kit ({CARDS.relative_to(KIT)}, PSP's defaults from",
        f"{PSP.relative_to(KIT)}):",
        "",
        "| parameter | value | from |",
        "|---|---|---|",
        *[f"| {p} | {v} | {src} |" for p, (v, src) in got.items()],
        "",
        f"So RSHG = 0, RVPOLY = 0 and RGO = 0: the kit holds only RINT, the silicide-to-poly interface, "
        f"{finger:.2f} ohm",
        "a drawn 4 x 0.13 um finger; RG_i > 0 makes its resistor between G and GP a real branch with its thermal",
        "noise (PSP's CollapsableR), so every bench counts it. The lateral path of section 1 is in no kit term:",
        "the two are in series and nothing is counted twice. The run's own rg at typical (members in parallel),",
        "beside RINT / (W_f L_f) / NF and the drawn path at 27 C:",
        "",
        "| device | fingers | PSP rg (op, ohm) | RINT / (W_f L_f NF) (ohm) | drawn path at 27 C (ohm) |",
        "|---|---|---|---|---|",
        *[f"| {d} | {n:.0f} | {rg:.4f} | {finger / n:.4f} | {layout[devices.TNOM][d]:.4f} |"
          for d, (rg, n) in sorted(rg_kit.items())],
        "",
        "## 4. The check",
        "",
        "`make extract` runs `python -m sienca.gate_path` after the merge of the fingers: it writes the resistors",
        "and reads the written netlist back, and fails where any member of M1-M8 has no resistor in series with",
        f"its gate, or where one differs from the layout's share by more than {gate_path.REL_TOL:.0e} of it at",
        "-40, 27 or 85 C. The model (sienca/model.py) reads the resistors from the same netlist and run (ngspice's",
        "value at tnom, tc1, tc2 and the instance's temperature) and puts each in series with its device's PSP rg,",
        "with its thermal noise, in F_RG and, for the cascodes, F_CAS.",
        "",
        f"Made by `make gate-r` at commit {commit}.",
    ]
    DOC.write_text("\n".join(lines) + "\n")
    return lines


def main():
    try:
        core, _ = trim.core_choice("extracted")
        schematic = gate_path.SCHEMATIC.read_text()
        text = core.read_text()
        layout = gate_path.layout_values()
        netlist = gate_path.check(text, schematic, layout)
        sim = ngspice_values(text, schematic)
        same_as_layout(sim, layout)
        OUT.mkdir(parents=True, exist_ok=True)
        stripped = OUT / "sienca_core_without_gate_r.spice"
        stripped.write_text(f"* {stripped.name}: {core.name} with its series gate resistors taken out "
                            "(sienca/gate_r.py), for the record only\n" + gate_path.strip(text, schematic))
        runs = {c: nf_rows(core, stripped, c) for c in CORNERS}
        kit = kit_gate_term()
    except (OSError, FileNotFoundError, devices.NetlistError, gate_path.GatePathError, RecordError,
            ngspice.SimulationError, rf.MeasurementError, rf.RawFileError, trim.NoCodeError) as err:
        print(f"gate_r: {err}", file=sys.stderr)
        return 1
    print("\n".join(write(layout, netlist, sim, runs, kit, crossings.commit_label())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
