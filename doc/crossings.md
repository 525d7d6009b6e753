# SIENCA: corner crossings

Made by `make crossings` (sienca/crossings.py) at commit c56649e, core netlist: extracted (build/extracted/sienca_core.merged.spice).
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

## 2. The held code

At each crossing, the code the trim holds, its supply current at the test condition, its predicted NF
(model NF, at the test condition) and its transistor figures at the crossing: NF at 1.5 GHz and its gap
to the best of the 16 codes there (row trim_pick), NF max, gain min and S11 max over 0.8-2.5 GHz, and
the least V_DS - V_DSsat of M1-M8. Where no code qualifies the reason stands in place of a code.

| crossing | held code | test current | model NF 1.5 GHz | NF 1.5 GHz | gap to the best code | NF max | gain min | S11 max | least headroom |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | 1101 | 16.39 mA | 2.654 dB | 3.073 dB | 0.031 dB | 3.300 dB | 13.21 dB | -9.43 dB | 87 mV (M3) |
| ff_1v08_85c_bcs | 1010 | 16.38 mA | 2.727 dB | 3.140 dB | 0.084 dB | 3.361 dB | 12.92 dB | -9.41 dB | 86 mV (M5) |
| ff_1v32_m40c_bcs | 1010 | 16.38 mA | 2.727 dB | 2.242 dB | 0.084 dB | 2.417 dB | 13.57 dB | -9.62 dB | 250 mV (M2) |
| ss_1v32_m40c_wcs | 1111 | 13.17 mA | 2.553 dB | 2.093 dB | 0.000 dB | 2.267 dB | 14.74 dB | -8.91 dB | 285 mV (M3) |
| tt_1v2_27c_wcs | 1111 | 13.91 mA | 2.560 dB | 2.566 dB | 0.000 dB | 2.767 dB | 14.46 dB | -8.87 dB | 183 mV (M4) |
| tt_1v2_27c_bcs | 1011 | 16.44 mA | 2.707 dB | 2.711 dB | 0.074 dB | 2.916 dB | 13.41 dB | -9.69 dB | 179 mV (M3) |
| sf_1v2_27c_typ | 1111 | 15.45 mA | 2.583 dB | 2.588 dB | 0.000 dB | 2.791 dB | 14.25 dB | -9.28 dB | 174 mV (M6) |
| fs_1v2_27c_typ | 1111 | 15.73 mA | 2.589 dB | 2.594 dB | 0.000 dB | 2.794 dB | 14.19 dB | -9.17 dB | 167 mV (M5) |

## 3. ss_1v08_85c_bcs: ss, 1.08 V, 85 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1101) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 87 mV (M3) | 79 mV (M3) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 3.300 dB | 3.270 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 13.21 dB | 13.38 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.43 dB | -9.37 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9994 | 1.0000, 0.9994 | 0.95-1.05 |
| power (supply bench, run 2) | 18.45 mW | 19.25 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 17.08 mA | 17.83 mA | printed |
| power-down current, 10-12 us after en falls | 0.0205 uA | 0.0206 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Supply current of every code at the test condition: 0000 11.56 mA, 0001 11.93 mA, 0010 12.31 mA, 0011 12.68 mA, 0100 13.05 mA, 0101 13.43 mA, 0110 13.80 mA, 0111 14.17 mA, 1000 14.54 mA, 1001 14.91 mA, 1010 15.29 mA, 1011 15.66 mA, 1100 16.02 mA, 1101 16.39 mA, 1110 16.76 mA, 1111 17.13 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.993 dB, 0001 2.958 dB, 0010 2.924 dB, 0011 2.892 dB, 0100 2.862 dB, 0101 2.834 dB, 0110 2.807 dB, 0111 2.782 dB, 1000 2.758 dB, 1001 2.735 dB, 1010 2.713 dB, 1011 2.693 dB, 1100 2.673 dB, 1101 2.654 dB, 1110 2.637 dB, 1111 2.620 dB.

Least headroom of every code at the crossing: 0000 107 mV (M2), 0001 106 mV (M1), 0010 106 mV (M2), 0011 105 mV (M1), 0100 104 mV (M2), 0101 104 mV (M1), 0110 103 mV (M1), 0111 102 mV (M1), 1000 101 mV (M2), 1001 101 mV (M2), 1010 100 mV (M1), 1011 96 mV (M4), 1100 92 mV (M4), 1101 87 mV (M3), 1110 83 mV (M3), 1111 79 mV (M3).

Misses: none.

