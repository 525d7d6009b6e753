# ==============================================================================================================
# post: the plain-deck benches' figures, printed for signoff
# ==============================================================================================================
"""`python3 -m sienca.post BENCH [FOLDER]`: 'name = number' lines from the raw files in $SIGNOFF_DIR or FOLDER.

Any missing file, vector or window raises, so a bench that could not be measured fails.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from sienca import rf

F_RF = 1.5e9                              # Hz: gain, Rin and enable figures


# ---------------------------------------------------------------- helpers

def say(name, value, fmt="{:.4g}"):
    if not math.isfinite(value):
        raise rf.MeasurementError(f"{name} is not finite: {value}")
    print(f"{name} = " + fmt.format(value))


def read_figures(text, sentences=False):
    """{name: [numbers]} of say()'s 'name = number' lines; any other line fails, or is left aside where the text
    mixes figures with sentences (a command's log)."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not m:
            if sentences:
                continue
            raise rf.MeasurementError(f"unparsed figure line: {line!r}")
        try:
            out.setdefault(m.group(1), []).append(float(m.group(2)))
        except ValueError as err:
            raise rf.MeasurementError(f"not a number in {line!r}") from err
    return out


def at_freq(freq, values, f):
    """values at the sweep point f, which the sweep must hold (to 1e-6 of f)."""
    i = int(np.argmin(abs(freq - f)))
    if abs(freq[i] - f) > 1e-6 * f:
        raise rf.MeasurementError(f"no sweep point at {f:g} Hz")
    return values[i]


def at(plot, vector, f):
    """The value of a vector of an AC or noise plot at its point f."""
    return at_freq(rf.frequency(plot), vector, f)


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids on the transient's own points, ends interpolated)."""
    t, y = np.asarray(t).real, np.asarray(y).real
    slack = 1e-9 * (t1 - t0)
    if not (t[0] - slack <= t0 < t1 <= t[-1] + slack):
        raise rf.MeasurementError(f"window [{t0:g}, {t1:g}] s outside the run [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t0) & (t < t1)
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.interp(tt, t, y)
    return float(np.trapezoid(yy, tt) / (t1 - t0))


# ---------------------------------------------------------------- benches

def ac(folder):
    op = rf.plot(rf.read_raw(folder / "ac_op.raw"), "operating point")
    sweep = rf.plot(rf.read_raw(folder / "ac.raw"), "ac analysis")
    say("gain_db", float(at(sweep, rf.gain_db(sweep), F_RF)))
    say("rin_ohm", float(at(sweep, rf.zin(sweep), F_RF).real))
    say("s11_db", float(at(sweep, rf.s11_db(rf.zin(sweep)), F_RF)))
    say("idd_ma", -1e3 * float(op["i(vdd)"][0].real))
    say("out_dc_v", float(op["v(outp)"][0].real))


ENDS = ("0000", "1111")                   # the trim range's ends: stab and enable judge the worse (R38)


def stab_z(folder, code):
    """(freq, Z): the stab deck's two-port at one trim code, Z (N, 2, 2) from its two AC runs."""
    p1 = rf.plot(rf.read_raw(folder / f"stab_{code}_p1.raw"), "ac analysis")
    p2 = rf.plot(rf.read_raw(folder / f"stab_{code}_p2.raw"), "ac analysis")
    freq = rf.frequency(p1)
    if not np.array_equal(freq, rf.frequency(p2)):
        raise rf.MeasurementError(f"the two stab runs at {code} have different frequencies")
    return freq, rf.z_from_runs(p1, p2)


def worse(values, how):
    """(code, value) of the worse end: {code: value}, how 'min' or 'max'."""
    pick = min if how == "min" else max
    code = pick(values, key=values.get)
    return code, values[code]


def stab(folder):
    mu, at_ghz = {}, {}
    for code in ENDS:
        freq, z = stab_z(folder, code)
        m = rf.mu_from_z(z)
        mu[code], at_ghz[code] = rf.worst(m, "min"), float(freq[int(np.argmin(m))]) / 1e9
    code, value = worse(mu, "min")
    say("mu_min", value)
    say("mu_min_at_ghz", at_ghz[code])
    say("mu_min_code", int(code, 2))
    for c in ENDS:
        say(f"mu_min_{c}", mu[c])


ENABLE_STEP = 50e-12                      # s: the enable deck's time step in its windows (its pilot line's delay)
ENABLE_CYCLES = 20                        # periods of F_RF in each enable window


def longest_step(t, t0, t1):
    """The longest time step of the points over [t0, t1], the steps across both ends counted."""
    t = np.asarray(t).real
    i0 = max(int(np.searchsorted(t, t0, "right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1, "left")), len(t) - 1)
    if i1 <= i0:
        raise rf.MeasurementError(f"no time step over [{t0:g}, {t1:g}] s")
    return float(np.max(np.diff(t[i0:i1 + 1])))


def enable_gains(folder, code, edge=0.1e-6):
    """{ac, 1, 3, 4}: the AC gain at the started operating point and the tone's gain in the 20 cycles ending 1, 3 and
    4 us after the edge, dB, at one trim code. The tone's EMF is read from the same run, v(sp, sn). A window run at
    a longer step than the deck's 50 ps fails: its figures would be another measurement."""
    sweep = rf.plot(rf.read_raw(folder / f"enable_{code}_ac.raw"), "ac analysis")
    g = {"ac": float(at(sweep, rf.gain_db(sweep), F_RF))}
    tran = rf.plot(rf.read_raw(folder / f"enable_{code}_tran.raw"), "transient")
    t = tran["time"].real
    out = (tran["v(outp)"] - tran["v(outn)"]).real
    emf = (tran["v(sp)"] - tran["v(sn)"]).real
    for us in (1, 3, 4):
        t_end = edge + us * 1e-6
        g[us] = 20 * math.log10(rf.tone_amplitude(t, out, F_RF, t_end, ENABLE_CYCLES)
                                / (rf.tone_amplitude(t, emf, F_RF, t_end, ENABLE_CYCLES) / 2))
        step = longest_step(t, t_end - ENABLE_CYCLES / F_RF, t_end)
        if step > ENABLE_STEP * (1 + 1e-6):
            raise rf.MeasurementError(f"enable {code}: a {step:g} s step in the window ending {t_end:g} s, over the "
                                      f"deck's {ENABLE_STEP:g} s")
    return g


def enable(folder):
    """settle_db = |G(1 us) - G_ac| and final_db = |G(4 us) - G_ac|, each the worse of codes 0000 and 1111: the tone's
    gain against the AC gain at the started operating point (same corner, same code); each code's figures too."""
    g = {code: enable_gains(folder, code) for code in ENDS}
    settle = {c: abs(g[c][1] - g[c]["ac"]) for c in ENDS}
    final = {c: abs(g[c][4] - g[c]["ac"]) for c in ENDS}
    code, value = worse(settle, "max")
    say("settle_db", value)
    say("settle_code", int(code, 2))
    say("final_db", worse(final, "max")[1])
    for c in ENDS:
        say(f"settle_{c}_db", settle[c])
        say(f"final_{c}_db", final[c])
        say(f"gain_ac_{c}_db", g[c]["ac"])
        say(f"gain_1us_{c}_db", g[c][1])
        say(f"gain_3us_{c}_db", g[c][3])
        say(f"gain_4us_{c}_db", g[c][4])
        say(f"drift_{c}_db", abs(g[c][3] - g[c][4]))


def supply(folder):
    """start_ratio for run 1 (100 us ramp, read 1 us after it) and run 2 (en edge at 2 us, read 1 us after it),
    each over the operating point's supply current; power from run 2."""
    i_op = -float(rf.plot(rf.read_raw(folder / "supply_op.raw"), "operating point")["i(vdd)"][0].real)
    if not i_op > 0:
        raise rf.MeasurementError(f"operating point supply current {i_op} A is not positive")
    reads = {}
    for run, (t0, t1) in (("run1", (100.9e-6, 101e-6)), ("run2", (2.9e-6, 3.0e-6))):
        tran = rf.plot(rf.read_raw(folder / f"supply_{run}.raw"), "transient")
        t = tran["time"].real
        reads[run] = (mean_over(t, -tran["i(vdd)"].real, t0, t1), mean_over(t, tran["v(vdd)"].real, t0, t1))
    for run in ("run1", "run2"):
        say("start_ratio", reads[run][0] / i_op)
    say("power_mw", 1e3 * reads["run2"][0] * reads["run2"][1])
    say("i_op_ma", 1e3 * i_op)
    say("i_run1_ma", 1e3 * reads["run1"][0])
    say("i_run2_ma", 1e3 * reads["run2"][0])


def off(folder, fall=1e-6):
    """Supply current averaged 10-12 us after en falls, uA; the outputs' least level there, V."""
    tran = rf.plot(rf.read_raw(folder / "off.raw"), "transient")
    t = tran["time"].real
    say("idd_ua", 1e6 * mean_over(t, -tran["i(vdd)"].real, fall + 10e-6, fall + 12e-6))
    say("out_off_v", min(mean_over(t, tran[v].real, fall + 10e-6, fall + 12e-6) for v in ("v(outp)", "v(outn)")))


def iip3_figures(folder, f1=1.5e9, f2=1.51e9, t_start=40e-9, t_end=140e-9, r_source=100.0):
    """{iip3_dbm, pin_dbm, im3_dbc} of the two-tone deck; the input tone's available power from its EMF in the
    same run."""
    tran = rf.plot(rf.read_raw(folder / "iip3.raw"), "transient")
    t = tran["time"].real
    emf = (tran["v(sp)"] - tran["v(sn)"]).real
    # f1: 150 periods of the window, f2: 151; f1's bin holds f1 alone
    emf_f1 = rf.tone_amplitude(t, emf, f1, t_end, cycles=round((t_end - t_start) * f1))
    pin_dbm = 10 * math.log10(emf_f1 ** 2 / (8 * r_source) / 1e-3)
    value, amp = rf.iip3_dbm(t, (tran["v(outp)"] - tran["v(outn)"]).real, f1, f2, t_start, t_end, pin_dbm)
    return {"iip3_dbm": value, "pin_dbm": pin_dbm,
            "im3_dbc": 20 * math.log10(min(amp["2f1-f2"], amp["2f2-f1"]) / amp["f1"])}


def iip3(folder):
    for name, value in iip3_figures(folder).items():
        say(name, value)


# ---------------------------------------------------------------- the reference's supply sensitivity
# the bias_supply deck: I_ref (XMNA), the CG replica (M1's copy) and the CS replica (M3's copy) at the ends of the
# supply range; the supplies are read back from the raw files, not assumed
SUPPLY_GROUPS = {"iref": ("XMNA",), "cg": ("XMCG0", "XMCG1"), "cs": ("XMCS0", "XMCS1", "XMCS2", "XMCS3")}
STARTED_MIN_A = 10e-6                     # I_ref runs at 40-110 uA, about 0.1 uA in the zero-current state
SUPPLY_SPAN_MIN_V = 0.1                   # the two runs must be apart in vdd (the deck's 1.08 and 1.32 V)


def supply_figures(lo, hi):
    """{name: value} from the low- and high-supply operating points ({vector: array}): each group's current (uA) at
    both ends, its change in % and in %/V; MeasurementError where the bias did not start, the supplies are not apart
    or a vector is missing or garbled."""
    from sienca import bias                                  # parses the netlists; only this bench needs it
    try:
        v_lo, v_hi = (bias._value(op, "v(vdd)") for op in (lo, hi))
        amps = {g: [sum(abs(bias._value(op, bias.probe(n, "ids", "sg13_lv_nmos"))) for n in names) for op in (lo, hi)]
                for g, names in SUPPLY_GROUPS.items()}
    except bias.BiasError as err:
        raise rf.MeasurementError(str(err)) from err
    if not v_hi - v_lo >= SUPPLY_SPAN_MIN_V:
        raise rf.MeasurementError(f"supplies {v_lo:g} and {v_hi:g} V are not {SUPPLY_SPAN_MIN_V:g} V apart")
    if min(amps["iref"]) < STARTED_MIN_A:
        raise rf.MeasurementError(f"I_ref {min(amps['iref']):.3g} A: the bias did not start")
    out = {"vdd_lo_v": v_lo, "vdd_hi_v": v_hi}
    for g, (a_lo, a_hi) in amps.items():
        pct = 100 * (a_hi / a_lo - 1)
        out.update({f"{g}_lo_ua": 1e6 * a_lo, f"{g}_hi_ua": 1e6 * a_hi, f"{g}_supply_pct": pct,
                    f"{g}_supply_pct_per_v": pct / (v_hi - v_lo)})
    out["iref_supply_abs_pct"] = abs(out["iref_supply_pct"])     # row iref_supply: either sign judged
    return out


def bias_supply(folder):
    ops = [rf.plot(rf.read_raw(folder / f"bias_supply_{end}.raw"), "operating point") for end in ("lo", "hi")]
    for name, value in supply_figures(*ops).items():
        say(name, value)


# ---------------------------------------------------------------- entry

BENCHES = {"ac": ac, "stab": stab, "enable": enable, "supply": supply, "off": off, "iip3": iip3,
           "bias_supply": bias_supply}

if __name__ == "__main__":
    bench = sys.argv[1]
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_DIR"])
    BENCHES[bench](folder)
