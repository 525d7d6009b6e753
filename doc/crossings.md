# SIENCA: corner crossings

Made by `make crossings` (sienca/crossings.py) at commit 7459614, core netlist: extracted (build/extracted/sienca_core.merged.spice).
Each crossing runs the trim command's deck once (all 16 codes: headroom, NF, gain, S11), and the supply
and off benches at trim 1000 and 1111, with the kit's MOS, res, cap and hbt corner sections named.
Outside CI; the core is the one the line above names, the other blocks are their schematics.

## 1. Summary

Each crossing with the rows it misses (none: every row met), the trim codes left with less than
50 mV of headroom (judged at 1000 only; a trim that picks by headroom must skip the others),
and the power at 1111, a record: the power row holds at typical with typical passives, while the
constant-gm bias's current follows 1/R_S^2, so bcs passives (rppd 10 % low) raise it.

| crossing | process, vdd, temp, passives | misses | codes under the headroom | power at 1111 |
|---|---|---|---|---|
| ss_1v08_85c_bcs | ss, 1.08 V, 85 C, bcs | none | 1110, 1111 | 20.01 mW |
| ff_1v08_85c_bcs | ff, 1.08 V, 85 C, bcs | none | 1011, 1100, 1101, 1110, 1111 | 21.44 mW |
| ff_1v32_m40c_bcs | ff, 1.32 V, -40 C, bcs | none | none | 23.50 mW |
| ss_1v32_m40c_wcs | ss, 1.32 V, -40 C, wcs | none | none | 16.53 mW |
| tt_1v2_27c_wcs | tt, 1.2 V, 27 C, wcs | none | none | 17.12 mW |
| tt_1v2_27c_bcs | tt, 1.2 V, 27 C, bcs | none | none | 22.16 mW |
| sf_1v2_27c_typ | sf, 1.2 V, 27 C, typ | none | none | 19.02 mW |
| fs_1v2_27c_typ | fs, 1.2 V, 27 C, typ | none | none | 19.36 mW |

## 2. ss_1v08_85c_bcs: ss, 1.08 V, 85 C, bcs passives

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

Misses: none.

## 3. ff_1v08_85c_bcs: ff, 1.08 V, 85 C, bcs passives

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

Misses: none.

## 4. ff_1v32_m40c_bcs: ff, 1.32 V, -40 C, bcs passives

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

Misses: none.

## 5. ss_1v32_m40c_wcs: ss, 1.32 V, -40 C, wcs passives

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

Misses: none.

## 6. tt_1v2_27c_wcs: tt, 1.2 V, 27 C, wcs passives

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

Misses: none.

## 7. tt_1v2_27c_bcs: tt, 1.2 V, 27 C, bcs passives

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

Misses: none.

## 8. sf_1v2_27c_typ: sf, 1.2 V, 27 C, typ passives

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

Misses: none.

## 9. fs_1v2_27c_typ: fs, 1.2 V, 27 C, typ passives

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

Misses: none.
