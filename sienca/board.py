# ==============================================================================================================
# board: NF and match against the board inductor's spread
# ==============================================================================================================
"""`make board`: NF, S11 and gain with the board's input inductors 10 % low and high; doc/board_inductor.md."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sienca import crossings, rf, trim

# ---------------------------------------------------------------- runs
ROOT = Path(__file__).resolve().parent.parent
L_IN = ("14.4n", "16n", "17.6n")          # nominal 16 nH (benches/fixture.inc) and 10 % either side
CORNERS = ("typical", "fast", "slow")     # fast: the NF corner; slow: the S11 corner
CODES = ("1000", "1111")
F = (0.8e9, 1.5e9, 2.5e9)                 # NF points, Hz


def run(args):
    """Figures of one corner and one L_IN at both codes, from the trim deck run by hand."""
    corner, lin, core = args
    includes, core_path, folder, temp = trim.hand_inputs(corner, core, f"_lin_{lin}" + ("_ext" if core else ""))
    fig = trim.measure(includes, core_path, folder, temp, {"lin": lin})
    out = {}
    for code in CODES:
        p = fig[code]
        out[code] = dict(nf_max=rf.worst(p["nf"], "max"), s11_max=rf.worst(p["s11"], "max"),
                         gain_min=rf.worst(p["gain"], "min"),
                         nf=[trim.at(p["freq"], p["nf"], f) for f in F])
    return corner, lin, out


# ---------------------------------------------------------------- doc/board_inductor.md
def write_doc(results, path, commit, core_label):
    lines = ["# SIENCA: board inductor spread", "",
             f"Made by `make board` (sienca/board.py) at commit {commit}; core netlist: {core_label}.",
             "The input inductors L_IN are board parts (benches/fixture.inc, Q = 10 at 0.8 and 2.5 GHz); the",
             "specification's L_IN is nominal, so these runs are a record, not a row. Each line is one run of the trim",
             "deck by hand with L_IN set by alterparam; NF in dB (source at 290 K), worst over 0.8-2.5 GHz and at",
             "three points; S11 the worst and gain the least over the band.", "",
             "| corner | L_IN | code | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | S11 max | gain min |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, lin, out in results:
        for code in CODES:
            o = out[code]
            lines.append(f"| {corner} | {lin.removesuffix('n')} nH | {code} | {o['nf_max']:.3f} | " + " | ".join(f"{v:.3f}" for v in o["nf"])
                         + f" | {o['s11_max']:.2f} | {o['gain_min']:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--core", choices=("schematic", "extracted"), default="extracted")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--out", default=str(ROOT / "doc" / "board_inductor.md"))
    a = ap.parse_args(argv)
    try:
        core, core_label = trim.core_choice(a.core)
    except FileNotFoundError as err:
        ap.error(str(err))
    commit = crossings.commit_label()
    jobs = [(c, lin, core) for c in CORNERS for lin in L_IN]
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(run, jobs))
    write_doc(results, a.out, commit, core_label)
    print(Path(a.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
