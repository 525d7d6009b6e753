# Bias: headroom at the crossings and matching (attempts)

This record covers two findings of the review: the cascodes left without headroom at the crossing ff, 1.08 V, 85 C,
bcs (R18), and the bias's mismatch spread (R19). Figures are from the schematics with wire loads. The runs:
- the four corners: `signoff sim signoff/sienca.toml ac stab enable supply off trim --corner typical,slow,fast,slow_hot --samples 0`;
- 20 seeds: `signoff sim signoff/sienca.toml trim --corner typical --samples 20` (seeds 1-20 as signoff numbers
  them); 100 seeds the same with `--samples 100`. Supply current, headroom, NF, gain and S11 of each seed and code
  are read from the trim_op_CODE.raw, trim_ac_CODE.raw and trim_noise_CODE.raw files of each run folder with
  sienca/trim.py's figures();
- the crossings: `make crossings` (doc/crossings.md);
- "before" is commit 17fd3b8 (the circuit of signoff run 5e1d339), "after" commit 3e3a13e.

## 1. Headroom at the crossings

### 1.1 Analysis
Every cascode gate sits on one line, vcas. The old vcas was V_GS + I R_V from ground (0.86-0.93 V at every corner),
so M1's and M3's V_DS stayed near 0.3 V and every change of the output level landed on M5-M8. At ff, 1.08 V, 85 C,
bcs the constant-gm current is high (rppd 10 % low, I ~ 1/R_S^2) and the output sits at 0.56 V at code 1000.

The room that a cascode line has there: M3 needs V_S7 >= V_DSsat3 + 50 mV = 0.241 V, M7 needs
V_S7 <= out - V_DSsat7 - 50 mV = 0.288 V (47 mV of room); M1 and M5 likewise leave 68 mV. But M5 runs at a third of
M7's current density, so on one vcas line its source sits 83 mV above M7's: the two windows overlap in only 8 mV
of V_S7 (0.241-0.248 V) at the old currents. At code 1111 (18 % more drop) the room is negative for both paths:
no line helps there. Fitting a line law to the windows of all corners and crossings (op runs, codes 1000 and 1111)
showed that the best laws put M3's V_DS near 0.25 V at 1.08 V and let it rise with vdd; that any law must pass the
ff, 1.08 V window; and that a part falling with I R helps the 1.08 V corners with wcs against the one with bcs.

### 1.2 Attempts
A2 and A3 carry the reference and replicas of section 2; the table's NF is the row nf's figure (trim bench).

| | vcas from | ff, 1.08 V, 85 C, bcs: least headroom at 1000 | NF max at fast / slow_hot | kept |
|---|---|---|---|---|
| before | V_GS + I R_V from ground | 7 mV (M5) | 3.449 / 3.349 dB | |
| A1 | diode on a divider (0.37 vdd) | window closed (-6 mV of room): vcas high, the reference's V_DS and current up 4 % | | no |
| A2 | diode fed by a 1/8 copy of the DAC on a divider (0.14 vdd) | 58 mV (M3, M5) | 3.452 / 3.370 dB | no |
| A3 | diode on a divider (0.49 vdd) less a sink (tap falls with I R) | 54 mV (M3) | 3.449 / 3.348 dB | yes |
| A3, final | divider 0.40 vdd, sink 40 uA less 25 uA, sink saturated | 54 mV (M3), M5 59 mV | 3.426 / 3.332 dB (with the CG replica at 31 units) | yes |

- A1 (a divider alone): vcas rose at every corner; the reference's cascodes copy it into XMNA's V_DS, and the
  currents rose by 4 %, which closed the window at ff, 1.08 V. Rejected.
- A2 (the diode's current a copy of the DAC, so its V_GS follows M7's at every code): every crossing met 50 mV at
  1000, but M3's V_DS fell at the hot corners (0.240 V at slow_hot against 0.257, 0.301 V at fast against 0.325);
  M3's gm fell with it, NF rose by 0.021 dB at slow_hot and 0.003 dB at fast. Rejected: the row nf's margin at fast
  may not shrink.
- A3 (kept): the divider's tap falls with I_net R_th, I_net from the units and R_th of rppd, so it follows I R_L;
  a steeper share of vdd raises M3's V_DS at 1.32 V (0.33 V at fast) and at slow_hot (0.26 V). The first sink
  (L = 2 um) was in triode below a 0.25 V tap; at 16 um / 1 um it stays saturated, and the divider was trimmed
  (0.49 to 0.40 of vdd, I_net 25 to 15 uA) to centre ff, 1.08 V again: M3 54 mV, M5 59 mV.
