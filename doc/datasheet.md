# SIENCA: wideband noise-cancelling differential LNA on IHP SG13G2

Datasheet made by `make datasheet` (sienca/datasheet.py) from `signoff run signoff/sienca.toml` at commit 1671b0d
(signoff 1.6c, verdict SIGNOFF PASS; every input that the run's report.json lists, the GDS aside, has that commit's
content, checked by its SHA-256, and nothing that the run's commands read has changed since), and from the records
committed under doc/. Each figure and table names its source: the **extracted core** (sienca_core from Magic's
capacitance-only extraction, parallel fingers merged; the other four blocks, sienca_couple, sienca_load,
sienca_bias and sienca_pd, from their schematics with estimated wire loads), the **schematic**, the **model**
(sienca/model.py) or the **layout**. The source is read from the netlists that each run folder simulated (section
12).

## 1. Description

SIENCA is a hard-macro low-noise amplifier for a multi-band cellular and broadcast receiver, in IHP SG13G2 with
sg13_lv devices at 1.2 V. A common-gate pair, cross-coupled through cap_cmim capacitors, matches each input to 50
ohm from 0.8 to 2.5 GHz with Rin = 1/(gm (1 + k)); a common-source pair with cross-connected gates senses the same
inputs and cancels the common-gate pair's channel noise; both paths sum through cascodes into shared rppd loads
that drive a passive mixer's switch gates. A constant-gm bias with an en-gated start-up and a 4-bit trim of the
common-source current, and a power-down network, complete it.

```
 board: L_IN (16 nH, Q = 10) to ground on each input
 inp ──┬─────── S M1 (CG, gate ← Cx ← inn) D ─ M5 (cascode) ─┬─ outp ── mixer gates; R_L to vdd
       │        M3 (CS, gate ← Cc ← inn)   D ─ M7 (cascode) ─┘
 inn ──┼─────── S M2 (CG, gate ← Cx ← inp) D ─ M6 (cascode) ─┬─ outn ── mixer gates; R_L to vdd
       │        M4 (CS, gate ← Cc ← inp)   D ─ M8 (cascode) ─┘
 sienca_bias: constant-gm reference + start-up (en) → vbcg, vbcs (trim[3:0]), vcas
 sienca_pd:   en → enb, ena; pulls every amplifier gate and the bias lines low
```

## 2. Pins

The macro's pins, as the top cell netlist/sienca.sp names its ports:

| pin | kind | function |
|---|---|---|
| inp, inn | RF input | 50 ohm each to ground (100 ohm differential) through the CG pair; DC near 0 V through the board's input inductors |
| outp, outn | RF output | to the gates of the passive mixer's switches; DC about vdd - 0.45 V when on, vdd when off |
| en | CMOS input | high: on; low: power-down (bias off, every amplifier gate pulled low) |
| trim[3:0] | CMOS inputs | static binary code of the common-source current, I_CS (24 + code) / 32 of nominal; 1000 is nominal |
| vdd | supply | 1.2 V nominal, 1.08-1.32 V |
| vss | ground | ground and substrate |

## 3. Operating conditions

The corners at which every row is judged (signoff/sienca.limits.toml); passives are the kit's rppd, cap_cmim and
HBT corner sections:

| corner | process | vdd | temperature | passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typ |
| slow | ss | 1.08 V | -40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |

Every bench drives the macro from a floating differential source with two 50 ohm resistors (counted at 290 K for
NF), returns each input to ground through a 16 nH board inductor with Q = 10 at 0.8 and 2.5 GHz
(benches/fixture.inc), loads each output with the gates of a passive mixer's switch pair (two sg13_lv nMOS of 20
um), drives en through the kit's sg13g2_buf_1 and the trim pins through 1 kohm. Gain is v(outp, outn) over half the
source EMF; S11 is differential, 100 ohm.

## 4. Electrical characteristics

