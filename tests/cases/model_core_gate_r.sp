* ==============================================================================================================
* model_core_gate_r: model_core_wired.sp with a resistor in series with every gate, for the model's test
* ==============================================================================================================
* Devices and wiring as tests/cases/model_core_wired.sp; each gate behind RG_<device> from its net, as
* sienca/gate_path.py writes the drawn gate path into the merged extraction, at ten times the drawn values at 27 C
* (M1/M2 24, M3/M4 2.2, M5/M6 28, M7/M8 13 ohm) so that their part of F stands out, tc1 2e-3 and tc2 -1e-6.
* A test case, not the product.
.subckt sienca_core inp inn outp outn gcgp gcgn gcsp gcsn vcas vss
RG_XM1 gcgp gcgp_rg_xm1 24 tc1=2e-3 tc2=-1e-6
XM1 n1p  gcgp_rg_xm1 inp vss sg13_lv_nmos w=44u  l=0.13u ng=11
RG_XM2 gcgn gcgn_rg_xm2 24 tc1=2e-3 tc2=-1e-6
XM2 n1n  gcgn_rg_xm2 inn vss sg13_lv_nmos w=44u  l=0.13u ng=11
RG_XM3 gcsp gcsp_rg_xm3 2.2 tc1=2e-3 tc2=-1e-6
XM3 n3p  gcsp_rg_xm3 vss vss sg13_lv_nmos w=560u l=0.13u ng=140
RG_XM4 gcsn gcsn_rg_xm4 2.2 tc1=2e-3 tc2=-1e-6
XM4 n3n  gcsn_rg_xm4 vss vss sg13_lv_nmos w=560u l=0.13u ng=140
RG_XM5 vcas vcas_rg_xm5 28 tc1=2e-3 tc2=-1e-6
XM5 outp vcas_rg_xm5 n1p vss sg13_lv_nmos w=52u  l=0.13u ng=13
RG_XM6 vcas vcas_rg_xm6 28 tc1=2e-3 tc2=-1e-6
XM6 outn vcas_rg_xm6 n1n vss sg13_lv_nmos w=52u  l=0.13u ng=13
RG_XM7 vcas vcas_rg_xm7 13 tc1=2e-3 tc2=-1e-6
XM7 outp vcas_rg_xm7 n3p vss sg13_lv_nmos w=280u l=0.13u ng=70
RG_XM8 vcas vcas_rg_xm8 13 tc1=2e-3 tc2=-1e-6
XM8 outn vcas_rg_xm8 n3n vss sg13_lv_nmos w=280u l=0.13u ng=70
Cw0   gcgn  gcgp  2.54191e-14
Cw3   gcgn  inp   3.14675e-15
Cw11  gcgn  vss   6.21884e-15
Cw12  gcgp  inn   3.40404e-15
Cw21  gcgp  vss   5.87536e-15
Cw22  gcsn  gcsp  6.96682e-15
Cw23  gcsn  n3n   2.36108e-14
Cw24  gcsn  n3p   1.24918e-14
Cw27  gcsn  vcas  5.51881e-15
Cw28  gcsn  vss   4.83379e-14
Cw30  gcsp  n3p   2.42002e-14
Cw33  gcsp  vcas  5.61908e-15
Cw34  gcsp  vss   5.9312e-14
Cw35  inn   inp   4.14864e-15
Cw36  inn   n1n   7.46829e-15
Cw40  inn   vcas  3.30169e-15
Cw43  inp   n1p   7.4677e-15
Cw50  n1n   n1p   3.10491e-15
Cw52  n1n   outn  5.3534e-15
Cw58  n1p   outp  6.26361e-15
Cw61  n3n   n3p   3.54963e-15
Cw62  n3n   outn  3.21025e-14
Cw64  n3n   vcas  1.11938e-14
Cw65  n3n   vss   7.2572e-14
Cw67  n3p   outp  3.19544e-14
Cw68  n3p   vcas  1.08571e-14
Cw69  n3p   vss   9.26162e-14
Cw71  outn  vcas  1.5028e-14
Cw72  outn  vss   3.3193e-15
Cw73  outp  vcas  1.49931e-14
Cw74  outp  vss   3.32576e-15
Cw75  vcas  vss   4.46611e-14
.ends sienca_core
