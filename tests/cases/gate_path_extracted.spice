* ==============================================================================================================
* gate_path_extracted: the small core of devices_extracted.spice with a resistor in series with every gate
* ==============================================================================================================
* As sienca/gate_path.py writes them: RG_<member> from the gate net to <net>_rg_<member>, R_group W_group / W_member
* at 27 C with tc1 = 2e-3 and tc2 = -1e-6 each; group R at 27 C: M1 1, M2 2 ... M8 8 ohm. X5 sits on the piece
* gcsp__1 of gcsp (R0) behind its own resistor; X20, the dummy, has none.
.subckt sienca_core inp inn outp outn gcgp gcgn gcsp gcsn vcas
+ vss
RG_X0 gcgp gcgp_rg_x0 2 tc1=2e-3 tc2=-1e-6
X0 a_10_20# gcgp_rg_x0 inp vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X1 gcgp gcgp_rg_x1 2 tc1=2e-3 tc2=-1e-6
X1 a_10_20# gcgp_rg_x1 inp vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X2 gcgn gcgn_rg_x2 4 tc1=2e-3 tc2=-1e-6
X2 a_30_20# gcgn_rg_x2 inn vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X3 gcgn gcgn_rg_x3 4 tc1=2e-3 tc2=-1e-6
X3 inn gcgn_rg_x3 a_30_20# vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X4 gcsp gcsp_rg_x4 9 tc1=2e-3 tc2=-1e-6
X4 a_50_60# gcsp_rg_x4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X5 gcsp__1 gcsp__1_rg_x5 9 tc1=2e-3 tc2=-1e-6
X5 a_50_60# gcsp__1_rg_x5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X6 gcsp gcsp_rg_x6 9 tc1=2e-3 tc2=-1e-6
X6 a_50_60# gcsp_rg_x6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X7 gcsn gcsn_rg_x7 12 tc1=2e-3 tc2=-1e-6
X7 vss gcsn_rg_x7 a_70_60# vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X8 gcsn gcsn_rg_x8 6 tc1=2e-3 tc2=-1e-6
X8 a_70_60# gcsn_rg_x8 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
RG_X9 vcas vcas_rg_x9 10 tc1=2e-3 tc2=-1e-6
X9 outp vcas_rg_x9 a_10_20# vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X10 vcas vcas_rg_x10 10 tc1=2e-3 tc2=-1e-6
X10 outp vcas_rg_x10 a_10_20# vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X11 vcas vcas_rg_x11 6 tc1=2e-3 tc2=-1e-6
X11 outn vcas_rg_x11 a_30_20# vss sg13_lv_nmos w=8u l=0.13u ng=2
RG_X12 vcas vcas_rg_x12 14 tc1=2e-3 tc2=-1e-6
X12 outp vcas_rg_x12 a_50_60# vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X13 vcas vcas_rg_x13 14 tc1=2e-3 tc2=-1e-6
X13 a_50_60# vcas_rg_x13 outp vss sg13_lv_nmos w=4u l=0.13u ng=1
RG_X14 vcas vcas_rg_x14 8 tc1=2e-3 tc2=-1e-6
X14 outn vcas_rg_x14 a_70_60# vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2
X20 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1
R0 gcsp gcsp__1 1.2
C0 a_10_20# vss 3.1f
C1 outp vss 12.0f
C2 outn vss 12.1f
.ends sienca_core
