* ==============================================================================================================
* p1db: one-tone power sweep at 1.5 GHz, trim 1000 (record)
* ==============================================================================================================
* Read by sienca/linearity.py (make linearity); not a signoff row.
.param t3=1 t2=0 t1=0 t0=0
.param va=0 fa=1.5e9 vb=0 fb=1.51e9
.include netlist/sienca.sp
.include benches/fixture.inc
.include benches/source.inc
.include benches/nodeset.inc
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
.option method=trap reltol=1e-5
.control
* ---------------------------------------------------------------- small-signal reference
op
ac lin 1 1.5e9 1.5e9
write p1db_ac.raw v(outp) v(outn)
* ---------------------------------------------------------------- sweep
* available power of the tone, dBm; EMF peak from P = EMF^2 / (8 x 100 ohm)
* each level from the operating point, 100 ns (150 periods), 5 ps steps
foreach dbm -40 -30 -20 -16 -14 -12 -11 -10 -9 -8 -7 -6 -5 -4 -2 0
  destroy all
  let emf = sqrt(0.8 * 10^($dbm / 10))
  alterparam va = $&emf
  reset
  tran 5p 100n 0 5p
  write p1db_{$dbm}.raw v(outp) v(outn) v(sp) v(sn)
end
.endc
.end
