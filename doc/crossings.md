# SIENCA: corner crossings

Made by `make crossings` (sienca/crossings.py) at commit 0813ac6, core netlist: extracted (build/extracted/sienca_core.merged.spice).
Each crossing runs the trim command's deck once: the 16 codes at the crossing's test condition (its
process and passives at 1.2 V and 27 C: each code's supply current and the noise model's NF, sienca/model.py),
which gives the held code (trim.pick: least model NF at 1.5 GHz among the codes drawing at most 16.5 mA),
then the 16 codes at the crossing's own supply and temperature (headroom, NF, gain, S11), where the
held code is judged; the supply and off benches run at the held code and at 1111, with the kit's MOS,
res, cap and hbt corner sections named. Outside CI; the core is the one the line above names, the other
blocks are their schematics.

## 1. Summary

Each crossing with the rows it misses (none: every row met at the held code), the held code with its
supply current at the test condition, the codes left with less than 50 mV of headroom at the
crossing (judged at the held code only), the power of the trimmed die at the test condition, and the
supply bench's power at the crossing at the held code and at 1111, records: the power row holds at
typical with typical passives.
The bias column is the least margin of the bias's copies and feeds (sienca/bias.py) over the 16 codes,
row bias_headroom's reading (at least 50 mV).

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

## 2. The held code

At each crossing, the code the trim holds, its supply current at the test condition, its predicted NF
(model NF, at the test condition) and its transistor figures at the crossing: NF at 1.5 GHz and its gap
to the best of the 16 codes there (row trim_pick), NF max, gain min and S11 max over 0.8-2.5 GHz, and
the least V_DS - V_DSsat of M1-M8. Where no code qualifies the reason stands in place of a code.

| crossing | held code | test current | model NF 1.5 GHz | NF 1.5 GHz | gap to the best code | NF max | gain min | S11 max | least headroom | bias's least margin |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | 1101 | 16.29 mA | 2.635 dB | 3.085 dB | 0.033 dB | 3.243 dB | 13.22 dB | -9.28 dB | 97 mV (M3) | 92 mV (XMCB) |
| ff_1v08_85c_bcs | 1010 | 16.40 mA | 2.693 dB | 3.148 dB | 0.089 dB | 3.315 dB | 12.91 dB | -9.21 dB | 88 mV (M5) | 80 mV (XMNB2) |
| ff_1v32_m40c_bcs | 1010 | 16.40 mA | 2.693 dB | 2.172 dB | 0.080 dB | 2.292 dB | 13.81 dB | -9.18 dB | 250 mV (M4) | 113 mV (XMCGC) |
| ss_1v32_m40c_wcs | 1111 | 13.11 mA | 2.526 dB | 2.032 dB | 0.000 dB | 2.169 dB | 14.93 dB | -8.34 dB | 286 mV (M4) | 161 mV (XMCGC) |
| tt_1v2_27c_wcs | 1111 | 13.90 mA | 2.528 dB | 2.535 dB | 0.000 dB | 2.696 dB | 14.54 dB | -8.46 dB | 181 mV (M5) | 118 mV (XMNB0) |
| tt_1v2_27c_bcs | 1011 | 16.33 mA | 2.686 dB | 2.691 dB | 0.078 dB | 2.829 dB | 13.44 dB | -9.38 dB | 182 mV (M3) | 123 mV (XMNB0) |
| sf_1v2_27c_typ | 1111 | 15.42 mA | 2.558 dB | 2.564 dB | 0.000 dB | 2.706 dB | 14.31 dB | -8.92 dB | 173 mV (M5) | 135 mV (XMNB0) |
| fs_1v2_27c_typ | 1111 | 15.74 mA | 2.554 dB | 2.560 dB | 0.000 dB | 2.706 dB | 14.28 dB | -8.79 dB | 165 mV (M6) | 108 mV (XMNB0) |

## 3. Mismatch seeds