## 4. ff_1v08_85c_bcs: ff, 1.08 V, 85 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1010) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 86 mV (M5) | 31 mV (M6) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 3.361 dB | 3.279 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 12.92 dB | 13.34 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.41 dB | -9.21 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 18.61 mW | 20.79 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 17.22 mA | 19.24 mA | printed |
| power-down current, 10-12 us after en falls | 0.661 uA | 0.669 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Supply current of every code at the test condition: 0000 12.40 mA, 0001 12.80 mA, 0010 13.20 mA, 0011 13.60 mA, 0100 14.00 mA, 0101 14.40 mA, 0110 14.80 mA, 0111 15.20 mA, 1000 15.59 mA, 1001 15.99 mA, 1010 16.38 mA, 1011 16.78 mA, 1100 17.17 mA, 1101 17.57 mA, 1110 17.96 mA, 1111 18.35 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 3.002 dB, 0001 2.967 dB, 0010 2.934 dB, 0011 2.903 dB, 0100 2.873 dB, 0101 2.846 dB, 0110 2.819 dB, 0111 2.794 dB, 1000 2.771 dB, 1001 2.748 dB, 1010 2.727 dB, 1011 2.707 dB, 1100 2.687 dB, 1101 2.669 dB, 1110 2.651 dB, 1111 2.635 dB.

Least headroom of every code at the crossing: 0000 102 mV (M2), 0001 101 mV (M2), 0010 100 mV (M1), 0011 99 mV (M1), 0100 98 mV (M2), 0101 98 mV (M2), 0110 97 mV (M2), 0111 96 mV (M1), 1000 95 mV (M2), 1001 94 mV (M2), 1010 86 mV (M5), 1011 75 mV (M6), 1100 64 mV (M6), 1101 53 mV (M6), 1110 42 mV (M5), 1111 31 mV (M6).

Misses: none.

## 5. ff_1v32_m40c_bcs: ff, 1.32 V, -40 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1010) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 250 mV (M2) | 233 mV (M3) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.417 dB | 2.335 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 13.57 dB | 14.19 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.62 dB | -9.52 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 20.52 mW | 23.01 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.54 mA | 17.42 mA | printed |
| power-down current, 10-12 us after en falls | 0.0233 uA | 0.0235 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Supply current of every code at the test condition: 0000 12.40 mA, 0001 12.80 mA, 0010 13.20 mA, 0011 13.60 mA, 0100 14.00 mA, 0101 14.40 mA, 0110 14.80 mA, 0111 15.20 mA, 1000 15.59 mA, 1001 15.99 mA, 1010 16.38 mA, 1011 16.78 mA, 1100 17.17 mA, 1101 17.57 mA, 1110 17.96 mA, 1111 18.35 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 3.002 dB, 0001 2.967 dB, 0010 2.934 dB, 0011 2.903 dB, 0100 2.873 dB, 0101 2.846 dB, 0110 2.819 dB, 0111 2.794 dB, 1000 2.771 dB, 1001 2.748 dB, 1010 2.727 dB, 1011 2.707 dB, 1100 2.687 dB, 1101 2.669 dB, 1110 2.651 dB, 1111 2.635 dB.

Least headroom of every code at the crossing: 0000 256 mV (M1), 0001 255 mV (M1), 0010 255 mV (M1), 0011 254 mV (M2), 0100 254 mV (M2), 0101 253 mV (M1), 0110 253 mV (M1), 0111 252 mV (M1), 1000 252 mV (M2), 1001 251 mV (M1), 1010 250 mV (M2), 1011 248 mV (M3), 1100 244 mV (M3), 1101 240 mV (M3), 1110 237 mV (M4), 1111 233 mV (M3).

Misses: none.

## 6. ss_1v32_m40c_wcs: ss, 1.32 V, -40 C, wcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 285 mV (M3) | 285 mV (M3) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.267 dB | 2.267 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.74 dB | 14.74 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -8.91 dB | -8.91 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9985 | 1.0000, 0.9985 | 0.95-1.05 |
| power (supply bench, run 2) | 16.24 mW | 16.24 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 12.31 mA | 12.31 mA | printed |
| power-down current, 10-12 us after en falls | 0.00362 uA | 0.00362 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Supply current of every code at the test condition: 0000 8.89 mA, 0001 9.18 mA, 0010 9.47 mA, 0011 9.75 mA, 0100 10.04 mA, 0101 10.33 mA, 0110 10.61 mA, 0111 10.90 mA, 1000 11.18 mA, 1001 11.47 mA, 1010 11.75 mA, 1011 12.04 mA, 1100 12.32 mA, 1101 12.61 mA, 1110 12.89 mA, 1111 13.17 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.970 dB, 0001 2.931 dB, 0010 2.894 dB, 0011 2.859 dB, 0100 2.826 dB, 0101 2.795 dB, 0110 2.765 dB, 0111 2.737 dB, 1000 2.710 dB, 1001 2.684 dB, 1010 2.660 dB, 1011 2.637 dB, 1100 2.614 dB, 1101 2.593 dB, 1110 2.573 dB, 1111 2.553 dB.

