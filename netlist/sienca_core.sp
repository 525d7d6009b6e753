* sienca_core: the drawn core of SIENCA. Common-gate pair M1/M2 (capacitively cross-coupled, input match),
* common-source pair M3/M4 (gates cross-connected: cancels the CG channel noise), cascodes M5-M8 summing both
* paths into the shared loads at outp/outn. All sg13_lv, L = 0.13 um (fT), 4 um fingers, bulk at vss.
*
* Signal paths for v(inp) - v(inn) > 0: M1 (source on inp) and M3 (gate from inn through Cc) both raise outp;
* M2 and M4 mirror them onto outn. M1's channel noise enters inp and reaches outp in phase with its drain noise,
* and through M4 (gate from inp) it reaches outn: differentially it cancels when k_c gm_CS Z_s = 1.
*
* Ports: inp inn   RF inputs (sources of M1/M2; DC to ground through the external inductors)
*        outp outn RF outputs (cascode drains; loads in sienca_load)
*        gcgp gcgn gates of M1/M2 (from Cx and the vbcg gate resistors in sienca_couple)
*        gcsp gcsn gates of M3/M4 (from Cc and the vbcs gate resistors in sienca_couple)
*        vcas      cascode gate line (sienca_bias); vss ground and substrate
.subckt sienca_core inp inn outp outn gcgp gcgn gcsp gcsn vcas vss
* CG pair: gm 8.6 mS each at 0.79 mA (gm/ID about 10.9, make size at typical): Rin about 57 ohm a side at
* typical (52-64 over the corners, ac bench; 1/(gm (1 + k)) with the AC-effective k of 0.8). The plan's 11 mS at
* 1.1 mA (Rin 45 ohm) cost 0.2 dB of NF at the hot corners in CG channel noise (doc/attempts/nf.md); 11 fingers.
XM1 n1p gcgp inp vss sg13_lv_nmos w=44u l=0.13u ng=11
XM2 n1n gcgn inn vss sg13_lv_nmos w=44u l=0.13u ng=11
* CS pair: 5.6 mA each at trim 1000 (the power budget at trim 1111 caps it), 560 um: gm/ID about 13,
* gm about 72 mS. Wider buys little noise (the CS term falls as 1/gm_CS only once k_c gm_CS dominates G) and
* costs C_IN: 400 um gave NF 0.1 dB worse, 720 um pulled S11 at 2.5 GHz to -9 dB (ideal-bias sweep at tt).
XM3 n3p gcsp vss vss sg13_lv_nmos w=560u l=0.13u ng=140
XM4 n3n gcsn vss vss sg13_lv_nmos w=560u l=0.13u ng=140
* CG cascodes: 13 fingers, near M7's current density, so M5's and M7's sources sit at one level on the shared
* vcas line and one tap serves both stacks (least headroom 70 mV at ff, 1.08 V, 85 C, bcs, against 54 mV with
* 132 um); less drain capacitance on the output: NF 0.07 dB lower, gain 0.26 dB higher at fast; gm about 1.1x M1's.
XM5 outp vcas n1p vss sg13_lv_nmos w=52u l=0.13u ng=13
XM6 outn vcas n1n vss sg13_lv_nmos w=52u l=0.13u ng=13
* CS cascodes: half the CS device (gm/ID about 11): source-node pole above 10 GHz while their drain
* capacitance, the largest share of the output node, stays small; 200 um cost 0.5 dB of gain (M3's V_DS).
XM7 outp vcas n3p vss sg13_lv_nmos w=280u l=0.13u ng=70
XM8 outn vcas n3n vss sg13_lv_nmos w=280u l=0.13u ng=70
.ends sienca_core
