* ==============================================================================================================
* supply: start-up ratio and power, trim 1111
* ==============================================================================================================
* Rows startup: supply.start_ratio, power: supply.power_mw. A bias left in its zero-current state reads near 0, one
* that starts later than 1 us reads low too.
* mode: 0 reference operating point, 1 run 1, 2 run 2 (alterparam and reset between them)
.param mode=0
.param t3=1 t2=1 t1=1 t0=1
.param vdd0={mode==1 ? 0 : vdd} en0={mode==0 ? vdd : 0}
.param ten1={mode==1 ? 0 : 2u} ten2={mode==1 ? 100u : 2.0001u}
.include netlist/sienca.sp
.include benches/fixture.inc
* reference: the operating point found with the ac bench's .nodeset (the bias core started), supply current I_op
.include benches/nodeset.inc
* no RF drive: the inputs see the 50 ohm source resistors only
RSP inp 0 50
RSN inn 0 50
* run 1: vdd ramps from 0 to vdd in 100 us, en following it
* run 2: vdd on, en rises at 2 us (100 ps edge)
VDD vdd 0 pwl(0 {vdd0} 100u {vdd})
VEN enx 0 pwl(0 {en0} {ten1} {en0} {ten2} {vdd})
.option method=gear reltol=1e-4
*
* ---------------------------------------------------------------- analyses
* run 1: I read 1 us after the ramp's end (100.9-101 us); run 2: I read 1 us after the edge (2.9-3.0 us)
* start_ratio = I / I_op, printed for run 1, then run 2; power_mw = vdd x I of run 2
.control
op
write supply_op.raw i(vdd) v(outp) v(outn)
alterparam mode=1
reset
save i(vdd) v(vdd) v(en) v(outp)
tran 100n 101u 0 100n
write supply_run1.raw i(vdd) v(vdd) v(en) v(outp)
alterparam mode=2
reset
save i(vdd) v(vdd) v(en) v(outp)
tran 5n 3u 0 5n
write supply_run2.raw i(vdd) v(vdd) v(en) v(outp)
.endc
.end
