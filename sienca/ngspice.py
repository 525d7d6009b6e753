# ==============================================================================================================
# ngspice: batch runs of our own decks, one thread, kit models
# ==============================================================================================================
"""ngspice in batch mode on a deck of our own, one thread, with the IHP SG13G2 OSDI models loaded.

In a signoff command bench the models come from $SIGNOFF_HEADER; outside one, header_at() (any crossing) or
header(corner) (a corner of the specification) writes the kit's corner sections that signoff's header names.
"""
import os
import re
import subprocess
from pathlib import Path

# ---------------------------------------------------------------- kit, cells and corners
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NETLIST = Path(__file__).resolve().parent.parent / "netlist"
FIXTURE = NETLIST.parent / "benches" / "fixture.inc"

# leaf cells (netlist/CELL.sp), as signoff/sienca.toml lists them; netlist/sienca.sp is the top
LEAVES = ("sienca_core", "sienca_couple", "sienca_load", "sienca_bias", "sienca_pd")

# corners of the specification: (process, vdd, temp, res/cap/hbt), kept equal to signoff/sienca.limits.toml
CORNERS = {
    "typical":  ("tt", 1.2,  27,  "typ"),
    "slow":     ("ss", 1.08, -40, "wcs"),
    "fast":     ("ff", 1.32, 85,  "bcs"),
    "slow_hot": ("ss", 1.08, 85,  "wcs"),
}


def fixture_param(name, path=FIXTURE):
    """The text of a .param of the benches' fixture (the board's L_IN: fixture_param('lin') -> '20n'); ValueError
    where the fixture sets it on no line or on more than one."""
    found = re.findall(rf"^\.param\b.*?\b{re.escape(name)}=(\S+)", Path(path).read_text(), flags=re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"{Path(path).name}: {len(found)} .param lines set {name}, not one")
    return found[0]


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error: the figures of that run are worthless."""


# ---------------------------------------------------------------- model header
# diode corner of each MOS process corner (the kit's cornerDIO has tt, ss and ff only)
DIODE_SECTION = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def header_at(process, vdd, temp, passives):
    """Model sections of any process (tt ss ff sf fs), supply, temperature and passives corner (typ bcs wcs):
    MOS lv and hv, res, cap, hbt and diode sections of the kit's corner libraries, as signoff's header lists them."""
    if process not in DIODE_SECTION or passives not in ("typ", "bcs", "wcs"):
        raise ValueError(f"no corner sections for process {process!r}, passives {passives!r}")
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/cornerDIO.lib {DIODE_SECTION[process]}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]) + "\n"


def header(corner="typical"):
    """header_at() of one of the specification's corners (CORNERS)."""
    return header_at(*CORNERS[corner])


def cell_includes(core=None):
    """.include lines of the kit's standard cells (the fixture's sg13g2_buf_1) and of the leaf cells, the core
    from the file given (an extraction, say) or from its schematic."""
    cells = [Path(core) if (cell == "sienca_core" and core) else NETLIST / f"{cell}.sp" for cell in LEAVES]
    return [f".include {STDCELL_SPICE}"] + [f".include {c}" for c in cells]


def write_spiceinit(folder):
    """Start-up file beside the deck: one thread and the kit's compiled Verilog-A models (PSP, r3_cmc)."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {p}" for p in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- runs: make tables, make size, make crossings, the command benches
# a log line with one of these (and no 'warning', not a note) fails the run
ERROR_WORDS = ("error", "fatal", "timestep too small", "simulation(s) aborted", "unable to open",
               "too few parameters", "too many parameters", "too many args", "unknown subckt", "no such command")


def run(deck_text, folder, name="run", timeout=1800):
    """Write folder/name.sp, run it, and return the log text. Raise SimulationError on any error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if any(word in line.lower() for word in ERROR_WORDS) and "warning" not in line.lower()
           and not line.lower().lstrip().startswith("note")]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {bad[:3] or done.returncode}")
    return log
