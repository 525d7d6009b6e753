# Gate path resistance: the drawn gate resistors of every bench

Every bench simulates build/extracted/sienca_core.merged.spice, which `make extract` writes with each of
M1-M8's drawn gate path resistances in series with its gates (sienca/gate_path.py): the lateral path from
the gate net's pin to the channel (finger poly, heads, contacts, vias and metal) that layout/sienca_core.py
solves from its own drawing, gate_resistance(). Each member of a group gets R_group W_group / W_member.
Each resistor is written at 27 C, ngspice's tnom in signoff's runs and in the project's (neither sets
one), with tc1 and tc2 through the layout's figures at -40, 27 and 85 C: each part of the path is linear
in T (silicided poly 3100 ppm/K, metal 3500 ppm/K, contacts and vias none), but their network is not
quite (contacts in parallel with poly): one tc1 through 27 and 85 C misses -40 C by 0.05 % (M1) to 0.4 %
(M7, M8); tc2 takes that up, and ngspice's values equal the layout's at all three (section 1).

## 1. Each device's resistance, all its fingers in parallel (ohm)

Layout: gate_resistance() at each temperature. Netlist: the series resistors as the check reads them,
r (1 + tc1 dT + tc2 dT^2). ngspice: the netlist's resistor lines as written, 1 A into each group's, an op
run at each temperature (option temp after reset, as the trim deck sets its phases; TNOM = 27 C in its log).

| device | layout -40 C | layout 27 C | layout 85 C | ngspice -40 C | ngspice 27 C | ngspice 85 C |
|---|---|---|---|---|---|---|
| M1 | 1.9845 | 2.4152 | 2.7871 | 1.9845 | 2.4152 | 2.7871 |
| M2 | 1.9852 | 2.4162 | 2.7883 | 1.9852 | 2.4162 | 2.7883 |
| M3 | 0.1826 | 0.2198 | 0.2519 | 0.1826 | 0.2198 | 0.2519 |
| M4 | 0.1796 | 0.2164 | 0.2482 | 0.1796 | 0.2164 | 0.2482 |
| M5 | 2.4261 | 2.8238 | 3.1630 | 2.4261 | 2.8238 | 3.1630 |
| M6 | 2.4260 | 2.8237 | 3.1629 | 2.4260 | 2.8237 | 3.1629 |
| M7 | 1.1480 | 1.2940 | 1.4164 | 1.1480 | 1.2940 | 1.4164 |
| M8 | 1.1479 | 1.2938 | 1.4162 | 1.1479 | 1.2938 | 1.4162 |

Largest difference of ngspice's against the layout's: 2.0e-06 (relative); of the
netlist's: 2.0e-06.

## 2. NF with the drawn gate resistors and without

The trim procedure (sienca/trim.py) by hand at each corner's own supply and temperature on the merged
extraction, at the code it holds; then the same code on a copy with the series resistors taken out
(gate_path.strip, build/gate_r/). NF in dB, worst over 0.8-2.5 GHz and at three points; gain in dB, the
least over the band.

| corner | netlist | held code | NF max | NF 0.8 GHz | NF 1.5 GHz | NF 2.5 GHz | gain min |
|---|---|---|---|---|---|---|---|
| typical | with the drawn gate resistors (the product) | 1111 | 2.711 | 2.696 | 2.566 | 2.711 | 14.26 |
| typical | a copy with them taken out | 1111 | 2.676 | 2.663 | 2.533 | 2.676 | 14.26 |
| fast | with the drawn gate resistors (the product) | 1010 | 3.245 | 3.239 | 3.095 | 3.245 | 13.51 |
| fast | a copy with them taken out | 1010 | 3.199 | 3.195 | 3.052 | 3.199 | 13.51 |

Their cost on the worst NF: +0.035 dB at typical, +0.046 dB at fast.

## 3. The kit's own gate resistance

PSP 103's gate resistance (PSP103_module.include, RG_p, for swgeo 1 or 2) is, per finger,

    RG_p = RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L_slif) + (RINT + RVPOLY) / (W_f L_f) + NF RGO

with the NF fingers in parallel (MULT_i = MULT NF). The sg13_lv_nmos subcircuit defaults to rfmode 0, which
takes the card sg13g2_lv_nmos_psp; from the kit (libs.tech/ngspice/models/sg13g2_moslv_parm.lib, PSP's defaults from
libs.tech/verilog-a/psp103/PSP103_module.include):

| parameter | value | from |
|---|---|---|
| rshg | 0.0 | PSP default |
| rint | 1.3025e-11 | card |
| rvpoly | 0.0 | card |
| rgo | 0.0 | PSP default |
| swgeo | 1.0 | card |

So RSHG = 0, RVPOLY = 0 and RGO = 0: the kit holds only RINT, the silicide-to-poly interface, 25.05 ohm
a drawn 4 x 0.13 um finger; RG_i > 0 makes its resistor between G and GP a real branch with its thermal
noise (PSP's CollapsableR), so every bench counts it. The lateral path of section 1 is in no kit term:
the two are in series and nothing is counted twice. The run's own rg at typical (members in parallel),
beside RINT / (W_f L_f) / NF and the drawn path at 27 C:

| device | fingers | PSP rg (op, ohm) | RINT / (W_f L_f NF) (ohm) | drawn path at 27 C (ohm) |
|---|---|---|---|---|
| M1 | 11 | 2.2771 | 2.2771 | 2.4152 |
| M2 | 11 | 2.2771 | 2.2771 | 2.4162 |
| M3 | 140 | 0.1789 | 0.1789 | 0.2198 |
| M4 | 140 | 0.1789 | 0.1789 | 0.2164 |
| M5 | 13 | 1.9268 | 1.9268 | 2.8238 |
| M6 | 13 | 1.9268 | 1.9268 | 2.8237 |
| M7 | 70 | 0.3578 | 0.3578 | 1.2940 |
| M8 | 70 | 0.3578 | 0.3578 | 1.2938 |

## 4. The check

`make extract` runs `python -m sienca.gate_path` after the merge of the fingers: it writes the resistors
and reads the written netlist back, and fails where any member of M1-M8 has no resistor in series with
its gate, or where one differs from the layout's share by more than 1e-04 of it at
-40, 27 or 85 C. The model (sienca/model.py) reads the resistors from the same netlist and run (ngspice's
value at tnom, tc1, tc2 and the instance's temperature) and puts each in series with its device's PSP rg,
with its thermal noise, in F_RG and, for the cascodes, F_CAS.

Made by `make gate-r` at commit 0813ac6 + uncommitted changes.
