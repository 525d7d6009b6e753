# ==============================================================================================================
# bench: a plain bench deck run by hand at one corner
# ==============================================================================================================
"""A bench of benches/ outside signoff: the kit's corner sections and the leaf cells before the deck's lines.

Used by the records (`make linearity`, `make touchstone`). The deck runs as signoff runs it: its own lines, with
the kit's models and the cells ahead of them (sienca/ngspice.py), the core from its extraction or schematic.
"""
import re
from pathlib import Path

from sienca import ngspice

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)


# ---------------------------------------------------------------- deck

def hand_deck(bench, corner, core=None, params=None, path=None):
    """Text of benches/BENCH.sp (or path) at a corner of ngspice.CORNERS: a title, the corner's sections, the leaf
    cells (sienca_core from `core`, default its schematic), then the bench without its title line, each relative
    .include made absolute (from the project's root). params {name: value} are set by alterparam, then reset, at
    the head of its control block."""
    path = Path(path or ROOT / "benches" / f"{bench}.sp")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path.name} is empty")
    body = []
    for line in lines[1:]:
        m = INCLUDE.match(line)
        if m:
            target = Path(m.group(2))
            target = target if target.is_absolute() else ROOT / target
            if not target.is_file():
                raise FileNotFoundError(f"{path.name} includes {m.group(2)}, which is not there")
            line = f"{m.group(1)}{target}{m.group(3)}"
        body.append(line)
        if params and line.strip().lower() == ".control":
            body += [f"alterparam {k}={v}" for k, v in params.items()] + ["reset"]
    if params and not any(line.strip().lower() == ".control" for line in body):
        raise ValueError(f"{path.name} has no .control block to set {sorted(params)} in")
    head = [f"* SIENCA {bench} bench by hand at {corner}"] + ngspice.header(corner).splitlines()
    return "\n".join(head + ngspice.cell_includes(core) + body) + "\n"


def run(bench, corner, core=None, params=None, tag=""):
    """Run the bench by hand in build/BENCH/CORNER[TAG]/ and return that folder."""
    folder = ROOT / "build" / bench / f"{corner}{tag}"
    ngspice.run(hand_deck(bench, corner, core, params), folder, bench)
    return folder
