* ==============================================================================================================
* ac: gain and Rin at 1.5 GHz, whole LNA at trim 1000
* ==============================================================================================================
* Figures come from sienca/rf.py (post), reading ac.raw. No device is probed by name here (R14): the trim command
* reads the devices' headroom.
.include netlist/sienca.sp
.include benches/fixture.inc
* trim 1000
.param t3=1 t2=0 t1=0 t0=0
* no transient tone
.param va=0 fa=1.5e9 vb=0 fb=1.51e9
.include benches/source.inc
* operating point: .nodeset on the bias core
.include benches/nodeset.inc
VDD vdd 0 {vdd}
VEN enx 0 {vdd}
*
* ---------------------------------------------------------------- analyses
* gain at 1.5 GHz: ac.gain_db (rows function_typical, function)
* Rin at 1.5 GHz (R5)
.control
op
write ac_op.raw i(vdd) v(outp) v(outn) v(inp) v(inn)
ac lin 3 1.0e9 2.0e9
write ac.raw v(inp) v(inn) v(outp) v(outn) i(vsrc)
.endc
.end
