* ==============================================================================================================
* model_ideal_bias: SIENCA's signal path on ideal bias, for the model's test
* ==============================================================================================================
* Stands in for netlist/sienca.sp in the test deck: the core, coupling and load cells (schematics) with the bias
* lines held by ideal sources at their typical levels at code 1000 (ngspice op of the whole macro, typical, schematic
* core), and no power-down cell; a test case, not the product.
.subckt sienca inp inn outp outn en trim0 trim1 trim2 trim3 vdd vss
xcore   inp inn outp outn gcgp gcgn gcsp gcsn vcas vss       sienca_core
xcouple inp inn gcgp gcgn gcsp gcsn vbcg vbcs vss            sienca_couple
xload   vdd outp outn vss                                    sienca_load
* bias lines
VBCG    vbcg  vss  0.5903
VBCS    vbcs  vss  0.5401
VCAS    vcas  vss  0.9648
* wire loads
CWINP   inp   vss  117f
CWINN   inn   vss  117f
CWOUTP  outp  vss  20f
CWOUTN  outn  vss  20f
.ends sienca
