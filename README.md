# SIENCA: wideband noise-cancelling differential LNA on IHP SG13G2

SIENCA is a hard-macro low-noise amplifier for a multi-band cellular and broadcast receiver, in IHP SG13G2 with
sg13_lv devices at 1.2 V (1.08-1.32 V, -40 to 85 C). A common-gate pair, cross-coupled through cap_cmim, matches each
input to 50 ohm from 0.8 to 2.5 GHz; a common-source pair with cross-connected gates senses the same inputs and
cancels the common-gate pair's channel noise; both paths sum through cascodes into shared rppd loads that drive a
passive mixer's switch gates. A constant-gm bias with an en-gated start-up and a 4-bit trim of the common-source
current, and a power-down network, complete it. Every block is a hand-written SPICE subcircuit in netlist/.

```
 board: L_IN (20 nH, Q = 10) to ground on each input
 inp ──┬─────── S M1 (CG, gate ← Cx ← inn) D ─ M5 (cascode) ─┬─ outp ── mixer gates; R_L to vdd
       │        M3 (CS, gate ← Cc ← inn)   D ─ M7 (cascode) ─┘
 inn ──┼─────── S M2 (CG, gate ← Cx ← inp) D ─ M6 (cascode) ─┬─ outn ── mixer gates; R_L to vdd
       │        M4 (CS, gate ← Cc ← inp)   D ─ M8 (cascode) ─┘
 sienca_bias: constant-gm reference + start-up (gated by en) → vbcg, vbcs (trim[3:0] DAC), vcas → gate resistors
 sienca_pd:   en → enb, ena; pulls every amplifier gate and the bias lines low; outputs rise to vdd
```

## Results

All figures are from `signoff run signoff/sienca.toml` at commit 0813ac6 (2026-12-24; SIGNOFF PASS) unless a row
says otherwise. Every bench there simulates **sienca_core from its extraction**: Magic's, capacitance only, with its
parallel fingers merged into one device each (doc/failures.md F12). M1-M8's drawn gate path resistances sit in
series with their gates, from the layout's own network solve, at the corner's temperature (`make extract`,
doc/gate_resistance.md). The other four blocks are simulated from their schematics, with estimated wire loads of the
routes outside the core. signoff's values.csv labels such mixed runs "schematic"; its run notes name the four blocks
that are. Each figure is the worst over four corners:
- typical: tt, 1.2 V, 27 C;
- slow: ss, 1.08 V, -40 C, wcs;
- fast: ff, 1.32 V, 85 C, bcs;
- slow_hot: ss, 1.08 V, 85 C, wcs.

The benches' board holds a 20 nH inductor with Q = 10 on each input.

The trim rows are at the code each die holds. The code is picked once, at test: the die's own process and passives
at 1.2 V and 27 C. The pick uses what a tester measures (the supply current of each of the 16 codes) and the noise
model's NF on that condition's operating points. The held code is the one of least predicted NF among the codes that
draw at most I_max = 16.5 mA: 20 mW at 1.2 V, less 1 % for the tester's reading. The code is then held over supply
and temperature. The trim command judges the rows after trim at the corner's own supply and temperature, in the same
run and mismatch draw.
- The held code is 1111 at typical, slow and slow_hot, and 1010 at fast.
- The function and iip3 rows are at code 1000, the nominal code.
- Stability and enable take the worse of 0000 and 1111, the ends of the trim range.
- Power is at 1111.

| row | limit | typical | worst (corner) | source | status |
|---|---|---|---|---|---|
| function_typical: gain at 1.5 GHz, trim 1000 | >= 12 dB | 14.23 dB | | extracted core | met |
| function: gain at 1.5 GHz, trim 1000 | >= 12 dB | 14.23 dB | 14.04 dB (fast) | extracted core | met |
| nf: NF over 0.8-2.5 GHz, after trim | <= 3.5 dB | 2.711 dB | 3.245 dB (fast) | extracted core | met |
| nf_mismatch: 20 seeds at typical | <= 3.5 dB | | 2.765 dB (seed 1) | extracted core | met |
| gain over 0.8-2.5 GHz, after trim | >= 12 dB | 14.26 dB | 13.51 dB (fast) | extracted core | met |
| s11 over 0.8-2.5 GHz, after trim | <= -7 dB | -8.86 dB | -8.30 dB (slow) | extracted core | met |
| power at trim 1111 | <= 20 mW | 18.84 mW | | extracted core | met |
| pd_current, 10-12 us after en falls | <= 10 uA | | 0.900 uA (fast) | extracted core | met |
| enable: abs(G(1 us) - G_ac), 0000 and 1111 | <= 1 dB | 0.020 dB | 0.199 dB (slow) | extracted core | met |
| startup: supply current over the operating point's | 0.95-1.05 | 1.000, 0.9996 | 0.980 (slow) | extracted core | met |
| stability: Edwards-Sinsky mu, 10 MHz-20 GHz, 0000 and 1111 | >= 1 | 1.333 | 1.308 (slow) | extracted core | met |
| trim_pick: NF gap of the held code to the best of 16 | <= 0.2 dB | 0 dB | 0.096 dB (fast) | extracted core | met |
| model_nf: model against transistors, 1.5 GHz | <= 0.3 dB | 0.006 dB | 0.008 dB (slow_hot) | model and extracted core | met |
| nf_typical (stretch) | <= 2.8 dB | 2.711 dB | | extracted core | met (stretch) |
| iip3 (stretch), two tones at -25 dBm | >= -10 dBm | +4.07 dBm | | extracted core | met (stretch) |
| core_area (reported) | | 2,351.5 um2 (77.2 x 30.4 um) | | layout | measured |

