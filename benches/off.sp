* SIENCA off bench (row pd_current: off.idd_ua). The LNA starts on (operating point with the ac bench's
* .nodeset), en falls at 1 us (100 ps edge through sg13g2_buf_1), and the supply current is averaged 10-12 us
* after the edge (11-13 us). The start-up is gated by en, so it must not fight the pull-downs (R11).
.param t3=1 t2=0 t1=0 t0=0
.include netlist/sienca.sp
.include benches/fixture.inc
.include benches/nodeset.inc
RSP inp 0 50
RSN inn 0 50
VDD vdd 0 {vdd}
VEN enx 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
.option method=gear reltol=1e-4
.control
save i(vdd) v(en) v(outp) v(outn)
tran 10n 13u 0 10n
write off.raw i(vdd) v(en) v(outp) v(outn)
.endc
.end
