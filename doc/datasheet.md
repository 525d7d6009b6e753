# SIENCA: wideband noise-cancelling differential LNA on IHP SG13G2

Datasheet made by `make datasheet` (sienca/datasheet.py) from `signoff run signoff/sienca.toml` at commit d748956
(signoff 1.6c, verdict SIGNOFF PASS; every input that the run's report.json lists, the GDS aside, has that commit's
content, checked by its SHA-256, and nothing that the run's commands read has changed since), and from the records
committed under doc/. Each figure and table names its source: the **extracted core** (sienca_core from Magic's
capacitance-only extraction, parallel fingers merged, the drawn gate path resistances of M1-M8 in series with their
gates; the other four blocks, sienca_couple, sienca_load, sienca_bias and sienca_pd, from their schematics with
estimated wire loads), the **schematic**, the **model** (sienca/model.py) or the **layout**. The source is read
from the netlists that each run folder simulated (section 12).

## 1. Description

SIENCA is a hard-macro low-noise amplifier for a multi-band cellular and broadcast receiver, in IHP SG13G2 with
sg13_lv devices at 1.2 V. A common-gate pair, cross-coupled through cap_cmim capacitors, matches each input to 50
ohm from 0.8 to 2.5 GHz with Rin = 1/(gm (1 + k)); a common-source pair with cross-connected gates senses the same
inputs and cancels the common-gate pair's channel noise; both paths sum through cascodes into shared rppd loads
that drive a passive mixer's switch gates. A constant-gm bias with an en-gated start-up and a 4-bit trim of the
common-source current, and a power-down network, complete it.

```
 board: L_IN (20 nH, Q = 10) to ground on each input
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
| trim[3:0] | CMOS inputs | static binary code of the common-source current, I_CS (24 + code) / 32 of nominal at 1.2 V; 1000 is nominal |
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
NF), returns each input to ground through a 20 nH board inductor with Q = 10 at 0.8 and 2.5 GHz
(benches/fixture.inc), loads each output with the gates of a passive mixer's switch pair (two sg13_lv nMOS of 20
um), drives en through the kit's sg13g2_buf_1 and the trim pins through 1 kohm. Gain is v(outp, outn) over half the
source EMF; S11 is differential, 100 ohm.

## 4. Electrical characteristics

The specification's rows, after trim, from the signoff run at d748956: limit, the figure at typical, the worst
figure and where the run found it, its source and its status (met, missed, measured, or open with its reason from
signoff/pending).

### 4.1 Binding rows

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| function_typical | Differential gain at 1.5 GHz, whole circuit, trim 1000, typical | >= 12 dB | 14.23 dB | 14.23 dB (typical) | extracted core | met |
| function | Differential gain at 1.5 GHz, whole circuit, trim 1000 | >= 12 dB | 14.23 dB | 14.04 dB (fast) | extracted core | met |
| nf | NF over 0.8-2.5 GHz after trim, .noise | <= 3.5 dB | 2.711 dB | 3.245 dB (fast) | extracted core | met |
| nf_mismatch | NF over 0.8-2.5 GHz after trim, 20 mismatch seeds at typical | <= 3.5 dB | 20 seeds: 2.674 to 2.765 dB | 2.765 dB (typical sample 1) | extracted core | met |
| gain | Differential gain into the mixer load over 0.8-2.5 GHz after trim | >= 12 dB | 14.26 dB | 13.51 dB (fast) | extracted core | met |
| s11 | Differential S11 over 0.8-2.5 GHz after trim | <= -7 dB | -8.861 dB | -8.303 dB (slow) | extracted core | met |
| power | Power at typical and 27 C, at the largest trim code | <= 20 mW | 18.84 mW | 18.84 mW (typical) | extracted core | met |
| pd_current | Power-down supply current at fast, 1.32 V, 85 C | <= 10 uA | (judged at fast only) | 0.8996 uA (fast) | extracted core | met |
| enable | Gain at 1.5 GHz 1 us after enable, distance from its final value | <= 1 dB | 0.01989 dB | 0.1985 dB (slow) | extracted core | met |
| startup | Bias start-up: supply current after a 100 us supply ramp and after an enable edge, each over the operating point's | 0.95 to 1.05 | 1, 0.9996 | 0.9803 (slow) | extracted core | met |
| stability | Edwards-Sinsky mu of the differential two-port with its mixer load, least over 10 MHz-20 GHz | >= 1 | 1.333 | 1.308 (slow) | extracted core | met |
| trim_pick | NF at 1.5 GHz of the picked trim code above the best of all 16 codes, transistors | <= 0.2 dB | 0 dB | 0.09558 dB (fast) | extracted core | met |
| model_nf | Model against transistors, NF at 1.5 GHz, absolute difference | <= 0.3 dB | 0.005724 dB | 0.008141 dB (slow_hot) | model against extracted core | met |

### 4.2 The project's own rows

Rows that the design review added (signoff/sienca.toml), judged in the same run:

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| enable_final | Enable bench: transient gain 4 us after enable against the AC gain at the operating point (tone against .ac) | <= 0.5 dB | 0.01672 dB | 0.01918 dB (slow_hot) | extracted core | met |
| headroom | Least V_DS - V_DSsat of M1-M8 at the held code, at the corner's supply and temperature (trim command, devices found by their nets; R37) | >= 50 mV | 164.9 mV | 106.2 mV (slow_hot) | extracted core | met |
| headroom_low_supply | Least V_DS - V_DSsat of M1-M8 at the held code, fast process, 85 C and bcs passives at 1.08 V, 20 mismatch seeds (R18, R42) | >= 50 mV | 20 seeds: 54.36 to 88.89 mV | 54.36 mV (fast vdd=1.08 sample 14) | extracted core | met |
| bias_headroom | Least V_DS - V_DSsat of the bias's replica and reference cascodes, the devices they copy into and those legs' feeds (sienca/bias.py), least over the 16 codes at the corner's supply and temperature (R41) | >= 50 mV | 120.2 mV | 89.73 mV (fast) | extracted core | met |
| bias_headroom_low_supply | The same at fast process, 85 C and bcs passives at 1.08 V, 20 mismatch seeds (R41, R54) | >= 50 mV | 20 seeds: 67.7 to 83.62 mV | 67.7 mV (fast vdd=1.08 sample 20) | extracted core | met |
| iref_supply | The constant-gm reference's current (XMNA) from 1.08 to 1.32 V, absolute change: it followed vdd by 5.9-6.9 % through the vcas tap before XMCB's gate had a line of its own (R51); the CS replica's deliberate supply share is printed beside it (bias_supply.cs_supply_pct) | <= 2 % | 0.2236 % | 0.8927 % (slow_hot) | extracted core | met |
| gain_mismatch | Differential gain over 0.8-2.5 GHz at the held code, 20 mismatch seeds at typical (R19) | >= 12 dB | 20 seeds: 13.97 to 14.41 dB | 13.97 dB (typical sample 1) | extracted core | met |
| dac_monotonic | Least rise of the supply current from one trim code to the next, operating points of all 16 codes, 20 seeds at typical: at least half the nominal step of 0.35 mA (R19) | >= 0.17 mA | 20 seeds: 0.3004 to 0.3532 mA | 0.3004 mA (typical sample 1) | extracted core | met |
| model_nf_0p8 | Model against transistors, NF at 0.8 GHz, absolute difference (R17: off the input resonance) | <= 0.3 dB | 0.002983 dB | 0.0039 dB (slow_hot) | model against extracted core | met |
| model_nf_2p5 | Model against transistors, NF at 2.5 GHz, absolute difference (R17: off the input resonance) | <= 0.3 dB | 0.01059 dB | 0.01532 dB (slow_hot) | model against extracted core | met |
| model_rin_min | The model's Rin at 1.5 GHz, the lower of the two sides: at least the 19 ohm that S11 of -7 dB allows (R16) | >= 19 ohm | 62.95 ohm | 57.8 ohm (fast) | model against extracted core | met |
| model_rin_max | The model's Rin at 1.5 GHz, the higher of the two sides: at most the 131 ohm that S11 of -7 dB allows (R16) | <= 131 ohm | 63.77 ohm | 70.64 ohm (slow) | model against extracted core | met |

### 4.3 Stretch rows

Printed and gating nothing:

| row | condition | limit | typical | worst (where) | source | status |
|---|---|---|---|---|---|---|
| nf_typical | NF over 0.8-2.5 GHz after trim, typical (stretch) | <= 2.8 dB | 2.711 dB | 2.711 dB (typical) | extracted core | met (stretch) |
| iip3 | IIP3 at 1.5 GHz from a two-tone run (stretch) | >= -10 dBm | 4.072 dBm | 4.072 dBm (typical) | extracted core | met (stretch) |
| core_area | Area of the drawn core, reported | reported | (the bounding box of sienca_core) | 2351.5 um2 (the bounding box of sienca_core) | layout (GDS) | measured (stretch) |

### 4.4 Other figures of the run

Figures that the benches print beside their rows, at each corner (signoff run at d748956; the ac and supply benches
at trim 1000 or 1111 as named, the stab bench the worse of 0000 and 1111, the trim figures at the held code at the
corner's own supply and temperature).

| figure | typical | slow | fast | slow_hot | source |
|---|---|---|---|---|---|
| Rin at 1.5 GHz, differential (ac, 1000) | 113.4 ohm | 122.9 ohm | 105.3 ohm | 123 ohm | extracted core |
| output DC level when on (ac, 1000) | 0.799 V | 0.767 V | 0.832 V | 0.691 V | extracted core |
| supply current (ac, 1000) | 13.3 mA | 9.545 mA | 17.73 mA | 11.71 mA | extracted core |
| power (supply, 1111) | 18.84 mW | 12 mW | 27.49 mW | 14.96 mW | extracted core |
| least mu, 10 MHz-20 GHz (stab, 0000) | 1.348 | 1.318 | 1.375 | 1.328 | extracted core |
| least mu, 10 MHz-20 GHz (stab, 1111) | 1.333 | 1.308 | 1.353 | 1.32 | extracted core |
| held code (trim) | 15 | 15 | 10 | 15 | extracted core |
| supply current at the test condition (trim, held) | 15.69 mA | 13.11 mA | 16.4 mA | 13.11 mA | extracted core |
| NF at 0.8 GHz (trim, held) | 2.696 dB | 2.176 dB | 3.239 dB | 3.102 dB | extracted core |
| NF at 1.5 GHz (trim, held) | 2.566 dB | 2.067 dB | 3.095 dB | 2.959 dB | extracted core |
| NF at 2.5 GHz (trim, held) | 2.711 dB | 2.218 dB | 3.245 dB | 3.146 dB | extracted core |
| supply current at the corner (trim, held) | 15.69 mA | 11.32 mA | 18.58 mA | 13.92 mA | extracted core |
| least V_DS - V_DSsat of M1-M8 (trim, held) | 164.9 mV | 180.9 mV | 184.5 mV | 106.2 mV | extracted core |

## 5. Typical performance curves

NF, gain and S11 against frequency at every corner, at the code that the trim holds there (in brackets), from the
trim bench's raw files in each corner's run folder (signoff run at d748956; source: extracted core). NF counts the
source at 290 K.

### 5.1 NF against frequency

Figure 5.1: NF at every corner, at the held code (extracted core, signoff run at d748956).

![NF against frequency, extracted core, signoff run at d748956](datasheet_nf.png)

### 5.2 Differential gain against frequency

Figure 5.2: Differential gain at every corner, at the held code (extracted core, signoff run at d748956).

![Differential gain against frequency, extracted core, signoff run at d748956](datasheet_gain.png)

### 5.3 S11 (100 ohm differential) against frequency

Figure 5.3: S11 (100 ohm differential) at every corner, at the held code (extracted core, signoff run at d748956).

![S11 (100 ohm differential) against frequency, extracted core, signoff run at d748956](datasheet_s11.png)

## 6. Trim

The trim pins set the common-source current in 16 steps: (18 + code) units of 5 uA into the CS replica, with a
resistor share from vdd that stands for six units at 1.2 V (+7 to +10 % of the replica's current from 1.08 to 1.32
V, while the reference stays within 1 %: the bias_supply bench). A die's code is chosen once, at test, and held
over supply and temperature. The procedure uses what a tester measures, the supply current of each of the 16 codes
at the test condition (the die's own process and passives at 1.2 V and 27 C), and the noise model's NF at 1.5 GHz
on that condition's operating points; it holds the code of least predicted NF among the codes whose supply current
is at most I_max = 16.5 mA, and where no code qualifies the procedure fails and says so. The trim command does both
runs in one ngspice run per corner and mismatch sample (one draw): the 16 codes at the test condition, then the 16
codes at the corner's own supply and temperature, where the rows after trim are judged at the held code and
trim_pick compares its transistor NF at 1.5 GHz with the best of the 16 there.

I_max is a design constant, 16.5 mA, set by the least of its reasons:

- Power: 20 mW at 1.2 V is 16.67 mA; 16.5 mA leaves 1 % for the tester's current reading, so every trimmed die draws at most 19.8 mW at test (doc/montecarlo.md, section 2).
- Metal current at 85 C: the core's wires are sized for the currents of a recorded run at fast, 1.32 V, 85 C, at the code held there, plus three sigma of mismatch (doc/core_currents.csv, read by the layout script; section 9).
- Headroom at 1.08 V and 85 C: at the fast process the cap holds a code below 1111, which leaves the load drop and M3's and M5's V_DS their room at the low-supply crossing (row headroom_low_supply, on 20 seeds; doc/crossings.md).

The held code at each corner: its supply current and the model's predicted NF at the test condition, the
transistors' NF at the corner and the best of the 16 codes there by the transistors (extracted core), signoff run
at d748956:

| corner | held | current at test | model NF at 1.5 GHz (test) | transistor NF at 1.5 GHz | best code | its NF | gap (row trim_pick) |
|---|---|---|---|---|---|---|---|
| typical | 1111 | 15.69 mA | 2.56 dB | 2.566 dB | 1111 | 2.566 dB | 0 dB |
| slow | 1111 | 13.11 mA | 2.526 dB | 2.067 dB | 1111 | 2.067 dB | 0 dB |
| fast | 1010 | 16.4 mA | 2.693 dB | 3.095 dB | 1111 | 3 dB | 0.09558 dB |
| slow_hot | 1111 | 13.11 mA | 2.526 dB | 2.959 dB | 1111 | 2.959 dB | 0 dB |

Figure 6.1: NF at 1.5 GHz against the trim code at every corner, transistors (extracted core, nf_code_XXXX_db) and
the model (model_nf_code_XXXX_db, dashed), signoff run at d748956.

![NF by trim code, signoff run at d748956](datasheet_nf_code.png)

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
F_RG: gate-bias resistors, PSP's rg and the drawn gate paths     F_CAS: M5-M8 through 1 - a
F = 1 + F_CG + F_CS + F_L + F_RG + F_LIN + F_CAS    Rin = 1/Re(g1 + Y_C) per side
```

With a5 = a7 = 1, Y_C = Y_LIN = 0 and the drain nets held, these reduce to the paper's equation (5) with R4's
condition; the steps from there to the committed form and the error each left are in doc/attempts/model.md (the
paper's form alone reads 0.13-0.26 dB high). Its command bench `model`, at trim 1000 at each corner's own
condition, prints the model's NF beside the transistors' .noise NF (rows model_nf, model_nf_0p8, model_nf_2p5:
within 0.3 dB), its Rin per side (rows model_rin_min, model_rin_max: 19-131 ohm), each term beside .noise's per-
element list, and x per side; the trim command evaluates it at the test condition to pick the code.

The model bench's figures at each corner (model_*: model; nf_*, cin_ac_*: extracted core), signoff run at d748956:

| figure | typical | slow | fast | slow_hot |
|---|---|---|---|---|
| model_nf_0p8_db | 2.84 | 2.315 | 3.277 | 3.266 |
| model_nf_1p5_db | 2.711 | 2.207 | 3.132 | 3.123 |
| model_nf_2p5_db | 2.875 | 2.384 | 3.283 | 3.334 |
| nf_0p8_db | 2.843 | 2.317 | 3.28 | 3.269 |
| nf_1p5_db | 2.716 | 2.211 | 3.138 | 3.132 |
| nf_2p5_db | 2.885 | 2.39 | 3.295 | 3.349 |
| nf_error_db | 0.005724 | 0.003959 | 0.006328 | 0.008141 |
| nf_error_0p8_db | 0.002983 | 0.002263 | 0.0032 | 0.0039 |
| nf_error_2p5_db | 0.01059 | 0.006302 | 0.01223 | 0.01532 |
| rin_p_ohm | 63.77 | 70.64 | 58.43 | 70.04 |
| rin_n_ohm | 62.95 | 69.55 | 57.8 | 68.99 |
| rin_min_ohm | 62.95 | 69.55 | 57.8 | 68.99 |
| rin_max_ohm | 63.77 | 70.64 | 58.43 | 70.04 |
| cin_p_ff | 1058 | 1060 | 1064 | 1040 |
| cin_n_ff | 1080 | 1079 | 1090 | 1061 |
| cin_ac_p_ff | 1055 | 1058 | 1061 | 1037 |
| cin_ac_n_ff | 1077 | 1076 | 1086 | 1058 |
| k_p | 0.7278 | 0.7483 | 0.7022 | 0.7521 |
| k_n | 0.7274 | 0.7483 | 0.7016 | 0.7521 |
| kc_p | 0.9163 | 0.9238 | 0.9061 | 0.926 |
| kc_n | 0.9172 | 0.9246 | 0.9073 | 0.9269 |
| x_p | 3.013 | 2.648 | 3.401 | 2.625 |
| x_n | 3.103 | 2.737 | 3.494 | 2.715 |
| f_cg_0p8 | 0.08601 | 0.05108 | 0.1304 | 0.07736 |
| f_cg_1p5 | 0.08823 | 0.05314 | 0.1328 | 0.08022 |
| f_cg_2p5 | 0.09805 | 0.06216 | 0.143 | 0.09409 |
| f_cg_1p5_noise | 0.08774 | 0.05282 | 0.132 | 0.07982 |
| f_cs_0p8 | 0.5578 | 0.4335 | 0.6627 | 0.6902 |
| f_cs_1p5 | 0.5249 | 0.4066 | 0.6257 | 0.6462 |
| f_cs_2p5 | 0.5467 | 0.4257 | 0.6498 | 0.673 |
| f_cs_1p5_noise | 0.527 | 0.408 | 0.6281 | 0.6495 |
| f_l_0p8 | 0.1854 | 0.1524 | 0.2101 | 0.2443 |
| f_l_1p5 | 0.1812 | 0.1496 | 0.2052 | 0.2383 |
| f_l_2p5 | 0.2038 | 0.1717 | 0.2278 | 0.2701 |
| f_l_1p5_noise | 0.1821 | 0.1503 | 0.2062 | 0.2397 |
| f_rg_0p8 | 0.0338 | 0.02084 | 0.05102 | 0.03546 |
| f_rg_1p5 | 0.0303 | 0.01919 | 0.0441 | 0.03275 |
| f_rg_2p5 | 0.02949 | 0.01882 | 0.04247 | 0.03217 |
| f_rg_1p5_noise | 0.03041 | 0.01927 | 0.04426 | 0.03292 |
| f_lin_0p8 | 0.05125 | 0.03981 | 0.06115 | 0.06115 |
| f_lin_1p5 | 0.02355 | 0.01829 | 0.0281 | 0.0281 |
| f_lin_2p5 | 0.01647 | 0.01279 | 0.01965 | 0.01965 |
| f_lin_1p5_noise | 0.02356 | 0.0183 | 0.02811 | 0.02811 |
| f_cas_0p8 | 0.008809 | 0.006298 | 0.01134 | 0.01265 |
| f_cas_1p5 | 0.01848 | 0.01562 | 0.02099 | 0.02713 |
| f_cas_2p5 | 0.04404 | 0.04002 | 0.04674 | 0.06556 |
| f_cas_1p5_noise | 0.01707 | 0.01433 | 0.01949 | 0.02516 |

Each term as a part of F, at 0.8 / 1.5 / 2.5 GHz at typical and at fast, beside .noise's per-element list at 1.5
GHz (extracted core, signoff run at d748956):

| term | typical, model | typical, .noise | fast, model | fast, .noise |
|---|---|---|---|---|
| F_CG | 0.08601 / 0.08823 / 0.09805 | 0.08774 | 0.1304 / 0.1328 / 0.143 | 0.132 |
| F_CS | 0.5578 / 0.5249 / 0.5467 | 0.527 | 0.6627 / 0.6257 / 0.6498 | 0.6281 |
| F_L | 0.1854 / 0.1812 / 0.2038 | 0.1821 | 0.2101 / 0.2052 / 0.2278 | 0.2062 |
| F_RG | 0.0338 / 0.0303 / 0.02949 | 0.03041 | 0.05102 / 0.0441 / 0.04247 | 0.04426 |
| F_LIN | 0.05125 / 0.02355 / 0.01647 | 0.02356 | 0.06115 / 0.0281 / 0.01965 | 0.02811 |
| F_CAS | 0.008809 / 0.01848 / 0.04404 | 0.01707 | 0.01134 / 0.02099 / 0.04674 | 0.01949 |

Where the design sits against cancellation: x = Z_s G_cs (its real part at 1.5 GHz, inp / inn) is 3.01 / 3.1 at
typical, 2.65 / 2.74 at slow, 3.4 / 3.49 at fast, 2.62 / 2.71 at slow_hot, far past x = 1, where M1's channel noise
would cancel. So F_CG is the residue of an over-cancelled CG noise, and F_CS, the largest term, falls only as
1/gm_CS once G_cs dominates the output current: the noise falls with every trim code, and the trim's pick is the
highest code under its current cap.

Figure 7.1: NF against frequency, model and transistors (extracted core), signoff run at d748956.

![NF, model and transistors, signoff run at d748956](datasheet_model.png)

## 8. Enable, start-up and power-down

en rises at 0.1 us through the kit's buffer; the enable bench reads a small 1.5 GHz tone's gain in the 20 cycles
ending 1 us after the edge (row enable) and 4 us after it (row enable_final), each against the AC gain at the
started operating point, at both ends of the trim range, 0000 and 1111; the rows judge the worse.

The enable figures at each corner (extracted core, signoff run at d748956):

| corner | code | AC gain | gain 1 us after en | settle (row enable) | 4 us (row enable_final) |
|---|---|---|---|---|---|
| typical | 0000 | 12.86 dB | 12.84 dB | 0.01989 dB | 0.01634 dB |
| typical | 1111 | 15.13 dB | 15.12 dB | 0.01803 dB | 0.01672 dB |
| slow | 0000 | 12.98 dB | 12.78 dB | 0.1985 dB | 0.01875 dB |
| slow | 1111 | 15.31 dB | 15.22 dB | 0.09573 dB | 0.01858 dB |
| fast | 0000 | 12.76 dB | 12.75 dB | 0.01462 dB | 0.01442 dB |
| fast | 1111 | 14.87 dB | 14.85 dB | 0.01528 dB | 0.01522 dB |
| slow_hot | 0000 | 12.72 dB | 12.67 dB | 0.05347 dB | 0.01881 dB |
| slow_hot | 1111 | 15.05 dB | 15.01 dB | 0.03787 dB | 0.01918 dB |

Stability (row stability): the least Edwards-Sinsky mu of the differential two-port with its mixer load over 10
MHz-20 GHz at codes 0000 and 1111, and the worse with its frequency (extracted core, signoff run at d748956):

| corner | mu at 0000 | mu at 1111 | worse (row) | at |
|---|---|---|---|---|
| typical | 1.348 | 1.333 | 1.333 | 20 GHz |
| slow | 1.318 | 1.308 | 1.308 | 20 GHz |
| fast | 1.375 | 1.353 | 1.353 | 20 GHz |
| slow_hot | 1.328 | 1.32 | 1.32 | 20 GHz |

Figure 8.1: the enable transient at typical (the enable bench's raw file; the outputs drawn as their envelope, the
tone bursts included), extracted core, signoff run at d748956.

![enable transient at typical, signoff run at d748956](datasheet_enable.png)

Start-up (row startup): the supply current 1 us after a 100 us supply ramp and 1 us after an en edge, over the
operating point's, at trim 1111, with the power of the second run (extracted core, signoff run at d748956):

| corner | after the ramp | after en | power |
|---|---|---|---|
| typical | 1 | 0.9996 | 18.84 mW |
| slow | 1 | 0.9803 | 12 mW |
| fast | 1 | 1 | 27.49 mW |
| slow_hot | 1 | 0.9947 | 14.96 mW |

The power row is the supply bench's at 1111 without mismatch. With mismatch the supply current of a code spreads;
the trim's cap holds each die's code at or under I_max = 16.5 mA at test, so no trimmed die draws more than 19.8 mW
at 1.2 V (doc/montecarlo.md, section 2; doc/design_review.rst R34, R37).

Power-down (row pd_current): the supply current 10-12 us after en falls, and the outputs' level (extracted core,
signoff run at d748956):

| corner | supply current | outputs |
|---|---|---|
| fast | 0.8996 uA | 1.32 V |

## 9. Layout

The drawn core (M1-M8, layout/sienca_core.py): 2351.5 um2 by its bounding box (signoff run at d748956, row
core_area), DRC clean and LVS matched in signoff/sienca_core.toml. Coupling capacitors, loads, bias and power-down
sit beside it in the macro. Every wire of the core is checked against the kit's current limits (its process
specification, section 2.15) at the currents of doc/core_currents.csv, which `make currents` records at fast, 1.32
V, 85 C at the held code, nominal and 20 seeds, mean plus three sigma; the layout script reads that record and
fails on a wire over its limit (doc/core_currents.md). `make extract` checks the extraction's differential pairs
(inp/inn, outp/outn, the gate nets, n1 and n3) for symmetry against tolerances that are not yet derived from a
stated figure: the core is not mirror-symmetric (n3p's wiring is 57 fF over n3n's) and those tolerances cannot fail
on it (signoff/pending, layout_core_symmetry).