- The reference's new K (section 2) gives 2 % less current at fast than the old one at the same typical current
  (its current follows 1/R_S less steeply), which cost NF at fast; the CG replica at 31 units instead of 32 (M1
  0.81 mA instead of 0.84) took NF at fast to 3.426 dB and left S11 at slow at -8.38 dB (-8.40 before).

### 1.3 Result
At code 1000 every one of M1-M8 keeps at least 50 mV over V_DSsat at the four corners and the eight crossings
(doc/crossings.md). Least headroom of M1-M8 (trim bench), before and after:

| | typical | slow | fast | slow_hot | ff, 1.08 V, 85 C, bcs | ss, 1.08 V, 85 C, bcs |
|---|---|---|---|---|---|---|
| 1000, before | 108 mV | 88 mV | 133 mV | 86 mV | 7 mV (M5) | 72 mV |
| 1000, after | 152 mV | 159 mV | 138 mV | 93 mV | 54 mV (M3) | 65 mV |
| 1111, before | 80 mV | 64 mV | 78 mV | 57 mV | -76 mV (M5) | 5 mV |
| 1111, after | 123 mV | 135 mV | 88 mV | 60 mV | -25 mV (M6) | 29 mV |

Code 1111 keeps no headroom at the two 1.08 V, 85 C, bcs crossings (codes from 1001 and from 1100 up); there the
stack has less room than two V_DSsat and 100 mV. At ff, 1.08 V the margin at 1000 is 4 mV (M3) and 9 mV (M5): the
window itself is 13 mV wide, because M5 and M7 share one gate line with V_GS 80 mV apart. A wider margin needs the
core: M5/M6 on a gate line of their own, or M5/M6 at M7's current density.

### 1.4 A4: M5/M6 at M7's current density (the core), tap at 0.42 vdd
- Analysis: with M5 at 132 um and 0.81 mA (6 uA/um) and M7 at 20 uA/um, the cascodes' sources sit 80 mV apart on
  the one vcas line; at M7's density they sit together, and the tap then sets M1's and M3's V_DS as one.
- Runs: the trim deck by hand (sienca/trim.py's measure with crossings' corner sections, schematic core, commit
  4172df4 plus the change), code 1000, least margin at ff, 1.08 V, 85 C, bcs and NF at fast:

| M5/M6 | tap | least headroom at ff, 1.08 V (device) | NF at fast | gain at fast | S11 at slow |
|---|---|---|---|---|---|
| 132 um | 0.40 vdd | 54 mV (M3; M1 117, M5 59) | 3.426 dB | 13.24 dB | -8.38 dB |
| 40 um | 0.40 vdd | 34 mV (M1) | 3.329 dB | 13.53 dB | -7.99 dB |
| 48 um | 0.40 vdd | 49 mV (M1) | 3.348 dB | 13.50 dB | |
| 56 um | 0.40 vdd | 54 mV (M3; M1 61) | 3.362 dB | 13.46 dB | |
| 52 um | 0.41 vdd | 63 mV (M3) | 3.357 dB | 13.49 dB | -8.10 dB |
| 52 um | 0.42 vdd | 70 mV (M3; M1 71, M5 79, M7 92) | 3.359 dB | 13.50 dB | -8.11 dB |
| 52 um | 0.43 vdd | 71 mV (M5) | 3.362 dB | 13.52 dB | -8.12 dB |

- Kept: 52 um (13 fingers) and 0.42 vdd. Less cascode drain capacitance on the output also lowers NF (0.07 dB at
  fast) and raises gain; S11 at slow loses 0.27 dB on the schematic. On the extracted core (signoff run 2995e5b):
  headroom_low_supply 70 mV, NF at fast 3.327 dB, S11 at slow -8.84 dB. Code 1111 keeps none at ff, 1.08 V
  (-7 mV, M6) and 43 mV at ss, 1.08 V (doc/crossings.md): the trim's pick must skip those codes.

## 2. Mismatch

