# ==============================================================================================================
# trim: command bench, the model's pick of the trim code
# ==============================================================================================================
"""One ngspice run per corner or sample: every code's operating point, AC (differential and single-ended) and
noise share one mismatch draw (R12); the noise model (sienca/model.py) picks the code."""
import os
import sys
from pathlib import Path

import numpy as np

from sienca import devices, model, ngspice, rf
from sienca.post import at_freq

ROOT = Path(__file__).resolve().parent.parent
CODES = [format(c, "04b") for c in range(16)]
NOMINAL = "1000"           # the nominal code
HEADROOM_MIN = 50.0        # mV over V_DSsat that every one of M1-M8 keeps at a code the pick may take (R6)
F_PICK = 1.5e9             # Hz, the pick's frequency (row trim_pick)
BAND = (0.8e9, 2.5e9, 18)  # lin sweep: 0.1 GHz steps
WRITE_ARGS = 400           # vectors a write command takes (ngspice 45: 600 pass, 1,000 give 'too many args')


class NoCodeError(RuntimeError):
    """No trim code keeps every one of M1-M8 HEADROOM_MIN over V_DSsat."""


def probe_chunks(groups, net=None):
    """The device probes of the groups and the model's (net), in writes of WRITE_ARGS vectors
    (trim_op_CODE_K.raw, K from 0)."""
    probes = list(dict.fromkeys(devices.probes(groups) + (net.probes() if net else [])))
    return [probes[i:i + WRITE_ARGS] for i in range(0, len(probes), WRITE_ARGS)]


def deck(header_includes, groups, params=None, net=None, codes=CODES, top=ROOT / "netlist" / "sienca.sp"):
    """The trim deck; params {name: value} are set by alterparam before the first code (a record's L_IN, say).
    With net (model.Netlist) it also writes the model's operating point and a second AC run, 1 A into each
    coupled gate net (IDRV1-4) and the source's EMF at 0: the two drives that the couplings need."""
    f0, f1, n = BAND
    chunks = probe_chunks(groups, net)
    drives = list(net.gates.values()) if net else []              # 1 A each in the couplings' AC run
    ac_vectors = " ".join(net.ac_vectors() if net else ["v(inp) v(inn) v(outp) v(outn) i(vsrc)"])
    lines = ["* SIENCA trim bench: 16 codes, one run"] + header_includes + [
        f".include {top}",
        ".param t3=1 t2=0 t1=0 t0=0",
        ".param va=0 fa=1.5e9 vb=0 fb=1.51e9",
        f".include {ROOT}/benches/fixture.inc",
        f".include {ROOT}/benches/source.inc",
        f".include {ROOT}/benches/nodeset.inc",
        "VDD vdd 0 {vdd}",
        "VEN enx 0 {vdd}",
        *[f"IDRV{k} 0 {g} dc 0 ac 0" for k, g in enumerate(drives, 1)],
        ".control",
        *[f"alterparam {k}={v}" for k, v in (params or {}).items()],
    ]
    for code in codes:
        lines += [
            "destroy all",                    # so that this code's noise plot is noise1 again
            *[f"alterparam t{3 - i}={b}" for i, b in enumerate(code)],   # one parameter per alterparam
            "reset",
            "op",
            f"write trim_op_{code}.raw i(vdd)",
            *[f"write trim_op_{code}_{k}.raw {' '.join(c)}" for k, c in enumerate(chunks)],
            f"ac lin {n} {f0} {f1}",
            f"write trim_ac_{code}.raw {ac_vectors}",
            f"noise v(outp,outn) vsrc lin {n} {f0} {f1} 1",
            "setplot noise1",
            f"write trim_noise_{code}.raw all",
        ]
        if drives:
            lines += [
                "alter vsrc acmag=0",
                *[f"alter idrv{k} acmag=1" for k in range(1, len(drives) + 1)],
                f"ac lin {n} {f0} {f1}",
                f"write trim_acse_{code}.raw {ac_vectors}",
                *[f"alter idrv{k} acmag=0" for k in range(1, len(drives) + 1)],
                "alter vsrc acmag=1",
            ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def figures(folder, temp_c, groups, net=None, codes=CODES):
    """Per code: NF, gain and S11 over the band (dB), the least headroom of M1-M8 (mV) and its device, the
    supply current (A), each device group's operating point (devices.figures), and with net the model's circuit
    ('circuit') and result ('model')."""
    out, n_chunks = {}, len(probe_chunks(groups, net))
    for code in codes:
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
                         worst=worst, idd=-float(op["i(vdd)"][0].real), devices=devices.figures(groups, op),
                         ac=ac, noise=noise)
        if net:
            runs = [ac] + ([rf.plot(rf.read_raw(folder / f"trim_acse_{code}.raw"), "ac analysis")] if net.gates else [])
            out[code].update(model=model.evaluate(net, op, runs, temp_c, freq))
    return out