The specification's rows, after trim, from the signoff run at 1671b0d: limit, the figure at typical, the worst
figure and where the run found it, its source and its status (met, missed, measured, or open with its reason from
signoff/pending).

### 4.1 Binding rows

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| function_typical | Differential gain at 1.5 GHz, whole circuit, trim 1000, typical | >= 12 dB | 15.01 dB | 15.01 dB (typical) | extracted core | met |
| function | Differential gain at 1.5 GHz, whole circuit, trim 1000 | >= 12 dB | 15.01 dB | 14.73 dB (fast) | extracted core | met |
| nf | NF over 0.8-2.5 GHz after trim, .noise | <= 3.5 dB | 2.732 dB | 3.204 dB (fast) | extracted core | met |
| nf_mismatch | NF over 0.8-2.5 GHz after trim, 20 mismatch seeds at typical | <= 3.5 dB | 20 seeds: 2.678 to 2.801 dB | 2.801 dB (typical sample 20) | extracted core | met |
| gain | Differential gain into the mixer load over 0.8-2.5 GHz after trim | >= 12 dB | 15.01 dB | 14.71 dB (fast) | extracted core | met |
| s11 | Differential S11 over 0.8-2.5 GHz after trim | <= -7 dB | -9.283 dB | -8.699 dB (slow) | extracted core | met |
| power | Power at typical and 27 C, at the largest trim code | <= 20 mW | 19.35 mW | 19.35 mW (typical) | extracted core | met |
| pd_current | Power-down supply current at fast, 1.32 V, 85 C | <= 10 uA | (judged at fast only) | 0.707 uA (fast) | extracted core | met |
| enable | Gain at 1.5 GHz 1 us after enable, distance from its final value | <= 1 dB | 0.01531 dB | 0.02162 dB (slow) | extracted core | met |
| startup | Bias start-up: supply current after a 100 us supply ramp and after an enable edge, each over the operating point's | 0.95 to 1.05 | 1, 0.9999 | 0.9988 (slow) | extracted core | met |
| stability | Edwards-Sinsky mu of the differential two-port with its mixer load, least over 10 MHz-20 GHz | >= 1 | 1.331 | 1.301 (slow) | extracted core | met |
| trim_pick | NF at 1.5 GHz of the picked trim code above the best of all 16 codes, transistors | <= 0.2 dB | 0 dB | 0 dB (typical) | extracted core | met |
| model_nf | Model against transistors, NF at 1.5 GHz, absolute difference | <= 0.3 dB | 0.003945 dB | 0.008875 dB (slow_hot) | model against extracted core | met |

### 4.2 The project's own rows

Rows that the design review added (signoff/sienca.toml), judged in the same run:

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| enable_final | Enable bench: transient gain 4 us after enable against the AC gain at the operating point (tone against .ac) | <= 0.5 dB | 0.0148 dB | 0.01718 dB (slow_hot) | extracted core | met |
| headroom | Least V_DS - V_DSsat of M1-M8 at the nominal trim code 1000 (trim command, devices found by their nets) | >= 50 mV | 169.9 mV | 105.8 mV (slow_hot) | extracted core | met |
| headroom_low_supply | Least V_DS - V_DSsat of M1-M8 at code 1000, fast process, 85 C and bcs passives at 1.08 V (R18) | >= 50 mV | (judged at fast vdd=1.08 only) | 70 mV (fast vdd=1.08) | extracted core | met |
| gain_mismatch | Differential gain over 0.8-2.5 GHz at the model's pick, 20 mismatch seeds at typical (R19) | >= 12 dB | 20 seeds: 14.49 to 15.25 dB | 14.49 dB (typical sample 20) | extracted core | met |
| dac_monotonic | Least rise of the supply current from one trim code to the next, operating points of all 16 codes, 20 seeds at typical: at least half the nominal step of 0.35 mA (R19) | >= 0.17 mA | 20 seeds: 0.3047 to 0.3551 mA | 0.3047 mA (typical sample 6) | extracted core | met |
| model_nf_0p8 | Model against transistors, NF at 0.8 GHz, absolute difference (R17: off the input resonance) | <= 0.3 dB | 0.004629 dB | 0.006247 dB (slow_hot) | model against extracted core | met |
| model_nf_2p5 | Model against transistors, NF at 2.5 GHz, absolute difference (R17: off the input resonance) | <= 0.3 dB | 0.006771 dB | 0.01566 dB (slow_hot) | model against extracted core | met |
| model_rin_min | The model's Rin at 1.5 GHz, the lower of the two sides: at least the 19 ohm that S11 of -7 dB allows (R16) | >= 19 ohm | 61.53 ohm | 56.18 ohm (fast) | model against extracted core | met |
| model_rin_max | The model's Rin at 1.5 GHz, the higher of the two sides: at most the 131 ohm that S11 of -7 dB allows (R16) | <= 131 ohm | 62.45 ohm | 71.26 ohm (slow_hot) | model against extracted core | met |