The project's own rows, in the same run:

| row | limit | figure | status |
|---|---|---|---|
| enable_final: abs(G(4 us) - G_ac), 0000 and 1111 | <= 0.5 dB | 0.019 dB (slow_hot) | met |
| headroom: least V_DS - V_DSsat of M1-M8 at the held code | >= 50 mV | 106.2 mV (slow_hot) | met |
| headroom_low_supply: the same at fast with vdd 1.08 V, 20 seeds | >= 50 mV | 54.4 mV (seed 14); 88.3 mV on the nominal draw | met |
| bias_headroom: least margin of the bias's copies, 16 codes | >= 50 mV | 89.7 mV (fast) | met |
| bias_headroom_low_supply: the same at fast with vdd 1.08 V, 20 seeds | >= 50 mV | 67.7 mV (seed 20) | met |
| iref_supply: the reference's current from 1.08 to 1.32 V, either sign | <= 2 % | 0.89 % (slow_hot); 0.22-0.89 % over the corners | met |
| gain_mismatch: gain over the band at the held code, 20 seeds | >= 12 dB | 13.97 dB (seed 1) | met |
| dac_monotonic: least supply-current step between codes, 20 seeds | >= 0.17 mA | 0.300 mA (seed 1) | met |
| model_nf_0p8, model_nf_2p5: the model at the band edges | <= 0.3 dB | 0.004, 0.015 dB (slow_hot) | met |
| model_rin_min, model_rin_max: the model's Rin per side, 1.5 GHz | 19-131 ohm | 57.8 (fast) - 70.6 ohm (slow) | met |

The bias_supply bench also prints the CS replica's deliberate supply share (+6.7 to +10.1 % from 1.08 to 1.32 V).
It lowers the CS current at 1.08 V, where the headroom at the crossing needs it (doc/failures.md F32).

### Margin: design targets against figures
The targets below are not locked and gate nothing. They leave room for what is still to come: the notch, the drawn
leaves' plates and the macro's routes. They are judged at the held code, with the drawn gate paths in and the
notch low. doc/attempts/margin.md gives the attempts.

| target | limit | typical | slow | fast | slow_hot | crossing ff, 1.08 V, 85 C, bcs, 20 seeds | status |
|---|---|---|---|---|---|---|---|
| NF over 0.8-2.5 GHz | <= 3.30 dB (3.40 at the crossing) | 2.711 | 2.218 | 3.245 | 3.146 | 3.390 (seed 7) | met |
| gain over 0.8-2.5 GHz | >= 13 dB | 14.26 | 14.35 | 13.51 | 14.07 | 12.72 (seed 7; no target) | met |
| S11 over 0.8-2.5 GHz | <= -8 dB | -8.86 | -8.30 | -9.36 | -8.49 | | met |
| power at 1111, typical; I_max at test | <= 20 mW; 16.5 mA | 18.84 mW; 16.5 mA unchanged | | | | | met |

Sources of the figures:
- The four corners are from signoff run 0813ac6.
- The crossing is from `signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08 --samples 20`, on the tree
  of 2da6176, whose netlists equal 0813ac6's.

Planted faults, in the same run:
- Fault 1 (a cross-coupling capacitor returned to its own input) fails s11 (-6.06 dB at slow) and model_rin_max
  (264.3 ohm at slow).
