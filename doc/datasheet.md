# SIENCA: wideband noise-cancelling differential LNA on IHP SG13G2

Datasheet made by `make datasheet` (sienca/datasheet.py) from `signoff run signoff/sienca.toml` at commit 0e43403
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

The specification's rows, after trim, from the signoff run at 0e43403: limit, the figure at typical, the worst
figure and where the run found it, its source and its status (met, missed, measured, or open with its reason from
signoff/pending).

### 4.1 Binding rows

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| function_typical | Differential gain at 1.5 GHz, whole circuit, trim 1000, typical | >= 12 dB | 14.16 dB | 14.16 dB (typical) | extracted core | met |
| function | Differential gain at 1.5 GHz, whole circuit, trim 1000 | >= 12 dB | 14.16 dB | 13.88 dB (fast) | extracted core | met |
| nf | NF over 0.8-2.5 GHz after trim, .noise | <= 3.5 dB | 2.796 dB | 3.363 dB (fast) | extracted core | met |
| nf_mismatch | NF over 0.8-2.5 GHz after trim, 20 mismatch seeds at typical | <= 3.5 dB | 20 seeds: 2.746 to 2.864 dB | 2.864 dB (typical sample 20) | extracted core | met |
| gain | Differential gain into the mixer load over 0.8-2.5 GHz after trim | >= 12 dB | 14.2 dB | 13.38 dB (fast) | extracted core | met |
| s11 | Differential S11 over 0.8-2.5 GHz after trim | <= -7 dB | -9.228 dB | -8.598 dB (slow) | extracted core | met |
| power | Power at typical and 27 C, at the largest trim code | <= 20 mW | 18.86 mW | 18.86 mW (typical) | extracted core | met |
| pd_current | Power-down supply current at fast, 1.32 V, 85 C | <= 10 uA | (judged at fast only) | 0.7266 uA (fast) | extracted core | met |
| enable | Gain at 1.5 GHz 1 us after enable, distance from its final value | <= 1 dB | 0.01594 dB | 0.07133 dB (slow) | extracted core | met |
| startup | Bias start-up: supply current after a 100 us supply ramp and after an enable edge, each over the operating point's | 0.95 to 1.05 | 1, 0.9997 | 0.985 (slow) | extracted core | met |
| stability | Edwards-Sinsky mu of the differential two-port with its mixer load, least over 10 MHz-20 GHz | >= 1 | 1.345 | 1.317 (slow) | extracted core | met |
| trim_pick | NF at 1.5 GHz of the picked trim code above the best of all 16 codes, transistors | <= 0.2 dB | 0 dB | 0.09695 dB (fast) | extracted core | met |
| model_nf | Model against transistors, NF at 1.5 GHz, absolute difference | <= 0.3 dB | 0.005049 dB | 0.007278 dB (slow_hot) | model against extracted core | met |

### 4.2 The project's own rows

Rows that the design review added (signoff/sienca.toml), judged in the same run:

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| enable_final | Enable bench: transient gain 4 us after enable against the AC gain at the operating point (tone against .ac) | <= 0.5 dB | 0.01506 dB | 0.01751 dB (slow_hot) | extracted core | met |
| headroom | Least V_DS - V_DSsat of M1-M8 at the held code, at the corner's supply and temperature (trim command, devices found by their nets; R37) | >= 50 mV | 165.9 mV | 109.1 mV (slow_hot) | extracted core | met |
| headroom_low_supply | Least V_DS - V_DSsat of M1-M8 at the held code, fast process, 85 C and bcs passives at 1.08 V, 20 mismatch seeds (R18, R42) | >= 50 mV | 20 seeds: 65.4 to 87.28 mV | 65.4 mV (fast vdd=1.08 sample 1) | extracted core | met |
| bias_headroom | Least V_DS - V_DSsat of the bias's replica and reference cascodes, the devices they copy into and those legs' feeds (sienca/bias.py), least over the 16 codes at the corner's supply and temperature (R41) | >= 50 mV | 141 mV | 59.77 mV (slow_hot) | extracted core | met |
| bias_headroom_low_supply | The same at fast process, 85 C and bcs passives at 1.08 V (R41) | >= 50 mV | (judged at fast vdd=1.08 only) | 57.38 mV (fast vdd=1.08) | extracted core | met |
| gain_mismatch | Differential gain over 0.8-2.5 GHz at the held code, 20 mismatch seeds at typical (R19) | >= 12 dB | 20 seeds: 13.9 to 14.43 dB | 13.9 dB (typical sample 1) | extracted core | met |
| dac_monotonic | Least rise of the supply current from one trim code to the next, operating points of all 16 codes, 20 seeds at typical: at least half the nominal step of 0.35 mA (R19) | >= 0.17 mA | 20 seeds: 0.3031 to 0.3509 mA | 0.3031 mA (typical sample 1) | extracted core | met |
| model_nf_0p8 | Model against transistors, NF at 0.8 GHz, absolute difference (R17: off the input resonance) | <= 0.3 dB | 0.002741 dB | 0.003512 dB (slow_hot) | model against extracted core | met |
| model_nf_2p5 | Model against transistors, NF at 2.5 GHz, absolute difference (R17: off the input resonance) | <= 0.3 dB | 0.009329 dB | 0.01375 dB (slow_hot) | model against extracted core | met |
| model_rin_min | The model's Rin at 1.5 GHz, the lower of the two sides: at least the 19 ohm that S11 of -7 dB allows (R16) | >= 19 ohm | 60.64 ohm | 55.2 ohm (fast) | model against extracted core | met |
| model_rin_max | The model's Rin at 1.5 GHz, the higher of the two sides: at most the 131 ohm that S11 of -7 dB allows (R16) | <= 131 ohm | 61.43 ohm | 69.73 ohm (slow_hot) | model against extracted core | met |