Figure 9.1: the core's layout (layout, doc/sienca_core.png at commit a2dfa79, made by `make layout-png`; the
current drawing renders the same file).

![core layout, layout at a2dfa79](sienca_core.png)

## 10. Records outside CI

Longer runs are make targets whose results are committed under doc/; their figures are quoted here with the commit
that each record names.

### 10.1 100 mismatch seeds at typical (doc/montecarlo.md)

The trim command on 100 mismatch seeds at typical (make montecarlo, at commit 0813ac6 + uncommitted changes); the
spread at the held code and at 1111, quoted from [montecarlo.md](montecarlo.md) section 3:

| figure | code | nominal | mean | sigma | worst | worst seed | row |
|---|---|---|---|---|---|---|---|
| NF, worst over 0.8-2.5 GHz | held | 2.711 dB (1111) | 2.720 dB | 0.037 dB | 2.807 dB | 27 | nf_mismatch: <= 3.5 dB |
| NF, worst over 0.8-2.5 GHz | 1111 | 2.711 dB (1111) | 2.716 dB | 0.037 dB | 2.788 dB | 65 | printed |
| gain, least over 0.8-2.5 GHz | held | 14.26 dB (1111) | 14.23 dB | 0.17 dB | 13.85 dB | 24 | gain_mismatch: >= 12 dB |
| gain, least over 0.8-2.5 GHz | 1111 | 14.26 dB (1111) | 14.25 dB | 0.19 dB | 13.85 dB | 24 | printed |
| S11, worst over 0.8-2.5 GHz | held | -8.86 dB (1111) | -8.87 dB | 0.21 dB | -8.28 dB | 90 | s11: <= -7 dB (not judged on seeds) |
| S11, worst over 0.8-2.5 GHz | 1111 | -8.86 dB (1111) | -8.86 dB | 0.21 dB | -8.28 dB | 90 | printed |
| supply current at the operating point | held | 15.69 mA (1111) | 15.58 mA | 0.66 mA | 16.48 mA | 27 | printed |
| supply current at the operating point | 1111 | 15.69 mA (1111) | 15.65 mA | 0.75 mA | 17.61 mA | 27 | printed |
| supply current at the test condition | held | 15.69 mA (1111) | 15.58 mA | 0.66 mA | 16.48 mA | 27 | printed (held: at most I_max 16.5 mA) |
| supply current at the test condition | 1111 | 15.69 mA (1111) | 15.65 mA | 0.75 mA | 17.61 mA | 27 | printed |
| least V_DS - V_DSsat of M1-M8 | held | 165 mV (1111) | 158 mV | 16 mV | 112 mV | 38 | printed (headroom: >= 50 mV at the held code, nominal draw) |
| least V_DS - V_DSsat of M1-M8 | 1111 | 165 mV (1111) | 156 mV | 19 mV | 112 mV | 38 | printed |

