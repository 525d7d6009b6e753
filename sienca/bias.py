# ==============================================================================================================
# bias: headroom of the bias's copy devices, M1's current against the CG replica
# ==============================================================================================================
"""The bias's own figures from an operating point: the least V_DS - V_DSsat over the devices whose saturation a copy
of M1's or M3's operating point rests on (netlist/sienca_bias.sp's header says which and why), and M1's current over
the CG replica's times their width ratio. The bias stays a schematic in every bench, so its devices are probed by
their schematic names (@n.xdut.xbias.xmca.nsg13_lv_nmos[vds]); op is {vector name: array}, as sienca.trim reads
the op chunks back (an rf.Plot serves too)."""
import math
from pathlib import Path

from sienca import devices

# ---------------------------------------------------------------- devices and probes
ROOT = Path(__file__).resolve().parent.parent
BIAS = "sienca_bias"
BIAS_PATH = "xdut.xbias"              # the bias's instance path in every bench (netlist/sienca.sp, fixture.inc)
BIAS_NETLIST = ROOT / "netlist" / f"{BIAS}.sp"
CORE_NETLIST = ROOT / "netlist" / f"{devices.CORE}.sp"
CASCODES = ("XMCA", "XMCB", "XMCGC", "XMCSC")
COPIED = ("XMNA", *(f"XMNB{k}" for k in range(16)), "XMCG0", "XMCG1", *(f"XMCS{k}" for k in range(4)))
FEEDS = ("XPA", "XPB", "XPG", *(f"XUD{k:02d}" for k in range(20)))
COVERED = CASCODES + COPIED + FEEDS
CG_REPLICA = ("XMCG0", "XMCG1")       # the two fingers of M1 under XMCGC
M1 = "XM1"


class BiasError(ValueError):
    """A vector that the bias figures need is missing or not a finite number, or the netlists lack a device."""


def _instances(path, subckt):
    try:
        return devices.parse_instances(Path(path).read_text(), subckt)
    except OSError as err:
        raise BiasError(str(err)) from err


def _models(names, path=BIAS_NETLIST):
    """{device: kit model} of the named devices of sienca_bias; BiasError for one that is not there."""
    inst = _instances(path, BIAS)
    missing = [n for n in names if n not in inst]
    if missing:
        raise BiasError(f"{BIAS}: no device {', '.join(missing)} in {path}")
    return {n: inst[n]["model"] for n in names}


def probe(name, param, model):
    """ngspice name of an operating-point parameter of one bias device (the kit's MOS is a subcircuit around its
    PSP instance N<model>)."""
    return f"@n.{BIAS_PATH}.{name.lower()}.n{model}[{param}]"


MODELS = _models(COVERED)


def _width_ratio():
    """Width of M1 over the CG replica's total width, from the schematics."""
    core, bias = _instances(CORE_NETLIST, devices.CORE), _instances(BIAS_NETLIST, BIAS)
    if M1 not in core or any(n not in bias for n in CG_REPLICA):
        raise BiasError(f"no {M1} in {CORE_NETLIST} or no {', '.join(CG_REPLICA)} in {BIAS_NETLIST}")
    return core[M1]["w"] / sum(bias[n]["w"] for n in CG_REPLICA)


WIDTH_RATIO = _width_ratio()           # 44 um / 2 x 4 um = 5.5
PROBES = list(dict.fromkeys([probe(n, p, MODELS[n]) for n in COVERED for p in ("vds", "vdss")]
                            + [probe(n, "ids", MODELS[n]) for n in CG_REPLICA]))


# ---------------------------------------------------------------- figures
def _value(op, key):
    """The first point of one vector, real part; BiasError if it is missing, empty or not finite."""
    try:
        vec = op[key]
    except (KeyError, ValueError) as err:           # a dict's KeyError, an rf.Plot's MeasurementError
        raise BiasError(f"no vector {key!r} in the operating point") from err
    try:
        value = float(vec[0].real)
    except (IndexError, TypeError, AttributeError, ValueError) as err:
        raise BiasError(f"vector {key!r} holds no number") from err
    if not math.isfinite(value):
        raise BiasError(f"vector {key!r} is {value}")
    return value


def margins_mv(op):
    """{device: V_DS - V_DSsat (mV)} over the covered devices, pMOS by magnitudes."""
    return {n: 1e3 * (abs(_value(op, probe(n, "vds", m))) - abs(_value(op, probe(n, "vdss", m))))
            for n, m in MODELS.items()}


def headroom_mv(op):
    """(least V_DS - V_DSsat in mV, its device) over the covered devices."""
    margins = margins_mv(op)
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def replica_ratio(op, m1_ids, width_ratio=None):
    """M1's drain current (A, given) over the CG replica's current times the width ratio M1/replica (from the
    schematics unless given): 1.00 when M1 carries exactly the replica ratio."""
    ratio = WIDTH_RATIO if width_ratio is None else width_ratio
    m1 = float(m1_ids)
    if not math.isfinite(m1) or not math.isfinite(ratio) or ratio <= 0:
        raise BiasError(f"M1's current {m1_ids!r} or width ratio {ratio!r} is not a finite number")
    replica = sum(abs(_value(op, probe(n, "ids", MODELS[n]))) for n in CG_REPLICA)
    if replica <= 0:
        raise BiasError("the CG replica carries no current")
    return m1 / (replica * ratio)
