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

All figures are from `signoff run signoff/sienca.toml` at commit b8bb039 (2026-12-23; SIGNOFF PASS) unless a row
says otherwise. Every bench there simulates **sienca_core from its extraction** (Magic's, capacitance only, parallel
fingers merged into one device each: doc/failures.md F12) and the other four blocks from their schematics with
estimated wire loads of the routes outside the core (signoff's values.csv labels such mixed runs "schematic"; its
run notes name the four blocks that are). Worst over the corners typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, wcs), fast (ff, 1.32 V, 85 C, bcs) and slow_hot (ss, 1.08 V, 85 C, wcs). The trim rows are at the code that
the noise model picks in each run (sienca/model.py; trim 1111 at all four corners and all 20 seeds); the function,
enable, stability and iip3 rows at code 1000, the nominal code; power at 1111.

| row | limit | typical | worst (corner) | source | status |
|---|---|---|---|---|---|
| function_typical: gain at 1.5 GHz, trim 1000 | >= 12 dB | 15.01 dB | | extracted core | met |
| function: gain at 1.5 GHz, trim 1000 | >= 12 dB | 15.01 dB | 14.73 dB (fast) | extracted core | met |
| nf: NF over 0.8-2.5 GHz, after trim | <= 3.5 dB | 2.732 dB | 3.204 dB (fast) | extracted core | met |
| nf_mismatch: 20 seeds at typical | <= 3.5 dB | | 2.801 dB (seed 20) | extracted core | met |
| gain over 0.8-2.5 GHz, after trim | >= 12 dB | 15.01 dB | 14.71 dB (fast) | extracted core | met |
| s11 over 0.8-2.5 GHz, after trim | <= -7 dB | -9.28 dB | -8.70 dB (slow, slow_hot) | extracted core | met |
| power at trim 1111 | <= 20 mW | 19.35 mW | | extracted core | met |
| pd_current, 10-12 us after en falls | <= 10 uA | | 0.707 uA (fast) | extracted core | met |
| enable: abs(G(1 us) - G_ac) | <= 1 dB | 0.015 dB | 0.022 dB (slow) | extracted core | met |
| startup: supply current over the operating point's | 0.95-1.05 | 1.000, 0.9999 | 0.9988 (slow) | extracted core | met |
| stability: Edwards-Sinsky mu, 10 MHz-20 GHz | >= 1 | 1.331 | 1.301 (slow) | extracted core | met |
| trim_pick: NF gap of the picked code to the best of 16 | <= 0.2 dB | 0 dB | 0 dB (every corner) | extracted core | met |
| model_nf: model against transistors, 1.5 GHz | <= 0.3 dB | 0.004 dB | 0.009 dB (slow_hot) | model and extracted core | met |
| nf_typical (stretch) | <= 2.8 dB | 2.732 dB | | extracted core | met (stretch) |
| iip3 (stretch), two tones at -25 dBm | >= -10 dBm | +3.81 dBm | | extracted core | met (stretch) |
| core_area (reported) | | 2,351.5 um2 (77.2 x 30.5 um) | | layout | measured |

The project's own rows, in the same run:

| row | limit | figure | status |
|---|---|---|---|
| enable_final: abs(G(4 us) - G_ac) | <= 0.5 dB | 0.017 dB (slow_hot) | met |
| headroom: least V_DS - V_DSsat of M1-M8, code 1000 | >= 50 mV | 105.8 mV (slow_hot) | met |
| headroom_low_supply: the same at fast with vdd 1.08 V | >= 50 mV | 70.0 mV | met |
| gain_mismatch: gain over the band after trim, 20 seeds | >= 12 dB | 14.49 dB (seed 20) | met |
| dac_monotonic: least supply-current step between codes, 20 seeds | >= 0.17 mA | 0.305 mA (seed 6) | met |
| model_nf_0p8, model_nf_2p5: the model at the band edges | <= 0.3 dB | 0.006, 0.016 dB (slow_hot) | met |
| model_rin_min, model_rin_max: the model's Rin per side, 1.5 GHz | 19-131 ohm | 56.2 (fast) - 71.3 ohm (slow_hot) | met |

Planted faults, in the same run: fault 1 (a cross-coupling capacitor returned to its own input) fails s11 (-6.30 dB
at slow) and model_rin_max (453.8 ohm at slow); fault 2 (the start-up device's gate tied off) fails startup (0.0016
at slow_hot) and enable (53.8 dB at fast). Fault 3 (a cascode gate left open in the layout script) fails LVS in
signoff/sienca_core.toml.