### 10.2 The corner crossings (doc/crossings.md)

The trim, supply and off benches at the corner crossings outside CI (make crossings, at commit 0813ac6), quoted
from the summary of [crossings.md](crossings.md):

| crossing | process, vdd, temp, passives | misses | held code | codes under the headroom | bias, 16 codes | power at test, held | power, held | power, 1111 |
|---|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | ss, 1.08 V, 85 C, bcs | none | 1101 (16.29 mA at test) | none | 92.3 mV (XMCB, 0000) | 19.55 mW | 18.63 mW | 19.49 mW |
| ff_1v08_85c_bcs | ff, 1.08 V, 85 C, bcs | none | 1010 (16.40 mA at test) | 1110, 1111 | 80.0 mV (XMNB0, 1111) | 19.68 mW | 18.61 mW | 20.97 mW |
| ff_1v32_m40c_bcs | ff, 1.32 V, -40 C, bcs | none | 1010 (16.40 mA at test) | none | 113.4 mV (XMCGC, 0000) | 19.68 mW | 20.85 mW | 23.32 mW |
| ss_1v32_m40c_wcs | ss, 1.32 V, -40 C, wcs | none | 1111 (13.11 mA at test) | none | 161.0 mV (XMCGC, 1111) | 15.74 mW | 16.36 mW | 16.36 mW |
| tt_1v2_27c_wcs | tt, 1.2 V, 27 C, wcs | none | 1111 (13.90 mA at test) | none | 117.5 mV (XMNB0, 1111) | 16.68 mW | 16.67 mW | 16.67 mW |
| tt_1v2_27c_bcs | tt, 1.2 V, 27 C, bcs | none | 1011 (16.33 mA at test) | none | 123.2 mV (XMNB0, 1111) | 19.59 mW | 19.61 mW | 21.56 mW |
| sf_1v2_27c_typ | sf, 1.2 V, 27 C, typ | none | 1111 (15.42 mA at test) | none | 134.7 mV (XMNB0, 1111) | 18.50 mW | 18.51 mW | 18.51 mW |
| fs_1v2_27c_typ | fs, 1.2 V, 27 C, typ | none | 1111 (15.74 mA at test) | none | 108.4 mV (XMNB0, 1111) | 18.89 mW | 18.90 mW | 18.90 mW |

