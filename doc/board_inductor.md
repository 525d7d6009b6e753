# SIENCA: board inductor spread

Made by `make board` (sienca/board.py) at commit a9ab1ee; core netlist: extracted (build/extracted/sienca_core.merged.spice).

## 1. Runs

The input inductors L_IN are board parts (benches/fixture.inc, Q = 10 at 0.8 and 2.5 GHz); the
specification's L_IN is nominal, so these runs are a record, not a row. Each corner and L_IN is one run
of the trim deck by hand with L_IN set by alterparam (all 16 codes, and the noise model, sienca/model.py,
at each code's operating point); the model's pick is trim.pick on that run: the code of least model NF
at 1.5 GHz among the codes with 50 mV of headroom.

## 2. NF, S11 and gain at codes 1000 and 1111 and at the model's pick

Each run at codes 1000 and 1111 and at the code the model picks from it. Model NF is the noise model's
at 1.5 GHz; the other NF are the transistor figures in dB (source at 290 K), worst over 0.8-2.5 GHz and
at three points; S11 the worst and gain the least over the band; headroom the least V_DS - V_DSsat of
M1-M8. A run without a pick has no pick row (section 3).

| corner | L_IN | code | model NF 1.5 GHz | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | S11 max | gain min | least headroom |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 14.4 nH | 1000 | 2.668 | 2.924 | 2.924 | 2.674 | 2.795 | -9.76 | 14.19 | 170 mV (M1) |
| typical | 14.4 nH | 1111 | 2.533 | 2.787 | 2.787 | 2.538 | 2.640 | -9.57 | 15.03 | 137 mV (M6) |
| typical | 14.4 nH | 1111 (pick) | 2.533 | 2.787 | 2.787 | 2.538 | 2.640 | -9.57 | 15.03 | 137 mV (M6) |
| typical | 16 nH | 1000 | 2.657 | 2.866 | 2.866 | 2.661 | 2.794 | -9.47 | 14.17 | 170 mV (M1) |
| typical | 16 nH | 1111 | 2.522 | 2.732 | 2.732 | 2.525 | 2.638 | -9.28 | 15.01 | 137 mV (M5) |
| typical | 16 nH | 1111 (pick) | 2.522 | 2.732 | 2.732 | 2.525 | 2.638 | -9.28 | 15.01 | 137 mV (M5) |
| typical | 17.6 nH | 1000 | 2.648 | 2.822 | 2.822 | 2.651 | 2.794 | -9.23 | 14.16 | 170 mV (M1) |
| typical | 17.6 nH | 1111 | 2.512 | 2.689 | 2.689 | 2.515 | 2.637 | -9.05 | 15.00 | 137 mV (M6) |
| typical | 17.6 nH | 1111 (pick) | 2.512 | 2.689 | 2.689 | 2.515 | 2.637 | -9.05 | 15.00 | 137 mV (M6) |
| fast | 14.4 nH | 1000 | 3.109 | 3.386 | 3.386 | 3.114 | 3.224 | -10.14 | 13.98 | 160 mV (M3) |
| fast | 14.4 nH | 1111 | 2.984 | 3.261 | 3.261 | 2.988 | 3.081 | -9.90 | 14.72 | 101 mV (M6) |
| fast | 14.4 nH | 1111 (pick) | 2.984 | 3.261 | 3.261 | 2.988 | 3.081 | -9.90 | 14.72 | 101 mV (M6) |
| fast | 16 nH | 1000 | 3.096 | 3.327 | 3.327 | 3.099 | 3.222 | -9.85 | 13.96 | 160 mV (M3) |
| fast | 16 nH | 1111 | 2.971 | 3.204 | 3.204 | 2.973 | 3.078 | -9.61 | 14.71 | 102 mV (M6) |
| fast | 16 nH | 1111 (pick) | 2.971 | 3.204 | 3.204 | 2.973 | 3.078 | -9.61 | 14.71 | 102 mV (M6) |
| fast | 17.6 nH | 1000 | 3.086 | 3.280 | 3.280 | 3.088 | 3.219 | -9.61 | 13.95 | 160 mV (M4) |
| fast | 17.6 nH | 1111 | 2.960 | 3.159 | 3.159 | 2.961 | 3.075 | -9.39 | 14.70 | 102 mV (M6) |
| fast | 17.6 nH | 1111 (pick) | 2.960 | 3.159 | 3.159 | 2.961 | 3.075 | -9.39 | 14.70 | 102 mV (M6) |
| slow | 14.4 nH | 1000 | 2.149 | 2.376 | 2.376 | 2.155 | 2.284 | -9.11 | 14.35 | 166 mV (M1) |
| slow | 14.4 nH | 1111 | 2.025 | 2.247 | 2.247 | 2.029 | 2.138 | -8.97 | 15.22 | 145 mV (M4) |
| slow | 14.4 nH | 1111 (pick) | 2.025 | 2.247 | 2.247 | 2.029 | 2.138 | -8.97 | 15.22 | 145 mV (M4) |
| slow | 16 nH | 1000 | 2.141 | 2.323 | 2.323 | 2.144 | 2.286 | -8.84 | 14.33 | 166 mV (M2) |
| slow | 16 nH | 1111 | 2.015 | 2.197 | 2.197 | 2.019 | 2.138 | -8.70 | 15.20 | 145 mV (M4) |
| slow | 16 nH | 1111 (pick) | 2.015 | 2.197 | 2.197 | 2.019 | 2.138 | -8.70 | 15.20 | 145 mV (M4) |
| slow | 17.6 nH | 1000 | 2.134 | 2.287 | 2.282 | 2.136 | 2.287 | -8.62 | 14.31 | 166 mV (M2) |
| slow | 17.6 nH | 1111 | 2.008 | 2.157 | 2.157 | 2.011 | 2.139 | -8.48 | 15.18 | 145 mV (M3) |
| slow | 17.6 nH | 1111 (pick) | 2.008 | 2.157 | 2.157 | 2.011 | 2.139 | -8.48 | 15.18 | 145 mV (M3) |

## 3. The pick against L_IN

The model's pick at each corner and L_IN, with its predicted NF; where no code keeps the headroom,
the reason stands in place of a code.

| corner | 14.4 nH | 16 nH | 17.6 nH |
|---|---|---|---|
| typical | 1111, model NF 2.533 dB | 1111, model NF 2.522 dB | 1111, model NF 2.512 dB |
| fast | 1111, model NF 2.984 dB | 1111, model NF 2.971 dB | 1111, model NF 2.960 dB |
| slow | 1111, model NF 2.025 dB | 1111, model NF 2.015 dB | 1111, model NF 2.008 dB |