### 2.1 Analysis
Operating points of 100 seeds at typical, code 1000 (the trim bench's circuit and header: mos_tt_mismatch,
res_typ_mismatch, seeds 1-100; a scratch deck that saves each device's current, not kept in the project) gave the
shares (1 sigma):

| | reference current | CG replica ratio (M1 / replica) | CS replica ratio (M3 / replica) | supply current | M3 current |
|---|---|---|---|---|---|
| before | 11.2 % | 5.9 % | 5.2 % | 11.5 % | 11.9 % |
| reference K = 16, XMNA 2 um | 6.4 % | 5.8 % | 5.3 % | 7.4 % | 8.1 % |
| and XMNA 4 um (75 uA), replicas 2x width as one device each | 5.0 % | 5.2 % | 4.7 % | 6.0 % | 6.7 % |
| and the replicas and XMNB as repeated 4 um instances | 4.8 % | 4.4 % | 3.7 % | 5.1 % | 5.7 % |
| final: CS replica back to 16 um, as four instances; CG replica 31 units | 4.6 % | 4.4 % | 4.4 % | 5.8 % | 6.5 % |

- The reference's current is I R_S = V_GS,A - V_GS,B: with K = 4 that is 0.10 V, and XMNA (one 2 um finger) had a
  V_GS spread of 11 mV. K = 16 makes it 0.15 V; XMNA at one 4 um finger (M1's finger and density, 75 uA a branch)
  halves its area's share.
- The kit draws W and L per instance (sigma 4 nm and 2 nm, whatever the size) besides the area-scaled V_th: a
  device of ng fingers gets one L draw, so a replica as one wide device did not gain what its area promised (CS
  replica at 32 um: 4.7 % against 3.7 % as eight instances). The replicas and XMNB are now repeated instances of
  M1's and M3's 4 um finger. M1 and M3 themselves are single instances in the core: with their mismatch off
  (mm_ok=0 on a scratch copy of the core) the CS ratio of the eight-instance replica spreads 2.4 % instead of 3.6 %.
- The CS replica at twice the width (3.7 %) cost 0.2 mA at code 1111 (the bias's plan budget is 0.6 mA); it went
  back to 16 um, as four instances (4.4 %).

### 2.2 Twenty seeds at typical
Spread over seeds 1-20 (mean, 1 sigma, worst), before and after:

| figure | code | before | after |
|---|---|---|---|
| supply current | 1000 | 13.33 mA, 1.77 mA, 9.28-16.67 mA | 13.56 mA, 0.73 mA, 12.21-14.69 mA |
| supply current | 1111 | 15.73 mA, 2.08 mA, max 19.66 mA | 15.97 mA, 0.86 mA, max 17.30 mA |
| NF max over the band | 1000 | 2.968 dB, 0.090 dB, worst 3.239 dB | 2.948 dB, 0.048 dB, worst 3.041 dB |
| gain min over the band | 1000 | 13.31 dB, 0.57 dB, worst 11.71 dB (seed 9) | 13.40 dB, 0.26 dB, worst 12.86 dB |
| least headroom | 1000 | 97 mV, 21 mV, worst 46 mV | 152 mV, 12 mV, worst 136 mV |
| least headroom | 1111 | 62 mV, 28 mV, worst -20 mV | 113 mV, 17 mV, worst 74 mV |

The supply current at the operating point rises with the code on every seed (16 codes; least step 240 uA before,
306 uA after). Seeds over 20 mW at code 1111: 6 of 20 before, 3 of 20 after.

Over 100 seeds after (same command, `--samples 100`): supply current 13.73 mA, 0.80 mA (11.74-15.66 mA); NF worst
3.056 dB; gain worst 12.77 dB; least headroom at 1000 at least 111 mV, at 1111 at least 38 mV (none negative); 27
of 100 seeds over 20 mW at 1111; the DAC monotonic on all 100 (least step 296 uA).

## 3. The rows at the four corners
Before: signoff run 5e1d339 (the circuit of commit 17fd3b8; nf, gain, s11, power and pd_current rerun here with
the commands above, equal). After: commit 3e3a13e, the commands above.

| row | before | after |
|---|---|---|
| nf (worst, fast) | 3.449 dB | 3.426 dB |
| nf at typical / slow / slow_hot | 2.952 / 2.412 / 3.349 dB | 2.938 / 2.390 / 3.332 dB |
| gain (worst, fast) | 13.26 dB | 13.24 dB |
| s11 (worst, slow) | -8.40 dB | -8.38 dB |
| power at typical, trim 1111 | 19.19 mW | 19.37 mW |
| pd_current at fast | 0.656 uA | 0.718 uA |
| stability (least mu, slow) | 1.284 | 1.283 |
| startup | 0.9988-1.000 | 0.9986-1.000 |
| enable / enable_final | 0.022-0.029 / 0.020-0.025 dB | 0.020-0.031 / 0.020-0.025 dB |
| trim_pick (code 1000's gap) | 0.105-0.125 dB | 0.120-0.132 dB |

Power at tt with bcs passives, trim 1111 (supply bench, make crossings): 22.21 mW before, 22.18 mW after. The
reference's current follows 1/R_S less steeply at K = 16, which the larger bias current (0.6 mA against 0.4 mA)
takes back.
