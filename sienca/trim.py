# ==============================================================================================================
# trim: command bench, every code's transistor figures in one run
# ==============================================================================================================
"""Trim command bench: every code's transistor figures in one ngspice run per corner or sample.

One deck sweeps the 16 codes by alterparam and reset, so the operating points, AC and noise of every code share
one mismatch draw (R12). For each code: the least V_DS - V_DSsat of M1-M8, gain and S11 over 0.8-2.5 GHz and .noise
over 0.8-2.5 GHz (0.1 GHz steps, 1.5 GHz among them). NF counts the source at 290 K (sienca/rf.py). M1-M8 are
the groups of devices on their terminal nets in the netlist simulated (sienca/devices.py, R14), so the same code
reads the schematic and the extracted core.

The picked code is 1000, the nominal code, until the noise model lands and picks it (listed in signoff/pending).

Run as a signoff command (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP set), or by hand with
`python -m sienca.trim CORNER [--extracted]` (the kit's corner sections and the schematics, or the core extracted by
`signoff extract`; folder build/trim/CORNER).
"""
import os
import sys
from pathlib import Path

import numpy as np

from sienca import devices, ngspice, rf
from sienca.post import at_freq

ROOT = Path(__file__).resolve().parent.parent
CODES = [format(c, "04b") for c in range(16)]
PICKED = "1000"            # nominal code; the model-based pick replaces it
BAND = (0.8e9, 2.5e9, 18)  # lin sweep: 0.1 GHz steps
WRITE_ARGS = 400           # vectors a write command takes (ngspice 45: 600 pass, 1,000 give 'too many args')


def probe_chunks(groups):
    """The device probes of the groups, in writes of WRITE_ARGS vectors (trim_op_CODE_K.raw, K from 0)."""
    probes = devices.probes(groups)
    return [probes[i:i + WRITE_ARGS] for i in range(0, len(probes), WRITE_ARGS)]


