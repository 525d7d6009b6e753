* ==============================================================================================================
* sienca: top of the macro, its five leaf cells and wire loads
* ==============================================================================================================
* Not a signoff cell: signoff supplies the leaf cells from their schematics (or layouts); a bench or command
* includes this file after the cells, and it holds no copy of a leaf.
*
* vdd: 1.2 V supply; vss: ground and substrate
.subckt sienca inp inn outp outn en trim0 trim1 trim2 trim3 vdd vss
*
* ---------------------------------------------------------------- leaf cells
* inp inn: RF inputs, 50 ohm each to ground (DC to ground through the board's inductors)
* outp outn: RF outputs to the mixer switch gates (about vdd - 0.45 V on, vdd off)
xcore   inp inn outp outn gcgp gcgn gcsp gcsn vcas vss sienca_core
xcouple inp inn gcgp gcgn gcsp gcsn vbcg vbcs vss sienca_couple
xload   vdd outp outn vss sienca_load
* trim0..3: static binary code of the CS current (trim3 the MSB); 1000 is nominal
xbias   vdd vss ena enb trim0 trim1 trim2 trim3 vbcg vbcs vcas vbp vbn sienca_bias
* en: high on; low power-down to leakage
xpd     vdd vss en ena enb gcgp gcgn gcsp gcsn vcas vbcg vbcs vbp vbn sienca_pd
*
* ---------------------------------------------------------------- wire loads of the routes outside the drawn core
* estimates until the macro is drawn; the core's own wiring comes from its extraction
* cap_cmim's model has no plate parasitic
* inputs: bottom plates of Cx and Cc (Metal5, 0.6 um past the MIM), nothing drawn under them, by the kit's Metal5 to
* substrate coefficients of its high-capacitance extraction variant (7.78 aF/um2, 30.3 aF/um of edge):
* two Cc units a side, 56.35 um squares: 2 x (24.7 + 6.8) fF; one Cx, 19.5 um: 3.0 + 2.4 fF; 68 fF
* inputs: route from the pads' side to the core and the capacitors, about 200 um, 20 fF
* each fF here: about 0.008 dB of S11 at slow (doc/attempts/margin.md)
CWINP  inp  vss 88f
CWINN  inn  vss 88f
* outputs: core to the loads and out to the mixer, about 150 um of wide Metal3/4, 20 fF
CWOUTP outp vss 20f
CWOUTN outn vss 20f
* gate nets: capacitor top plates to the core, about 60 um, 8 fF
* CS gates: wide plate, 12 fF
CWGCGP gcgp vss 8f
CWGCGN gcgn vss 8f
CWGCSP gcsp vss 12f
CWGCSN gcsn vss 12f
* bias lines: from sienca_bias across the macro, about 300 um each, 25 fF
CWVCAS vcas vss 25f
CWVBCG vbcg vss 25f
CWVBCS vbcs vss 25f
.ends sienca
