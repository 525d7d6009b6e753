# ==============================================================================================================
# modelbench: command bench, the model against the transistors
# ==============================================================================================================
"""`python -m sienca.modelbench` under signoff (bench model), or `python -m sienca.modelbench CORNER [--extracted]`
by hand (folder build/model/CORNER). At code 1000: the closed-form model's NF (sienca/model.py) beside .noise's of
the same run, Rin and C_IN beside the AC run's, k, k_c and x per side, each term of F at 0.8, 1.5 and 2.5 GHz, and
each term's counterpart in .noise's per-element list at 1.5 GHz."""
import csv
import os
import sys
from pathlib import Path

import numpy as np

from sienca import model, ngspice, rf, trim

ROOT = Path(__file__).resolve().parent.parent
POINTS = ((0.8e9, "0p8"), (1.5e9, "1p5"), (2.5e9, "2p5"))
F_RIN = 1.5e9               # Hz: Rin, C_IN, k, k_c, x and the terms against .noise
TERM_TAGS = {"F_CG": "cg", "F_CS": "cs", "F_L": "l", "F_RG": "rg", "F_LIN": "lin", "F_CAS": "cas"}
CHANNEL_SKIP = ("rgate",)   # a device's .noise parts that are not its channel's: the gate electrode


# ---------------------------------------------------------------- one run at code 1000
def measure(argv):
    if "SIGNOFF_HEADER" in os.environ:
        includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                    f".include {ngspice.STDCELL_SPICE}"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        fig = trim.measure(includes, os.environ["SIGNOFF_NETLIST"], folder, float(os.environ["SIGNOFF_TEMP"]),
                           codes=[trim.NOMINAL])
    else:
        includes, core, folder, temp = trim.by_hand(argv)
        folder = ROOT / "build" / "model" / folder.name
        fig = trim.measure(includes, core, folder, temp, codes=[trim.NOMINAL])
    return fig[trim.NOMINAL], folder


