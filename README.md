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

All figures are from `signoff run signoff/sienca.toml` at commit 2995e5b (2026-12-23) unless a row says otherwise;
the clean-clone CI run at e3c7225 (`.ci/run`, 262 s on 8 cores) printed every one of them unchanged.
Every bench there simulates **sienca_core from its extraction** (Magic's, capacitance only, parallel fingers
merged into one device each: doc/failures.md F12) and the other four blocks from their schematics with estimated
wire loads of the routes outside the core (signoff's values.csv labels such mixed runs "schematic"; its run notes
name the four blocks that are). Worst over the corners typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs),
fast (ff, 1.32 V, 85 C, bcs) and slow_hot (ss, 1.08 V, 85 C, wcs); trim figures at code 1000, the nominal code,
which stands in for the model's pick.

| row | limit | typical | worst (corner) | source | status |
|---|---|---|---|---|---|
| function_typical: gain at 1.5 GHz, trim 1000 | >= 12 dB | 15.01 dB | | extracted core | met |
| function: gain at 1.5 GHz, trim 1000 | >= 12 dB | 15.01 dB | 14.73 dB (fast) | extracted core | met |
| nf: NF over 0.8-2.5 GHz | <= 3.5 dB | 2.866 dB | 3.327 dB (fast) | extracted core | met |
| nf_mismatch: 20 seeds at typical | <= 3.5 dB | | 2.955 dB (seed 20) | extracted core | met |
| gain over 0.8-2.5 GHz | >= 12 dB | 14.17 dB | 13.96 dB (fast) | extracted core | met |
| s11 over 0.8-2.5 GHz | <= -7 dB | -9.47 dB | -8.84 dB (slow) | extracted core | met |
| power at trim 1111 | <= 20 mW | 19.35 mW | | extracted core | met |
| pd_current, 10-12 us after en falls | <= 10 uA | | 0.707 uA (fast) | extracted core | met |
| enable: abs(G(1 us) - G_ac) | <= 1 dB | 0.015 dB | 0.022 dB (slow) | extracted core | met |
| startup: supply current over the operating point's | 0.95-1.05 | 1.000, 0.9999 | 0.9988 (slow) | extracted core | met |
| stability: Edwards-Sinsky mu, 10 MHz-20 GHz | >= 1 | 1.331 | 1.301 (slow) | extracted core | met |
| trim_pick: NF gap of code 1000 to the best of 16 | <= 0.2 dB | 0.136 dB | 0.139 dB (slow_hot) | extracted core | met for code 1000; the model's pick is pending |
| model_nf: model against transistors | <= 0.3 dB | | | model | not built (pending) |
| nf_typical (stretch) | <= 2.8 dB | 2.866 dB | | extracted core | missed (stretch) |
| iip3 (stretch), two tones at -25 dBm | >= -10 dBm | +3.81 dBm | | extracted core | met (stretch) |
| core_area (reported) | | 2,351.5 um2 (77.2 x 30.5 um) | | layout | measured |

The project's own rows, in the same run:

| row | limit | figure | status |
|---|---|---|---|
| enable_final: abs(G(4 us) - G_ac) | <= 0.5 dB | 0.017 dB (slow_hot) | met |
| headroom: least V_DS - V_DSsat of M1-M8, code 1000 | >= 50 mV | 105.8 mV (slow_hot) | met |
| headroom_low_supply: the same at fast with vdd 1.08 V | >= 50 mV | 70.0 mV | met |
| gain_mismatch: gain over the band, 20 seeds at typical | >= 12 dB | 13.58 dB | met |
| dac_monotonic: least supply-current step between codes, 20 seeds | >= 0.17 mA | 0.305 mA | met |

