# ==============================================================================================================
# modelbench: command bench, the model against the transistors
# ==============================================================================================================
"""`python -m sienca.modelbench` under signoff (bench model), or `python -m sienca.modelbench CORNER [--extracted]`
by hand (folder build/model/CORNER)."""
import csv
import os
import sys
from pathlib import Path

import numpy as np

from sienca import model, ngspice, rf, trim

ROOT = Path(__file__).resolve().parent.parent
POINTS = ((0.8e9, "0p8"), (1.5e9, "1p5"), (2.5e9, "2p5"))
F_RIN = 1.5e9               # Hz: Rin, C_IN, k and k_c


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


# ---------------------------------------------------------------- figures
def say(name, value):
    if not np.isfinite(value):
        raise rf.MeasurementError(f"{name} is not finite: {value}")
    print(f"{name} = {value:.4g}")


def main(argv):
    p, folder = measure(argv)
    res = p["model"]
    circ = res.circuit
    freq = p["freq"]
    print(f"model at code {trim.NOMINAL} (the nominal code), against .noise of the same run")
    for f, tag in POINTS:
        say(f"model_nf_{tag}_db", trim.at(freq, res.nf_db, f))
        say(f"nf_{tag}_db", trim.at(freq, p["nf"], f))
        err = abs(trim.at(freq, res.nf_db, f) - trim.at(freq, p["nf"], f))
        say("nf_error_db" if tag == "1p5" else f"nf_error_{tag}_db", err)
    i = int(np.argmin(abs(freq - F_RIN)))
    y_ac = model.ac_y_lna(circ, p["ac"])
    rin = {}
    for side, tag in (("inp", "p"), ("inn", "n")):
        rin[tag] = float(res.rin(side)[i])
        say(f"rin_{tag}_ohm", rin[tag])
        say(f"rin_ac_{tag}_ohm", float(1 / y_ac[side][i].real))
        say(f"cin_{tag}_ff", 1e15 * float(res.cin(side)[i]))
        say(f"cin_ac_{tag}_ff", 1e15 * float(y_ac[side][i].imag / (2 * np.pi * freq[i])))
    say("rin_min_ohm", min(rin.values()))
    say("rin_max_ohm", max(rin.values()))
    k = model.k_factors(circ, p["ac"], i)
    for name, tag in (("XM1", "k_p"), ("XM2", "k_n"), ("XM3", "kc_p"), ("XM4", "kc_n")):
        say(tag, k[name].real)
    w = 2 * np.pi * freq[i]
    for name, gate in circ.gates.items():                # coupling found from the AC runs, beside the kit's value
        y_p, y_n = circ.couplings[gate]
        found = (y_n if model.OPPOSITE[name] == "inn" else y_p)[i].imag / w
        kit = [c for plus, minus, c in circ.cmim.values() if gate in (plus, minus)]
        say(f"coupling_{name[1:].lower()}_ff", 1e15 * found)
        if kit:
            say(f"cmim_{name[1:].lower()}_ff", 1e15 * sum(kit))
    for name in sorted(p["devices"]):                    # the kit model's own gate electrode, members in parallel
        rg = [m.op["rg"] for m in circ.mosfets if m.group == name]
        if rg and min(rg) > 0:
            say(f"rg_{name[1:].lower()}_ohm", 1 / sum(1 / r for r in rg))
    gm_cs = p["devices"]["XM3"]["gm"]
    say("cancel_ratio", k["XM3"].real * gm_cs * circ.r_source / 2)   # k_c gm_CS Z_s: 1 cancels M1's noise (R4)
    say("model_gain_1p5_db", trim.at(freq, res.gain_db, 1.5e9))
    say("gain_1p5_db", trim.at(freq, p["gain"], 1.5e9))
    shares = {name: float(s[i]) for name, s in res.shares.items()}
    for name in sorted(shares, key=shares.get, reverse=True)[:12]:
        print(f"part of F - 1 at 1.5 GHz: {name} {shares[name]:.4f}")
    noise = rf.noise_shares(p["noise"])
    modelled = {m.name for m in circ.mosfets} | {n for n, *_ in circ.passives}
    rest = sum(float(s[i]) for name, s in noise.items() if name not in modelled)
    say("unmodelled_fraction", rest)          # .noise's fraction of F - 1 from elements the model leaves out
    write_curve(folder, freq, res.nf_db, p["nf"])


if __name__ == "__main__":
    main(sys.argv[1:])