def write_curve(folder, freq, model_nf, nf):
    """model_nf.csv: the model's and the transistors' NF over the band."""
    with open(folder / "model_nf.csv", "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["freq_hz", "model_nf_db", "nf_db"])
        for row in zip(freq, model_nf, nf):
            out.writerow([f"{row[0]:.6g}", f"{row[1]:.5f}", f"{row[2]:.5f}"])


# ---------------------------------------------------------------- .noise's list in the model's terms
def noise_parts(noise_plot, owners, temp_c):
    """Each part of F - 1 (model.PARTS) from .noise's per-element list: {part: array}, and the part of F - 1 from
    elements that no part models. owners: model.Run.owners(); a device's 'channel' is every .noise part of it but
    its gate electrode's (rgate), 'rgate' that one, None the whole element. Densities over the source's at T0."""
    n_tot, n_src, n_src0 = rf._source_at_t0(noise_plot, rf.SOURCES, temp_c)
    vectors = noise_plot.vectors

    def density(name):
        key = f"onoise_{name}"
        if key not in vectors:
            raise rf.MeasurementError(f".noise lists no element {name}")
        return np.asarray(vectors[key]) ** 2

    out, used = {}, set()
    for part, elements in owners.items():
        total = np.zeros(n_tot.shape)
        for name, sub in elements:
            whole = density(name)
            gate = sum(np.asarray(vectors[f"onoise_{name}_{s}"]) ** 2 for s in CHANNEL_SKIP
                       if f"onoise_{name}_{s}" in vectors)
            total = total + {None: whole, "channel": whole - gate, "rgate": gate}[sub]
            used.add(name)
        out[part] = total / n_src0
    shares = rf.noise_shares(noise_plot)                  # fractions of F - 1 a top-level element
    f_minus_1 = (n_tot - n_src) / n_src0
    rest = sum(s for name, s in shares.items() if name not in used) * f_minus_1
    return out, rest


# ---------------------------------------------------------------- figures
def say(name, value):
    if not np.isfinite(value):
        raise rf.MeasurementError(f"{name} is not finite: {value}")
    print(f"{name} = {value:.4g}")


def main(argv):
    p, folder = measure(argv)
    res = p["model"]
    run = res.run
    freq = p["freq"]
    print(f"model at code {trim.NOMINAL} (the nominal code): closed form, against .noise of the same run")
    for f, tag in POINTS:
        say(f"model_nf_{tag}_db", trim.at(freq, res.nf_db, f))
        say(f"nf_{tag}_db", trim.at(freq, p["nf"], f))
        err = abs(trim.at(freq, res.nf_db, f) - trim.at(freq, p["nf"], f))
        say("nf_error_db" if tag == "1p5" else f"nf_error_{tag}_db", err)
    i = int(np.argmin(abs(freq - F_RIN)))
    w = 2 * np.pi * freq[i]
    rin = {}
    for side, tag in (("inp", "p"), ("inn", "n")):
        y_ac = run.y_ac(side)[i]
        rin[tag] = float(res.rin(side)[i])
        say(f"rin_{tag}_ohm", rin[tag])
        say(f"rin_ac_{tag}_ohm", float(1 / y_ac.real))
        say(f"cin_{tag}_ff", 1e15 * float(res.halves[side].y_in[i].imag) / w)   # Im(g1 + Y_C) / w
        say(f"cin_ac_{tag}_ff", 1e15 * float(y_ac.imag) / w)
        say(f"c_in_{tag}_ff", 1e15 * float(res.cin(side)[i]))                   # C_IN: the capacitances alone
    say("rin_min_ohm", min(rin.values()))
    say("rin_max_ohm", max(rin.values()))
    for side, tag in (("inp", "p"), ("inn", "n")):
        h, t, roles = res.inputs[side], res.halves[side], model.SIDES[side]
        opp = run.volts(roles["opp"])[i]                     # k, k_c: the gate over the opposite input
        say(f"k_{tag}", float((run.volts(run.nets(roles["cg"])[1])[i] / opp).real))
        say(f"kc_{tag}", float((run.volts(run.nets(roles["cs"])[1])[i] / opp).real))
        say(f"x_{tag}", float(t.x[i].real))                  # x = Z_s G_cs, its real part
        say(f"x_{tag}_im", float(t.x[i].imag))
        say(f"a5_{tag}", float(abs(t.a5[i])))
        say(f"a7_{tag}", float(abs(t.a7[i])))
    for side, roles in model.SIDES.items():             # the kit's cap_cmim from each gate to the inputs (Cx, Cc)
        for role in ("cg", "cs"):
            gate = run.nets(roles[role])[1]
            kit = sum(c for e, c in run.capacitors() if e.kind == "cmim" and gate in e.nodes)
            say(f"cmim_{roles[role][1:].lower()}_ff", 1e15 * kit)
    for name in sorted(p["devices"]):      # PSP's rg and the drawn gate path in series with it, members in parallel
        kit, drawn = run.gate_parts(name)
        if kit > 0:
            say(f"rg_{name[1:].lower()}_ohm", kit)
        if drawn > 0:
            say(f"rg_drawn_{name[1:].lower()}_ohm", drawn)
    kc = run.volts(run.nets("XM3")[1])[i] / run.volts("inn")[i]
    r_s = run.values["rsp"] + run.values["rsn"]
    say("cancel_ratio", float(kc.real) * res.inputs["inp"].cs.gm * r_s / 2)    # k_c gm_CS R_s/2 (R4)
    say("model_gain_1p5_db", trim.at(freq, res.gain_db, 1.5e9))
    say("gain_1p5_db", trim.at(freq, p["gain"], 1.5e9))
    for f, tag in POINTS:
        for term, short in TERM_TAGS.items():
            say(f"f_{short}_{tag}", trim.at(freq, res.terms[term], f))
    listed, rest = noise_parts(p["noise"], run.owners(), run.temp_c)
    for term, short in TERM_TAGS.items():
        ref = sum(listed[part] for part, t in model.PARTS.items() if t == term)
        say(f"f_{short}_1p5_noise", trim.at(freq, ref, 1.5e9))
    for part in model.PARTS:
        print(f"part of F at 1.5 GHz: {part} model {trim.at(freq, res.parts[part], 1.5e9):.5f} "
              f".noise {trim.at(freq, listed[part], 1.5e9):.5f}")
    f_minus_1 = 10 ** (p["nf"] / 10) - 1
    say("unmodelled_fraction", trim.at(freq, rest / f_minus_1, 1.5e9))   # of F - 1, elements no term models
    write_curve(folder, freq, res.nf_db, p["nf"])


if __name__ == "__main__":
    main(sys.argv[1:])