### 4.3 Stretch rows

Printed and gating nothing:

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| nf_typical | NF over 0.8-2.5 GHz after trim, typical (stretch) | <= 2.8 dB | 2.732 dB | 2.732 dB (typical) | extracted core | met (stretch) |
| iip3 | IIP3 at 1.5 GHz from a two-tone run (stretch) | >= -10 dBm | 3.814 dBm | 3.814 dBm (typical) | extracted core | met (stretch) |
| core_area | Area of the drawn core, reported | reported | (the bounding box of sienca_core) | 2351.5 um2 (the bounding box of sienca_core) | layout (GDS) | measured (stretch) |

### 4.4 Other figures of the run

Figures that the benches print beside their rows, at each corner (signoff run at 1671b0d; the ac, stab and supply
benches at trim 1000 or 1111 as named, the trim figures at the picked code).

| figure | typical | slow | fast | slow_hot | source |
|---|---|---|---|---|---|
| Rin at 1.5 GHz, differential (ac, 1000) | 113.9 ohm | 125.2 ohm | 104.8 ohm | 128 ohm | extracted core |
| output DC level when on (ac, 1000) | 0.751 V | 0.725 V | 0.779 V | 0.639 V | extracted core |
| supply current (ac, 1000) | 13.68 mA | 9.949 mA | 18.07 mA | 12.17 mA | extracted core |
| power (supply, 1111) | 19.35 mW | 12.68 mW | 28.04 mW | 15.47 mW | extracted core |
| least mu, 10 MHz-20 GHz (stab) | 1.331 | 1.301 | 1.356 | 1.313 | extracted core |
| NF at 0.8 GHz (trim, picked) | 2.732 dB | 2.197 dB | 3.204 dB | 3.113 dB | extracted core |
| NF at 1.5 GHz (trim, picked) | 2.525 dB | 2.019 dB | 2.973 dB | 2.881 dB | extracted core |
| NF at 2.5 GHz (trim, picked) | 2.638 dB | 2.138 dB | 3.078 dB | 3.034 dB | extracted core |
| supply current (trim, picked) | 16.12 mA | 11.75 mA | 21.23 mA | 14.33 mA | extracted core |
| least V_DS - V_DSsat of M1-M8 (trim, picked) | 137.2 mV | 145.4 mV | 101.5 mV | 76.61 mV | extracted core |
| least V_DS - V_DSsat of M1-M8 (trim, 1000) | 169.9 mV | 165.8 mV | 159.6 mV | 105.8 mV | extracted core |

## 5. Typical performance curves

NF, gain and S11 against frequency at every corner, at the code that the trim picked there (in brackets), from the
trim bench's raw files in each corner's run folder (signoff run at 1671b0d; source: extracted core). NF counts the
source at 290 K.

### 5.1 NF against frequency

Figure 5.1: NF at every corner, at the picked code (extracted core, signoff run at 1671b0d).