The trim bench on the seeds 1-N at each crossing (signoff's draws: the kit's mismatch sections and
.option seed=k), the supply and off benches on the nominal draw only. Each cell: the worst over the
seeds, (seed); the bias's margin as its least over the 16 codes and at the held code.

| crossing | seeds | held codes | M1-M8 least, held | bias, 16 codes | bias, held | NF max | gain min | S11 max | seeds with misses |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | 20 | 1010, 1011, 1100, 1101, 1110, 1111 | 71.2 mV M6 (14) | 66.8 mV XMCB at 0000 (20) | 66.8 mV XMCB (20) | 3.292 dB (20) | 13.06 dB (8) | -8.94 dB (15) | none |
| ff_1v08_85c_bcs | 20 | 0111, 1000, 1001, 1010, 1011, 1100 | 54.4 mV M6 (14) | 67.7 mV XMCS3 at 1111 (20) | 69.8 mV XMNB6 (15) | 3.390 dB (7) | 12.72 dB (7) | -8.87 dB (15) | none |
| ff_1v32_m40c_bcs | 20 | 0111, 1000, 1001, 1010, 1011, 1100 | 234.8 mV M3 (12) | 69.3 mV XMCGC at 0000 (14) | 69.3 mV XMCGC (14) | 2.359 dB (7) | 13.60 dB (7) | -8.71 dB (15) | none |
| ss_1v32_m40c_wcs | 20 | 1111 | 254.5 mV M5 (6) | 117.7 mV XMCGC at 1111 (14) | 117.7 mV XMCGC (14) | 2.230 dB (1) | 14.55 dB (1) | -7.77 dB (15) | none |
| tt_1v2_27c_wcs | 20 | 1111 | 128.9 mV M5 (6) | 106.1 mV XMNB6 at 1111 (15) | 106.1 mV XMNB6 (15) | 2.758 dB (1) | 14.22 dB (1) | -7.99 dB (15) | none |
| tt_1v2_27c_bcs | 20 | 1000, 1001, 1010, 1011, 1100, 1101, 1110 | 152.9 mV M6 (14) | 112.0 mV XMNB6 at 1111 (15) | 112.0 mV XMNB6 (15) | 2.879 dB (7) | 13.32 dB (20) | -8.95 dB (15) | none |
| sf_1v2_27c_typ | 20 | 1110, 1111 | 130.9 mV M6 (19) | 123.2 mV XMNB6 at 1111 (15) | 123.2 mV XMNB6 (15) | 2.760 dB (1) | 14.01 dB (1) | -8.49 dB (15) | none |
| fs_1v2_27c_typ | 20 | 1101, 1110, 1111 | 122.1 mV M6 (19) | 97.3 mV XMNB6 at 1111 (15) | 97.3 mV XMNB6 (15) | 2.760 dB (1) | 13.98 dB (1) | -8.36 dB (15) | none |

## 4. ss_1v08_85c_bcs: ss, 1.08 V, 85 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1101) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 97 mV (M3) | 77 mV (M5) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 3.243 dB | 3.205 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 13.22 dB | 13.40 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.28 dB | -9.21 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9997 | 1.0000, 0.9997 | 0.95-1.05 |
| power (supply bench, run 2) | 18.63 mW | 19.49 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 17.24 mA | 18.03 mA | printed |
| power-down current, 10-12 us after en falls | 0.0364 uA | 0.0369 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Supply current of every code at the test condition: 0000 11.27 mA, 0001 11.63 mA, 0010 11.99 mA, 0011 12.36 mA, 0100 12.82 mA, 0101 13.18 mA, 0110 13.55 mA, 0111 13.91 mA, 1000 14.37 mA, 1001 14.74 mA, 1010 15.10 mA, 1011 15.47 mA, 1100 15.92 mA, 1101 16.29 mA, 1110 16.66 mA, 1111 17.02 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.998 dB, 0001 2.961 dB, 0010 2.927 dB, 0011 2.894 dB, 0100 2.856 dB, 0101 2.828 dB, 0110 2.801 dB, 0111 2.775 dB, 1000 2.744 dB, 1001 2.721 dB, 1010 2.700 dB, 1011 2.679 dB, 1100 2.654 dB, 1101 2.635 dB, 1110 2.618 dB, 1111 2.601 dB.