### 4.3 Stretch rows

Printed and gating nothing:

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| nf_typical | NF over 0.8-2.5 GHz after trim, typical (stretch) | <= 2.8 dB | 2.796 dB | 2.796 dB (typical) | extracted core | met (stretch) |
| iip3 | IIP3 at 1.5 GHz from a two-tone run (stretch) | >= -10 dBm | 4.051 dBm | 4.051 dBm (typical) | extracted core | met (stretch) |
| core_area | Area of the drawn core, reported | reported | (the bounding box of sienca_core) | 2351.5 um2 (the bounding box of sienca_core) | layout (GDS) | measured (stretch) |

### 4.4 Other figures of the run

Figures that the benches print beside their rows, at each corner (signoff run at 0e43403; the ac and supply benches
at trim 1000 or 1111 as named, the stab bench the worse of 0000 and 1111, the trim figures at the held code at the
corner's own supply and temperature).

| figure | typical | slow | fast | slow_hot | source |
|---|---|---|---|---|---|
| Rin at 1.5 GHz, differential (ac, 1000) | 112.2 ohm | 124.1 ohm | 103 ohm | 125.7 ohm | extracted core |
| output DC level when on (ac, 1000) | 0.797 V | 0.764 V | 0.835 V | 0.686 V | extracted core |
| supply current (ac, 1000) | 13.35 mA | 9.616 mA | 17.6 mA | 11.81 mA | extracted core |
| power (supply, 1111) | 18.86 mW | 12.06 mW | 27.34 mW | 14.89 mW | extracted core |
| least mu, 10 MHz-20 GHz (stab, 0000) | 1.356 | 1.323 | 1.386 | 1.333 | extracted core |
| least mu, 10 MHz-20 GHz (stab, 1111) | 1.345 | 1.317 | 1.368 | 1.33 | extracted core |
| held code (trim) | 15 | 15 | 10 | 15 | extracted core |
| supply current at the test condition (trim, held) | 15.71 mA | 13.17 mA | 16.38 mA | 13.17 mA | extracted core |
| NF at 0.8 GHz (trim, held) | 2.796 dB | 2.253 dB | 3.363 dB | 3.178 dB | extracted core |
| NF at 1.5 GHz (trim, held) | 2.594 dB | 2.08 dB | 3.141 dB | 2.952 dB | extracted core |
| NF at 2.5 GHz (trim, held) | 2.724 dB | 2.219 dB | 3.274 dB | 3.126 dB | extracted core |
| supply current at the corner (trim, held) | 15.71 mA | 11.33 mA | 18.49 mA | 13.88 mA | extracted core |
| least V_DS - V_DSsat of M1-M8 (trim, held) | 165.9 mV | 171.9 mV | 184.3 mV | 109.1 mV | extracted core |

## 5. Typical performance curves

NF, gain and S11 against frequency at every corner, at the code that the trim holds there (in brackets), from the
trim bench's raw files in each corner's run folder (signoff run at 0e43403; source: extracted core). NF counts the
source at 290 K.

### 5.1 NF against frequency

Figure 5.1: NF at every corner, at the held code (extracted core, signoff run at 0e43403).

![NF against frequency, extracted core, signoff run at 0e43403](datasheet_nf.png)

### 5.2 Differential gain against frequency

Figure 5.2: Differential gain at every corner, at the held code (extracted core, signoff run at 0e43403).

![Differential gain against frequency, extracted core, signoff run at 0e43403](datasheet_gain.png)

### 5.3 S11 (100 ohm differential) against frequency

Figure 5.3: S11 (100 ohm differential) at every corner, at the held code (extracted core, signoff run at 0e43403).

![S11 (100 ohm differential) against frequency, extracted core, signoff run at 0e43403](datasheet_s11.png)

## 6. Trim

The trim pins set the common-source current in 16 steps, (24 + code) units of 5 uA into the CS replica. A die's
code is chosen once, at test, and held over supply and temperature. The procedure uses what a tester measures, the
supply current of each of the 16 codes at the test condition (the die's own process and passives at 1.2 V and 27
C), and the noise model's NF at 1.5 GHz on that condition's operating points; it holds the code of least predicted
NF among the codes whose supply current is at most I_max = 16.5 mA, and where no code qualifies the procedure fails
and says so. The trim command does both runs in one ngspice run per corner and mismatch sample (one draw): the 16
codes at the test condition, then the 16 codes at the corner's own supply and temperature, where the rows after
trim are judged at the held code and trim_pick compares its transistor NF at 1.5 GHz with the best of the 16 there.

I_max is a design constant, 16.5 mA, set by the least of its reasons:

- Power: 20 mW at 1.2 V is 16.67 mA; 16.5 mA leaves 1 % for the tester's current reading, so every trimmed die draws at most 19.8 mW at test (doc/montecarlo.md, section 2).
- Metal current at 85 C: the core's wires are sized for the currents of a recorded run at fast, 1.32 V, 85 C, at the code held there, plus three sigma of mismatch (doc/core_currents.csv, read by the layout script; section 9).
- Headroom at 1.08 V and 85 C: at the fast process the cap holds a code below 1111, which leaves the load drop and M3's and M5's V_DS their room at the low-supply crossing (row headroom_low_supply, on 20 seeds; doc/crossings.md).

The held code at each corner: its supply current and the model's predicted NF at the test condition, the
transistors' NF at the corner and the best of the 16 codes there by the transistors (extracted core), signoff run
at 0e43403:

| corner | held | current at test | model NF at 1.5 GHz (test) | transistor NF at 1.5 GHz | best code | its NF | gap (row trim_pick) |
|---|---|---|---|---|---|---|---|
| typical | 1111 | 15.71 mA | 2.589 dB | 2.594 dB | 1111 | 2.594 dB | 0 dB |
| slow | 1111 | 13.17 mA | 2.553 dB | 2.08 dB | 1111 | 2.08 dB | 0 dB |
| fast | 1010 | 16.38 mA | 2.727 dB | 3.141 dB | 1111 | 3.044 dB | 0.09695 dB |
| slow_hot | 1111 | 13.17 mA | 2.553 dB | 2.952 dB | 1111 | 2.952 dB | 0 dB |

Figure 6.1: NF at 1.5 GHz against the trim code at every corner, transistors (extracted core, nf_code_XXXX_db) and
the model (model_nf_code_XXXX_db, dashed), signoff run at 0e43403.

![NF by trim code, signoff run at 0e43403](datasheet_nf_code.png)

## 7. Noise model against the transistors

The model (sienca/model.py) is the closed-form noise factor of the reference paper on the wideband noise-cancelling
LNA with capacitive cross-coupling (section 2, equations (1)-(6)), one half circuit a side under differential
drive, with the differential cancellation condition of review case R4 in place of the paper's half-circuit one. Its
inputs are each device group's operating point (gm, gmb, gds, sid, sfl, rg and the capacitances at the input and
drain nets), the passives' values (R_L, L_IN with its loss, the gate-bias resistors, Cx, Cc) and, from the
differential AC run of the same corner and netlist, k and k_c per side and the far-end voltages of the capacitances
at the input and drain nets:

