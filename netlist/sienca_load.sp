* ==============================================================================================================
* sienca_load: shared rppd loads, vdd to each output
* ==============================================================================================================
.subckt sienca_load vdd outp outn vss
*
* ---------------------------------------------------------------- load resistors R_L
* current: the CG and CS cascodes', 6.7 mA at trim 1000, 8 mA at trim 1111
* R_L about 65 ohm: 0.25 squares of 260 ohm/sq plus heads
* gain A = R_L G; noise share falls as 1/R_L
* DC drop 0.45 V at trim 1000, typical: leaves the cascode stack its headroom
* 20 um wide: current density, 0.4 mA/um at trim 1111
* vss: rppd body to the substrate
XRLP vdd outp vss rppd w=20u l=5u b=0
XRLN vdd outn vss rppd w=20u l=5u b=0
.ends sienca_load