The drawn core (signoff run signoff/sienca_core.toml at 2995e5b, kind analog, SIGNOFF PASS): DRC clean, LVS match,
624 fF of wiring, its own row core_gm (the core's transconductance at 1.5 GHz, at least 62 mS) 77.0-90.9 mS at
typical, slow and fast; fault 3 caught by LVS. Layout: doc/sienca_core.png.

Also printed by the same run: Rin at 1.5 GHz 113.9 ohm differential at typical (104.8 fast, 128.0 slow_hot); NF at
0.8, 1.5 and 2.5 GHz at typical 2.87, 2.66 and 2.79 dB; supply current 13.68 mA at code 1000, typical. Records
outside CI, each with its run: the crossings (doc/crossings.md: every crossing met, least headroom at 1000 70 mV),
the board inductor 10 % off (doc/board_inductor.md: NF at fast 3.386 dB at 14.4 nH), NF with the drawn gate
resistances in series (doc/gate_resistance.md: 3.370 dB at fast). The design's path to these figures is in
doc/attempts/ and doc/failures.md; the review cases in doc/design_review.rst. What is not met or not built is
listed, with its reasons, in `signoff/pending`, which CI prints.

## Commands
- `make sim` runs every bench once at the typical corner (`make sim CORNER=slow` at another), through `signoff sim`.
- `make test` is what CI runs (`.ci/run` calls it): it builds everything from source (a Python venv, `make tables`,
  `make size`, the unit tests, `make extract`), then `signoff run` whole on signoff/sienca_core.toml and
  signoff/sienca.toml.
- `make tables` (gm/ID, fT, gamma of sg13_lv at typical), `make size` (widths from targets, each device's simulated
  gm, k and k_c, the noise table at 0.8, 1.5 and 2.5 GHz), `make trim CORNER=fast` (every code's transistor NF).
- `make gds` draws the core (layout/sienca_core.py, gdstk) into build/gds/sienca_core.gds and nothing else;
  `make layout` adds signoff's DRC, LVS and extraction of it; `make extract` writes the netlist that sign-off
  simulates (Magic's extraction through `signoff extract`, parallel fingers merged by sienca/merge.py);
  `make layout-png` remakes doc/sienca_core.png.
- Records outside CI: `make crossings` (trim, supply and off benches at the corner crossings, trim 1000 and 1111:
  doc/crossings.md), `make board` (L_IN 10 % low and high: doc/board_inductor.md), `make gate-r` (NF with the drawn
  gate resistances in series: doc/gate_resistance.md); each on the extracted core (`CORE=schematic` for the
  schematic).

Both `make sim` and `make test` do their own set-up on a fresh machine that has ngspice, Magic, netgen, KLayout, the
IHP SG13G2 kit under $PDK_ROOT and `signoff`.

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
  with wire-load estimates of the routes outside the core).
- `layout/`: `sienca_core.py` (the core's gdstk script, with its gate-resistance solver), `plot_core.py` (the PNG).
- `benches/`: plain ngspice decks (ac, stab, enable, supply, off, iip3; core_gm for the core alone), the shared
  fixture (`fixture.inc`, `source.inc`) and the .nodeset on the bias core.
- `sienca/`: `rf.py` (raw files, NF, gain, S11, mu, tone amplitude, IIP3), `post.py` (the decks' figures),
  `trim.py` (the trim command bench), `devices.py` (M1-M8 found by their terminal nets), `merge.py` (parallel
  fingers of the extraction), `crossings.py`, `board.py`, `gate_r.py` (records), `tables.py`, `size.py`,
  `ngspice.py`.
- `tests/`: unit tests (pytest), their decks and netlists in `tests/cases/`, the planted faults in `tests/faults/`.
- `doc/`: `design_review.rst` (the review table: case, severity, fix, what shows it), `failures.md`, `attempts/`,
  the records (`crossings.md`, `board_inductor.md`, `gate_resistance.md`) and `sienca_core.png`.

## References
- The paper on a wideband noise-cancelling LNA with capacitive cross-coupling for LTE receivers: the cross-coupled
  common-gate pair (its equation 1) and the noise factor (its equations 2-6).
- Hwang, Wang and Chen, "A differential multi-band CMOS low noise amplifier with noise cancellation and interference
  rejection" (the notch filter of later work starts from its section 3).
