# ==============================================================================================================
# tables: gm/ID, fT, C and gamma of sg13_lv at L = 0.13 um
# ==============================================================================================================
"""`make tables`: gm/ID design tables of sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um (SIENCA's only length).

Every capacitance comes from the AC admittance: the operating-point [cgg] reads about 1/3 to 1/4 of the AC-measured
C_gg here (kept as cgg_op_w only to show why it is not used).
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

from sienca import ngspice

# ---------------------------------------------------------------- sweep
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
RUN = ROOT / "build" / "run_tables" / "sweep"

# one ngspice run per device type; source and bulk at ground
L = 0.13            # um
FINGER = 4.0        # um
# 10 fingers of 4 um, near the core's devices; C per um depends on the finger count (gate-end fringe shared over
# more fingers): at V_GS 0.55 V one 4 um finger reads C_gg 1.57 and C_gd 0.60 fF/um, 10 fingers 1.21 and 0.42,
# 140 fingers 1.17 and 0.41
NG = 10
W = FINGER * NG     # um, total gate width of the swept device
VDS = 0.6           # V, |V_DS|
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.0, 0.025       # V, |V_GS|
F_AC = 300e6        # Hz: C from Im(Y) well below f_T
F_NOISE = 1.5e9     # Hz: the band centre, far above the flicker corner
K_B = 1.380649e-23

# columns of build/tables/<type>_l0.13.csv, per um of total gate width (magnitudes for the pMOS):
#   vgs [V], id_w [uA/um], gm_id [1/V], gm_w [uS/um], gds_w [uS/um], cgg_w, cgd_w, cdd_w, css_w [fF/um],
#   cgg_op_w [fF/um], ft [GHz] = g_m / (2 pi C_gg), gamma, vth [V], vdsat [V]
COLUMNS = ["vgs", "id_w", "gm_id", "gm_w", "gds_w", "cgg_w", "cgd_w", "cdd_w", "css_w", "cgg_op_w", "ft",
           "gamma", "vth", "vdsat"]
DEVICES = ("nmos", "pmos")


# ---------------------------------------------------------------- deck
def table_path(kind, corner="typical", folder=OUT):
    suffix = "" if corner == "typical" else f"_{corner}"
    return Path(folder) / f"{kind}_l{L:g}{suffix}.csv"


def sweep_deck(kind, corner="typical"):
    """ngspice deck: four copies of the device (gate, drain, source driven; noise) and a control loop over V_GS."""
    model = f"sg13_lv_{kind}"
    s = 1 if kind == "nmos" else -1          # pMOS: source and bulk at 0 V, gate and drain negative
    dev = f"w={W:g}u l={L:g}u ng={NG}"
    probe = lambda x, p: f"@n.x{x}.n{model}[{p}]"
    lines = [
        f"* sienca tables: {model}, L = {L} um, {NG} x {FINGER:g} um, |VDS| = {VDS} V, {corner}",
        ngspice.header(corner),
        ".option sparse",
        "* a: gate driven (C_gg); the op values come from this copy",
        f"vga ga 0 dc {s * VGS_START} ac 1",
        f"vda da 0 dc {s * VDS}",
        f"xa da ga 0 0 {model} {dev}",
        "* d: drain driven (C_gd from the gate current, C_dd from the drain current)",
        f"vgd gd 0 dc {s * VGS_START}",
        f"vdd dd 0 dc {s * VDS} ac 1",
        f"xd dd gd 0 0 {model} {dev}",
        "* s: source driven (C_ss)",
        f"vgs gs 0 dc {s * VGS_START}",
        f"vds ds 0 dc {s * VDS}",
        "vss ss 0 dc 0 ac 1",
        f"xs ds gs ss 0 {model} {dev}",
        "* n: drain current sensed by vsen, 1 V per A at node nout (the noise output)",
        f"vgn gn 0 dc {s * VGS_START} ac 1",
        f"vdn dn2 0 dc {s * VDS}",
        "vsen dn dn2 dc 0",
        "hsen nout 0 vsen 1",
        f"xn dn gn 0 0 {model} {dev}",
        ".control",
        "set noaskquit",
        f"let vg_ = {VGS_START}",
        f"while vg_ < {VGS_STOP + VGS_STEP / 2}",
        f"  let vs = {s} * vg_",
        "  alter vga dc = vs",
        "  alter vgd dc = vs",
        "  alter vgs dc = vs",
        "  alter vgn dc = vs",
        # op: I_D, g_m, g_ds, V_th, V_DSsat, and [cgg] (only to show why it is not used)
        "  op",
        f"  let id = abs({probe('a', 'ids')})",
        f"  let gm = {probe('a', 'gm')}",
        f"  let gds = {probe('a', 'gds')}",
        f"  let cggop = abs({probe('a', 'cgg')})",
        f"  let vth = abs({probe('a', 'vth')})",
        f"  let vdsat = abs({probe('a', 'vdss')})",
        "  echo ROWOP $&vg_ $&id $&gm $&gds $&cggop $&vth $&vdsat",
        # ac: four copies of the device, each with one terminal driven
        f"  ac lin 1 {F_AC:g} {F_AC:g}",
        f"  let w = 2 * pi * {F_AC:g}",
        "  let cgg = -imag(i(vga)) / w",   # C_gg = Im(Y_gate)/w: gate driven, drain and source at AC ground
        "  let cgd = imag(i(vgd)) / w",    # C_gd = -Im(i_gate)/w: drain driven, gate at AC ground
        "  let cdd = -imag(i(vdd)) / w",   # C_dd = Im(Y_drain)/w (C_gd + C_db + C_ds): a drain's load on its node
        "  let css = -imag(i(vss)) / w",   # C_ss = Im(Y_source)/w (C_gs + C_sb + C_ds): a cascode source's load
        "  echo ROWAC $&vg_ $&cgg $&cgd $&cdd $&css",
        # noise: drain current noise, sensed by a 0 V source, 1 V per A through a 1 ohm CCVS; gate, source and
        # bulk at AC ground
        f"  noise v(nout) vgn lin 1 {F_NOISE:g} {F_NOISE:g} 1",
        f"  let sidid = onoise_n.xn.n{model}_idid^2",
        f"  let sigig = onoise_n.xn.n{model}_igig^2",
        f"  let sedge = onoise_n.xn.n{model}_ididedge^2",
        f"  let sall = onoise_n.xn.n{model}^2",
        "  echo ROWNOISE $&vg_ $&sidid $&sigig $&sedge $&sall",
        "  destroy all",
        f"  let vg_ = vg_ + {VGS_STEP}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- tables
def parse_rows(log, tag):
    """Rows 'TAG v x y ...' of a sweep log as lists of floats, keyed by the rounded V_GS."""
    rows = {}
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            try:
                values = [float(x) for x in parts[1:]]
            except ValueError as err:
                raise ngspice.SimulationError(f"unparsed {tag} line: {line!r}") from err
            rows[round(values[0], 4)] = values[1:]
    return rows


def build_table(log, temp_c=27.0):
    """Combine the op, ac and noise rows of one sweep into the table rows (dicts of COLUMNS)."""
    op, ac, nz = parse_rows(log, "ROWOP"), parse_rows(log, "ROWAC"), parse_rows(log, "ROWNOISE")
    n_expected = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    if not (len(op) == len(ac) == len(nz) == n_expected):
        raise ngspice.SimulationError(f"sweep incomplete: {len(op)} op, {len(ac)} ac, {len(nz)} noise rows "
                                      f"of {n_expected}")
    # gamma = (S_idid + S_igig + S_ididedge) / (4 k T g_m): PSP splits the channel noise into an uncorrelated part
    # ("idid") and a part shared with the induced gate noise ("igig"), both drain current noise here
    # left out of gamma: gate resistance, junction and flicker terms (listed per device in .noise)
    # the kit's pMOS reads gamma 1.1-1.9 this way (its noise parameters, not a sign error: nMOS 0.6-1.0)
    four_kt = 4 * K_B * (temp_c + 273.15)
    table = []
    for vgs in sorted(op):
        i_d, gm, gds, cgg_op, vth, vdsat = op[vgs]
        cgg, cgd, cdd, css = ac[vgs]
        s_idid, s_igig, s_edge, _s_all = nz[vgs]
        if i_d <= 0 or gm <= 0 or cgg <= 0:
            raise ngspice.SimulationError(f"dead operating point at VGS {vgs}: ID {i_d}, gm {gm}, Cgg {cgg}")
        table.append({
            "vgs": vgs, "id_w": i_d / W * 1e6, "gm_id": gm / i_d, "gm_w": gm / W * 1e6,
            "gds_w": gds / W * 1e6, "cgg_w": cgg / W * 1e15, "cgd_w": cgd / W * 1e15,
            "cdd_w": cdd / W * 1e15, "css_w": css / W * 1e15, "cgg_op_w": cgg_op / W * 1e15,
            "ft": gm / (2 * math.pi * cgg) / 1e9, "gamma": (s_idid + s_igig + s_edge) / (four_kt * gm),
            "vth": vth, "vdsat": vdsat,
        })
    return table


def write_csv(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for row in table:
            w.writerow([f"{row[c]:.6g}" for c in COLUMNS])


def read_csv(path):
    """A table written by write_csv, as a list of dicts of floats. A missing column or value raises."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `make tables`")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = set(COLUMNS) - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: columns missing: {sorted(missing)}")
        rows = [{c: float(r[c]) for c in COLUMNS} for r in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


# ---------------------------------------------------------------- lookups
def column(table, name):
    return [row[name] for row in table]


def interp(x, xs, ys):
    """Linear interpolation of y at x over the points (xs, ys); xs in either order. Outside the range raises."""
    pts = sorted(zip(xs, ys))
    if not pts[0][0] <= x <= pts[-1][0]:
        raise ValueError(f"{x:g} outside the table's range {pts[0][0]:g} .. {pts[-1][0]:g}")
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pts[-1][1]


def at_gm_id(table, gm_id, name):
    """A column at a given gm/ID (gm/ID falls monotonically with V_GS above weak inversion)."""
    rows = [r for r in table if r["vgs"] >= peak_vgs(table)]
    return interp(gm_id, column(rows, "gm_id"), column(rows, name))


def at_vgs(table, vgs, name):
    return interp(vgs, column(table, "vgs"), column(table, name))


def peak_vgs(table):
    """V_GS of the largest gm/ID: below it the table is in deep weak inversion and gm/ID is not one-to-one."""
    return max(table, key=lambda r: r["gm_id"])["vgs"]


# ---------------------------------------------------------------- command
def summary(kind, table):
    lines = [f"{kind} sg13_lv, L = {L} um, {NG} x {FINGER:g} um, |VDS| = {VDS} V (C from AC at "
             f"{F_AC / 1e6:.0f} MHz, gamma at {F_NOISE / 1e9:g} GHz)",
             f"{'|VGS|':>6} {'ID/W':>7} {'gm/ID':>6} {'fT':>6} {'Cgg':>6} {'Cgd':>6} {'Cdd':>6} {'Css':>6} "
             f"{'Cgg_op':>7} {'gamma':>6} {'Vdsat':>6}",
             f"{'V':>6} {'uA/um':>7} {'1/V':>6} {'GHz':>6} {'fF/um':>6} {'fF/um':>6} {'fF/um':>6} {'fF/um':>6} "
             f"{'fF/um':>7} {'':>6} {'V':>6}"]
    for r in table:
        if abs(round(r["vgs"] / 0.05) * 0.05 - r["vgs"]) < 1e-6 and 0.3 <= r["vgs"] <= 1.0:
            lines.append(f"{r['vgs']:6.2f} {r['id_w']:7.2f} {r['gm_id']:6.2f} {r['ft']:6.1f} {r['cgg_w']:6.3f} "
                         f"{r['cgd_w']:6.3f} {r['cdd_w']:6.3f} {r['css_w']:6.3f} {r['cgg_op_w']:7.3f} "
                         f"{r['gamma']:6.2f} {r['vdsat']:6.3f}")
    return "\n".join(lines)


def make(kind, corner="typical"):
    log = ngspice.run(sweep_deck(kind, corner), RUN, f"{kind}_{corner}")
    table = build_table(log, ngspice.CORNERS[corner][2])
    write_csv(table, table_path(kind, corner))
    return table


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typical", choices=sorted(ngspice.CORNERS))
    args = ap.parse_args(argv)
    for kind in DEVICES:
        try:
            table = make(kind, args.corner)
        except ngspice.SimulationError as err:
            print(f"tables: {err}", file=sys.stderr)
            return 1
        print(summary(kind, table))
        print(f"wrote {table_path(kind, args.corner).relative_to(ROOT)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
