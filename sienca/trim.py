# ==============================================================================================================
# trim: command bench, the model's pick of the trim code
# ==============================================================================================================
"""One ngspice run per corner or sample: every code's operating point, AC (differential and single-ended) and
noise share one mismatch draw (R12); the noise model (sienca/model.py) picks the code."""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sienca import bias, devices, model, ngspice, rf
from sienca.post import at_freq

ROOT = Path(__file__).resolve().parent.parent
CODES = [format(c, "04b") for c in range(16)]
NOMINAL = "1000"           # the nominal code
LOWEST, HIGHEST = CODES[0], CODES[-1]
HEADROOM_MIN = 50.0        # mV over V_DSsat of M1-M8: rows headroom, headroom_low_supply
F_PICK = 1.5e9             # Hz, the pick's frequency (row trim_pick)
BAND = (0.8e9, 2.5e9, 18)  # lin sweep: 0.1 GHz steps
WRITE_ARGS = 400           # vectors a write command takes (ngspice 45: 600 pass, 1,000 give 'too many args')

# ---------------------------------------------------------------- the trim procedure at test
# the test condition: the die's own process and passives, 1.2 V, 27 C; a tester reads the supply current
TEST_VDD, TEST_TEMP = 1.2, 27.0
# I_MAX: the supply-current cap of a code at the test condition (doc/datasheet.md, section on the trim)
#   power: 20 mW at 1.2 V is 16.67 mA; 16.5 mA leaves 1 % for the tester's current reading
I_MAX = 16.5e-3            # A


class NoCodeError(RuntimeError):
    """No trim code draws at most I_MAX at the test condition."""


@dataclass
class Phase:
    """One pass over the codes in a run: tag, supply and temperature (None: the header's own), and what it takes:
    the model's operating point and AC runs, or the transistors' noise and device figures."""
    tag: str
    vdd: float = None
    temp: float = None
    model: bool = False
    noise: bool = True


def trim_phases(vdd, temp_c):
    """The trim procedure's two phases: the 16 codes at the test condition with the model (the pick), then at the
    corner's own vdd and temp with the transistors' noise (the figures judged at the held code)."""
    return [Phase("test", TEST_VDD, TEST_TEMP, model=True, noise=False),
            Phase("corner", vdd, temp_c, model=False, noise=True)]


# op vectors the corner phase writes beside M1-M8's: the bias's copy devices (row bias_headroom, R41)
EXTRA = tuple(bias.PROBES)


def probe_chunks(vectors):
    """Operating-point vectors in writes of WRITE_ARGS (trim_op_TAG_CODE_K.raw, K from 0)."""
    probes = list(dict.fromkeys(vectors))
    return [probes[i:i + WRITE_ARGS] for i in range(0, len(probes), WRITE_ARGS)]


def phase_probes(phase, groups, net=None, extra=()):
    """The op vectors of a phase: the model's (net) where it takes the model, the devices' where it takes noise."""
    out = []
    if phase.model and net:
        out += net.probes()
    if phase.noise:
        out += devices.probes(groups) + list(extra)
    return out