```
k, k_c = -v(CG gate)/v(inp), -v(CS gate)/v(inp)      G_cs = k_c gm3
g1 = gm1 (1 + k) + gmb1 + gds1 (1 - v(n1p)/v(inp))  a5, a7: the cascodes' current gains
Y_LIN = 1/(R_ls + jwL) + 1/R_p    Y_C = jw C_IN, C_IN = sum C (1 - v(far end)/v(inp))
Z_s = 1/(1/R + Y_LIN + Y_C)       Z_IN = 1/(g1 + Y_LIN + Y_C)       R = R_s/2 = 50 ohm
A = (a5 g1 + a7 G_cs) Z_IN/(R + Z_IN)                          the paper's (2)
F_CG = S_M1 |(a5 - a7 b1 G_cs Z_s)/(1 + b1 g1 Z_s)|^2 / (4 k T0 R |A|^2)   (3): nil near x = Z_s G_cs = 1
F_CS = S_M3 |a7|^2 / (4 k T0 R |A|^2)                          (4)
F_L = (4 k T/R_L) / (4 k T0 R |A|^2)        F_LIN = (T/T0) R Re(Y_LIN)
F_RG: gate-bias resistors and PSP's rg     F_CAS: M5-M8 through 1 - a
F = 1 + F_CG + F_CS + F_L + F_RG + F_LIN + F_CAS    Rin = 1/Re(g1 + Y_C) per side
```

