* ==============================================================================================================
* devices_schematic: a small sienca_core for the grouping tests
* ==============================================================================================================
.subckt sienca_core inp inn outp outn gcgp gcgn gcsp gcsn vcas vss
XM1 n1p gcgp inp vss sg13_lv_nmos w=8u l=0.13u ng=2
XM2 n1n gcgn inn vss sg13_lv_nmos w=8u l=0.13u ng=2
XM3 n3p gcsp vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XM4 n3n gcsn vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XM5 outp vcas n1p vss sg13_lv_nmos w=8u l=0.13u ng=2
XM6 outn vcas n1n vss sg13_lv_nmos w=8u l=0.13u ng=2
XM7 outp vcas n3p vss sg13_lv_nmos w=8u l=0.13u ng=2
XM8 outn vcas n3n vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends sienca_core
