# Gate path resistance and NF

## 1. Gate path resistance of each device

The table below gives each device's gate path resistance, all its fingers in parallel, as
layout/sienca_core.py computes it from its own geometry (`python layout/sienca_core.py --gate-r`).

| device | R_g at 27 C (ohm) | R_g at 85 C (ohm) |
|---|---|---|
| M1 | 2.42 | 2.79 |
| M2 | 2.42 | 2.79 |
| M3 | 0.22 | 0.252 |
| M4 | 0.216 | 0.248 |
| M5 | 2.82 | 3.16 |
| M6 | 2.82 | 3.16 |
| M7 | 1.29 | 1.42 |
| M8 | 1.29 | 1.42 |

## 2. NF with the gate resistances in series

The table below compares the trim deck on the extracted core (build/extracted/sienca_core.merged.spice)
with the same deck on a copy that has each R_g in series with its device's gates (27 C values at
typical, 85 C at fast), at code 1000; NF in dB, worst over 0.8-2.5 GHz and at three points, gain the
least over the band.

| corner | netlist | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | gain min |
|---|---|---|---|---|---|---|
| typical | extracted | 2.943 | 2.943 | 2.743 | 2.897 | 13.32 |
| typical | extracted, gate R in series | 2.973 | 2.973 | 2.774 | 2.930 | 13.33 |
| fast | extracted | 3.407 | 3.407 | 3.187 | 3.328 | 13.12 |
| fast | extracted, gate R in series | 3.450 | 3.450 | 3.230 | 3.373 | 13.13 |

Made by `make gate-r` at commit 686f8f0.