![NF against frequency, extracted core, signoff run at 1671b0d](datasheet_nf.png)

### 5.2 Differential gain against frequency

Figure 5.2: Differential gain at every corner, at the picked code (extracted core, signoff run at 1671b0d).

![Differential gain against frequency, extracted core, signoff run at 1671b0d](datasheet_gain.png)

### 5.3 S11 (100 ohm differential) against frequency

Figure 5.3: S11 (100 ohm differential) at every corner, at the picked code (extracted core, signoff run at
1671b0d).

![S11 (100 ohm differential) against frequency, extracted core, signoff run at 1671b0d](datasheet_s11.png)

## 6. Trim

The trim pins set the common-source current in 16 steps. The trim command runs every code's operating point, AC and
.noise in one ngspice run per corner, evaluates the noise model on each code's operating points, and picks the
least predicted NF at 1.5 GHz among the codes that keep every one of M1-M8 50 mV above V_DSsat.

The pick at each corner: the model's predicted NF at the picked code (model), the transistors' NF there and the
best of the 16 codes by the transistors (extracted core), signoff run at 1671b0d:

| corner | picked | model NF at 1.5 GHz | transistor NF at 1.5 GHz | best code | its NF | gap (row trim_pick) |
|---|---|---|---|---|---|---|
| typical | 1111 | 2.522 dB | 2.525 dB | 1111 | 2.525 dB | 0 dB |
| slow | 1111 | 2.015 dB | 2.019 dB | 1111 | 2.019 dB | 0 dB |
| fast | 1111 | 2.971 dB | 2.973 dB | 1111 | 2.973 dB | 0 dB |
| slow_hot | 1111 | 2.872 dB | 2.881 dB | 1111 | 2.881 dB | 0 dB |

Figure 6.1: NF at 1.5 GHz against the trim code at every corner, transistors (extracted core, nf_code_XXXX_db) and
the model (model_nf_code_XXXX_db, dashed), signoff run at 1671b0d.

![NF by trim code, signoff run at 1671b0d](datasheet_nf_code.png)

## 7. Noise model against the transistors

The model (sienca/model.py) computes the noise factor of the differential circuit by nodal analysis with Z_IN and
Z_s off resonance, from each device's gm, gds and capacitances at the operating point of the same corner and
netlist, and the couplings of the CG and CS gates to the inputs that two AC runs of that netlist show. Its command
bench `model`, at trim 1000, prints the model's NF beside the transistors' .noise NF; the row model_nf holds them
within 0.3 dB at 1.5 GHz.

The model bench's figures at each corner (model_*: model; nf_*, cin_ac_*: extracted core), signoff run at 1671b0d:

| figure | typical | slow | fast | slow_hot |
|---|---|---|---|---|
| model_nf_0p8_db | 2.862 | 2.319 | 3.323 | 3.246 |
| model_nf_1p5_db | 2.657 | 2.141 | 3.096 | 3.011 |
| model_nf_2p5_db | 2.787 | 2.278 | 3.218 | 3.179 |
| nf_0p8_db | 2.866 | 2.323 | 3.327 | 3.253 |
| nf_1p5_db | 2.661 | 2.144 | 3.099 | 3.02 |
| nf_2p5_db | 2.794 | 2.286 | 3.222 | 3.195 |
| nf_error_db | 0.003945 | 0.003684 | 0.003044 | 0.008875 |
| nf_error_0p8_db | 0.004629 | 0.004229 | 0.00416 | 0.006247 |
| nf_error_2p5_db | 0.006771 | 0.007873 | 0.003486 | 0.01566 |
| rin_p_ohm | 62.45 | 69.85 | 56.79 | 71.26 |
| rin_n_ohm | 61.53 | 68.44 | 56.18 | 70.06 |
| rin_min_ohm | 61.53 | 68.44 | 56.18 | 70.06 |
| rin_max_ohm | 62.45 | 69.85 | 56.79 | 71.26 |
| cin_p_ff | 1042 | 1042 | 1054 | 1025 |
| cin_n_ff | 1104 | 1101 | 1117 | 1083 |
| cin_ac_p_ff | 1078 | 1077 | 1089 | 1058 |
| cin_ac_n_ff | 1102 | 1098 | 1116 | 1082 |

