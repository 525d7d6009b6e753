# SIENCA: board inductor spread

Made by `make board` (sienca/board.py) at commit bf7baa2; core netlist: extracted (build/extracted/sienca_core.merged.spice).
The input inductors L_IN are board parts (benches/fixture.inc, Q = 10 at 0.8 and 2.5 GHz); the
specification's L_IN is nominal, so these runs are a record, not a row. Each line is one run of the trim
deck by hand with L_IN set by alterparam; NF in dB (source at 290 K), worst over 0.8-2.5 GHz and at
three points; S11 the worst and gain the least over the band.

| corner | L_IN | code | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | S11 max | gain min |
|---|---|---|---|---|---|---|---|---|
| typical | 14.4 nH | 1000 | 2.924 | 2.924 | 2.674 | 2.795 | -9.76 | 14.19 |
| typical | 14.4 nH | 1111 | 2.787 | 2.787 | 2.538 | 2.640 | -9.57 | 15.03 |
| typical | 16 nH | 1000 | 2.866 | 2.866 | 2.661 | 2.794 | -9.47 | 14.17 |
| typical | 16 nH | 1111 | 2.732 | 2.732 | 2.525 | 2.638 | -9.28 | 15.01 |
| typical | 17.6 nH | 1000 | 2.822 | 2.822 | 2.651 | 2.794 | -9.23 | 14.16 |
| typical | 17.6 nH | 1111 | 2.689 | 2.689 | 2.515 | 2.637 | -9.05 | 15.00 |
| fast | 14.4 nH | 1000 | 3.386 | 3.386 | 3.114 | 3.224 | -10.14 | 13.98 |
| fast | 14.4 nH | 1111 | 3.261 | 3.261 | 2.988 | 3.081 | -9.90 | 14.72 |
| fast | 16 nH | 1000 | 3.327 | 3.327 | 3.099 | 3.222 | -9.85 | 13.96 |
| fast | 16 nH | 1111 | 3.204 | 3.204 | 2.973 | 3.078 | -9.61 | 14.71 |
| fast | 17.6 nH | 1000 | 3.280 | 3.280 | 3.088 | 3.219 | -9.61 | 13.95 |
| fast | 17.6 nH | 1111 | 3.159 | 3.159 | 2.961 | 3.075 | -9.39 | 14.70 |
| slow | 14.4 nH | 1000 | 2.376 | 2.376 | 2.155 | 2.284 | -9.11 | 14.35 |
| slow | 14.4 nH | 1111 | 2.247 | 2.247 | 2.029 | 2.138 | -8.97 | 15.22 |
| slow | 16 nH | 1000 | 2.323 | 2.323 | 2.144 | 2.286 | -8.84 | 14.33 |
| slow | 16 nH | 1111 | 2.197 | 2.197 | 2.019 | 2.138 | -8.70 | 15.20 |
| slow | 17.6 nH | 1000 | 2.287 | 2.282 | 2.136 | 2.287 | -8.62 | 14.31 |
| slow | 17.6 nH | 1111 | 2.157 | 2.157 | 2.011 | 2.139 | -8.48 | 15.18 |