Least headroom of every code at the crossing: 0000 110 mV (M1), 0001 109 mV (M1), 0010 108 mV (M1), 0011 108 mV (M2), 0100 107 mV (M1), 0101 106 mV (M1), 0110 105 mV (M1), 0111 105 mV (M1), 1000 104 mV (M1), 1001 103 mV (M1), 1010 102 mV (M1), 1011 101 mV (M1), 1100 100 mV (M1), 1101 97 mV (M3), 1110 88 mV (M5), 1111 77 mV (M5).

Least margin of the bias's copies and feeds at every code: 0000 92 mV (XMCB), 0001 92 mV (XMCB), 0010 92 mV (XMCB), 0011 92 mV (XMCB), 0100 92 mV (XMCB), 0101 92 mV (XMCB), 0110 92 mV (XMCB), 0111 92 mV (XMCB), 1000 92 mV (XMCB), 1001 92 mV (XMCB), 1010 92 mV (XMCB), 1011 92 mV (XMCB), 1100 92 mV (XMCB), 1101 92 mV (XMCB), 1110 92 mV (XMCB), 1111 92 mV (XMCB).

Misses: none.

## 5. ff_1v08_85c_bcs: ff, 1.08 V, 85 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1010) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 88 mV (M5) | 29 mV (M5) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 3.315 dB | 3.212 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 12.91 dB | 13.36 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.21 dB | -8.99 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 18.61 mW | 20.97 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 17.21 mA | 19.40 mA | printed |
| power-down current, 10-12 us after en falls | 0.82 uA | 0.832 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Supply current of every code at the test condition: 0000 12.35 mA, 0001 12.73 mA, 0010 13.12 mA, 0011 13.50 mA, 0100 13.99 mA, 0101 14.37 mA, 0110 14.76 mA, 0111 15.14 mA, 1000 15.63 mA, 1001 16.01 mA, 1010 16.40 mA, 1011 16.78 mA, 1100 17.27 mA, 1101 17.66 mA, 1110 18.04 mA, 1111 18.43 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.971 dB, 0001 2.938 dB, 0010 2.906 dB, 0011 2.876 dB, 0100 2.840 dB, 0101 2.813 dB, 0110 2.788 dB, 0111 2.764 dB, 1000 2.735 dB, 1001 2.713 dB, 1010 2.693 dB, 1011 2.673 dB, 1100 2.649 dB, 1101 2.632 dB, 1110 2.615 dB, 1111 2.599 dB.

Least headroom of every code at the crossing: 0000 97 mV (M1), 0001 96 mV (M1), 0010 96 mV (M2), 0011 95 mV (M1), 0100 94 mV (M1), 0101 93 mV (M1), 0110 92 mV (M1), 0111 91 mV (M2), 1000 90 mV (M1), 1001 89 mV (M1), 1010 88 mV (M5), 1011 77 mV (M5), 1100 63 mV (M5), 1101 51 mV (M5), 1110 40 mV (M5), 1111 29 mV (M5).

Least margin of the bias's copies and feeds at every code: 0000 80 mV (XMNB0), 0001 80 mV (XMNB0), 0010 80 mV (XMNB0), 0011 80 mV (XMNB12), 0100 80 mV (XMNB0), 0101 80 mV (XMNB0), 0110 80 mV (XMNB0), 0111 80 mV (XMNB0), 1000 80 mV (XMNB0), 1001 80 mV (XMNB0), 1010 80 mV (XMNB2), 1011 80 mV (XMNB0), 1100 80 mV (XMNB0), 1101 80 mV (XMNB0), 1110 80 mV (XMNB0), 1111 80 mV (XMNB0).