Figure 7.1: NF against frequency, model and transistors (extracted core), signoff run at 1671b0d.

![NF, model and transistors, signoff run at 1671b0d](datasheet_model.png)

## 8. Enable, start-up and power-down

en rises at 0.1 us through the kit's buffer; the enable bench reads a small 1.5 GHz tone's gain in the 20 cycles
ending 1 us after the edge (row enable) and 4 us after it (row enable_final), each against the AC gain at the
started operating point.

The enable figures at each corner (extracted core, signoff run at 1671b0d):

| corner | AC gain | gain 1 us after en | settle (row enable) | 4 us (row enable_final) |
|---|---|---|---|---|
| typical | 15.01 dB | 15 dB | 0.01531 dB | 0.0148 dB |
| slow | 15.27 dB | 15.25 dB | 0.02162 dB | 0.01669 dB |
| fast | 14.73 dB | 14.72 dB | 0.01325 dB | 0.01322 dB |
| slow_hot | 15.07 dB | 15.05 dB | 0.02156 dB | 0.01718 dB |

Figure 8.1: the enable transient at typical (the enable bench's raw file; the outputs drawn as their envelope, the
tone bursts included), extracted core, signoff run at 1671b0d.

![enable transient at typical, signoff run at 1671b0d](datasheet_enable.png)

Start-up (row startup): the supply current 1 us after a 100 us supply ramp and 1 us after an en edge, over the
operating point's, at trim 1111, with the power of the second run (extracted core, signoff run at 1671b0d):

| corner | after the ramp | after en | power |
|---|---|---|---|
| typical | 1 | 0.9999 | 19.35 mW |
| slow | 1 | 0.9988 | 12.68 mW |
| fast | 1 | 1 | 28.04 mW |
| slow_hot | 1 | 0.9989 | 15.47 mW |

The power row is the supply bench's without mismatch. At 1111, the code the trim picks, the supply current spreads
with the bias's mismatch, and some seeds at typical draw more than 20 mW at 1.2 V (their count is in
doc/montecarlo.md, section 3; doc/design_review.rst R34).

Power-down (row pd_current): the supply current 10-12 us after en falls, and the outputs' level (extracted core,
signoff run at 1671b0d):

| corner | supply current | outputs |
|---|---|---|
| fast | 0.707 uA | 1.32 V |

## 9. Layout

The drawn core (M1-M8, layout/sienca_core.py): 2351.5 um2 by its bounding box (signoff run at 1671b0d, row
core_area), DRC clean and LVS matched in signoff/sienca_core.toml. Coupling capacitors, loads, bias and power-down
sit beside it in the macro.

Figure 9.1: the core's layout (layout, doc/sienca_core.png at commit 7b788cc, made by `make layout-png`; the
current drawing renders the same file).

![core layout, layout at 7b788cc](sienca_core.png)

## 10. Records outside CI

Longer runs are make targets whose results are committed under doc/; their figures are quoted here with the commit
that each record names.

### 10.1 100 mismatch seeds at typical (doc/montecarlo.md)

The trim command on 100 mismatch seeds at typical (make montecarlo, at commit 4035015); the spread at the picked
code and at 1111, quoted from [montecarlo.md](montecarlo.md) section 2:

| figure | code | nominal | mean | sigma | worst | worst seed | row |
|---|---|---|---|---|---|---|---|
| NF, worst over 0.8-2.5 GHz | picked | 2.732 dB (1111) | 2.731 dB | 0.033 dB | 2.822 dB | 95 | nf_mismatch: <= 3.5 dB |
| NF, worst over 0.8-2.5 GHz | 1111 | 2.732 dB (1111) | 2.731 dB | 0.033 dB | 2.822 dB | 95 | printed |
| gain, least over 0.8-2.5 GHz | picked | 15.01 dB (1111) | 15.00 dB | 0.20 dB | 14.44 dB | 37 | gain: >= 12 dB |
| gain, least over 0.8-2.5 GHz | 1111 | 15.01 dB (1111) | 15.00 dB | 0.20 dB | 14.44 dB | 37 | printed |
| S11, worst over 0.8-2.5 GHz | picked | -9.28 dB (1111) | -9.24 dB | 0.17 dB | -8.70 dB | 91 | s11: <= -7 dB |
| S11, worst over 0.8-2.5 GHz | 1111 | -9.28 dB (1111) | -9.24 dB | 0.17 dB | -8.70 dB | 91 | printed |
| supply current at the operating point | picked | 16.12 mA (1111) | 16.01 mA | 0.86 mA | 18.13 mA | 49 | printed |
| supply current at the operating point | 1111 | 16.12 mA (1111) | 16.01 mA | 0.86 mA | 18.13 mA | 49 | printed |
| least V_DS - V_DSsat of M1-M8 | picked | 137 mV (1111) | 125 mV | 21 mV | 68 mV | 29 | printed (headroom: >= 50 mV at 1000) |
| least V_DS - V_DSsat of M1-M8 | 1111 | 137 mV (1111) | 125 mV | 21 mV | 68 mV | 29 | printed |

### 10.2 The corner crossings (doc/crossings.md)

The trim, supply and off benches at the corner crossings outside CI (make crossings, at commit a9ab1ee), quoted
from the summary of [crossings.md](crossings.md):

| crossing | process, vdd, temp, passives | misses | codes under the headroom | model's pick | power at 1111 |
|---|---|---|---|---|---|
| ss_1v08_85c_bcs | ss, 1.08 V, 85 C, bcs | none | 1110, 1111 | 1101, model NF 3.007 dB | 20.01 mW |
| ff_1v08_85c_bcs | ff, 1.08 V, 85 C, bcs | none | 1011, 1100, 1101, 1110, 1111 | 1010, model NF 3.065 dB | 21.44 mW |
| ff_1v32_m40c_bcs | ff, 1.32 V, -40 C, bcs | none | none | 1111, model NF 2.104 dB | 23.50 mW |
| ss_1v32_m40c_wcs | ss, 1.32 V, -40 C, wcs | none | none | 1111, model NF 2.033 dB | 16.53 mW |
| tt_1v2_27c_wcs | tt, 1.2 V, 27 C, wcs | none | none | 1111, model NF 2.489 dB | 17.12 mW |
| tt_1v2_27c_bcs | tt, 1.2 V, 27 C, bcs | none | none | 1111, model NF 2.570 dB | 22.16 mW |
| sf_1v2_27c_typ | sf, 1.2 V, 27 C, typ | none | none | 1111, model NF 2.517 dB | 19.02 mW |
| fs_1v2_27c_typ | fs, 1.2 V, 27 C, typ | none | none | 1111, model NF 2.522 dB | 19.36 mW |

### 10.3 The board inductor 10 % off (doc/board_inductor.md)

NF, S11 and gain with the board's L_IN 10 % low and high (make board, at commit a9ab1ee), quoted from
[board_inductor.md](board_inductor.md):

