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
| typical | extracted | 2.866 | 2.866 | 2.661 | 2.794 | 14.17 |
| typical | extracted, gate R in series | 2.898 | 2.898 | 2.692 | 2.827 | 14.17 |
| fast | extracted | 3.327 | 3.327 | 3.099 | 3.222 | 13.96 |
| fast | extracted, gate R in series | 3.370 | 3.370 | 3.143 | 3.267 | 13.97 |

Made by `make gate-r` at commit 7b788cc.

## 3. The device model's own gate resistance

The kit's sg13_lv_nmos carries a gate electrode resistance of its own (PSP's rg, from its gate-sheet parameters
and the finger geometry), in series with the gate in .ac and with its thermal noise in .noise; the table below gives
it, fingers in parallel, as the model bench prints it (`python -m sienca.modelbench typical --extracted` and
`fast --extracted` at commit af4206e: the same at both corners).

| device | rg of the kit's model (ohm) | drawn path, 27 C (ohm, section 1) |
|---|---|---|
| M1, M2 | 2.277 | 2.42 |
| M3, M4 | 0.179 | 0.22, 0.216 |
| M5, M6 | 1.927 | 2.82 |
| M7, M8 | 0.358 | 1.29 |

Every NF figure of the rows therefore already counts a gate resistance close to the fingers' own, and the record of
section 2, which adds the drawn path on top of it, counts the finger poly twice: its 3.370 dB at fast is an upper
bound, not the drawn core's figure (doc/design_review.rst R30). Section 2 is at code 1000, before the trim's pick
(code 1111 at every corner now).
