# SIENCA: corner crossings

Made by `make crossings` (sienca/crossings.py) at commit a9ab1ee, core netlist: extracted (build/extracted/sienca_core.merged.spice).
Each crossing runs the trim command's deck once (all 16 codes: headroom, NF, gain, S11, and the noise
model, sienca/model.py, at each code's operating point), takes the model's pick from that run
(trim.pick: the code of least model NF at 1.5 GHz among the codes with 50 mV of headroom), and runs
the supply and off benches at trim 1000 and 1111, with the kit's MOS, res, cap and hbt corner sections
named. Outside CI; the core is the one the line above names, the other blocks are their schematics.

## 1. Summary

Each crossing with the rows it misses (none: every row met; the pick is judged on NF, gain, S11 and
headroom, and a crossing where no code keeps 50 mV misses it), the trim codes left with less than
50 mV of headroom (judged at 1000 only; the pick skips them), the model's pick with its predicted
NF at 1.5 GHz, and the power at 1111, a record: the power row holds at typical with typical passives, while
the constant-gm bias's current follows 1/R_S^2, so bcs passives (rppd 10 % low) raise it.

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

## 2. The model's pick

At each crossing, the code the model picks from that crossing's trim run, its predicted NF (model NF)
and the picked code's transistor figures from the same run: NF at 1.5 GHz, NF max, gain min and S11 max
over 0.8-2.5 GHz, and the least V_DS - V_DSsat of M1-M8. Where no code keeps the headroom the reason
stands in place of a code.

| crossing | picked code | model NF 1.5 GHz | NF 1.5 GHz | NF max | gain min | S11 max | least headroom |
|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | 1101 | 3.007 dB | 3.012 dB | 3.246 dB | 13.96 dB | -9.42 dB | 53 mV (M3) |
| ff_1v08_85c_bcs | 1010 | 3.065 dB | 3.070 dB | 3.297 dB | 13.66 dB | -9.38 dB | 54 mV (M6) |
| ff_1v32_m40c_bcs | 1111 | 2.104 dB | 2.103 dB | 2.283 dB | 15.00 dB | -9.61 dB | 202 mV (M3) |
| ss_1v32_m40c_wcs | 1111 | 2.033 dB | 2.036 dB | 2.213 dB | 15.54 dB | -9.00 dB | 255 mV (M3) |
| tt_1v2_27c_wcs | 1111 | 2.489 dB | 2.494 dB | 2.700 dB | 15.28 dB | -8.92 dB | 152 mV (M3) |
| tt_1v2_27c_bcs | 1111 | 2.570 dB | 2.572 dB | 2.784 dB | 14.67 dB | -9.64 dB | 116 mV (M6) |
| sf_1v2_27c_typ | 1111 | 2.517 dB | 2.520 dB | 2.728 dB | 15.07 dB | -9.34 dB | 147 mV (M6) |
| fs_1v2_27c_typ | 1111 | 2.522 dB | 2.525 dB | 2.730 dB | 15.00 dB | -9.22 dB | 138 mV (M5) |

## 3. ss_1v08_85c_bcs: ss, 1.08 V, 85 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 76 mV (M1) | 43 mV (M4) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 3.322 dB | 3.224 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.50 dB | 14.08 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.60 dB | -9.34 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 17.01 mW | 20.01 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.74 mA | 18.52 mA | printed |
| power-down current, 10-12 us after en falls | 0.0167 uA | 0.0171 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Least headroom of every code (trim run): 0000 83 mV (M2), 0001 82 mV (M2), 0010 81 mV (M2), 0011 80 mV (M1), 0100 79 mV (M2), 0101 79 mV (M1), 0110 78 mV (M1), 0111 77 mV (M1), 1000 76 mV (M1), 1001 71 mV (M3), 1010 67 mV (M4), 1011 62 mV (M3), 1100 57 mV (M4), 1101 53 mV (M3), 1110 48 mV (M4), 1111 43 mV (M4).

Model NF at 1.5 GHz of every code (trim run): 0000 3.296 dB, 0001 3.262 dB, 0010 3.231 dB, 0011 3.202 dB, 0100 3.175 dB, 0101 3.150 dB, 0110 3.127 dB, 0111 3.105 dB, 1000 3.085 dB, 1001 3.067 dB, 1010 3.050 dB, 1011 3.034 dB, 1100 3.020 dB, 1101 3.007 dB, 1110 2.996 dB, 1111 2.985 dB.

The model's pick: 1101, model NF 3.007 dB.

Misses: none.

## 4. ff_1v08_85c_bcs: ff, 1.08 V, 85 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 70 mV (M4) | -7 mV (M6) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 3.330 dB | 3.236 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.48 dB | 13.91 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.47 dB | -9.10 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 18.27 mW | 21.44 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 16.91 mA | 19.84 mA | printed |
| power-down current, 10-12 us after en falls | 0.64 uA | 0.65 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Least headroom of every code (trim run): 0000 79 mV (M2), 0001 78 mV (M1), 0010 77 mV (M1), 0011 76 mV (M1), 0100 75 mV (M1), 0101 74 mV (M2), 0110 73 mV (M1), 0111 72 mV (M1), 1000 70 mV (M4), 1001 65 mV (M3), 1010 54 mV (M6), 1011 41 mV (M6), 1100 29 mV (M5), 1101 17 mV (M6), 1110 5 mV (M5), 1111 -7 mV (M6).