### 10.3 The board inductor 10 % off (doc/board_inductor.md)

NF, S11 and gain with the board's L_IN 10 % low and high (make board, at commit 0813ac6 + uncommitted changes),
quoted from [board_inductor.md](board_inductor.md):

| corner | L_IN | code | test current | model NF 1.5 GHz | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | S11 max | gain min | least headroom |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 18 nH | 1000 | 13.31 mA | 2.721 | 2.886 | 2.886 | 2.726 | 2.886 | -9.26 | 13.38 | 198 mV (M1) |
| typical | 18 nH | 1111 | 15.70 mA | 2.571 | 2.738 | 2.738 | 2.577 | 2.713 | -9.09 | 14.28 | 165 mV (M5) |
| typical | 18 nH | 1111 (held) | 15.70 mA | 2.571 | 2.738 | 2.738 | 2.577 | 2.713 | -9.09 | 14.28 | 165 mV (M5) |
| typical | 20 nH | 1000 | 13.30 mA | 2.711 | 2.885 | 2.843 | 2.716 | 2.885 | -9.03 | 13.37 | 198 mV (M1) |
| typical | 20 nH | 1111 | 15.69 mA | 2.560 | 2.711 | 2.696 | 2.566 | 2.711 | -8.86 | 14.26 | 165 mV (M5) |
| typical | 20 nH | 1111 (held) | 15.69 mA | 2.560 | 2.711 | 2.696 | 2.566 | 2.711 | -8.86 | 14.26 | 165 mV (M5) |
| typical | 22 nH | 1000 | 13.29 mA | 2.703 | 2.884 | 2.809 | 2.708 | 2.884 | -8.84 | 13.36 | 198 mV (M1) |
| typical | 22 nH | 1111 | 15.68 mA | 2.552 | 2.709 | 2.663 | 2.558 | 2.709 | -8.68 | 14.26 | 165 mV (M5) |
| typical | 22 nH | 1111 (held) | 15.68 mA | 2.552 | 2.709 | 2.663 | 2.558 | 2.709 | -8.68 | 14.26 | 165 mV (M5) |
| fast | 18 nH | 1000 | 15.64 mA | 2.745 | 3.326 | 3.326 | 3.150 | 3.298 | -9.65 | 13.27 | 191 mV (M1) |
| fast | 18 nH | 1111 | 18.44 mA | 2.610 | 3.190 | 3.190 | 3.012 | 3.139 | -9.45 | 14.08 | 134 mV (M5) |
| fast | 18 nH | 1010 (held) | 16.41 mA | 2.704 | 3.284 | 3.284 | 3.107 | 3.248 | -9.60 | 13.52 | 184 mV (M3) |
| fast | 20 nH | 1000 | 15.63 mA | 2.735 | 3.295 | 3.280 | 3.138 | 3.295 | -9.42 | 13.26 | 192 mV (M1) |
| fast | 20 nH | 1111 | 18.43 mA | 2.599 | 3.146 | 3.146 | 3.000 | 3.135 | -9.22 | 14.07 | 134 mV (M5) |
| fast | 20 nH | 1010 (held) | 16.40 mA | 2.693 | 3.245 | 3.239 | 3.095 | 3.245 | -9.36 | 13.51 | 185 mV (M3) |
| fast | 22 nH | 1000 | 15.62 mA | 2.726 | 3.292 | 3.244 | 3.128 | 3.292 | -9.23 | 13.26 | 192 mV (M2) |
| fast | 22 nH | 1111 | 18.41 mA | 2.590 | 3.131 | 3.110 | 2.989 | 3.131 | -9.03 | 14.06 | 134 mV (M6) |
| fast | 22 nH | 1010 (held) | 16.39 mA | 2.683 | 3.242 | 3.203 | 3.085 | 3.242 | -9.17 | 13.50 | 185 mV (M3) |
| slow | 18 nH | 1000 | 11.13 mA | 2.693 | 2.389 | 2.356 | 2.219 | 2.389 | -8.65 | 13.44 | 194 mV (M1) |
| slow | 18 nH | 1111 | 13.12 mA | 2.536 | 2.218 | 2.214 | 2.075 | 2.218 | -8.51 | 14.37 | 181 mV (M4) |
| slow | 18 nH | 1111 (held) | 13.12 mA | 2.536 | 2.218 | 2.214 | 2.075 | 2.218 | -8.51 | 14.37 | 181 mV (M4) |
| slow | 20 nH | 1000 | 11.12 mA | 2.684 | 2.390 | 2.317 | 2.211 | 2.390 | -8.44 | 13.42 | 194 mV (M1) |
| slow | 20 nH | 1111 | 13.11 mA | 2.526 | 2.218 | 2.176 | 2.067 | 2.218 | -8.30 | 14.35 | 181 mV (M4) |
| slow | 20 nH | 1111 (held) | 13.11 mA | 2.526 | 2.218 | 2.176 | 2.067 | 2.218 | -8.30 | 14.35 | 181 mV (M4) |
| slow | 22 nH | 1000 | 11.11 mA | 2.677 | 2.391 | 2.287 | 2.205 | 2.391 | -8.26 | 13.41 | 194 mV (M2) |
| slow | 22 nH | 1111 | 13.11 mA | 2.519 | 2.218 | 2.147 | 2.061 | 2.218 | -8.13 | 14.34 | 181 mV (M4) |
| slow | 22 nH | 1111 (held) | 13.11 mA | 2.519 | 2.218 | 2.147 | 2.061 | 2.218 | -8.13 | 14.34 | 181 mV (M4) |

