# SIENCA: corner crossings

Made by `make crossings` (sienca/crossings.py) at commit 3e3a13e, core netlist: schematic (netlist/sienca_core.sp).
Each crossing runs the trim command's deck once (all 16 codes: headroom, NF, gain, S11), and the supply
and off benches at trim 1000 and 1111, with the kit's MOS, res, cap and hbt corner sections named.
Outside CI; the figures are the schematic's unless the core line above says extracted.

## 1. Summary

Each crossing with the rows it misses (none: every row met), and the trim codes left with less than
50 mV of headroom (judged at 1000 only; a trim that picks by headroom must skip the others).

| crossing | process, vdd, temp, passives | misses | codes under the headroom |
|---|---|---|---|
| ss_1v08_85c_bcs | ss, 1.08 V, 85 C, bcs | none | 1100, 1101, 1110, 1111 |
| ff_1v08_85c_bcs | ff, 1.08 V, 85 C, bcs | none | 1001, 1010, 1011, 1100, 1101, 1110, 1111 |
| ff_1v32_m40c_bcs | ff, 1.32 V, -40 C, bcs | none | none |
| ss_1v32_m40c_wcs | ss, 1.32 V, -40 C, wcs | none | none |
| tt_1v2_27c_wcs | tt, 1.2 V, 27 C, wcs | none | none |
| tt_1v2_27c_bcs | tt, 1.2 V, 27 C, bcs | none | none |
| sf_1v2_27c_typ | sf, 1.2 V, 27 C, typ | none | none |
| fs_1v2_27c_typ | fs, 1.2 V, 27 C, typ | none | none |

## 2. ss_1v08_85c_bcs: ss, 1.08 V, 85 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 65 mV (M4) | 29 mV (M6) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 3.433 dB | 3.350 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 12.79 dB | 13.30 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.12 dB | -8.85 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 17.08 mW | 20.08 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.80 mA | 18.58 mA | printed |
| power-down current, 10-12 us after en falls | 0.0172 uA | 0.0176 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Least headroom of every code (trim run): 0000 106 mV (M3), 0001 101 mV (M3), 0010 96 mV (M3), 0011 90 mV (M3), 0100 85 mV (M4), 0101 80 mV (M4), 0110 75 mV (M4), 0111 70 mV (M4), 1000 65 mV (M4), 1001 60 mV (M3), 1010 56 mV (M4), 1011 51 mV (M3), 1100 46 mV (M3), 1101 42 mV (M4), 1110 37 mV (M4), 1111 29 mV (M6).

Misses: none.

## 3. ff_1v08_85c_bcs: ff, 1.08 V, 85 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 54 mV (M4) | -25 mV (M6) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 3.452 dB | 3.377 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 12.70 dB | 13.04 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -8.85 dB | -8.49 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 18.33 mW | 21.49 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 16.96 mA | 19.89 mA | printed |
| power-down current, 10-12 us after en falls | 0.65 uA | 0.659 uA | <= 10 uA |
| output level when off | 1.080 V | 1.080 V | printed |

Least headroom of every code (trim run): 0000 96 mV (M4), 0001 90 mV (M3), 0010 85 mV (M4), 0011 80 mV (M3), 0100 74 mV (M4), 0101 69 mV (M3), 0110 64 mV (M4), 0111 59 mV (M3), 1000 54 mV (M4), 1001 47 mV (M6), 1010 34 mV (M6), 1011 22 mV (M5), 1100 10 mV (M5), 1101 -2 mV (M5), 1110 -14 mV (M5), 1111 -25 mV (M6).

Misses: none.

## 4. ff_1v32_m40c_bcs: ff, 1.32 V, -40 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 208 mV (M4) | 180 mV (M4) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.460 dB | 2.353 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.42 dB | 14.25 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -8.88 dB | -8.72 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 19.92 mW | 23.48 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.08 mA | 17.78 mA | printed |
| power-down current, 10-12 us after en falls | 0.0234 uA | 0.0236 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Least headroom of every code (trim run): 0000 245 mV (M4), 0001 240 mV (M4), 0010 235 mV (M3), 0011 231 mV (M3), 0100 226 mV (M4), 0101 222 mV (M4), 0110 217 mV (M4), 0111 213 mV (M3), 1000 208 mV (M4), 1001 204 mV (M3), 1010 200 mV (M4), 1011 196 mV (M3), 1100 192 mV (M4), 1101 188 mV (M3), 1110 184 mV (M4), 1111 180 mV (M4).

Misses: none.

## 5. ss_1v32_m40c_wcs: ss, 1.32 V, -40 C, wcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 258 mV (M4) | 234 mV (M3) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.390 dB | 2.261 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.94 dB | 14.81 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -8.60 dB | -8.45 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9987 | 1.0000, 0.9990 | 0.95-1.05 |
| power (supply bench, run 2) | 14.01 mW | 16.53 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 10.62 mA | 12.53 mA | printed |
| power-down current, 10-12 us after en falls | 0.00338 uA | 0.00339 uA | <= 10 uA |
| output level when off | 1.320 V | 1.320 V | printed |

