* sienca_load: the shared load resistors of SIENCA, one rppd from vdd to each output, carrying the CG and CS
* cascode currents (6.7 mA at trim 1000, 8 mA at trim 1111).
* R_L about 65 ohm (0.25 squares of 260 ohm/sq plus heads): gain A = R_L G, and its noise share falls as
* 1/R_L; the DC drop (0.45 V at trim 1000, typical) leaves the cascode stack its headroom.
* 20 um wide for current density (0.4 mA/um at trim 1111).
* Ports: vdd outp outn vss (rppd body to the substrate)
.subckt sienca_load vdd outp outn vss
XRLP vdd outp vss rppd w=20u l=5u b=0
XRLN vdd outn vss rppd w=20u l=5u b=0
.ends sienca_load