| corner | L_IN | code | model NF 1.5 GHz | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | S11 max | gain min | least headroom |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 14.4 nH | 1000 | 2.668 | 2.924 | 2.924 | 2.674 | 2.795 | -9.76 | 14.19 | 170 mV (M1) |
| typical | 14.4 nH | 1111 | 2.533 | 2.787 | 2.787 | 2.538 | 2.640 | -9.57 | 15.03 | 137 mV (M6) |
| typical | 14.4 nH | 1111 (pick) | 2.533 | 2.787 | 2.787 | 2.538 | 2.640 | -9.57 | 15.03 | 137 mV (M6) |
| typical | 16 nH | 1000 | 2.657 | 2.866 | 2.866 | 2.661 | 2.794 | -9.47 | 14.17 | 170 mV (M1) |
| typical | 16 nH | 1111 | 2.522 | 2.732 | 2.732 | 2.525 | 2.638 | -9.28 | 15.01 | 137 mV (M5) |
| typical | 16 nH | 1111 (pick) | 2.522 | 2.732 | 2.732 | 2.525 | 2.638 | -9.28 | 15.01 | 137 mV (M5) |
| typical | 17.6 nH | 1000 | 2.648 | 2.822 | 2.822 | 2.651 | 2.794 | -9.23 | 14.16 | 170 mV (M1) |
| typical | 17.6 nH | 1111 | 2.512 | 2.689 | 2.689 | 2.515 | 2.637 | -9.05 | 15.00 | 137 mV (M6) |
| typical | 17.6 nH | 1111 (pick) | 2.512 | 2.689 | 2.689 | 2.515 | 2.637 | -9.05 | 15.00 | 137 mV (M6) |
| fast | 14.4 nH | 1000 | 3.109 | 3.386 | 3.386 | 3.114 | 3.224 | -10.14 | 13.98 | 160 mV (M3) |
| fast | 14.4 nH | 1111 | 2.984 | 3.261 | 3.261 | 2.988 | 3.081 | -9.90 | 14.72 | 101 mV (M6) |
| fast | 14.4 nH | 1111 (pick) | 2.984 | 3.261 | 3.261 | 2.988 | 3.081 | -9.90 | 14.72 | 101 mV (M6) |
| fast | 16 nH | 1000 | 3.096 | 3.327 | 3.327 | 3.099 | 3.222 | -9.85 | 13.96 | 160 mV (M3) |
| fast | 16 nH | 1111 | 2.971 | 3.204 | 3.204 | 2.973 | 3.078 | -9.61 | 14.71 | 102 mV (M6) |
| fast | 16 nH | 1111 (pick) | 2.971 | 3.204 | 3.204 | 2.973 | 3.078 | -9.61 | 14.71 | 102 mV (M6) |
| fast | 17.6 nH | 1000 | 3.086 | 3.280 | 3.280 | 3.088 | 3.219 | -9.61 | 13.95 | 160 mV (M4) |
| fast | 17.6 nH | 1111 | 2.960 | 3.159 | 3.159 | 2.961 | 3.075 | -9.39 | 14.70 | 102 mV (M6) |
| fast | 17.6 nH | 1111 (pick) | 2.960 | 3.159 | 3.159 | 2.961 | 3.075 | -9.39 | 14.70 | 102 mV (M6) |
| slow | 14.4 nH | 1000 | 2.149 | 2.376 | 2.376 | 2.155 | 2.284 | -9.11 | 14.35 | 166 mV (M1) |
| slow | 14.4 nH | 1111 | 2.025 | 2.247 | 2.247 | 2.029 | 2.138 | -8.97 | 15.22 | 145 mV (M4) |
| slow | 14.4 nH | 1111 (pick) | 2.025 | 2.247 | 2.247 | 2.029 | 2.138 | -8.97 | 15.22 | 145 mV (M4) |
| slow | 16 nH | 1000 | 2.141 | 2.323 | 2.323 | 2.144 | 2.286 | -8.84 | 14.33 | 166 mV (M2) |
| slow | 16 nH | 1111 | 2.015 | 2.197 | 2.197 | 2.019 | 2.138 | -8.70 | 15.20 | 145 mV (M4) |
| slow | 16 nH | 1111 (pick) | 2.015 | 2.197 | 2.197 | 2.019 | 2.138 | -8.70 | 15.20 | 145 mV (M4) |
| slow | 17.6 nH | 1000 | 2.134 | 2.287 | 2.282 | 2.136 | 2.287 | -8.62 | 14.31 | 166 mV (M2) |
| slow | 17.6 nH | 1111 | 2.008 | 2.157 | 2.157 | 2.011 | 2.139 | -8.48 | 15.18 | 145 mV (M3) |
| slow | 17.6 nH | 1111 (pick) | 2.008 | 2.157 | 2.157 | 2.011 | 2.139 | -8.48 | 15.18 | 145 mV (M3) |