Least headroom of every code (trim run): 0000 290 mV (M4), 0001 286 mV (M4), 0010 282 mV (M3), 0011 277 mV (M4), 0100 273 mV (M3), 0101 270 mV (M4), 0110 266 mV (M3), 0111 262 mV (M4), 1000 258 mV (M4), 1001 255 mV (M4), 1010 251 mV (M4), 1011 247 mV (M4), 1100 244 mV (M3), 1101 240 mV (M4), 1110 237 mV (M4), 1111 234 mV (M3).

Misses: none.

## 6. tt_1v2_27c_wcs: tt, 1.2 V, 27 C, wcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 160 mV (M4) | 132 mV (M3) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.909 dB | 2.768 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.68 dB | 14.50 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -8.60 dB | -8.41 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9990 | 1.0000, 0.9992 | 0.95-1.05 |
| power (supply bench, run 2) | 14.55 mW | 17.13 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 12.13 mA | 14.28 mA | printed |
| power-down current, 10-12 us after en falls | 0.0148 uA | 0.015 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 195 mV (M3), 0001 190 mV (M3), 0010 185 mV (M4), 0011 181 mV (M4), 0100 176 mV (M3), 0101 172 mV (M3), 0110 168 mV (M4), 0111 164 mV (M4), 1000 160 mV (M4), 1001 156 mV (M3), 1010 152 mV (M3), 1011 148 mV (M3), 1100 144 mV (M4), 1101 140 mV (M3), 1110 136 mV (M4), 1111 132 mV (M3).

Misses: none.

## 7. tt_1v2_27c_bcs: tt, 1.2 V, 27 C, bcs passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 142 mV (M4) | 104 mV (M6) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.990 dB | 2.875 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.17 dB | 13.93 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -9.12 dB | -8.91 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 1.0000 | 1.0000, 1.0000 | 0.95-1.05 |
| power (supply bench, run 2) | 18.83 mW | 22.18 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 15.68 mA | 18.47 mA | printed |
| power-down current, 10-12 us after en falls | 0.0148 uA | 0.015 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 181 mV (M4), 0001 176 mV (M3), 0010 170 mV (M3), 0011 165 mV (M4), 0100 161 mV (M4), 0101 156 mV (M3), 0110 151 mV (M3), 0111 146 mV (M3), 1000 142 mV (M4), 1001 137 mV (M4), 1010 133 mV (M4), 1011 129 mV (M4), 1100 124 mV (M4), 1101 120 mV (M3), 1110 115 mV (M5), 1111 104 mV (M6).

Misses: none.

## 8. sf_1v2_27c_typ: sf, 1.2 V, 27 C, typ passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 161 mV (M4) | 132 mV (M3) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.932 dB | 2.804 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.53 dB | 14.33 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -8.94 dB | -8.74 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9998 | 1.0000, 0.9998 | 0.95-1.05 |
| power (supply bench, run 2) | 16.15 mW | 19.03 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 13.46 mA | 15.85 mA | printed |
| power-down current, 10-12 us after en falls | 0.0096 uA | 0.0102 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 197 mV (M4), 0001 192 mV (M4), 0010 187 mV (M3), 0011 183 mV (M4), 0100 178 mV (M4), 0101 174 mV (M4), 0110 169 mV (M3), 0111 165 mV (M4), 1000 161 mV (M4), 1001 156 mV (M4), 1010 152 mV (M4), 1011 148 mV (M4), 1100 144 mV (M3), 1101 140 mV (M3), 1110 136 mV (M3), 1111 132 mV (M3).

Misses: none.

## 9. fs_1v2_27c_typ: fs, 1.2 V, 27 C, typ passives

The figures at trim 1000 and 1111, with the row each is held to.

| figure | 1000 | 1111 | row |
|---|---|---|---|
| least V_DS - V_DSsat of M1-M8 | 149 mV (M4) | 120 mV (M4) | >= 50 mV at 1000 |
| NF max over 0.8-2.5 GHz | 2.937 dB | 2.809 dB | <= 3.5 dB |
| gain min over 0.8-2.5 GHz | 13.43 dB | 14.23 dB | >= 12 dB |
| S11 max over 0.8-2.5 GHz | -8.78 dB | -8.58 dB | <= -7 dB |
| start ratio (ramp, enable edge) | 1.0000, 0.9998 | 1.0000, 0.9999 | 0.95-1.05 |
| power (supply bench, run 2) | 16.46 mW | 19.38 mW | printed (limit at typical only) |
| supply current at the operating point (trim bench) | 13.71 mA | 16.14 mA | printed |
| power-down current, 10-12 us after en falls | 0.0314 uA | 0.0314 uA | <= 10 uA |
| output level when off | 1.200 V | 1.200 V | printed |

Least headroom of every code (trim run): 0000 185 mV (M4), 0001 180 mV (M4), 0010 176 mV (M4), 0011 171 mV (M4), 0100 166 mV (M3), 0101 162 mV (M4), 0110 157 mV (M3), 0111 153 mV (M3), 1000 149 mV (M4), 1001 145 mV (M4), 1010 140 mV (M4), 1011 136 mV (M4), 1100 132 mV (M4), 1101 128 mV (M3), 1110 124 mV (M4), 1111 120 mV (M4).

Misses: none.