Misses: none.

## 6. ff_1v32_m40c_bcs: ff, 1.32 V, -40 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1010) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 250 mV (M4) | 231 mV (M4) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.292 dB | 2.205 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 13.81 dB | 14.41 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.18 dB | -9.09 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 20.85 mW | 23.32 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.78 mA | 17.65 mA | printed |
| power-down current, 10-12 us after en falls | 0.0314 uA | 0.0293 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Supply current of every code at the test condition: 0000 12.35 mA, 0001 12.73 mA, 0010 13.12 mA, 0011 13.50 mA, 0100 13.99 mA, 0101 14.37 mA, 0110 14.76 mA, 0111 15.14 mA, 1000 15.63 mA, 1001 16.01 mA, 1010 16.40 mA, 1011 16.78 mA, 1100 17.27 mA, 1101 17.66 mA, 1110 18.04 mA, 1111 18.43 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.971 dB, 0001 2.938 dB, 0010 2.906 dB, 0011 2.876 dB, 0100 2.840 dB, 0101 2.813 dB, 0110 2.788 dB, 0111 2.764 dB, 1000 2.735 dB, 1001 2.713 dB, 1010 2.693 dB, 1011 2.673 dB, 1100 2.649 dB, 1101 2.632 dB, 1110 2.615 dB, 1111 2.599 dB.

Least headroom of every code at the crossing: 0000 262 mV (M1), 0001 262 mV (M1), 0010 261 mV (M1), 0011 261 mV (M1), 0100 260 mV (M1), 0101 260 mV (M1), 0110 259 mV (M1), 0111 259 mV (M1), 1000 258 mV (M4), 1001 254 mV (M4), 1010 250 mV (M4), 1011 247 mV (M4), 1100 242 mV (M4), 1101 238 mV (M4), 1110 235 mV (M4), 1111 231 mV (M4).

Least margin of the bias's copies and feeds at every code: 0000 113 mV (XMCGC), 0001 113 mV (XMCGC), 0010 113 mV (XMCGC), 0011 113 mV (XMCGC), 0100 113 mV (XMCGC), 0101 113 mV (XMCGC), 0110 113 mV (XMCGC), 0111 113 mV (XMCGC), 1000 113 mV (XMCGC), 1001 113 mV (XMCGC), 1010 113 mV (XMCGC), 1011 113 mV (XMCGC), 1100 113 mV (XMCGC), 1101 113 mV (XMCGC), 1110 113 mV (XMCGC), 1111 113 mV (XMCGC).

Misses: none.

## 7. ss_1v32_m40c_wcs: ss, 1.32 V, -40 C, wcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 286 mV (M4) | 286 mV (M4) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.169 dB | 2.169 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.93 dB | 14.93 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -8.34 dB | -8.34 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9977 | 1.0000, 0.9977 | 0.95-1.05 |
| power (supply bench, run 2) | 16.36 mW | 16.36 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 12.42 mA | 12.42 mA | printed |
| power-down current, 10-12 us after en falls | 0.00592 uA | 0.00592 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Supply current of every code at the test condition: 0000 8.79 mA, 0001 9.06 mA, 0010 9.33 mA, 0011 9.61 mA, 0100 9.95 mA, 0101 10.23 mA, 0110 10.50 mA, 0111 10.78 mA, 1000 11.12 mA, 1001 11.39 mA, 1010 11.67 mA, 1011 11.94 mA, 1100 12.29 mA, 1101 12.57 mA, 1110 12.84 mA, 1111 13.11 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.952 dB, 0001 2.914 dB, 0010 2.878 dB, 0011 2.844 dB, 0100 2.804 dB, 0101 2.774 dB, 0110 2.745 dB, 0111 2.717 dB, 1000 2.684 dB, 1001 2.660 dB, 1010 2.636 dB, 1011 2.613 dB, 1100 2.586 dB, 1101 2.565 dB, 1110 2.545 dB, 1111 2.526 dB.