def deck(header_includes, groups, phases, params=None, net=None, codes=CODES, top=ROOT / "netlist" / "sienca.sp",
         extra=()):
    """The trim deck: each phase sets its supply (alterparam vdd) and temperature (option temp, after each reset)
    and runs every code: op, AC and, as the phase asks, .noise; with the model (net) also its operating point and,
    where net.gates is not empty, a second AC run with 1 A into each of them and the source's EMF at 0. params
    {name: value} are set by alterparam before the first code (a record's L_IN, say). One run: every phase shares
    one mismatch draw (R12)."""
    f0, f1, n = BAND
    drives = list(net.gates.values()) if net else []
    ac_vectors = " ".join(net.ac_vectors() if net else ["v(inp) v(inn) v(outp) v(outn) i(vsrc)"])
    lines = ["* SIENCA trim bench: 16 codes a phase, one run"] + header_includes + [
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
    for ph in phases:
        chunks = probe_chunks(phase_probes(ph, groups, net, extra))
        for code in codes:
            name = f"{ph.tag}_{code}"
            lines += [
                "destroy all",                    # so that this code's noise plot is noise1 again
                *[f"alterparam t{3 - i}={b}" for i, b in enumerate(code)],   # one parameter per alterparam
                *([f"alterparam vdd={ph.vdd:g}"] if ph.vdd is not None else []),
                "reset",
                *([f"option temp={ph.temp:g}"] if ph.temp is not None else []),   # reset restores .temp
                "op",
                f"write trim_op_{name}.raw i(vdd)",
                *[f"write trim_op_{name}_{k}.raw {' '.join(c)}" for k, c in enumerate(chunks)],
                f"ac lin {n} {f0} {f1}",
                f"write trim_ac_{name}.raw {ac_vectors}",
            ]
            if ph.noise:
                lines += [f"noise v(outp,outn) vsrc lin {n} {f0} {f1} 1", "setplot noise1",
                          f"write trim_noise_{name}.raw all"]
            if ph.model and drives:
                lines += [
                    "alter vsrc acmag=0",
                    *[f"alter idrv{k} acmag=1" for k in range(1, len(drives) + 1)],
                    f"ac lin {n} {f0} {f1}",
                    f"write trim_acse_{name}.raw {ac_vectors}",
                    *[f"alter idrv{k} acmag=0" for k in range(1, len(drives) + 1)],
                    "alter vsrc acmag=1",
                ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def figures(folder, phases, temp_c, groups, net=None, codes=CODES, extra=()):
    """{phase tag: {code: figures}}: the supply current (A), the AC run and its band gain and S11 (dB); with noise,
    NF over the band (dB), the least headroom of M1-M8 (mV) and its device, each device group's operating point
    (devices.figures) and the op vectors ('op'); with the model, its Result ('model'). temp_c: the header's
    temperature, for a phase that keeps it."""
    out = {}
    for ph in phases:
        t = ph.temp if ph.temp is not None else temp_c
        n_chunks = len(probe_chunks(phase_probes(ph, groups, net, extra)))
        out[ph.tag] = {}
        for code in codes:
            name = f"{ph.tag}_{code}"
            op = rf.plot(rf.read_raw(folder / f"trim_op_{name}.raw"), "operating point")
            for k in range(n_chunks):
                op.vectors.update(rf.plot(rf.read_raw(folder / f"trim_op_{name}_{k}.raw"),
                                          "operating point").vectors)
            ac = rf.plot(rf.read_raw(folder / f"trim_ac_{name}.raw"), "ac analysis")
            freq = rf.frequency(ac)
            f = dict(freq=freq, gain=rf.gain_db(ac), s11=rf.s11_db(rf.zin(ac)), idd=-float(op["i(vdd)"][0].real),
                     ac=ac, op=op, temp=t)
            if ph.noise:
                noise = rf.plot(rf.read_raw(folder / f"trim_noise_{name}.raw"), "noise spectral density")
                nf_freq, nf = rf.noise_figure_db(noise, temp_c=t)
                if not np.allclose(nf_freq, freq):
                    raise rf.MeasurementError(f"{name}: AC and noise frequencies differ")
                headroom, worst = devices.headroom_mv(groups, op)
                f.update(nf=nf, noise=noise, headroom=headroom, worst=worst, devices=devices.figures(groups, op))
            if ph.model and net:
                runs = [ac] + ([rf.plot(rf.read_raw(folder / f"trim_acse_{name}.raw"), "ac analysis")]
                               if net.gates else [])
                f["model"] = model.evaluate(net, op, runs, t, freq)
            out[ph.tag][code] = f
    return out


def pick(test):
    """The code held by the die: the least model NF at F_PICK among the codes whose supply current at the test
    condition is at most I_MAX (test: {code: figures of the test phase}); NoCodeError where none is (never a
    fallback code)."""
    allowed = [c for c in test if test[c]["idd"] <= I_MAX]
    if not allowed:
        least = min(test, key=lambda c: test[c]["idd"])
        raise NoCodeError(f"no trim code draws at most {1e3 * I_MAX:g} mA at the test condition ({TEST_VDD:g} V, "
                          f"{TEST_TEMP:g} C): the least is {1e3 * test[least]['idd']:.4g} mA at code {least}")
    predicted = {c: at(test[c]["freq"], test[c]["model"].nf_db, F_PICK) for c in allowed}
    best = min(predicted, key=predicted.get)
    return best, predicted[best]


def at(freq, values, f):
    return float(at_freq(freq, values, f))


def cell_files(includes):
    """The netlist files among a deck's .include lines (the kit's standard cells left out)."""
    files = [line.split(None, 1)[1].strip() for line in includes if line.lower().startswith(".include")]
    return [f for f in files if Path(f) != ngspice.STDCELL_SPICE]


def run_phases(includes, core_netlist, folder, temp_c, phases, params=None, codes=CODES,
               top=ROOT / "netlist" / "sienca.sp", extra=()):
    """One run of the phases with the model and cell includes given; M1-M8 found in core_netlist (the file that
    holds the sienca_core the run simulates). Returns figures() of the run."""
    groups = devices.core_groups(core_netlist)
    net = model.netlist_for_run(cell_files(includes), groups, top) if any(p.model for p in phases) else None
    ngspice.run(deck(includes, groups, phases, params, net, codes, top, extra), folder, "trim")
    return figures(folder, phases, temp_c, groups, net, codes, extra)


def measure(includes, core_netlist, folder, temp_c, params=None, codes=CODES, with_model=True,
            top=ROOT / "netlist" / "sienca.sp"):
    """The codes at the header's own supply and temperature, with the model where asked: {code: figures}."""
    phase = Phase("corner", model=with_model, noise=True)
    return run_phases(includes, core_netlist, folder, temp_c, [phase], params, codes, top)["corner"]


def measure_trim(includes, core_netlist, folder, vdd, temp_c, params=None, top=ROOT / "netlist" / "sienca.sp",
                 extra=EXTRA):
    """The trim procedure in one run: the 16 codes at the test condition (the pick), then at the corner's own vdd
    and temp (the figures judged at the held code). {'test': {code: ...}, 'corner': {code: ...}}."""
    return run_phases(includes, core_netlist, folder, temp_c, trim_phases(vdd, temp_c), params, CODES, top, extra)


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


def hand_corner(argv):
    return next((a for a in argv if not a.startswith("-")), "typical")


def by_hand(argv):
    """`python -m sienca.trim CORNER [--extracted]`: hand_inputs() of that corner."""
    core, _ = core_choice("extracted" if "--extracted" in argv else "schematic")
    return hand_inputs(hand_corner(argv), core, "_extracted" if core else "")


def signoff_inputs():
    """(includes, core netlist, folder, vdd, temp) of a run under signoff (its header, netlist and corner)."""
    env = os.environ
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                f".include {ngspice.STDCELL_SPICE}"]   # the kit's sg13g2_buf_1 of the fixture
    return (includes, env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"]),
            float(env["SIGNOFF_TEMP"]))


def report(fig, vdd, temp_c):
    """The trim command's lines: the test run (each code's current and predicted NF, the held code), then the
    corner's figures at the held code. NoCodeError where no code qualifies."""
    test, corner = fig["test"], fig["corner"]
    print(f"test condition: the run's process and passives at {TEST_VDD:g} V and {TEST_TEMP:g} C; "
          f"I_max {1e3 * I_MAX:g} mA")
    for code in CODES:
        print(f"test_idd_code_{code}_ma = {1e3 * test[code]['idd']:.4g}")
        print(f"model_nf_code_{code}_db = {at(test[code]['freq'], test[code]['model'].nf_db, F_PICK):.4g}")
    held, predicted = pick(test)
    print(f"held code {held}: least model NF at 1.5 GHz among the codes that draw at most {1e3 * I_MAX:g} mA "
          "at the test condition")
    print(f"held_code = {int(held, 2)}")
    print(f"i_max_ma = {1e3 * I_MAX:.4g}")
    print(f"test_idd_held_ma = {1e3 * test[held]['idd']:.4g}")
    print(f"test_power_held_mw = {1e3 * TEST_VDD * test[held]['idd']:.4g}")
    print(f"model_nf_held_db = {predicted:.4g}")
    print(f"corner condition: {vdd:g} V, {temp_c:g} C, code {held} held")
    nf15 = {code: at(f["freq"], f["nf"], F_PICK) for code, f in corner.items()}
    for code in CODES:
        print(f"nf_code_{code}_db = {nf15[code]:.4g}")
        print(f"headroom_code_{code}_mv = {corner[code]['headroom']:.4g}")
        print(f"idd_code_{code}_ma = {1e3 * corner[code]['idd']:.4g}")
    p = corner[held]
    print(f"nf_max_db = {rf.worst(p['nf'], 'max'):.4g}")
    print(f"gain_min_db = {rf.worst(p['gain'], 'min'):.4g}")
    print(f"s11_max_db = {rf.worst(p['s11'], 'max'):.4g}")
    for f, name in ((0.8e9, "0p8"), (1.5e9, "1p5"), (2.5e9, "2p5")):
        print(f"nf_{name}_db = {at(p['freq'], p['nf'], f):.4g}")
    print(f"headroom_mv = {p['headroom']:.4g}")
    print(f"least headroom at code {held}: {p['worst'][1:]}")
    for name, d in p["devices"].items():
        print(f"{name[1:].lower()}_gm_ms = {1e3 * d['gm']:.4g}")
        print(f"{name[1:].lower()}_ids_ma = {1e3 * d['ids']:.4g}")
        print(f"{name[1:].lower()}_headroom_mv = {1e3 * d['headroom']:.4g}")
    print(f"idd_ma = {1e3 * p['idd']:.4g}")
    print(f"power_mw = {1e3 * vdd * p['idd']:.4g}")
    margins = {code: bias.headroom_mv(corner[code]["op"]) for code in CODES}
    least = min(margins, key=lambda c: margins[c][0])
    print(f"bias_headroom_mv = {margins[least][0]:.4g}")
    print(f"least bias headroom of the 16 codes: {margins[least][1]} at code {least}")
    print(f"bias_headroom_held_mv = {margins[held][0]:.4g}")
    print(f"m1_replica_ratio = {bias.replica_ratio(p['op'], p['devices']['XM1']['ids']):.4g}")
    steps = [corner[b]["idd"] - corner[a]["idd"] for a, b in zip(CODES, CODES[1:])]
    print(f"idd_step_min_ma = {1e3 * rf.worst(steps, 'min'):.4g}")
    print(f"nf_gap_db = {nf15[held] - min(nf15.values()):.4g}")
    best = min(nf15, key=nf15.get)
    print(f"least transistor NF at 1.5 GHz of the 16 codes at the corner: code {best}")
    return held


def main(argv):
    if "SIGNOFF_HEADER" in os.environ:
        includes, core, folder, vdd, temp_c = signoff_inputs()
    else:
        includes, core, folder, temp_c = by_hand(argv)
        vdd = ngspice.CORNERS[hand_corner(argv)][1]
    try:
        report(measure_trim(includes, core, folder, vdd, temp_c), vdd, temp_c)
    except NoCodeError as err:
        print(f"trim: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