### 10.4 NF with the drawn gate resistances (doc/gate_resistance.md)

NF at the held code with each device's drawn gate resistance in series, as every bench holds it, and on a copy with
them taken out (make gate-r, at commit 0813ac6 + uncommitted changes), quoted from
[gate_resistance.md](gate_resistance.md); the kit's own gate term is the silicide-to-poly interface alone, so
nothing is counted twice:

| corner | netlist | held code | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | gain min |
|---|---|---|---|---|---|---|---|
| typical | with the drawn gate resistors (the product) | 1111 | 2.711 | 2.696 | 2.566 | 2.711 | 14.26 |
| typical | a copy with them taken out | 1111 | 2.676 | 2.663 | 2.533 | 2.676 | 14.26 |
| fast | with the drawn gate resistors (the product) | 1010 | 3.245 | 3.239 | 3.095 | 3.245 | 13.51 |
| fast | a copy with them taken out | 1010 | 3.199 | 3.195 | 3.052 | 3.199 | 13.51 |

### 10.5 The full linearity record (doc/linearity.md)

The record's first table (the linearity record's make target, at commit 0813ac6 + uncommitted changes), quoted from
[linearity.md](linearity.md):

| corner | process, vdd, temp, passives | each tone | IIP3 | IM3 (worse side) |
|---|---|---|---|---|
| typical | tt, 1.2 V, 27 C, typ | -25.00 dBm | +4.07 dBm | -58.93 dBc |
| slow | ss, 1.08 V, -40 C, wcs | -25.00 dBm | +2.70 dBm | -55.52 dBc |
| fast | ff, 1.32 V, 85 C, bcs | -25.00 dBm | +5.33 dBm | -61.43 dBc |
| slow_hot | ss, 1.08 V, 85 C, wcs | -25.00 dBm | +4.04 dBm | -59.09 dBc |

### 10.6 S-parameters (doc/sienca_*.s2p)

The committed Touchstone files, with |S21| and |S11| at 1.5 GHz as scikit-rf reads them:

| file | frequencies | S21 at 1.5 GHz | S11 at 1.5 GHz |
|---|---|---|---|
| [sienca_fast.s2p](sienca_fast.s2p) | 0.01-20 GHz | 8.48 dB | -17.27 dB |
| [sienca_typical.s2p](sienca_typical.s2p) | 0.01-20 GHz | 8.30 dB | -15.78 dB |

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
| bias_supply | extracted core | fast, slow, slow_hot, typical |
| enable | extracted core | fast, slow, slow_hot, typical |
| iip3 | extracted core | typical |
| model | extracted core | fast, slow, slow_hot, typical |
| off | extracted core | fast |
| stab | extracted core | fast, slow, slow_hot, typical |
| supply | extracted core | fast, slow, slow_hot, typical |
| trim | extracted core | fast, slow, slow_hot, typical |
