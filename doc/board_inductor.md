# SIENCA: board inductor spread

Made by `make board` (sienca/board.py) at commit c56649e + uncommitted changes; core netlist: extracted (build/extracted/sienca_core.merged.spice).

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

## 3. The held code against L_IN

The held code at each corner and L_IN, with its predicted NF; where no code qualifies, the reason
stands in place of a code.

| corner | 14.4 nH | 16 nH | 17.6 nH |
|---|---|---|---|
| typical | 1111, model NF 2.602 dB | 1111, model NF 2.589 dB | 1111, model NF 2.579 dB |
| fast | 1010, model NF 2.740 dB | 1010, model NF 2.727 dB | 1010, model NF 2.717 dB |
| slow | 1111, model NF 2.565 dB | 1111, model NF 2.553 dB | 1111, model NF 2.543 dB |
