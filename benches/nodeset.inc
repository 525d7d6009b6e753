* SIENCA: .nodeset on the bias core, so that an operating point lands in the started state (the constant-gm
* reference also has a zero-current state). Levels from the bias block's typical operating point; a nodeset only
* seeds the iteration, the solution is the circuit's.
.nodeset v(xdut.vbn)=0.634 v(xdut.vbp)=0.673
