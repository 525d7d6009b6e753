* ==============================================================================================================
* devices_extracted: the small core as an extraction writes it
* ==============================================================================================================
* One device a finger, renumbered; internal nets unlabelled (a_*#); X7 has drain and source swapped;
* X20 is a dummy (gate, drain and source on vss); parasitic capacitors; pieces of gcsp as an RC extraction
* names them (gcsp__1).
.subckt sienca_core inp inn outp outn gcgp gcgn gcsp gcsn vcas
+ vss
X0 a_10_20# gcgp inp vss sg13_lv_nmos w=4u l=0.13u ng=1
X1 a_10_20# gcgp inp vss sg13_lv_nmos w=4u l=0.13u ng=1
X2 a_30_20# gcgn inn vss sg13_lv_nmos w=4u l=0.13u ng=1
X3 inn gcgn a_30_20# vss sg13_lv_nmos w=4u l=0.13u ng=1
X4 a_50_60# gcsp vss vss sg13_lv_nmos w=4u l=0.13u ng=1
X5 a_50_60# gcsp__1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
X6 a_50_60# gcsp vss vss sg13_lv_nmos w=4u l=0.13u ng=1
X7 vss gcsn a_70_60# vss sg13_lv_nmos w=4u l=0.13u ng=1
X8 a_70_60# gcsn vss vss sg13_lv_nmos w=8u l=0.13u ng=2
X9 outp vcas a_10_20# vss sg13_lv_nmos w=4u l=0.13u ng=1
X10 outp vcas a_10_20# vss sg13_lv_nmos w=4u l=0.13u ng=1
X11 outn vcas a_30_20# vss sg13_lv_nmos w=8u l=0.13u ng=2
X12 outp vcas a_50_60# vss sg13_lv_nmos w=4u l=0.13u ng=1
X13 a_50_60# vcas outp vss sg13_lv_nmos w=4u l=0.13u ng=1
X14 outn vcas a_70_60# vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2
X20 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1
R0 gcsp gcsp__1 1.2
C0 a_10_20# vss 3.1f
C1 outp vss 12.0f
C2 outn vss 12.1f
.ends sienca_core