Least headroom of every code at the crossing: 0000 305 mV (M2), 0001 304 mV (M1), 0010 304 mV (M1), 0011 304 mV (M1), 0100 303 mV (M1), 0101 303 mV (M2), 0110 302 mV (M2), 0111 302 mV (M2), 1000 302 mV (M2), 1001 301 mV (M2), 1010 301 mV (M1), 1011 299 mV (M3), 1100 295 mV (M3), 1101 292 mV (M4), 1110 289 mV (M4), 1111 285 mV (M3).

Misses: none.

## 7. tt_1v2_27c_wcs: tt, 1.2 V, 27 C, wcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 183 mV (M4) | 183 mV (M4) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.767 dB | 2.767 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.46 dB | 14.46 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -8.87 dB | -8.87 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9986 | 1.0000, 0.9986 | 0.95-1.05 |
| power (supply bench, run 2) | 16.67 mW | 16.67 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 13.91 mA | 13.91 mA | printed |
| power-down current, 10-12 us after en falls | 0.015 uA | 0.015 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 9.40 mA, 0001 9.71 mA, 0010 10.01 mA, 0011 10.31 mA, 0100 10.61 mA, 0101 10.91 mA, 0110 11.21 mA, 0111 11.51 mA, 1000 11.81 mA, 1001 12.11 mA, 1010 12.41 mA, 1011 12.71 mA, 1100 13.01 mA, 1101 13.31 mA, 1110 13.61 mA, 1111 13.91 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.977 dB, 0001 2.938 dB, 0010 2.901 dB, 0011 2.867 dB, 0100 2.834 dB, 0101 2.803 dB, 0110 2.773 dB, 0111 2.745 dB, 1000 2.718 dB, 1001 2.692 dB, 1010 2.668 dB, 1011 2.644 dB, 1100 2.622 dB, 1101 2.601 dB, 1110 2.580 dB, 1111 2.560 dB.

Least headroom of every code at the crossing: 0000 208 mV (M1), 0001 208 mV (M2), 0010 207 mV (M1), 0011 207 mV (M2), 0100 206 mV (M1), 0101 205 mV (M2), 0110 205 mV (M2), 0111 204 mV (M2), 1000 204 mV (M2), 1001 203 mV (M2), 1010 201 mV (M3), 1011 198 mV (M3), 1100 194 mV (M4), 1101 190 mV (M3), 1110 186 mV (M3), 1111 183 mV (M4).

Misses: none.

## 8. tt_1v2_27c_bcs: tt, 1.2 V, 27 C, bcs passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1011) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 179 mV (M3) | 146 mV (M5) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.916 dB | 2.845 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 13.41 dB | 13.87 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.69 dB | -9.58 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 19.75 mW | 21.60 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 16.44 mA | 17.99 mA | printed |
| power-down current, 10-12 us after en falls | 0.0148 uA | 0.0149 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 12.15 mA, 0001 12.55 mA, 0010 12.94 mA, 0011 13.33 mA, 0100 13.72 mA, 0101 14.11 mA, 0110 14.50 mA, 0111 14.89 mA, 1000 15.28 mA, 1001 15.67 mA, 1010 16.06 mA, 1011 16.44 mA, 1100 16.83 mA, 1101 17.22 mA, 1110 17.60 mA, 1111 17.99 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 3.010 dB, 0001 2.974 dB, 0010 2.940 dB, 0011 2.908 dB, 0100 2.878 dB, 0101 2.849 dB, 0110 2.822 dB, 0111 2.797 dB, 1000 2.773 dB, 1001 2.750 dB, 1010 2.728 dB, 1011 2.707 dB, 1100 2.687 dB, 1101 2.668 dB, 1110 2.650 dB, 1111 2.633 dB.

Least headroom of every code at the crossing: 0000 189 mV (M2), 0001 189 mV (M1), 0010 188 mV (M2), 0011 187 mV (M1), 0100 187 mV (M1), 0101 186 mV (M2), 0110 185 mV (M2), 0111 185 mV (M2), 1000 184 mV (M2), 1001 183 mV (M1), 1010 183 mV (M1), 1011 179 mV (M3), 1100 175 mV (M4), 1101 167 mV (M6), 1110 157 mV (M6), 1111 146 mV (M5).

