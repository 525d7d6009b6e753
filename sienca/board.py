# ==============================================================================================================
# board: NF and match against the board inductor's spread
# ==============================================================================================================
"""`make board`: NF, S11 and gain with the board's input inductors 10 % low and high, at codes 1000 and 1111
and at the code the trim holds; doc/board_inductor.md."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sienca import crossings, ngspice, trim

# ---------------------------------------------------------------- runs
ROOT = Path(__file__).resolve().parent.parent
NOMINAL_NH = float(ngspice.fixture_param("lin").removesuffix("n"))      # benches/fixture.inc
L_IN = tuple(f"{NOMINAL_NH * s:.4g}n" for s in (0.9, 1.0, 1.1))       # nominal and 10 % either side
CORNERS = ("typical", "fast", "slow")     # fast: the NF corner; slow: the S11 corner
CODES = ("1000", "1111")
F = (0.8e9, 1.5e9, 2.5e9)                 # NF points, Hz


def code_row(f, test):
    """One code of a trim run: crossings.code_figures() at the corner, NF at the points F, and the model's NF at
    F_PICK and the supply current at the test condition (test: that code's test-phase figures)."""
    return dict(crossings.code_figures(f), nf=[trim.at(f["freq"], f["nf"], x) for x in F],
                model_nf_db=trim.at(test["freq"], test["model"].nf_db, trim.F_PICK), test_idd_ma=1e3 * test["idd"])


def rows(fig):
    """{label: code_row} of codes 1000 and 1111 and of the held code ('held CODE'), and the held code's figures
    (crossings.held_figures: {'error': reason} where no code qualifies, and then no held row)."""
    out = {code: dict(code_row(fig["corner"][code], fig["test"][code]), code=code) for code in CODES}
    held = crossings.held_figures(fig)
    if "error" not in held:
        c = held["code"]
        out[f"held {c}"] = dict(code_row(fig["corner"][c], fig["test"][c]), code=c)
    return out, held


def run(args):
    """Figures of one corner and one L_IN at both codes and at the held code, from the trim deck by hand."""
    corner, lin, core = args
    includes, core_path, folder, temp = trim.hand_inputs(corner, core, f"_lin_{lin}" + ("_ext" if core else ""))
    fig = trim.measure_trim(includes, core_path, folder, ngspice.CORNERS[corner][1], temp, {"lin": lin})
    out, held = rows(fig)
    return corner, lin, out, held


# ---------------------------------------------------------------- doc/board_inductor.md
def nh(lin):
    return f"{lin.removesuffix('n')} nH"


def write_doc(results, path, commit, core_label):
    lines = ["# SIENCA: board inductor spread", "",
             f"Made by `make board` (sienca/board.py) at commit {commit}; core netlist: {core_label}.", "",
             "## 1. Runs", "",
             "The input inductors L_IN are board parts (benches/fixture.inc, Q = 10 at 0.8 and 2.5 GHz); the",
             "specification's L_IN is nominal, so these runs are a record, not a row. Each corner and L_IN is one run",
             "of the trim deck by hand with L_IN set by alterparam: the 16 codes at the test condition (the corner's",
             f"process and passives at {trim.TEST_VDD:g} V and {trim.TEST_TEMP:g} C, the noise model sienca/model.py at each code), which gives",
             f"the held code (trim.pick: least model NF at 1.5 GHz among the codes drawing at most {1e3 * trim.I_MAX:g} mA),",
             "then the 16 codes at the corner's own supply and temperature, where each code's figures are read.", "",
             "## 2. NF, S11 and gain at codes 1000 and 1111 and at the held code", "",
             "Each run at codes 1000 and 1111 and at the code it holds. Model NF is the noise model's at 1.5 GHz at the",
             "test condition; the other NF are the transistor figures at the corner in dB (source at 290 K), worst over",
             "0.8-2.5 GHz and at three points; S11 the worst and gain the least over the band; headroom the least",
             "V_DS - V_DSsat of M1-M8. A run without a held code has no held row (section 3).", "",
             "| corner | L_IN | code | test current | model NF 1.5 GHz | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz |"
             " S11 max | gain min | least headroom |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, lin, out, _ in results:
        for label, o in out.items():
            code = f"{o['code']} (held)" if label.startswith("held") else o["code"]
            lines.append(f"| {corner} | {nh(lin)} | {code} | {o['test_idd_ma']:.2f} mA | {o['model_nf_db']:.3f} | "
                         f"{o['nf_max_db']:.3f} | "
                         + " | ".join(f"{v:.3f}" for v in o["nf"])
                         + f" | {o['s11_max_db']:.2f} | {o['gain_min_db']:.2f} | "
                         f"{o['headroom'][0]:.0f} mV ({o['headroom'][1]}) |")
    lins = list(dict.fromkeys(lin for _, lin, _, _ in results))
    lines += ["", "## 3. The held code against L_IN", "",
              "The held code at each corner and L_IN, with its predicted NF; where no code qualifies, the reason",
              "stands in place of a code.", "",
              "| corner | " + " | ".join(nh(lin) for lin in lins) + " |", "|---|" + "---|" * len(lins)]
    picks = {(corner, lin): pick for corner, lin, _, pick in results}
    for corner in dict.fromkeys(c for c, _, _, _ in results):
        cells = []
        for lin in lins:
            pick = picks.get((corner, lin))
            if pick is None:
                cells.append("not run")
            elif "error" in pick:
                cells.append(f"none: {pick['error']}")
            else:
                cells.append(f"{pick['code']}, model NF {pick['model_nf_db']:.3f} dB")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--core", choices=("schematic", "extracted"), default="extracted")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="runs at once (default 2: two ngspice processes)")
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
