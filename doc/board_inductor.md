# SIENCA: board inductor spread

Made by `make board` (sienca/board.py) at commit 0813ac6 + uncommitted changes; core netlist: extracted (build/extracted/sienca_core.merged.spice).

## 1. Runs

The input inductors L_IN are board parts (benches/fixture.inc, Q = 10 at 0.8 and 2.5 GHz); the
specification's L_IN is nominal, so these runs are a record, not a row. Each corner and L_IN is one run
of the trim deck by hand with L_IN set by alterparam: the 16 codes at the test condition (the corner's
process and passives at 1.2 V and 27 C, the noise model sienca/model.py at each code), which gives
the held code (trim.pick: least model NF at 1.5 GHz among the codes drawing at most 16.5 mA),
then the 16 codes at the corner's own supply and temperature, where each code's figures are read.

## 2. NF, S11 and gain at codes 1000 and 1111 and at the held code

Each run at codes 1000 and 1111 and at the code it holds. Model NF is the noise model's at 1.5 GHz at the
test condition; the other NF are the transistor figures at the corner in dB (source at 290 K), worst over
0.8-2.5 GHz and at three points; S11 the worst and gain the least over the band; headroom the least
V_DS - V_DSsat of M1-M8. A run without a held code has no held row (section 3).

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

## 3. The held code against L_IN

The held code at each corner and L_IN, with its predicted NF; where no code qualifies, the reason
stands in place of a code.

| corner | 18 nH | 20 nH | 22 nH |
|---|---|---|---|
| typical | 1111, model NF 2.571 dB | 1111, model NF 2.560 dB | 1111, model NF 2.552 dB |
| fast | 1010, model NF 2.704 dB | 1010, model NF 2.693 dB | 1010, model NF 2.683 dB |
| slow | 1111, model NF 2.536 dB | 1111, model NF 2.526 dB | 1111, model NF 2.519 dB |
