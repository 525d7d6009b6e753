* ==============================================================================================================
* iip3: two-tone third-order intercept, trim 1000
* ==============================================================================================================
* Stretch row iip3: iip3.iip3_dbm; sienca/rf.py takes the tones and the products at 2f1 - f2 and 2f2 - f1, and the
* worse side.
.param t3=1 t2=0 t1=0 t0=0
* two tones of equal EMF at 1.5 and 1.51 GHz
* each -25 dBm available from the 100 ohm differential source: EMF 50.3 mV peak, P = V^2 / (8 x 100 ohm)
.param va=50.3m fa=1.5e9 vb=50.3m fb=1.51e9
.include netlist/sienca.sp
.include benches/fixture.inc
.include benches/source.inc
.include benches/nodeset.inc
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
.option method=trap reltol=1e-5
*
* ---------------------------------------------------------------- analysis
* output over one whole beat period (100 ns) after 40 ns of settling from the operating point
.control
save v(outp) v(outn) v(sp) v(sn)
tran 5p 140n 0 5p
write iip3.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