With a5 = a7 = 1, Y_C = Y_LIN = 0 and the drain nets held, these reduce to the paper's equation (5) with R4's
condition; the steps from there to the committed form and the error each left are in doc/attempts/model.md (the
paper's form alone reads 0.13-0.26 dB high). Its command bench `model`, at trim 1000 at each corner's own
condition, prints the model's NF beside the transistors' .noise NF (rows model_nf, model_nf_0p8, model_nf_2p5:
within 0.3 dB), its Rin per side (rows model_rin_min, model_rin_max: 19-131 ohm), each term beside .noise's per-
element list, and x per side; the trim command evaluates it at the test condition to pick the code.

The model bench's figures at each corner (model_*: model; nf_*, cin_ac_*: extracted core), signoff run at 0e43403:

| figure | typical | slow | fast | slow_hot |
|---|---|---|---|---|
| model_nf_0p8_db | 2.94 | 2.388 | 3.405 | 3.333 |
| model_nf_1p5_db | 2.738 | 2.214 | 3.181 | 3.105 |
| model_nf_2p5_db | 2.888 | 2.377 | 3.317 | 3.299 |
| nf_0p8_db | 2.943 | 2.39 | 3.407 | 3.336 |
| nf_1p5_db | 2.743 | 2.217 | 3.187 | 3.112 |
| nf_2p5_db | 2.897 | 2.382 | 3.328 | 3.313 |
| nf_error_db | 0.005049 | 0.00344 | 0.005503 | 0.007278 |
| nf_error_0p8_db | 0.002741 | 0.002089 | 0.002937 | 0.003512 |
| nf_error_2p5_db | 0.009329 | 0.005169 | 0.01074 | 0.01375 |
| rin_p_ohm | 61.43 | 69.16 | 55.8 | 69.73 |
| rin_n_ohm | 60.64 | 68.06 | 55.2 | 68.64 |
| rin_min_ohm | 60.64 | 68.06 | 55.2 | 68.64 |
| rin_max_ohm | 61.43 | 69.16 | 55.8 | 69.73 |
| cin_p_ff | 1097 | 1097 | 1105 | 1076 |
| cin_n_ff | 1121 | 1118 | 1133 | 1099 |
| cin_ac_p_ff | 1096 | 1096 | 1104 | 1075 |
| cin_ac_n_ff | 1120 | 1116 | 1131 | 1098 |
| k_p | 0.7703 | 0.7884 | 0.7475 | 0.792 |
| k_n | 0.7697 | 0.7883 | 0.7467 | 0.7919 |
| kc_p | 0.9162 | 0.9237 | 0.9062 | 0.9259 |
| kc_n | 0.9172 | 0.9245 | 0.9073 | 0.9268 |
| x_p | 3.053 | 2.7 | 3.414 | 2.685 |
| x_n | 3.144 | 2.794 | 3.504 | 2.781 |
| f_cg_0p8 | 0.08653 | 0.05147 | 0.13 | 0.07792 |
| f_cg_1p5 | 0.08754 | 0.0524 | 0.1311 | 0.07878 |
| f_cg_2p5 | 0.09762 | 0.06134 | 0.142 | 0.0921 |
| f_cg_1p5_noise | 0.08701 | 0.05206 | 0.1304 | 0.07831 |
| f_cs_0p8 | 0.586 | 0.4508 | 0.7025 | 0.713 |
| f_cs_1p5 | 0.5359 | 0.4093 | 0.6466 | 0.6459 |
| f_cs_2p5 | 0.5551 | 0.4265 | 0.6677 | 0.6699 |
| f_cs_1p5_noise | 0.538 | 0.4108 | 0.6491 | 0.6492 |
| f_l_0p8 | 0.1938 | 0.1571 | 0.2239 | 0.2486 |
| f_l_1p5 | 0.184 | 0.1492 | 0.213 | 0.2347 |
| f_l_2p5 | 0.2058 | 0.1706 | 0.2353 | 0.2652 |
| f_l_1p5_noise | 0.1849 | 0.1498 | 0.2141 | 0.236 |
| f_rg_0p8 | 0.02924 | 0.01779 | 0.04655 | 0.02626 |
| f_rg_1p5 | 0.02426 | 0.01615 | 0.03451 | 0.02411 |
| f_rg_2p5 | 0.02317 | 0.01585 | 0.03169 | 0.02373 |
| f_rg_1p5_noise | 0.02417 | 0.01609 | 0.03437 | 0.02403 |
| f_lin_0p8 | 0.06406 | 0.04976 | 0.07644 | 0.07644 |
| f_lin_1p5 | 0.02944 | 0.02287 | 0.03513 | 0.03513 |
| f_lin_2p5 | 0.02059 | 0.01599 | 0.02456 | 0.02456 |
| f_lin_1p5_noise | 0.02945 | 0.02288 | 0.03514 | 0.03514 |
| f_cas_0p8 | 0.008333 | 0.006023 | 0.01068 | 0.01193 |
| f_cas_1p5 | 0.01752 | 0.0149 | 0.0199 | 0.02539 |
| f_cas_2p5 | 0.04219 | 0.03842 | 0.04498 | 0.06182 |
| f_cas_1p5_noise | 0.01601 | 0.01352 | 0.01829 | 0.02332 |

Each term as a part of F, at 0.8 / 1.5 / 2.5 GHz at typical and at fast, beside .noise's per-element list at 1.5
GHz (extracted core, signoff run at 0e43403):

| term | typical, model | typical, .noise | fast, model | fast, .noise |
|---|---|---|---|---|
| F_CG | 0.08653 / 0.08754 / 0.09762 | 0.08701 | 0.13 / 0.1311 / 0.142 | 0.1304 |
| F_CS | 0.586 / 0.5359 / 0.5551 | 0.538 | 0.7025 / 0.6466 / 0.6677 | 0.6491 |
| F_L | 0.1938 / 0.184 / 0.2058 | 0.1849 | 0.2239 / 0.213 / 0.2353 | 0.2141 |
| F_RG | 0.02924 / 0.02426 / 0.02317 | 0.02417 | 0.04655 / 0.03451 / 0.03169 | 0.03437 |
| F_LIN | 0.06406 / 0.02944 / 0.02059 | 0.02945 | 0.07644 / 0.03513 / 0.02456 | 0.03514 |
| F_CAS | 0.008333 / 0.01752 / 0.04219 | 0.01601 | 0.01068 / 0.0199 / 0.04498 | 0.01829 |

Where the design sits against cancellation: x = Z_s G_cs (its real part at 1.5 GHz, inp / inn) is 3.05 / 3.14 at
typical, 2.7 / 2.79 at slow, 3.41 / 3.5 at fast, 2.69 / 2.78 at slow_hot, far past x = 1, where M1's channel noise
would cancel. So F_CG is the residue of an over-cancelled CG noise, and F_CS, the largest term, falls only as
1/gm_CS once G_cs dominates the output current: the noise falls with every trim code, and the trim's pick is the
highest code under its current cap.

Figure 7.1: NF against frequency, model and transistors (extracted core), signoff run at 0e43403.

![NF, model and transistors, signoff run at 0e43403](datasheet_model.png)

## 8. Enable, start-up and power-down

en rises at 0.1 us through the kit's buffer; the enable bench reads a small 1.5 GHz tone's gain in the 20 cycles
ending 1 us after the edge (row enable) and 4 us after it (row enable_final), each against the AC gain at the
started operating point, at both ends of the trim range, 0000 and 1111; the rows judge the worse.

The enable figures at each corner (extracted core, signoff run at 0e43403):

| corner | code | AC gain | gain 1 us after en | settle (row enable) | 4 us (row enable_final) |
|---|---|---|---|---|---|
| typical | 0000 | 12.85 dB | 12.83 dB | 0.01587 dB | 0.01472 dB |
| typical | 1111 | 15.05 dB | 15.04 dB | 0.01594 dB | 0.01506 dB |
| slow | 0000 | 13.09 dB | 13.03 dB | 0.06077 dB | 0.01704 dB |
| slow | 1111 | 15.28 dB | 15.21 dB | 0.07133 dB | 0.01684 dB |
| fast | 0000 | 12.61 dB | 12.6 dB | 0.01295 dB | 0.01287 dB |
| fast | 1111 | 14.71 dB | 14.7 dB | 0.01366 dB | 0.01362 dB |
| slow_hot | 0000 | 12.94 dB | 12.91 dB | 0.0375 dB | 0.01712 dB |
| slow_hot | 1111 | 15.05 dB | 15.01 dB | 0.04001 dB | 0.01751 dB |

Stability (row stability): the least Edwards-Sinsky mu of the differential two-port with its mixer load over 10
MHz-20 GHz at codes 0000 and 1111, and the worse with its frequency (extracted core, signoff run at 0e43403):

| corner | mu at 0000 | mu at 1111 | worse (row) | at |
|---|---|---|---|---|
| typical | 1.356 | 1.345 | 1.345 | 20 GHz |
| slow | 1.323 | 1.317 | 1.317 | 20 GHz |
| fast | 1.386 | 1.368 | 1.368 | 20 GHz |
| slow_hot | 1.333 | 1.33 | 1.33 | 20 GHz |

Figure 8.1: the enable transient at typical (the enable bench's raw file; the outputs drawn as their envelope, the
tone bursts included), extracted core, signoff run at 0e43403.

![enable transient at typical, signoff run at 0e43403](datasheet_enable.png)

Start-up (row startup): the supply current 1 us after a 100 us supply ramp and 1 us after an en edge, over the
operating point's, at trim 1111, with the power of the second run (extracted core, signoff run at 0e43403):

| corner | after the ramp | after en | power |
|---|---|---|---|
| typical | 1 | 0.9997 | 18.86 mW |
| slow | 1 | 0.985 | 12.06 mW |
| fast | 1 | 1 | 27.34 mW |
| slow_hot | 1 | 0.9933 | 14.89 mW |

The power row is the supply bench's at 1111 without mismatch. With mismatch the supply current of a code spreads;
the trim's cap holds each die's code at or under I_max = 16.5 mA at test, so no trimmed die draws more than 19.8 mW
at 1.2 V (doc/montecarlo.md, section 2; doc/design_review.rst R34, R37).

Power-down (row pd_current): the supply current 10-12 us after en falls, and the outputs' level (extracted core,
signoff run at 0e43403):

