* ==============================================================================================================
* merge_fingers: fingers as an extraction writes them, for sienca.merge
* ==============================================================================================================
* XA1-XA3: three fingers of one device, XA2 drawn the other way round; XB1: another device on the same nets but
* another length; XD1, XD2: dummies shorted on vss; XC1 with m=2; a capacitor and a resistor kept as they are.
.subckt cell d s g vss
XA1 d g s vss sg13_lv_nmos ad=1p as=2p pd=10u ps=20u w=4u l=0.13u pre_layout=0
XA2 s g d vss sg13_lv_nmos ad=3p as=5p pd=30u ps=50u w=4u l=0.13u pre_layout=0
XA3 d g s vss sg13_lv_nmos ad=7p as=11p pd=70u ps=110u w=2u l=0.13u pre_layout=0
XB1 d g s vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=4u l=0.5u pre_layout=0
XD1 vss vss vss vss sg13_lv_nmos ad=2p as=2p pd=2u ps=2u w=4u l=0.13u pre_layout=0
XD2 vss vss vss vss sg13_lv_nmos ad=4p as=4p pd=4u ps=4u w=4u l=0.13u pre_layout=0
XC1 d g vss vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=4u l=0.13u m=2 pre_layout=0
C0 d vss 3.1f
R0 g g__1 1.2
.ends cell