Model NF at 1.5 GHz of every code (trim run): 0000 3.304 dB, 0001 3.272 dB, 0010 3.241 dB, 0011 3.213 dB, 0100 3.187 dB, 0101 3.163 dB, 0110 3.140 dB, 0111 3.119 dB, 1000 3.100 dB, 1001 3.082 dB, 1010 3.065 dB, 1011 3.050 dB, 1100 3.036 dB, 1101 3.024 dB, 1110 3.013 dB, 1111 3.003 dB.

The model's pick: 1010, model NF 3.065 dB.

Misses: none.

## 5. ff_1v32_m40c_bcs: ff, 1.32 V, -40 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 226 mV (M1) | 202 mV (M3) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.395 dB | 2.283 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 14.13 dB | 15.00 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.77 dB | -9.61 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 19.92 mW | 23.50 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.08 mA | 17.79 mA | printed |
| power-down current, 10-12 us after en falls | 0.022 uA | 0.0222 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Least headroom of every code (trim run): 0000 231 mV (M2), 0001 230 mV (M2), 0010 230 mV (M1), 0011 229 mV (M2), 0100 229 mV (M2), 0101 228 mV (M2), 0110 228 mV (M1), 0111 227 mV (M2), 1000 226 mV (M1), 1001 226 mV (M1), 1010 222 mV (M3), 1011 218 mV (M3), 1100 214 mV (M3), 1101 210 mV (M4), 1110 206 mV (M3), 1111 202 mV (M3).

Model NF at 1.5 GHz of every code (trim run): 0000 2.408 dB, 0001 2.379 dB, 0010 2.352 dB, 0011 2.326 dB, 0100 2.302 dB, 0101 2.279 dB, 0110 2.257 dB, 0111 2.237 dB, 1000 2.217 dB, 1001 2.198 dB, 1010 2.181 dB, 1011 2.164 dB, 1100 2.148 dB, 1101 2.132 dB, 1110 2.118 dB, 1111 2.104 dB.

The model's pick: 1111, model NF 2.104 dB.

Misses: none.

## 6. ss_1v32_m40c_wcs: ss, 1.32 V, -40 C, wcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 276 mV (M2) | 255 mV (M3) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.344 dB | 2.213 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 14.64 dB | 15.54 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.13 dB | -9.00 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9990 | 1.0000, 0.9991 | 0.95-1.05 |
| power (supply bench, run 2) | 14.00 mW | 16.53 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 10.61 mA | 12.53 mA | printed |
| power-down current, 10-12 us after en falls | 0.00283 uA | 0.00285 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Least headroom of every code (trim run): 0000 280 mV (M2), 0001 279 mV (M2), 0010 279 mV (M1), 0011 278 mV (M2), 0100 278 mV (M1), 0101 278 mV (M2), 0110 277 mV (M2), 0111 277 mV (M1), 1000 276 mV (M2), 1001 276 mV (M1), 1010 273 mV (M4), 1011 269 mV (M4), 1100 266 mV (M4), 1101 262 mV (M4), 1110 259 mV (M4), 1111 255 mV (M3).

Model NF at 1.5 GHz of every code (trim run): 0000 2.377 dB, 0001 2.345 dB, 0010 2.314 dB, 0011 2.286 dB, 0100 2.258 dB, 0101 2.233 dB, 0110 2.208 dB, 0111 2.185 dB, 1000 2.162 dB, 1001 2.141 dB, 1010 2.121 dB, 1011 2.102 dB, 1100 2.084 dB, 1101 2.066 dB, 1110 2.049 dB, 1111 2.033 dB.

The model's pick: 1111, model NF 2.033 dB.

Misses: none.

## 7. tt_1v2_27c_wcs: tt, 1.2 V, 27 C, wcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 179 mV (M1) | 152 mV (M3) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.844 dB | 2.700 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 14.41 dB | 15.28 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.09 dB | -8.92 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9991 | 1.0000, 0.9992 | 0.95-1.05 |
| power (supply bench, run 2) | 14.53 mW | 17.12 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 12.11 mA | 14.27 mA | printed |
| power-down current, 10-12 us after en falls | 0.0139 uA | 0.014 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 184 mV (M2), 0001 184 mV (M1), 0010 183 mV (M1), 0011 182 mV (M1), 0100 182 mV (M1), 0101 181 mV (M1), 0110 180 mV (M2), 0111 179 mV (M2), 1000 179 mV (M1), 1001 175 mV (M4), 1010 171 mV (M3), 1011 167 mV (M4), 1100 163 mV (M3), 1101 159 mV (M4), 1110 155 mV (M4), 1111 152 mV (M3).