| corner | supply current | outputs |
|---|---|---|
| fast | 0.7266 uA | 1.32 V |

## 9. Layout

The drawn core (M1-M8, layout/sienca_core.py): 2351.5 um2 by its bounding box (signoff run at 0e43403, row
core_area), DRC clean and LVS matched in signoff/sienca_core.toml. Coupling capacitors, loads, bias and power-down
sit beside it in the macro. Every wire of the core is checked against the kit's current limits (its process
specification, section 2.15) at the currents of doc/core_currents.csv, which `make currents` records at fast, 1.32
V, 85 C at the held code, nominal and 20 seeds, mean plus three sigma; the layout script reads that record and
fails on a wire over its limit (doc/core_currents.md). `make extract` checks the extraction's differential pairs
(inp/inn, outp/outn, the gate nets, n1 and n3) for symmetry against tolerances set by their cost in NF, gain and
S11.

Figure 9.1: the core's layout (layout, doc/sienca_core.png at commit a2dfa79, made by `make layout-png`; the
current drawing renders the same file).

![core layout, layout at a2dfa79](sienca_core.png)

## 10. Records outside CI

Longer runs are make targets whose results are committed under doc/; their figures are quoted here with the commit
that each record names.

### 10.1 100 mismatch seeds at typical (doc/montecarlo.md)

