* ==============================================================================================================
* stab: Edwards-Sinsky mu of the differential two-port, trim 0000 and 1111
* ==============================================================================================================
* Row stability: stab.mu_min, the worse of the trim range's two ends (R38); sienca/rf.py turns the Z-parameters into
* S (100 ohm differential each port) and mu, least over 10 MHz-20 GHz.
* trim 0000 first, then 1111 by alterparam
.param t3=0 t2=0 t1=0 t0=0
* input inductors and mixer gate load as in every bench; no source or load resistor
.include netlist/sienca.sp
.include benches/fixture.inc
.include benches/nodeset.inc
VDD vdd  0    {vdd}
VEN enx  0    {vdd}
* ports (inp, inn) and (outp, outn): a current source pushes its current into its second node
* I1 into inp (out of inn), I2 into outp
I1  inn  inp  dc 0 ac 1
I2  outn outp dc 0 ac 0
*
* ---------------------------------------------------------------- analyses
* two AC runs: a differential 1 A into port 1 (Z11, Z21), then into port 2 (Z12, Z22)
.control
op
ac dec 40 10e6 20e9
write stab_0000_p1.raw v(inp) v(inn) v(outp) v(outn)
alter i1 acmag = 0
alter i2 acmag = 1
ac dec 40 10e6 20e9
write stab_0000_p2.raw v(inp) v(inn) v(outp) v(outn)
* trim 1111: reset restores the port drives
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
op
ac dec 40 10e6 20e9
write stab_1111_p1.raw v(inp) v(inn) v(outp) v(outn)
alter i1 acmag = 0
alter i2 acmag = 1
ac dec 40 10e6 20e9
write stab_1111_p2.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
