# SIENCA: wideband noise-cancelling differential LNA on IHP SG13G2

SIENCA is a hard-macro low-noise amplifier for a multi-band cellular and broadcast receiver, in IHP SG13G2 with
sg13_lv devices at 1.2 V (1.08-1.32 V, -40 to 85 C). A common-gate pair, cross-coupled through cap_cmim, matches each
input to 50 ohm from 0.8 to 2.5 GHz; a common-source pair with cross-connected gates senses the same inputs and
cancels the common-gate pair's channel noise; both paths sum through cascodes into shared rppd loads that drive a
passive mixer's switch gates. A constant-gm bias with an en-gated start-up and a 4-bit trim of the common-source
current, and a power-down network, complete it. Every block is a hand-written SPICE subcircuit in netlist/.

```
 board: L_IN (16 nH, Q = 10) to ground on each input
 inp ──┬─────── S M1 (CG, gate ← Cx ← inn) D ─ M5 (cascode) ─┬─ outp ── mixer gates; R_L to vdd
       │        M3 (CS, gate ← Cc ← inn)   D ─ M7 (cascode) ─┘
 inn ──┼─────── S M2 (CG, gate ← Cx ← inp) D ─ M6 (cascode) ─┬─ outn ── mixer gates; R_L to vdd
       │        M4 (CS, gate ← Cc ← inp)   D ─ M8 (cascode) ─┘
 sienca_bias: constant-gm reference + start-up (gated by en) → vbcg, vbcs (trim[3:0] DAC), vcas → gate resistors
 sienca_pd:   en → enb, ena; pulls every amplifier gate and the bias lines low; outputs rise to vdd
```

## Results

All figures are from `signoff run signoff/sienca.toml` at commit 5e1d339 (2026-12-23), on the **schematics** with
estimated wire loads (no block is drawn yet, so none is extracted; the model is not built yet). Worst over the
corners typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs), fast (ff, 1.32 V, 85 C, bcs) and slow_hot (ss,
1.08 V, 85 C, wcs); trim figures at code 1000, the nominal code, which stands in for the model's pick.

| row | limit | typical | worst (corner) | source | status |
|---|---|---|---|---|---|
| function_typical: gain at 1.5 GHz, trim 1000 | >= 12 dB | 14.52 dB | | schematic | met |
| function: gain at 1.5 GHz, trim 1000 | >= 12 dB | 14.52 dB | 14.27 dB (fast) | schematic | met |
| nf: NF over 0.8-2.5 GHz | <= 3.5 dB | 2.952 dB | 3.449 dB (fast) | schematic | met (0.05 dB margin) |
| nf_mismatch: 20 seeds at typical | <= 3.5 dB | | 3.239 dB (seed 9) | schematic | met |
| gain over 0.8-2.5 GHz | >= 12 dB | 13.40 dB | 13.26 dB (fast) | schematic | met |
| s11 over 0.8-2.5 GHz | <= -7 dB | -8.89 dB | -8.40 dB (slow) | schematic | met |
| power at trim 1111 | <= 20 mW | 19.19 mW | | schematic | met |
| pd_current, 10-12 us after en falls | <= 10 uA | | 0.656 uA (fast) | schematic | met |
| enable: abs(G(1 us) - G_ac) | <= 1 dB | 0.022 dB | 0.029 dB (slow) | schematic | met |
| startup: supply current over the operating point's | 0.95-1.05 | 1.000, 0.9999 | 0.9988 (slow) | schematic | met |
| stability: Edwards-Sinsky mu, 10 MHz-20 GHz | >= 1 | 1.305 | 1.284 (slow) | schematic | met |
| trim_pick: NF gap of code 1000 to the best of 16 | <= 0.2 dB | 0.119 dB | 0.125 dB (slow_hot) | schematic | met for code 1000; the model's pick is pending |
| model_nf: model against transistors | <= 0.3 dB | | | model | not built (pending) |
| nf_typical (stretch) | <= 2.8 dB | 2.952 dB | | schematic | missed (stretch) |
| iip3 (stretch), two tones at -25 dBm | >= -10 dBm | +4.38 dBm | | schematic | met (stretch) |
| core_area (reported) | | | | layout | not drawn yet |

Also printed (same run): Rin at 1.5 GHz 102.4 ohm differential at typical (93.2 fast, 113.7 slow_hot); NF at 0.8,
1.5 and 2.5 GHz at typical 2.95, 2.77 and 2.94 dB; least V_DS - V_DSsat of M1-M8 at code 1000 108 mV typical, 86 mV
slow_hot; supply current 13.55 mA at code 1000, typical. The design's path to these figures is in
doc/attempts/nf.md and doc/failures.md. What is not met or not built is listed, with its reasons, in
`signoff/pending`, which CI prints.

## Commands
- `make sim` runs every bench once at the typical corner (`make sim CORNER=slow` at another), through `signoff sim`.
- `make test` is what CI runs (`.ci/run` calls it): it builds everything from source (a Python venv, `make tables`,
  `make size`), runs the unit tests, then `signoff run signoff/sienca.toml`, whole.
- `make tables` (gm/ID, fT, gamma of sg13_lv at typical), `make size` (widths from targets, each device's simulated
  gm, k and k_c, the noise table at 0.8, 1.5 and 2.5 GHz), `make trim CORNER=fast` (every code's transistor NF).
- `make crossings` (outside CI) runs the trim, supply and off benches at the corner crossings (ss and ff at
  1.08 V and 85 C with bcs passives, ff at 1.32 V and -40 C bcs, ss at 1.32 V and -40 C wcs, tt with wcs and bcs,
  sf and fs) at trim 1000 and 1111 and writes doc/crossings.md; `CORE=extracted` takes the extracted core.

Both `make sim` and `make test` do their own set-up on a fresh machine that has ngspice, the IHP SG13G2 kit under
$PDK_ROOT and `signoff`.

## Sign-off
The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). It runs the benches at every
corner and mismatch seed, holds each figure to the locked rows of `signoff/sienca.limits.toml` (an equal copy of the
specification's locked file), and plants the faults of `tests/faults/`. The last line of its output is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`; it is
not a sign-off.

## Why there is no clocked logic
en and trim[3:0] are static CMOS pins, decoded by transistor inverters inside sienca_pd and sienca_bias. SIENCA has
no clock, register or logic function, so it has no logic bench, OpenROAD flow or logic fault, and no Liberty view.

## Layout of the repository
- `netlist/`: sienca_core, sienca_couple, sienca_load, sienca_bias, sienca_pd (the leaf cells) and sienca (the top,
  with wire-load estimates).
- `benches/`: plain ngspice decks (ac, stab, enable, supply, off, iip3), the shared fixture (`fixture.inc`,
  `source.inc`) and the .nodeset on the bias core.
- `sienca/`: `rf.py` (raw files, NF, gain, S11, mu, tone amplitude, IIP3), `post.py` (the decks' figures),
  `trim.py` (the trim command bench), `crossings.py` (make crossings), `tables.py`, `size.py`, `ngspice.py`.
- `tests/`: unit tests (pytest), their decks in `tests/cases/`, the planted faults in `tests/faults/`.
- `docs/`: `review.md` (review findings and what shows each done), `failures.md`, `attempts/`.

## References
- The paper on a wideband noise-cancelling LNA with capacitive cross-coupling for LTE receivers: the cross-coupled
  common-gate pair (its equation 1) and the noise factor (its equations 2-6).
- Hwang, Wang and Chen, "A differential multi-band CMOS low noise amplifier with noise cancellation and interference
  rejection" (the notch filter of later work starts from its section 3).