Least headroom of every code at the crossing: 0000 314 mV (M1), 0001 313 mV (M1), 0010 313 mV (M1), 0011 313 mV (M1), 0100 312 mV (M1), 0101 312 mV (M1), 0110 312 mV (M1), 0111 311 mV (M1), 1000 309 mV (M4), 1001 305 mV (M4), 1010 302 mV (M4), 1011 299 mV (M4), 1100 295 mV (M4), 1101 292 mV (M4), 1110 289 mV (M4), 1111 286 mV (M4).

Least margin of the bias's copies and feeds at every code: 0000 161 mV (XMCGC), 0001 161 mV (XMCGC), 0010 161 mV (XMCGC), 0011 161 mV (XMCGC), 0100 161 mV (XMCGC), 0101 161 mV (XMCGC), 0110 161 mV (XMCGC), 0111 161 mV (XMCGC), 1000 161 mV (XMCGC), 1001 161 mV (XMCGC), 1010 161 mV (XMCGC), 1011 161 mV (XMCGC), 1100 161 mV (XMCGC), 1101 161 mV (XMCGC), 1110 161 mV (XMCGC), 1111 161 mV (XMCGC).

Misses: none.

## 8. tt_1v2_27c_wcs: tt, 1.2 V, 27 C, wcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 181 mV (M5) | 181 mV (M5) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.696 dB | 2.696 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.54 dB | 14.54 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -8.46 dB | -8.46 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9981 | 1.0000, 0.9981 | 0.95-1.05 |
| power (supply bench, run 2) | 16.67 mW | 16.67 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 13.90 mA | 13.90 mA | printed |
| power-down current, 10-12 us after en falls | 0.0196 uA | 0.0196 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 9.36 mA, 0001 9.64 mA, 0010 9.93 mA, 0011 10.22 mA, 0100 10.58 mA, 0101 10.87 mA, 0110 11.16 mA, 0111 11.45 mA, 1000 11.81 mA, 1001 12.10 mA, 1010 12.39 mA, 1011 12.67 mA, 1100 13.04 mA, 1101 13.33 mA, 1110 13.62 mA, 1111 13.90 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.947 dB, 0001 2.910 dB, 0010 2.875 dB, 0011 2.842 dB, 0100 2.802 dB, 0101 2.772 dB, 0110 2.744 dB, 0111 2.717 dB, 1000 2.684 dB, 1001 2.660 dB, 1010 2.636 dB, 1011 2.614 dB, 1100 2.587 dB, 1101 2.566 dB, 1110 2.547 dB, 1111 2.528 dB.

Least headroom of every code at the crossing: 0000 213 mV (M1), 0001 212 mV (M1), 0010 212 mV (M1), 0011 211 mV (M1), 0100 211 mV (M1), 0101 210 mV (M1), 0110 209 mV (M1), 0111 209 mV (M1), 1000 208 mV (M1), 1001 207 mV (M1), 1010 204 mV (M3), 1011 200 mV (M3), 1100 195 mV (M3), 1101 192 mV (M3), 1110 188 mV (M3), 1111 181 mV (M5).

Least margin of the bias's copies and feeds at every code: 0000 118 mV (XMNB0), 0001 118 mV (XMNB0), 0010 118 mV (XMNB0), 0011 118 mV (XMNB0), 0100 118 mV (XMNB0), 0101 118 mV (XMNB0), 0110 118 mV (XMNB0), 0111 118 mV (XMNB0), 1000 118 mV (XMNB0), 1001 118 mV (XMNB0), 1010 118 mV (XMNB0), 1011 118 mV (XMNB0), 1100 118 mV (XMNB0), 1101 118 mV (XMNB0), 1110 118 mV (XMNB0), 1111 118 mV (XMNB0).