The drawn core (signoff run signoff/sienca_core.toml, kind analog, SIGNOFF PASS at 2995e5b; the core's layout and
extraction have not changed since): DRC clean, LVS match, 624 fF of wiring, its own row core_gm (the core's
transconductance at 1.5 GHz, at least 62 mS) 77.0-90.9 mS at typical, slow and fast. Layout: doc/sienca_core.png.

The noise model (sienca/model.py) is a nodal analysis of the netlist that each run simulates, from the operating
point of every device of that run and the couplings that its AC runs show; at code 1000 it reads the transistors'
NF to within 0.016 dB at 0.8, 1.5 and 2.5 GHz at the four corners (the model bench), and the trim picks the code of
least predicted NF among the codes that keep every one of M1-M8 50 mV over V_DSsat. The datasheet,
doc/datasheet.md (`make datasheet`), gathers the figures, their sources and the records outside CI.

## Commands
- `make sim` runs every bench once at the typical corner (`make sim CORNER=slow` at another), through `signoff sim`.
- `make test` is what CI runs (`.ci/run` calls it): it builds everything from source (a Python venv, `make tables`,
  `make size`, the unit tests, `make extract`), then `signoff run` whole on signoff/sienca_core.toml and
  signoff/sienca.toml.
- `make tables` (gm/ID, fT, gamma of sg13_lv at typical), `make size` (widths from targets, each device's simulated
  gm, k and k_c, the noise table at 0.8, 1.5 and 2.5 GHz).
- `make gds` draws the core (layout/sienca_core.py, gdstk) into build/gds/sienca_core.gds and nothing else;
  `make layout` adds signoff's DRC, LVS and extraction of it; `make extract` writes the netlist that sign-off
  simulates (Magic's extraction through `signoff extract`, parallel fingers merged by sienca/merge.py);
  `make layout-png` remakes doc/sienca_core.png.
- `make model CORNER=fast` runs the model bench by hand (the model against .noise at code 1000); `make trim
  CORNER=fast` prints every code's transistor and model NF, the picked code, its predicted NF and its transistor
  figures.
- Records outside CI: `make crossings` (trim, supply and off benches at the corner crossings, with the model's
  pick: doc/crossings.md), `make board` (L_IN 10 % low and high: doc/board_inductor.md), `make gate-r` (NF with the
  drawn gate resistances in series: doc/gate_resistance.md), `make montecarlo` (100 seeds: doc/montecarlo.md),
  `make linearity` (IIP3 at four corners, input P1dB at typical: doc/linearity.md), `make touchstone` (the macro as
  a differential two-port at typical and fast: doc/sienca_typical.s2p, doc/sienca_fast.s2p); each on the extracted
  core (`CORE=schematic` for the schematic where the target takes it). `make datasheet` writes doc/datasheet.md
  and its curves from the last signoff run.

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
- `benches/`: plain ngspice decks (ac, stab, enable, supply, off, iip3; core_gm for the core alone; p1db for the
  linearity record), the shared
  fixture (`fixture.inc`, `source.inc`) and the .nodeset on the bias core.
- `sienca/`: `model.py` (the noise model), `modelbench.py` (its command bench), `trim.py` (the trim command bench
  and the pick), `rf.py` (raw files, NF, gain, S11 by scikit-rf, mu, tone amplitude, IIP3), `post.py` (the decks'
  figures), `devices.py` (M1-M8 found by their terminal nets), `merge.py` (parallel fingers of the extraction),
  `crossings.py`, `board.py`, `gate_r.py`, `montecarlo.py`, `linearity.py`, `touchstone.py`, `datasheet.py`
  (records), `bench.py` (a bench by hand), `tables.py`, `size.py`, `ngspice.py`.
- `tests/`: unit tests (pytest), their decks and netlists in `tests/cases/`, the planted faults in `tests/faults/`.
- `doc/`: `datasheet.md` and its curves, `design_review.rst` (the review table: case, severity, fix, what shows
  it), `failures.md`, `attempts/`, the records (`crossings.md`, `board_inductor.md`, `gate_resistance.md`,
  `montecarlo.md`, `linearity.md`, the Touchstone files) and `sienca_core.png`.

## References
- The paper on a wideband noise-cancelling LNA with capacitive cross-coupling for LTE receivers: the cross-coupled
  common-gate pair (its equation 1) and the noise factor (its equations 2-6), the noise model's starting point
  (section 2).
- Hwang, Wang and Chen, "A differential multi-band CMOS low noise amplifier with noise cancellation and interference
  rejection" (the notch filter of later work starts from its section 3).