The trim command on 100 mismatch seeds at typical (make montecarlo, at commit 3104914); the spread at the held code
and at 1111, quoted from [montecarlo.md](montecarlo.md) section 3:

| figure | code | nominal | mean | sigma | worst | worst seed | row |
|---|---|---|---|---|---|---|---|
| NF, worst over 0.8-2.5 GHz | held | 2.796 dB (1111) | 2.802 dB | 0.037 dB | 2.886 dB | 82 | nf_mismatch: <= 3.5 dB |
| NF, worst over 0.8-2.5 GHz | 1111 | 2.796 dB (1111) | 2.798 dB | 0.038 dB | 2.886 dB | 82 | printed |
| gain, least over 0.8-2.5 GHz | held | 14.20 dB (1111) | 14.18 dB | 0.18 dB | 13.73 dB | 82 | gain_mismatch: >= 12 dB |
| gain, least over 0.8-2.5 GHz | 1111 | 14.20 dB (1111) | 14.20 dB | 0.21 dB | 13.73 dB | 82 | printed |
| S11, worst over 0.8-2.5 GHz | held | -9.23 dB (1111) | -9.23 dB | 0.18 dB | -8.73 dB | 24 | s11: <= -7 dB (not judged on seeds) |
| S11, worst over 0.8-2.5 GHz | 1111 | -9.23 dB (1111) | -9.23 dB | 0.17 dB | -8.73 dB | 24 | printed |
| supply current at the operating point | held | 15.71 mA (1111) | 15.65 mA | 0.61 mA | 16.48 mA | 96 | printed |
| supply current at the operating point | 1111 | 15.71 mA (1111) | 15.73 mA | 0.72 mA | 17.13 mA | 67 | printed |
| supply current at the test condition | held | 15.71 mA (1111) | 15.65 mA | 0.61 mA | 16.48 mA | 96 | printed (held: at most I_max 16.5 mA) |
| supply current at the test condition | 1111 | 15.71 mA (1111) | 15.73 mA | 0.72 mA | 17.13 mA | 67 | printed |
| least V_DS - V_DSsat of M1-M8 | held | 166 mV (1111) | 157 mV | 16 mV | 113 mV | 96 | printed (headroom: >= 50 mV at the held code, nominal draw) |
| least V_DS - V_DSsat of M1-M8 | 1111 | 166 mV (1111) | 155 mV | 19 mV | 109 mV | 89 | printed |

### 10.2 The corner crossings (doc/crossings.md)

The trim, supply and off benches at the corner crossings outside CI (make crossings, at commit c56649e), quoted
from the summary of [crossings.md](crossings.md):