Misses: none.

## 9. tt_1v2_27c_bcs: tt, 1.2 V, 27 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1011) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 182 mV (M3) | 146 mV (M5) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.829 dB | 2.747 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 13.44 dB | 13.93 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.38 dB | -9.27 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 19.61 mW | 21.56 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 16.33 mA | 17.95 mA | printed |
| power-down current, 10-12 us after en falls | 0.0198 uA | 0.0196 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 11.94 mA, 0001 12.32 mA, 0010 12.70 mA, 0011 13.08 mA, 0100 13.56 mA, 0101 13.94 mA, 0110 14.32 mA, 0111 14.70 mA, 1000 15.18 mA, 1001 15.56 mA, 1010 15.94 mA, 1011 16.33 mA, 1100 16.81 mA, 1101 17.19 mA, 1110 17.57 mA, 1111 17.95 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 3.001 dB, 0001 2.966 dB, 0010 2.932 dB, 0011 2.900 dB, 0100 2.862 dB, 0101 2.833 dB, 0110 2.807 dB, 0111 2.781 dB, 1000 2.751 dB, 1001 2.728 dB, 1010 2.706 dB, 1011 2.686 dB, 1100 2.661 dB, 1101 2.642 dB, 1110 2.625 dB, 1111 2.608 dB.

Least headroom of every code at the crossing: 0000 191 mV (M1), 0001 190 mV (M1), 0010 190 mV (M1), 0011 189 mV (M1), 0100 188 mV (M1), 0101 188 mV (M1), 0110 187 mV (M1), 0111 186 mV (M1), 1000 186 mV (M1), 1001 185 mV (M1), 1010 184 mV (M1), 1011 182 mV (M3), 1100 177 mV (M3), 1101 167 mV (M5), 1110 157 mV (M5), 1111 146 mV (M5).

Least margin of the bias's copies and feeds at every code: 0000 123 mV (XMNB0), 0001 123 mV (XMNB0), 0010 123 mV (XMNB0), 0011 123 mV (XMNB0), 0100 123 mV (XMNB0), 0101 123 mV (XMNB0), 0110 123 mV (XMNB0), 0111 123 mV (XMNB0), 1000 123 mV (XMNB0), 1001 123 mV (XMNB0), 1010 123 mV (XMNB0), 1011 123 mV (XMNB0), 1100 123 mV (XMNB0), 1101 123 mV (XMNB0), 1110 123 mV (XMNB0), 1111 123 mV (XMNB0).

Misses: none.

## 10. sf_1v2_27c_typ: sf, 1.2 V, 27 C, typ passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 173 mV (M5) | 173 mV (M5) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.706 dB | 2.706 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.31 dB | 14.31 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -8.92 dB | -8.92 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9996 | 1.0000, 0.9996 | 0.95-1.05 |
| power (supply bench, run 2) | 18.51 mW | 18.51 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.42 mA | 15.42 mA | printed |
| power-down current, 10-12 us after en falls | 0.0192 uA | 0.0192 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 10.29 mA, 0001 10.61 mA, 0010 10.94 mA, 0011 11.26 mA, 0100 11.67 mA, 0101 11.99 mA, 0110 12.32 mA, 0111 12.64 mA, 1000 13.06 mA, 1001 13.38 mA, 1010 13.71 mA, 1011 14.03 mA, 1100 14.44 mA, 1101 14.77 mA, 1110 15.09 mA, 1111 15.42 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.966 dB, 0001 2.930 dB, 0010 2.895 dB, 0011 2.862 dB, 0100 2.823 dB, 0101 2.794 dB, 0110 2.766 dB, 0111 2.740 dB, 1000 2.708 dB, 1001 2.684 dB, 1010 2.662 dB, 1011 2.640 dB, 1100 2.614 dB, 1101 2.594 dB, 1110 2.576 dB, 1111 2.558 dB.