### 10.4 NF with the drawn gate resistances (doc/gate_resistance.md)

NF with each device's drawn gate resistance in series (make gate-r, at commit 7b788cc, code 1000), quoted from
[gate_resistance.md](gate_resistance.md) section 2; the kit's model already holds a gate resistance of its own, so
these figures are an upper bound (its section 3):

| corner | netlist | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | gain min |
|---|---|---|---|---|---|---|
| typical | extracted | 2.866 | 2.866 | 2.661 | 2.794 | 14.17 |
| typical | extracted, gate R in series | 2.898 | 2.898 | 2.692 | 2.827 | 14.17 |
| fast | extracted | 3.327 | 3.327 | 3.099 | 3.222 | 13.96 |
| fast | extracted, gate R in series | 3.370 | 3.370 | 3.143 | 3.267 | 13.97 |

### 10.5 The full linearity record (doc/linearity.md)

The record's first table (the linearity record's make target, at commit fa9a60f), quoted from
[linearity.md](linearity.md):

| corner | process, vdd, temp, passives | each tone | IIP3 | IM3 (worse side) |
|---|---|---|---|---|
| typical | tt, 1.2 V, 27 C, typ | -25.00 dBm | +3.81 dBm | -58.73 dBc |
| slow | ss, 1.08 V, -40 C, wcs | -25.00 dBm | +2.90 dBm | -56.03 dBc |
| fast | ff, 1.32 V, 85 C, bcs | -25.00 dBm | +4.80 dBm | -60.57 dBc |
| slow_hot | ss, 1.08 V, 85 C, wcs | -25.00 dBm | +3.27 dBm | -57.69 dBc |

### 10.6 S-parameters (doc/sienca_*.s2p)

The committed Touchstone files, with |S21| and |S11| at 1.5 GHz as scikit-rf reads them:

| file | frequencies | S21 at 1.5 GHz | S11 at 1.5 GHz |
|---|---|---|---|
| [sienca_fast.s2p](sienca_fast.s2p) | 0.01-20 GHz | 7.96 dB | -20.16 dB |
| [sienca_typical.s2p](sienca_typical.s2p) | 0.01-20 GHz | 7.80 dB | -18.03 dB |

## 11. No logic

SIENCA has no clock or register: en and trim[3:0] are static CMOS pins, decoded by transistor inverters inside
sienca_pd and sienca_bias. So it has no logic bench, OpenROAD flow, Liberty view or logic fault; its rows are
judged on its analog benches (signoff's logic, liberty, arcs and reference checks are N/A for that reason).

## 12. Sources of the figures

Each bench's source is read from the cells.spice of its run folders, where signoff writes each cell under a line
that names it ('* sienca_core, extracted by the project' for the extraction); signoff 1.6c's values.csv labels
every row 'schematic' (signoff/pending, tool_values_netlist_label), so its netlist column is not used. The benches
of this run:

| bench | source | corners run |
|---|---|---|
| ac | extracted core | fast, slow, slow_hot, typical |
| enable | extracted core | fast, slow, slow_hot, typical |
| iip3 | extracted core | typical |
| model | extracted core | fast, slow, slow_hot, typical |
| off | extracted core | fast |
| stab | extracted core | fast, slow, slow_hot, typical |
| supply | extracted core | fast, slow, slow_hot, typical |
| trim | extracted core | fast, fast_vdd_1.08, slow, slow_hot, typical |
