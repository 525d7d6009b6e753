* SIENCA stab bench (row stability: stab.mu_min). The differential two-port between (inp, inn) and (outp, outn),
* with the input inductors and the mixer gate load as in every bench, no source or load resistor. Two AC runs
* give its Z-parameters: a differential 1 A into port 1 (Z11, Z21), then into port 2 (Z12, Z22); sienca/rf.py
* turns them into S (100 ohm differential each port) and the Edwards-Sinsky mu, least over 10 MHz-20 GHz.
.param t3=1 t2=0 t1=0 t0=0
.include netlist/sienca.sp
.include benches/fixture.inc
.include benches/nodeset.inc
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
* A current source pushes its current into its second node: I1 into inp (out of inn), I2 into outp.
I1 inn inp dc 0 ac 1
I2 outn outp dc 0 ac 0
.control
op
ac dec 40 10e6 20e9
write stab_p1.raw v(inp) v(inn) v(outp) v(outn)
alter i1 acmag = 0
alter i2 acmag = 1
ac dec 40 10e6 20e9
write stab_p2.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