- Fault 2 (the start-up device's gate tied off) fails startup (0.0023 at fast) and enable (82.4 dB at fast).
- Fault 3 (a cascode gate left open in the layout script) fails LVS in signoff/sienca_core.toml.

The drawn core (`signoff run signoff/sienca_core.toml` at 0813ac6, kind analog, SIGNOFF PASS):
- DRC clean and LVS match.
- 716.7 fF of wiring, and the 8 series gate resistors of its signed-off netlist.
- Its own row core_gm (the core's transconductance at 1.5 GHz, at least 63 mS for 12 dB into R_L = 63.3 ohm):
  77.0-90.9 mS at typical, slow and fast.
- Every wire carries at most 82 % of the kit's current limit at the currents of doc/core_currents.csv (`make
  currents`: fast, 1.32 V, 85 C, the held code, nominal and 20 seeds, mean + 3 sigma). The layout script reads that
  file.
- `make extract` checks the extraction's differential pairs for symmetry. Those tolerances are not yet derived from
  a stated figure (signoff/pending `layout_core_symmetry`).
- Layout: doc/sienca_core.png.

The noise model (sienca/model.py) is the closed-form noise factor of the reference paper's section 2, for one half
circuit a side, with the differential cancellation condition x = k_c gm_CS Z_s = 1 (review R4).
- F = 1 + F_CG + F_CS + F_L + F_RG + F_LIN + F_CAS.
- Its inputs are each device group's operating point, the drawn gate resistors read from the same netlist, and the
  differential AC run's k, k_c and far-end voltages. The move to operating points alone is pending
  (`model_operating_points`).
- It reads the transistors' NF to within 0.016 dB at 0.8, 1.5 and 2.5 GHz at the four corners (the model bench, code
  1000), and prints each term beside .noise's.

The datasheet, doc/datasheet.md (`make datasheet`), gathers the figures, their sources, the trim procedure with
I_max's reasons and the records outside CI.

## Commands
- `make sim` builds what the benches simulate (the venv, the core's drawing and its extraction) and runs every bench
  once at the typical corner (`make sim CORNER=slow` at another), through `signoff sim`.
- `make test` is what CI runs (`.ci/run` calls it): it builds everything from source (a Python venv, `make tables`,
  `make size`, the unit tests, `make extract`), then `signoff run` whole on signoff/sienca_core.toml and
  signoff/sienca.toml.
- `make tables` (gm/ID, fT, gamma of sg13_lv at typical), `make size` (widths from targets, each device's simulated
  gm, k and k_c, the noise table at 0.8, 1.5 and 2.5 GHz).
- `make gds` draws the core (layout/sienca_core.py, gdstk) into build/gds/sienca_core.gds and nothing else;
  `make layout` adds signoff's DRC, LVS and extraction of it; `make extract` writes the netlist that sign-off
  simulates (Magic's extraction through `signoff extract`, parallel fingers merged by sienca/merge.py, M1-M8's
  drawn gate path resistances put in series with their gates and checked against the layout's by
  sienca/gate_path.py);
  `make layout-png` remakes doc/sienca_core.png.
- `make model CORNER=fast` runs the model bench by hand (the model against .noise at code 1000, each term); `make
  trim CORNER=fast` prints both runs of the trim procedure: each code's supply current and predicted NF at the test
  condition (1.2 V, 27 C), the held code, then each code's NF and headroom at the corner and the figures at the held
  code.
- Records outside CI: `make crossings` (trim, supply and off benches at the 8 corner crossings, at the held code,
  the nominal draw and 20 seeds each, with M1-M8's and the bias's least margins: doc/crossings.md), `make currents` (M1-M8's currents at fast for the layout's current check:
  doc/core_currents.csv), `make board` (L_IN 10 % low and high: doc/board_inductor.md), `make gate-r` (the drawn gate
  resistors every bench holds, at -40, 27 and 85 C, and their cost in NF: doc/gate_resistance.md), `make montecarlo` (100 seeds: doc/montecarlo.md),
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
- `layout/`: `sienca_core.py` (the core's gdstk script, with its gate-resistance solver, its metal-current check on
  doc/core_currents.csv and the extraction's symmetry check), `plot_core.py` (the PNG).
- `benches/`: plain ngspice decks (ac, stab, enable, supply, off, iip3, bias_supply; core_gm for the core alone;
  p1db for the linearity record), the shared
  fixture (`fixture.inc`, `source.inc`) and the .nodeset on the bias core.
- `sienca/`: `model.py` (the noise model), `modelbench.py` (its command bench), `trim.py` (the trim command bench
  and the held code's pick), `bias.py` (the bias's own headroom and M1's replica ratio), `currents.py` (the core's
  currents record), `rf.py` (raw files, NF, gain, S11 by scikit-rf, mu, tone amplitude, IIP3), `post.py` (the decks'
  figures), `devices.py` (M1-M8 found by their terminal nets), `merge.py` (parallel fingers of the extraction),
  `gate_path.py` (the drawn gate resistors in series, and their check),
  `crossings.py`, `board.py`, `gate_r.py`, `montecarlo.py`, `linearity.py`, `touchstone.py`, `datasheet.py`
  (records), `bench.py` (a bench by hand), `tables.py`, `size.py`, `ngspice.py`.
- `tests/`: unit tests (pytest), their decks and netlists in `tests/cases/`, the planted faults in `tests/faults/`.
- `doc/`: `datasheet.md` and its curves, `design_review.rst` (the review table: case, severity, fix, what shows
  it), `failures.md`, `attempts/`, the records (`crossings.md`, `board_inductor.md`, `gate_resistance.md`,
  `montecarlo.md`, `linearity.md`, `core_currents.md`, the Touchstone files) and `sienca_core.png`.

## References
- The paper on a wideband noise-cancelling LNA with capacitive cross-coupling for LTE receivers: the cross-coupled
  common-gate pair (its equation 1) and the noise factor (its equations 2-6), the noise model's starting point
  (section 2).
- Hwang, Wang and Chen, "A differential multi-band CMOS low noise amplifier with noise cancellation and interference
  rejection" (the notch filter of later work starts from its section 3).
