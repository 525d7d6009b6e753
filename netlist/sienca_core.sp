* ==============================================================================================================
* sienca_core: CG and CS pairs with their cascodes, the drawn core
* ==============================================================================================================
* All sg13_lv, L = 0.13 um (fT), 4 um fingers, bulk at vss; cascodes M5-M8 sum both paths into the shared
* loads (sienca_load) at outp/outn.
.subckt sienca_core inp inn outp outn gcgp gcgn gcsp gcsn vcas vss
*
* ---------------------------------------------------------------- CG pair M1/M2: input match
* sources: inp/inn, the RF inputs (DC to ground through the external inductors)
* gates: gcgp/gcgn, from Cx and the vbcg gate resistors (sienca_couple)
* gm 8.6 mS each at 0.79 mA, gm/ID about 10.9 (make size at typical)
* Rin about 57 ohm a side at typical, 52-64 over the corners (ac bench): 1/(gm (1 + k)), AC-effective k 0.8
* 11 fingers, not the plan's 11 mS at 1.1 mA (Rin 45 ohm): 0.2 dB more NF at the hot corners, CG channel noise
* (doc/attempts/nf.md)
XM1 n1p  gcgp inp vss sg13_lv_nmos w=44u  l=0.13u ng=11
XM2 n1n  gcgn inn vss sg13_lv_nmos w=44u  l=0.13u ng=11
*
* ---------------------------------------------------------------- CS pair M3/M4: noise cancelling
* gates: gcsp/gcsn, from the opposite input through Cc and the vbcs gate resistors (sienca_couple)
* v(inp) - v(inn) > 0: M1 (source on inp) and M3 (gate from inn) both raise outp; M2, M4 the same onto outn
* M1's channel noise: into inp, to outp in phase with its drain noise, to outn through M4 (gate from inp)
* cancelled differentially at k_c gm_CS Z_s = 1
* 5.6 mA each at trim 1000, capped by the power budget at trim 1111
* 560 um: gm/ID about 13, gm about 72 mS
* wider: little less noise (the CS term falls as 1/gm_CS only once k_c gm_CS dominates G), more C_IN
* 400 um: NF 0.1 dB worse; 720 um: S11 at 2.5 GHz pulled to -9 dB (ideal-bias sweep at tt)
XM3 n3p  gcsp vss vss sg13_lv_nmos w=560u l=0.13u ng=140
XM4 n3n  gcsn vss vss sg13_lv_nmos w=560u l=0.13u ng=140
*
* ---------------------------------------------------------------- cascodes M5-M8: gates on vcas, drains on outp/outn
* CG cascodes, 13 fingers: near M7's current density, so M5's and M7's sources sit at one level on the shared
* vcas line and one tap serves both stacks
* least headroom 70 mV at ff, 1.08 V, 85 C, bcs (54 mV with 132 um)
* less drain capacitance on the output: NF 0.07 dB lower, gain 0.26 dB higher at fast
* gm about 1.1x M1's
XM5 outp vcas n1p vss sg13_lv_nmos w=52u  l=0.13u ng=13
XM6 outn vcas n1n vss sg13_lv_nmos w=52u  l=0.13u ng=13
* CS cascodes: half the CS device, gm/ID about 11
* source-node pole above 10 GHz; small drain capacitance, the largest share of the output node
* 200 um: 0.5 dB less gain (M3's V_DS)
XM7 outp vcas n3p vss sg13_lv_nmos w=280u l=0.13u ng=70
XM8 outn vcas n3n vss sg13_lv_nmos w=280u l=0.13u ng=70
.ends sienca_core