| crossing | process, vdd, temp, passives | misses | held code | codes under the headroom | power at test, held | power, held | power, 1111 |
|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | ss, 1.08 V, 85 C, bcs | none | 1101 (16.39 mA at test) | none | 19.67 mW | 18.45 mW | 19.25 mW |
| ff_1v08_85c_bcs | ff, 1.08 V, 85 C, bcs | none | 1010 (16.38 mA at test) | 1110, 1111 | 19.66 mW | 18.61 mW | 20.79 mW |
| ff_1v32_m40c_bcs | ff, 1.32 V, -40 C, bcs | none | 1010 (16.38 mA at test) | none | 19.66 mW | 20.52 mW | 23.01 mW |
| ss_1v32_m40c_wcs | ss, 1.32 V, -40 C, wcs | none | 1111 (13.17 mA at test) | none | 15.81 mW | 16.24 mW | 16.24 mW |
| tt_1v2_27c_wcs | tt, 1.2 V, 27 C, wcs | none | 1111 (13.91 mA at test) | none | 16.69 mW | 16.67 mW | 16.67 mW |
| tt_1v2_27c_bcs | tt, 1.2 V, 27 C, bcs | none | 1011 (16.44 mA at test) | none | 19.73 mW | 19.75 mW | 21.60 mW |
| sf_1v2_27c_typ | sf, 1.2 V, 27 C, typ | none | 1111 (15.45 mA at test) | none | 18.55 mW | 18.55 mW | 18.55 mW |
| fs_1v2_27c_typ | fs, 1.2 V, 27 C, typ | none | 1111 (15.73 mA at test) | none | 18.87 mW | 18.88 mW | 18.88 mW |

### 10.3 The board inductor 10 % off (doc/board_inductor.md)

NF, S11 and gain with the board's L_IN 10 % low and high (make board, at commit c56649e + uncommitted changes),
quoted from [board_inductor.md](board_inductor.md):

| corner | L_IN | code | test current | model NF 1.5 GHz | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | S11 max | gain min | least headroom |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 14.4 nH | 1000 | 13.35 mA | 2.751 | 3.001 | 3.001 | 2.756 | 2.897 | -9.68 | 13.34 | 195 mV (M1) |
| typical | 14.4 nH | 1111 | 15.72 mA | 2.602 | 2.851 | 2.851 | 2.607 | 2.725 | -9.51 | 14.22 | 166 mV (M6) |
| typical | 14.4 nH | 1111 (held) | 15.72 mA | 2.602 | 2.851 | 2.851 | 2.607 | 2.725 | -9.51 | 14.22 | 166 mV (M6) |
| typical | 16 nH | 1000 | 13.35 mA | 2.738 | 2.943 | 2.943 | 2.743 | 2.897 | -9.40 | 13.32 | 195 mV (M2) |
| typical | 16 nH | 1111 | 15.71 mA | 2.589 | 2.796 | 2.796 | 2.594 | 2.724 | -9.23 | 14.20 | 166 mV (M6) |
| typical | 16 nH | 1111 (held) | 15.71 mA | 2.589 | 2.796 | 2.796 | 2.594 | 2.724 | -9.23 | 14.20 | 166 mV (M6) |
| typical | 17.6 nH | 1000 | 13.34 mA | 2.729 | 2.898 | 2.898 | 2.734 | 2.897 | -9.17 | 13.31 | 195 mV (M2) |
| typical | 17.6 nH | 1111 | 15.70 mA | 2.579 | 2.753 | 2.753 | 2.584 | 2.723 | -9.00 | 14.19 | 166 mV (M5) |
| typical | 17.6 nH | 1111 (held) | 15.70 mA | 2.579 | 2.753 | 2.753 | 2.584 | 2.723 | -9.00 | 14.19 | 166 mV (M5) |
| fast | 14.4 nH | 1000 | 15.60 mA | 2.783 | 3.467 | 3.467 | 3.201 | 3.329 | -10.08 | 13.14 | 187 mV (M1) |
| fast | 14.4 nH | 1111 | 18.36 mA | 2.648 | 3.326 | 3.326 | 3.058 | 3.166 | -9.87 | 13.95 | 139 mV (M6) |
| fast | 14.4 nH | 1010 (held) | 16.40 mA | 2.740 | 3.422 | 3.422 | 3.155 | 3.276 | -10.02 | 13.39 | 184 mV (M4) |
| fast | 16 nH | 1000 | 15.59 mA | 2.771 | 3.407 | 3.407 | 3.187 | 3.328 | -9.79 | 13.12 | 188 mV (M1) |
| fast | 16 nH | 1111 | 18.35 mA | 2.635 | 3.269 | 3.269 | 3.044 | 3.163 | -9.59 | 13.94 | 139 mV (M6) |
| fast | 16 nH | 1010 (held) | 16.38 mA | 2.727 | 3.363 | 3.363 | 3.141 | 3.274 | -9.73 | 13.38 | 184 mV (M3) |
| fast | 17.6 nH | 1000 | 15.58 mA | 2.761 | 3.361 | 3.361 | 3.176 | 3.326 | -9.56 | 13.11 | 188 mV (M1) |
| fast | 17.6 nH | 1111 | 18.34 mA | 2.624 | 3.224 | 3.224 | 3.032 | 3.160 | -9.36 | 13.93 | 139 mV (M6) |
| fast | 17.6 nH | 1010 (held) | 16.37 mA | 2.717 | 3.317 | 3.317 | 3.129 | 3.272 | -9.50 | 13.37 | 184 mV (M3) |
| slow | 14.4 nH | 1000 | 11.19 mA | 2.722 | 2.444 | 2.444 | 2.227 | 2.380 | -9.00 | 13.47 | 187 mV (M2) |
| slow | 14.4 nH | 1111 | 13.18 mA | 2.565 | 2.305 | 2.305 | 2.090 | 2.218 | -8.86 | 14.35 | 172 mV (M3) |
| slow | 14.4 nH | 1111 (held) | 13.18 mA | 2.565 | 2.305 | 2.305 | 2.090 | 2.218 | -8.86 | 14.35 | 172 mV (M3) |
| slow | 16 nH | 1000 | 11.18 mA | 2.710 | 2.390 | 2.390 | 2.217 | 2.382 | -8.73 | 13.45 | 187 mV (M2) |
| slow | 16 nH | 1111 | 13.17 mA | 2.553 | 2.253 | 2.253 | 2.080 | 2.219 | -8.60 | 14.33 | 172 mV (M3) |
| slow | 16 nH | 1111 (held) | 13.17 mA | 2.553 | 2.253 | 2.253 | 2.080 | 2.219 | -8.60 | 14.33 | 172 mV (M3) |
| slow | 17.6 nH | 1000 | 11.18 mA | 2.701 | 2.384 | 2.349 | 2.210 | 2.384 | -8.51 | 13.43 | 187 mV (M1) |
| slow | 17.6 nH | 1111 | 13.17 mA | 2.543 | 2.220 | 2.214 | 2.072 | 2.220 | -8.39 | 14.32 | 172 mV (M4) |
| slow | 17.6 nH | 1111 (held) | 13.17 mA | 2.543 | 2.220 | 2.214 | 2.072 | 2.220 | -8.39 | 14.32 | 172 mV (M4) |

