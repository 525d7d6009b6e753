# ==============================================================================================================
# gate_r: NF with the drawn gate path resistance in series
# ==============================================================================================================
"""`make gate-r`: NF of the extracted core with each device's drawn gate resistance in series with its gate.

The kit's sg13_lv_nmos (rfmode 0) sets no gate-electrode resistance, and a capacitance-only extraction adds none
(R13): the record takes the gate path resistance that layout/sienca_core.py computes from its own geometry.
"""
import importlib.util
import sys
from pathlib import Path

from sienca import crossings, devices, trim

# ---------------------------------------------------------------- runs
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gate_r"              # copies of the extracted core, never the product's netlist
DOC = ROOT / "doc" / "gate_resistance.md"
CORNERS = {"typical": False, "fast": True}   # corner: the gate resistance at 85 C
CODE = trim.NOMINAL


# ---------------------------------------------------------------- gate resistance in series
def layout_gate_resistance(hot=False):
    """{'M1': ohm, ...} from layout/sienca_core.py's gate_resistance(), at 27 C or (hot) 85 C."""
    spec = importlib.util.spec_from_file_location("sienca_core_layout", ROOT / "layout" / "sienca_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.gate_resistance(hot=hot)


def with_gate_r(text, groups, r_group):
    """The netlist text with a resistor in series with the gate of every member of each group.

    Each extracted device of a group gets R_group x W_group / W_device: the fingers in parallel make R_group.
    """
    _, ext = devices.parse_subckt(text, devices.CORE)
    series = {}
    for name, gr in groups.items():
        r = r_group[name[1:]]
        widths = {m: ext[m]["w"] * ext[m].get("m", 1.0) for m in gr.members}
        total = sum(widths.values())
        for m, w in widths.items():
            series[m] = r * total / w
    out, inside = [], False
    for line in devices._lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == devices.CORE:
            inside = True
        elif key == ".ends":
            inside = False
        elif inside and words[0].upper() in series:
            name = words[0].upper()
            gate = words[2]
            words[2] = f"{gate}_rg_{name.lower()}"
            out.append(f"RG_{name} {gate} {words[2]} {series[name]:.6g}")
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- command
def main():
    """The trim deck by hand on the copy with gate R at typical and fast, against the same deck on the extraction;
    writes doc/gate_resistance.md."""
    try:
        core, _ = trim.core_choice("extracted")
    except FileNotFoundError as err:
        print(f"gate_r: {err}", file=sys.stderr)
        return 1
    r_at = {hot: layout_gate_resistance(hot) for hot in (False, True)}
    groups = devices.core_groups(core)
    OUT.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner, hot in CORNERS.items():
        copy = OUT / f"sienca_core_rg_{corner}.spice"
        copy.write_text(with_gate_r(core.read_text(), groups, r_at[hot]))
        # the transistors only: the closed-form model holds no resistor in series with a gate
        base = trim.measure(*trim.hand_inputs(corner, core, "_extracted"), codes=[CODE], with_model=False)[CODE]
        includes, _, folder, temp = trim.hand_inputs(corner, copy, "_gate_r")
        with_r = trim.measure(includes, core, folder, temp, codes=[CODE], with_model=False)[CODE]
        for label, fig in (("extracted", base), ("extracted, gate R in series", with_r)):
            nf = {f: trim.at(fig["freq"], fig["nf"], f) for f in (0.8e9, 1.5e9, 2.5e9)}
            rows.append((corner, label, max(fig["nf"]), nf[0.8e9], nf[1.5e9], nf[2.5e9], min(fig["gain"])))
    lines = [
        "# Gate path resistance and NF",
        "",
        "## 1. Gate path resistance of each device",
        "",
        "The table below gives each device's gate path resistance, all its fingers in parallel, as",
        "layout/sienca_core.py computes it from its own geometry (`python layout/sienca_core.py --gate-r`).",
        "",
        "| device | R_g at 27 C (ohm) | R_g at 85 C (ohm) |",
        "|---|---|---|",
        *[f"| {d} | {r:.3g} | {r_at[True][d]:.3g} |" for d, r in sorted(r_at[False].items())],
        "",
        "## 2. NF with the gate resistances in series",
        "",
        "The table below compares the trim deck on the extracted core (build/extracted/sienca_core.merged.spice)",
        "with the same deck on a copy that has each R_g in series with its device's gates (27 C values at",
        f"typical, 85 C at fast), at code {CODE}; NF in dB, worst over 0.8-2.5 GHz and at three points, gain the",
        "least over the band.",
        "",
        "| corner | netlist | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | gain min |",
        "|---|---|---|---|---|---|---|",
        *[f"| {c} | {l} | {a:.3f} | {b:.3f} | {d:.3f} | {e:.3f} | {g:.2f} |" for c, l, a, b, d, e, g in rows],
        "",
        f"Made by `make gate-r` at commit {crossings.commit_label()}.",
    ]
    DOC.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
