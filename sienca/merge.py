# ==============================================================================================================
# merge: parallel fingers of an extracted netlist made one device
# ==============================================================================================================
"""`python -m sienca.merge IN OUT`: an extracted netlist with its parallel MOS fingers made one device each.

Magic writes one device a finger, 500 in sienca_core: every bench about 18 times slower than the schematic (trim
bench at fast: 159 s against 9 s).
"""
import sys
from pathlib import Path

from sienca import devices

SUMS = ("as", "ad", "ps", "pd")      # junction areas and perimeters: added up on the net they sit on


def _fmt(value):
    return f"{value:.6g}"


# ---------------------------------------------------------------- merge
def merge(text):
    """The netlist text with parallel fingers merged.

    One device of the kit's subcircuit with ng fingers: the fingers with the same model, length, gate, bulk and pair
    of diffusion nets (drain and source in either order); w and ng add up. A finger drawn the other way round gives
    its as to the merged device's drain. Every other line (capacitors, resistors, the ports) is kept as it is: the
    netlist keeps all of the extraction's capacitance.
    """
    lines = devices._lines(text)
    out, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        positional = [w for w in words[1:] if "=" not in w]
        if not (words[0][0] in "xX" and len(positional) == 5 and positional[-1].lower() in devices.MOS):
            out.append(line)
            continue
        d, g, s, b, model = positional
        params = {k.lower(): devices.spice_number(v) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        if "w" not in params or "l" not in params:
            raise devices.NetlistError(f"{words[0]}: a MOS finger needs w and l")
        key = (model.lower(), g, b, frozenset((d, s)), params["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "d": d, "s": s, "g": g, "b": b, "model": model, "l": params["l"],
                           "w": 0.0, "ng": 0.0, "area": {}, "perim": {}, "rest": {}}
            order.append(key)
            out.append(key)
        m = groups[key]
        mult = params.get("m", 1.0)
        m["w"] += params["w"] * mult
        m["ng"] += params.get("ng", 1.0) * mult
        for side, net in (("s", s), ("d", d)):
            m["area"][net] = m["area"].get(net, 0.0) + params.get("a" + side, 0.0) * mult
            m["perim"][net] = m["perim"].get(net, 0.0) + params.get("p" + side, 0.0) * mult
        for k, v in params.items():
            if k not in ("w", "l", "ng", "m") + SUMS:
                if m["rest"].setdefault(k, v) != v:
                    raise devices.NetlistError(f"{words[0]}: {k}={v} differs from the other fingers'")
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        m = groups[item]
        d, s = m["d"], m["s"]
        if d == s:                          # a finger shorted on itself: both sides are one net
            ad = as_ = m["area"][d] / 2
            pd = ps = m["perim"][d] / 2
        else:
            ad, as_, pd, ps = m["area"][d], m["area"][s], m["perim"][d], m["perim"][s]
        rest = " ".join(f"{k}={_fmt(v)}" for k, v in m["rest"].items())
        text_out.append(f"{m['name']} {d} {m['g']} {s} {m['b']} {m['model']} w={_fmt(m['w'])} l={_fmt(m['l'])} "
                        f"ng={round(m['ng'])} ad={_fmt(ad)} as={_fmt(as_)} pd={_fmt(pd)} ps={_fmt(ps)} {rest}".rstrip())
    return "\n".join(text_out) + "\n"


# ---------------------------------------------------------------- command
def main(argv):
    if len(argv) != 2:
        print("usage: python -m sienca.merge IN OUT", file=sys.stderr)
        return 2
    src, dst = Path(argv[0]), Path(argv[1])
    text = merge(src.read_text())
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"* {dst.name}: {src.name} with its parallel fingers merged (python -m sienca.merge)\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