def deck(header_includes, groups, params=None):
    """The trim deck; params {name: value} are set by alterparam before the first code (a record's L_IN, say)."""
    f0, f1, n = BAND
    chunks = probe_chunks(groups)
    lines = ["* SIENCA trim bench: 16 codes, one run"] + header_includes + [
        f".include {ROOT}/netlist/sienca.sp",
        ".param t3=1 t2=0 t1=0 t0=0",
        ".param va=0 fa=1.5e9 vb=0 fb=1.51e9",
        f".include {ROOT}/benches/fixture.inc",
        f".include {ROOT}/benches/source.inc",
        f".include {ROOT}/benches/nodeset.inc",
        "VDD vdd 0 {vdd}",
        "VEN enx 0 {vdd}",
        ".control",
        *[f"alterparam {k}={v}" for k, v in (params or {}).items()],
    ]
    for code in CODES:
        lines += [
            "destroy all",                    # so that this code's noise plot is noise1 again
            *[f"alterparam t{3 - i}={b}" for i, b in enumerate(code)],   # one parameter per alterparam
            "reset",
            "op",
            f"write trim_op_{code}.raw i(vdd)",
            *[f"write trim_op_{code}_{k}.raw {' '.join(c)}" for k, c in enumerate(chunks)],
            f"ac lin {n} {f0} {f1}",
            f"write trim_ac_{code}.raw v(inp) v(inn) v(outp) v(outn) i(vsrc)",
            f"noise v(outp,outn) vsrc lin {n} {f0} {f1} 1",
            "setplot noise1",
            f"write trim_noise_{code}.raw all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def figures(folder, temp_c, groups):
    """Per code: NF, gain and S11 over the band (dB), the least headroom of M1-M8 (mV) and its device, the
    supply current (A), and each device group's operating point (devices.figures)."""
    out, n_chunks = {}, len(probe_chunks(groups))
    for code in CODES:
        op = rf.plot(rf.read_raw(folder / f"trim_op_{code}.raw"), "operating point")
        for k in range(n_chunks):
            op.vectors.update(rf.plot(rf.read_raw(folder / f"trim_op_{code}_{k}.raw"), "operating point").vectors)
        ac = rf.plot(rf.read_raw(folder / f"trim_ac_{code}.raw"), "ac analysis")
        noise = rf.plot(rf.read_raw(folder / f"trim_noise_{code}.raw"), "noise spectral density")
        freq, nf = rf.noise_figure_db(noise, temp_c=temp_c)
        if not np.allclose(freq, rf.frequency(ac)):
            raise rf.MeasurementError(f"code {code}: AC and noise frequencies differ")
        headroom, worst = devices.headroom_mv(groups, op)
        out[code] = dict(freq=freq, nf=nf, gain=rf.gain_db(ac), s11=rf.s11_db(rf.zin(ac)), headroom=headroom,
                         worst=worst, idd=-float(op["i(vdd)"][0].real), devices=devices.figures(groups, op))
    return out


def at(freq, values, f):
    return float(at_freq(freq, values, f))


def measure(includes, core_netlist, folder, temp_c, params=None):
    """One run of the 16 codes with the model and cell includes given; M1-M8 found in core_netlist (the file
    that holds the sienca_core the run simulates). Returns figures() of the run."""
    groups = devices.core_groups(core_netlist)
    ngspice.run(deck(includes, groups, params), folder, "trim")
    return figures(folder, temp_c, groups)


EXTRACTED = ROOT / "build" / "extracted" / "sienca_core.merged.spice"   # written by `make extract`


def core_choice(choice):
    """(core netlist, label) of a run by hand: None for 'schematic' (netlist/sienca_core.sp), EXTRACTED for
    'extracted', which must be there."""
    if choice == "schematic":
        return None, "schematic (netlist/sienca_core.sp)"
    if choice != "extracted":
        raise ValueError(f"no core netlist {choice!r}: schematic or extracted")
    if not EXTRACTED.is_file():
        raise FileNotFoundError(f"{EXTRACTED.relative_to(ROOT)} is not there: run `make extract` first")
    return EXTRACTED, f"extracted ({EXTRACTED.relative_to(ROOT)})"


def hand_inputs(corner, core=None, tag=""):
    """(includes, core netlist, folder, temp) for a run outside signoff: the kit's sections of a corner of
    ngspice.CORNERS, the leaf schematics, and the core from the file given (default: its schematic)."""
    core = Path(core or ROOT / "netlist" / "sienca_core.sp")
    includes = ngspice.header(corner).splitlines() + ngspice.cell_includes(core)
    return includes, core, ROOT / "build" / "trim" / (corner + tag), ngspice.CORNERS[corner][2]


def by_hand(argv):
    """`python -m sienca.trim CORNER [--extracted]`."""
    corner = next((a for a in argv if not a.startswith("-")), "typical")
    core, _ = core_choice("extracted" if "--extracted" in argv else "schematic")
    return hand_inputs(corner, core, "_extracted" if core else "")


def main(argv):
    if "SIGNOFF_HEADER" in os.environ:
        includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                    f".include {ngspice.STDCELL_SPICE}"]   # the kit's sg13g2_buf_1 of the fixture
        fig = measure(includes, os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                      float(os.environ["SIGNOFF_TEMP"]))
    else:
        fig = measure(*by_hand(argv))
    nf15 = {code: at(f["freq"], f["nf"], 1.5e9) for code, f in fig.items()}
    p = fig[PICKED]
    print(f"picked code {PICKED}: the nominal code (the model-based pick is not built yet)")
    for code in CODES:
        print(f"nf_code_{code}_db = {nf15[code]:.4g}")
        print(f"headroom_code_{code}_mv = {fig[code]['headroom']:.4g}")
        print(f"idd_code_{code}_ma = {1e3 * fig[code]['idd']:.4g}")
    steps = [fig[b]["idd"] - fig[a]["idd"] for a, b in zip(CODES, CODES[1:])]
    print(f"picked_code = {int(PICKED, 2)}")
    print(f"nf_max_db = {rf.worst(p['nf'], 'max'):.4g}")
    print(f"gain_min_db = {rf.worst(p['gain'], 'min'):.4g}")
    print(f"s11_max_db = {rf.worst(p['s11'], 'max'):.4g}")
    for f, name in ((0.8e9, "0p8"), (1.5e9, "1p5"), (2.5e9, "2p5")):
        print(f"nf_{name}_db = {at(p['freq'], p['nf'], f):.4g}")
    print(f"headroom_mv = {p['headroom']:.4g}")
    print(f"least headroom at code {PICKED}: {p['worst'][1:]}")
    for name, d in p["devices"].items():
        print(f"{name[1:].lower()}_gm_ms = {1e3 * d['gm']:.4g}")
        print(f"{name[1:].lower()}_ids_ma = {1e3 * d['ids']:.4g}")
        print(f"{name[1:].lower()}_headroom_mv = {1e3 * d['headroom']:.4g}")
    print(f"idd_ma = {1e3 * p['idd']:.4g}")
    print(f"idd_step_min_ma = {1e3 * rf.worst(steps, 'min'):.4g}")
    print(f"nf_gap_db = {nf15[PICKED] - min(nf15.values()):.4g}")
    best = min(nf15, key=nf15.get)
    print(f"least NF at 1.5 GHz of the 16 codes: code {best}")


if __name__ == "__main__":
    main(sys.argv[1:])