Model NF at 1.5 GHz of every code (trim run): 0000 2.872 dB, 0001 2.836 dB, 0010 2.802 dB, 0011 2.770 dB, 0100 2.739 dB, 0101 2.711 dB, 0110 2.683 dB, 0111 2.657 dB, 1000 2.632 dB, 1001 2.609 dB, 1010 2.586 dB, 1011 2.565 dB, 1100 2.545 dB, 1101 2.525 dB, 1110 2.507 dB, 1111 2.489 dB.

The model's pick: 1111, model NF 2.489 dB.

Misses: none.

## 8. tt_1v2_27c_bcs: tt, 1.2 V, 27 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 159 mV (M1) | 116 mV (M6) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.906 dB | 2.784 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.86 dB | 14.67 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.84 dB | -9.64 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 18.81 mW | 22.16 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.66 mA | 18.46 mA | printed |
| power-down current, 10-12 us after en falls | 0.0137 uA | 0.0139 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 165 mV (M1), 0001 164 mV (M1), 0010 163 mV (M1), 0011 163 mV (M1), 0100 162 mV (M2), 0101 161 mV (M1), 0110 161 mV (M1), 0111 160 mV (M2), 1000 159 mV (M1), 1001 156 mV (M3), 1010 152 mV (M4), 1011 147 mV (M4), 1100 143 mV (M3), 1101 139 mV (M4), 1110 127 mV (M5), 1111 116 mV (M6).

Model NF at 1.5 GHz of every code (trim run): 0000 2.912 dB, 0001 2.879 dB, 0010 2.848 dB, 0011 2.819 dB, 0100 2.791 dB, 0101 2.765 dB, 0110 2.741 dB, 0111 2.717 dB, 1000 2.695 dB, 1001 2.675 dB, 1010 2.655 dB, 1011 2.636 dB, 1100 2.618 dB, 1101 2.602 dB, 1110 2.586 dB, 1111 2.570 dB.

The model's pick: 1111, model NF 2.570 dB.

Misses: none.

## 9. sf_1v2_27c_typ: sf, 1.2 V, 27 C, typ passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 178 mV (M2) | 147 mV (M6) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.862 dB | 2.728 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 14.22 dB | 15.07 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.52 dB | -9.34 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9998 | 1.0000, 0.9999 | 0.95-1.05 |
| power (supply bench, run 2) | 16.13 mW | 19.02 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 13.43 mA | 15.84 mA | printed |
| power-down current, 10-12 us after en falls | 0.00893 uA | 0.00953 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 183 mV (M2), 0001 183 mV (M1), 0010 182 mV (M2), 0011 181 mV (M1), 0100 181 mV (M2), 0101 180 mV (M2), 0110 179 mV (M2), 0111 179 mV (M1), 1000 178 mV (M2), 1001 175 mV (M4), 1010 171 mV (M3), 1011 167 mV (M4), 1100 163 mV (M4), 1101 159 mV (M4), 1110 155 mV (M3), 1111 147 mV (M6).

Model NF at 1.5 GHz of every code (trim run): 0000 2.880 dB, 0001 2.845 dB, 0010 2.813 dB, 0011 2.782 dB, 0100 2.753 dB, 0101 2.725 dB, 0110 2.699 dB, 0111 2.675 dB, 1000 2.651 dB, 1001 2.629 dB, 1010 2.608 dB, 1011 2.588 dB, 1100 2.569 dB, 1101 2.551 dB, 1110 2.533 dB, 1111 2.517 dB.

The model's pick: 1111, model NF 2.517 dB.

Misses: none.

## 10. fs_1v2_27c_typ: fs, 1.2 V, 27 C, typ passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 168 mV (M1) | 138 mV (M5) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.864 dB | 2.730 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 14.16 dB | 15.00 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.41 dB | -9.22 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9999 | 1.0000, 0.9999 | 0.95-1.05 |
| power (supply bench, run 2) | 16.44 mW | 19.36 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 13.69 mA | 16.13 mA | printed |
| power-down current, 10-12 us after en falls | 0.0304 uA | 0.0303 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 173 mV (M2), 0001 172 mV (M1), 0010 172 mV (M1), 0011 171 mV (M1), 0100 170 mV (M2), 0101 170 mV (M2), 0110 169 mV (M2), 0111 168 mV (M1), 1000 168 mV (M1), 1001 164 mV (M4), 1010 160 mV (M4), 1011 156 mV (M4), 1100 151 mV (M3), 1101 147 mV (M3), 1110 143 mV (M4), 1111 138 mV (M5).

Model NF at 1.5 GHz of every code (trim run): 0000 2.884 dB, 0001 2.849 dB, 0010 2.817 dB, 0011 2.786 dB, 0100 2.757 dB, 0101 2.730 dB, 0110 2.704 dB, 0111 2.680 dB, 1000 2.656 dB, 1001 2.634 dB, 1010 2.613 dB, 1011 2.593 dB, 1100 2.574 dB, 1101 2.556 dB, 1110 2.538 dB, 1111 2.522 dB.

The model's pick: 1111, model NF 2.522 dB.

Misses: none.