def pick(fig):
    """The code of least model NF at F_PICK among the codes that keep HEADROOM_MIN (mV) on every one of M1-M8;
    NoCodeError where none does (never a fallback code)."""
    allowed = [c for c in fig if fig[c]["headroom"] >= HEADROOM_MIN]
    if not allowed:
        least = max(fig, key=lambda c: fig[c]["headroom"])
        raise NoCodeError(f"no trim code keeps {HEADROOM_MIN:g} mV over V_DSsat on M1-M8: the most is "
                          f"{fig[least]['headroom']:.4g} mV at code {least} ({fig[least]['worst'][1:]})")
    predicted = {c: at(fig[c]["freq"], fig[c]["model"].nf_db, F_PICK) for c in allowed}
    best = min(predicted, key=predicted.get)
    return best, predicted[best]


def at(freq, values, f):
    return float(at_freq(freq, values, f))


def cell_files(includes):
    """The netlist files among a deck's .include lines (the kit's standard cells left out)."""
    files = [line.split(None, 1)[1].strip() for line in includes if line.lower().startswith(".include")]
    return [f for f in files if Path(f) != ngspice.STDCELL_SPICE]


def measure(includes, core_netlist, folder, temp_c, params=None, codes=CODES, with_model=True,
            top=ROOT / "netlist" / "sienca.sp"):
    """One run of the codes with the model and cell includes given; M1-M8 found in core_netlist (the file that
    holds the sienca_core the run simulates). Returns figures() of the run."""
    groups = devices.core_groups(core_netlist)
    net = model.netlist_for_run(cell_files(includes), groups, top) if with_model else None
    ngspice.run(deck(includes, groups, params, net, codes, top), folder, "trim")
    return figures(folder, temp_c, groups, net, codes)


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
    nf15 = {code: at(f["freq"], f["nf"], F_PICK) for code, f in fig.items()}
    for code in CODES:
        print(f"nf_code_{code}_db = {nf15[code]:.4g}")
        print(f"model_nf_code_{code}_db = {at(fig[code]['freq'], fig[code]['model'].nf_db, F_PICK):.4g}")
        print(f"headroom_code_{code}_mv = {fig[code]['headroom']:.4g}")
        print(f"idd_code_{code}_ma = {1e3 * fig[code]['idd']:.4g}")
    picked, predicted = pick(fig)
    p = fig[picked]
    steps = [fig[b]["idd"] - fig[a]["idd"] for a, b in zip(CODES, CODES[1:])]
    print(f"picked code {picked}: least model NF at 1.5 GHz among the codes with {HEADROOM_MIN:g} mV of headroom")
    print(f"picked_code = {int(picked, 2)}")
    print(f"model_nf_picked_db = {predicted:.4g}")
    print(f"nf_max_db = {rf.worst(p['nf'], 'max'):.4g}")
    print(f"gain_min_db = {rf.worst(p['gain'], 'min'):.4g}")
    print(f"s11_max_db = {rf.worst(p['s11'], 'max'):.4g}")
    for f, name in ((0.8e9, "0p8"), (1.5e9, "1p5"), (2.5e9, "2p5")):
        print(f"nf_{name}_db = {at(p['freq'], p['nf'], f):.4g}")
    print(f"headroom_picked_mv = {p['headroom']:.4g}")
    print(f"least headroom at code {picked}: {p['worst'][1:]}")
    print(f"headroom_mv = {fig[NOMINAL]['headroom']:.4g}")
    print(f"least headroom at code {NOMINAL}: {fig[NOMINAL]['worst'][1:]}")
    for name, d in p["devices"].items():
        print(f"{name[1:].lower()}_gm_ms = {1e3 * d['gm']:.4g}")
        print(f"{name[1:].lower()}_ids_ma = {1e3 * d['ids']:.4g}")
        print(f"{name[1:].lower()}_headroom_mv = {1e3 * d['headroom']:.4g}")
    print(f"idd_ma = {1e3 * p['idd']:.4g}")
    print(f"idd_step_min_ma = {1e3 * rf.worst(steps, 'min'):.4g}")
    print(f"nf_gap_db = {nf15[picked] - min(nf15.values()):.4g}")
    best = min(nf15, key=nf15.get)
    print(f"least transistor NF at 1.5 GHz of the 16 codes: code {best}")


if __name__ == "__main__":
    main(sys.argv[1:])