### 10.4 NF with the drawn gate resistances (doc/gate_resistance.md)

NF with each device's drawn gate resistance in series (make gate-r, at commit 686f8f0, code 1000), quoted from
[gate_resistance.md](gate_resistance.md) section 2; the kit's model already holds a gate resistance of its own, so
these figures are an upper bound (its section 3):

| corner | netlist | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | gain min |
|---|---|---|---|---|---|---|
| typical | extracted | 2.943 | 2.943 | 2.743 | 2.897 | 13.32 |
| typical | extracted, gate R in series | 2.973 | 2.973 | 2.774 | 2.930 | 13.33 |
| fast | extracted | 3.407 | 3.407 | 3.187 | 3.328 | 13.12 |
| fast | extracted, gate R in series | 3.450 | 3.450 | 3.230 | 3.373 | 13.13 |

### 10.5 The full linearity record (doc/linearity.md)

The record's first table (the linearity record's make target, at commit 8750e1d), quoted from
[linearity.md](linearity.md):

| corner | process, vdd, temp, passives | each tone | IIP3 | IM3 (worse side) |
|---|---|---|---|---|
| typical | tt, 1.2 V, 27 C, typ | -25.00 dBm | +4.05 dBm | -59.13 dBc |
| slow | ss, 1.08 V, -40 C, wcs | -25.00 dBm | +2.81 dBm | -55.68 dBc |
| fast | ff, 1.32 V, 85 C, bcs | -25.00 dBm | +5.38 dBm | -61.72 dBc |
| slow_hot | ss, 1.08 V, 85 C, wcs | -25.00 dBm | +4.02 dBm | -59.16 dBc |

### 10.6 S-parameters (doc/sienca_*.s2p)

The committed Touchstone files, with |S21| and |S11| at 1.5 GHz as scikit-rf reads them:

| file | frequencies | S21 at 1.5 GHz | S11 at 1.5 GHz |
|---|---|---|---|
| [sienca_fast.s2p](sienca_fast.s2p) | 0.01-20 GHz | 8.32 dB | -19.73 dB |
| [sienca_typical.s2p](sienca_typical.s2p) | 0.01-20 GHz | 8.21 dB | -17.83 dB |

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