Least headroom of every code at the crossing: 0000 211 mV (M1), 0001 211 mV (M1), 0010 210 mV (M1), 0011 210 mV (M1), 0100 209 mV (M1), 0101 208 mV (M1), 0110 208 mV (M1), 0111 207 mV (M1), 1000 206 mV (M1), 1001 206 mV (M1), 1010 205 mV (M1), 1011 201 mV (M3), 1100 196 mV (M3), 1101 193 mV (M5), 1110 183 mV (M5), 1111 173 mV (M5).

Least margin of the bias's copies and feeds at every code: 0000 135 mV (XMNB0), 0001 135 mV (XMNB0), 0010 135 mV (XMNB0), 0011 135 mV (XMNB0), 0100 135 mV (XMNB0), 0101 135 mV (XMNB0), 0110 135 mV (XMNB0), 0111 135 mV (XMNB0), 1000 135 mV (XMNB0), 1001 135 mV (XMNB0), 1010 135 mV (XMNB0), 1011 135 mV (XMNB0), 1100 135 mV (XMNB0), 1101 135 mV (XMNB0), 1110 135 mV (XMNB0), 1111 135 mV (XMNB0).

Misses: none.

## 11. fs_1v2_27c_typ: fs, 1.2 V, 27 C, typ passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 165 mV (M6) | 165 mV (M6) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.706 dB | 2.706 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.28 dB | 14.28 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -8.79 dB | -8.79 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9997 | 1.0000, 0.9997 | 0.95-1.05 |
| power (supply bench, run 2) | 18.90 mW | 18.90 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.74 mA | 15.74 mA | printed |
| power-down current, 10-12 us after en falls | 0.0345 uA | 0.0345 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 10.58 mA, 0001 10.90 mA, 0010 11.23 mA, 0011 11.56 mA, 0100 11.97 mA, 0101 12.30 mA, 0110 12.62 mA, 0111 12.95 mA, 1000 13.36 mA, 1001 13.69 mA, 1010 14.02 mA, 1011 14.34 mA, 1100 14.76 mA, 1101 15.08 mA, 1110 15.41 mA, 1111 15.74 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.954 dB, 0001 2.918 dB, 0010 2.884 dB, 0011 2.852 dB, 0100 2.814 dB, 0101 2.786 dB, 0110 2.759 dB, 0111 2.733 dB, 1000 2.702 dB, 1001 2.678 dB, 1010 2.656 dB, 1011 2.635 dB, 1100 2.609 dB, 1101 2.590 dB, 1110 2.572 dB, 1111 2.554 dB.

Least headroom of every code at the crossing: 0000 201 mV (M1), 0001 200 mV (M1), 0010 200 mV (M1), 0011 199 mV (M1), 0100 198 mV (M1), 0101 198 mV (M1), 0110 197 mV (M1), 0111 196 mV (M1), 1000 196 mV (M1), 1001 195 mV (M1), 1010 192 mV (M3), 1011 188 mV (M3), 1100 183 mV (M3), 1101 180 mV (M3), 1110 174 mV (M5), 1111 165 mV (M6).

Least margin of the bias's copies and feeds at every code: 0000 108 mV (XMNB0), 0001 108 mV (XMNB0), 0010 108 mV (XMNB0), 0011 108 mV (XMNB0), 0100 108 mV (XMNB0), 0101 108 mV (XMNB0), 0110 108 mV (XMNB0), 0111 108 mV (XMNB0), 1000 108 mV (XMNB0), 1001 108 mV (XMNB0), 1010 108 mV (XMNB0), 1011 108 mV (XMNB0), 1100 108 mV (XMNB0), 1101 108 mV (XMNB0), 1110 108 mV (XMNB0), 1111 108 mV (XMNB0).

Misses: none.
