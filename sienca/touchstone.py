# ==============================================================================================================
# touchstone: the macro's differential two-port as .s2p files
# ==============================================================================================================
"""`make touchstone`: doc/sienca_typical.s2p and doc/sienca_fast.s2p, from the stab bench's Z-parameters."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from sienca import bench, crossings, ngspice, post, rf, trim

ROOT = Path(__file__).resolve().parent.parent
Z0 = 100.0                                 # ohm, each port, differential
CODE = "1111"                              # of the stab bench's two codes: the code held at typical
CORNERS = {
    "typical": "the nominal corner",
    "fast": "the corner of worst NF: the nf row, 3.327 dB at fast (README, signoff run at 2995e5b)",
}


# ---------------------------------------------------------------- file

def comment_lines(corner, commit, core_label, freq, z):
    """What made the file, the ports, and two figures of it to check it by."""
    process, vdd, temp, passives = ngspice.CORNERS[corner]
    s = rf.z_to_s(z, Z0)
    i = int(np.argmin(abs(freq - 1.5e9)))
    mu = rf.mu_from_z(z, Z0)
    return [
        f"SIENCA differential two-port, corner {corner} ({process}, {vdd:g} V, {temp:g} C, {passives}), "
        f"trim {CODE}: {CORNERS[corner]}",
        f"Made by `make touchstone` (sienca/touchstone.py) at commit {commit}, generated: do not edit",
        "Bench benches/stab.sp by hand (sienca/bench.py): two AC runs, 1 A differential into each port, Z-parameters;",
        f"S by scikit-rf at {Z0:g} ohm at each port (differential)",
        f"Core netlist: {core_label}; the other blocks from their schematics",
        f"Port 1 (inp, inn), port 2 (outp, outn); inside the two-port: L_IN {ngspice.fixture_param('lin')}H (Q = 10) "
        "to ground on each input,",
        "the mixer's switch gates (2 x sg13_lv_nmos 20 um / 0.13 um) on each output",
        f"Check: |S21| at {freq[i] / 1e9:g} GHz {20 * np.log10(abs(s[i, 1, 0])):.3f} dB; Edwards-Sinsky mu least "
        f"{mu.min():.4f} at {freq[int(np.argmin(mu))] / 1e9:g} GHz",
    ]


def write(freq, z, path, lines):
    """The two-port of Z (N, 2, 2) at freq as a Touchstone file at path (real and imaginary S, GHz, z0 = Z0)."""
    net = rf.network(freq, z, Z0, name=Path(path).stem)
    net.comments = "\n".join(f" {line}" for line in lines)
    net.frequency.unit = "ghz"
    net.write_touchstone(filename=str(path), skrf_comment=False, form="ri", format_spec_freq="{:.9g}",
                         format_spec_A="{:.10g}", format_spec_B="{:.10g}")
    return net


# ---------------------------------------------------------------- runs

def run(args):
    corner, core = args
    folder = bench.run("stab", corner, core, tag="_ext" if core else "")
    return corner, *post.stab_z(folder, CODE)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--core", choices=("schematic", "extracted"), default="extracted")
    ap.add_argument("--dir", default=str(ROOT / "doc"))
    a = ap.parse_args(argv)
    try:
        core, core_label = trim.core_choice(a.core)
    except FileNotFoundError as err:
        ap.error(str(err))
    commit = crossings.commit_label()
    with ProcessPoolExecutor(max_workers=2) as ex:
        results = list(ex.map(run, [(c, core) for c in CORNERS]))
    for corner, freq, z in results:
        path = Path(a.dir) / f"sienca_{corner}.s2p"
        lines = comment_lines(corner, commit, core_label, freq, z)
        write(freq, z, path, lines)
        print(f"{path}: {len(freq)} points, {freq[0] / 1e9:g}-{freq[-1] / 1e9:g} GHz; {lines[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