Misses: none.

## 9. sf_1v2_27c_typ: sf, 1.2 V, 27 C, typ passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 174 mV (M6) | 174 mV (M6) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.791 dB | 2.791 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.25 dB | 14.25 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.28 dB | -9.28 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9997 | 1.0000, 0.9997 | 0.95-1.05 |
| power (supply bench, run 2) | 18.55 mW | 18.55 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.45 mA | 15.45 mA | printed |
| power-down current, 10-12 us after en falls | 0.0114 uA | 0.0114 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 10.44 mA, 0001 10.78 mA, 0010 11.11 mA, 0011 11.45 mA, 0100 11.79 mA, 0101 12.12 mA, 0110 12.46 mA, 0111 12.79 mA, 1000 13.13 mA, 1001 13.46 mA, 1010 13.79 mA, 1011 14.13 mA, 1100 14.46 mA, 1101 14.79 mA, 1110 15.12 mA, 1111 15.45 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.979 dB, 0001 2.941 dB, 0010 2.906 dB, 0011 2.873 dB, 0100 2.842 dB, 0101 2.812 dB, 0110 2.784 dB, 0111 2.757 dB, 1000 2.731 dB, 1001 2.707 dB, 1010 2.684 dB, 1011 2.662 dB, 1100 2.641 dB, 1101 2.621 dB, 1110 2.602 dB, 1111 2.583 dB.

Least headroom of every code at the crossing: 0000 208 mV (M2), 0001 207 mV (M2), 0010 206 mV (M1), 0011 206 mV (M2), 0100 205 mV (M1), 0101 205 mV (M2), 0110 204 mV (M2), 0111 203 mV (M1), 1000 203 mV (M2), 1001 202 mV (M2), 1010 202 mV (M3), 1011 198 mV (M4), 1100 194 mV (M4), 1101 190 mV (M3), 1110 184 mV (M5), 1111 174 mV (M6).

Misses: none.

## 10. fs_1v2_27c_typ: fs, 1.2 V, 27 C, typ passives

The figures at the held code and at 1111, with the row each is held to.

| figure | held (1111) | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 167 mV (M5) | 167 mV (M5) | >= 50 mV at the held code |
| NF max over 0.8-2.5 GHz | 2.794 dB | 2.794 dB | <= 3.5 dB at the held code |
| gain min over 0.8-2.5 GHz | 14.19 dB | 14.19 dB | >= 12 dB at the held code |
| S11 max over 0.8-2.5 GHz | -9.17 dB | -9.17 dB | <= -7 dB at the held code |
| start ratio (ramp, enable edge) | 1.0000, 0.9998 | 1.0000, 0.9998 | 0.95-1.05 |
| power (supply bench, run 2) | 18.88 mW | 18.88 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.73 mA | 15.73 mA | printed |
| power-down current, 10-12 us after en falls | 0.0305 uA | 0.0305 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Supply current of every code at the test condition: 0000 10.63 mA, 0001 10.97 mA, 0010 11.32 mA, 0011 11.66 mA, 0100 12.00 mA, 0101 12.34 mA, 0110 12.68 mA, 0111 13.02 mA, 1000 13.36 mA, 1001 13.70 mA, 1010 14.04 mA, 1011 14.38 mA, 1100 14.72 mA, 1101 15.05 mA, 1110 15.39 mA, 1111 15.73 mA.

Model NF at 1.5 GHz of every code at the test condition: 0000 2.985 dB, 0001 2.948 dB, 0010 2.912 dB, 0011 2.879 dB, 0100 2.848 dB, 0101 2.818 dB, 0110 2.790 dB, 0111 2.763 dB, 1000 2.737 dB, 1001 2.713 dB, 1010 2.690 dB, 1011 2.668 dB, 1100 2.646 dB, 1101 2.626 dB, 1110 2.607 dB, 1111 2.589 dB.

Least headroom of every code at the crossing: 0000 197 mV (M1), 0001 197 mV (M2), 0010 196 mV (M1), 0011 195 mV (M2), 0100 195 mV (M1), 0101 194 mV (M2), 0110 193 mV (M2), 0111 193 mV (M1), 1000 192 mV (M1), 1001 191 mV (M2), 1010 190 mV (M3), 1011 186 mV (M4), 1100 182 mV (M3), 1101 178 mV (M3), 1110 175 mV (M4), 1111 167 mV (M5).

Misses: none.
