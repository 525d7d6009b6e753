* ==============================================================================================================
* sienca_load: shared rppd loads, vdd to each output
* ==============================================================================================================
.subckt sienca_load vdd outp outn vss
*
* ---------------------------------------------------------------- load resistors R_L
* current: the CG and CS cascodes', 6.4 mA at trim 1000, 7.4 mA at trim 1111, typical
* R_L 63.3 ohm at typical: 0.23 squares of 260 ohm/sq plus heads (68.5 ohm at 5 um)
* gain A = R_L G; noise share falls as 1/R_L
* 4.6 um, not 5 um: 45 mV more output level at ff, 1.08 V, 85 C, bcs, where M5/M6 set the least headroom at the
* held code (R42): 65.4 mV least over 20 seeds, mean less three sigma 57.7 mV, against 29.3 and 23 mV at 5 um;
* gain 0.7 dB and NF 0.02-0.03 dB given up (signoff sim trim at fast with vdd 1.08, 20 seeds, at df3f3cf with
* this change; doc/attempts/bias_headroom.md, attempt 5)
* DC drop about 0.42 V at the held code, typical: leaves the cascode stack its headroom
* 20 um wide: current density, 0.45 mA/um at fast, 1.32 V, 85 C, trim 1111
* vss: rppd body to the substrate
XRLP vdd outp vss rppd w=20u l=4.6u b=0
XRLN vdd outn vss rppd w=20u l=4.6u b=0
.ends sienca_load
