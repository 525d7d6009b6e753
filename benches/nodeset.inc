* ==============================================================================================================
* nodeset: the bias core's started state, for every operating point
* ==============================================================================================================
* The constant-gm reference also has a zero-current state; a nodeset only seeds the iteration, the solution is the
* circuit's.
* levels: the bias block's typical operating point
.nodeset v(xdut.vbn)=0.634 v(xdut.vbp)=0.673
