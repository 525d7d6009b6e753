* ==============================================================================================================
* off: supply current in power-down, trim 1000
* ==============================================================================================================
* Row pd_current: off.idd_ua. The start-up is gated by en, so it must not fight the pull-downs (R11).
.param t3=1 t2=0 t1=0 t0=0
.include netlist/sienca.sp
.include benches/fixture.inc
* LNA on at the start: operating point with the ac bench's .nodeset
.include benches/nodeset.inc
* no RF drive: 50 ohm source resistors
RSP inp 0   50
RSN inn 0   50
VDD vdd 0   {vdd}
* en falls at 1 us, 100 ps edge (through sg13g2_buf_1)
VEN enx 0   pwl(0 {vdd} 1u {vdd} 1.0001u 0)
.option method=gear reltol=1e-4
*
* ---------------------------------------------------------------- analysis
* supply current averaged 10-12 us after the edge (11-13 us)
.control
save i(vdd) v(en) v(outp) v(outn)
tran 10n 13u 0 10n
write off.raw i(vdd) v(en) v(outp) v(outn)
.endc
.end
