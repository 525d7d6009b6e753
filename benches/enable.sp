* ==============================================================================================================
* enable: gain settling after en rises, trim 0000 and 1111
* ==============================================================================================================
* settle_db = abs(G(1 us) - G_ac) (row enable: enable.settle_db, the worse of the trim range's two ends, R38): a
* bias that starts late, or never, leaves G(1 us) at the off-state feedthrough, far from G_ac, whatever the later
* windows read.
* trim 0000 first, then 1111 by alterparam
.param t3=0 t2=0 t1=0 t0=0
.param va=1m fa=1.5e9
.include netlist/sienca.sp
.include benches/fixture.inc
* operating point: the ac bench's .nodeset
.include benches/nodeset.inc
*
* ---------------------------------------------------------------- supply and enable
VDD   vdd 0   {vdd}
* en: VENS holds it high for the reference operating point, then is set to 0 so that VENE's edge drives it
* VENE: en rises at 0.1 us, 100 ps edge (through sg13g2_buf_1)
VENS  enx ene dc {vdd}
VENE  ene 0   pwl(0 0 0.1u 0 0.1001u {vdd})
*
* ---------------------------------------------------------------- source: a small 1.5 GHz tone in bursts
* bursts: on from 70 ns before each window's end, 10 ns ramps (the input network settles in a few ns), so the time
* step can grow between windows
* ramps: raised cosine, a behavioural gate without corners: no breakpoint in a burst (after one, ngspice steps by
* backward Euler and goes back to trapezoids only if the step may grow by 5 %, which the pilot's cap forbids)
* this deck's own source, for the bursts: the same two 50 ohm resistors as benches/source.inc, with the tone as a
* gated behavioural source in series (bench part)
* onramp(t0): 0 before t0, 1 from 10 ns after it
.func onramp(t0) {0.5 - 0.5 * cos(3.14159265358979 * min(max((time - t0) / 10n, 0), 1))}
BGATE gate 0  v = onramp(1.03u) - onramp(1.1u) + onramp(3.03u) - onramp(3.1u) + onramp(4.03u)
VSRC  sp  sm  dc 0 ac 1
BTONE sm  sn  v = {va} * v(gate) * sin(2 * 3.14159265358979 * {fa} * time)
RSP   sp  inp 50
RSN   sn  inn 50
.option method=trap
*
* ---------------------------------------------------------------- time step: 50 ps in the bursts and the start-up
* step pilot: a lossless line (LTRA, LC case), matched at both ends, on nodes of its own (bench part)
* delay 50 ps (z0 50 ohm: l 2.5 nH, c 1 pF, len 1): the step in every window, 13 steps a period of fa
* nosteplimit: ngspice caps the step at the delay only while the slope of the line's input changes; rel, abs: at
* every step of a sine, never on a constant
* input: a sine in the bursts and from 90 to 210 ns (the en edge at 100 ns and the start-up's first 100 ns)
* 1 V offset, 10 mV sine: the input moves less than 50 reltol (1 V) over three steps, so the line sets no breakpoint
* elsewhere: at most tmax = 1 ns; the bias moves in tens to hundreds of ns once the start-up has kicked it
BPIL  pil 0   v = 1 + 10m * (v(gate) + onramp(90n) - onramp(200n)) * sin(2 * 3.14159265358979 * {fa} * time)
RPILS pil pl1 50
OPIL  pl1 0   pl2 0 pilot
RPILL pl2 0   50
.model pilot ltra r=0 l=2.5n c=1p len=1 nosteplimit rel=1e-9 abs=1e-3
*
* ---------------------------------------------------------------- analyses
* final value: the AC gain at 1.5 GHz at the operating point, same corner and trim
* transient: the gain in the 20 cycles ending 1 us after the edge (settle_db); also printed, the windows ending 1,
* 3 and 4 us after the edge and the drift between the 3 us and 4 us windows
* final_db = abs(G(4 us) - G_ac): the transient against .ac (integrator error or a slow settling tail)
* stop at 4.11 us, 10 ns past the last window: no window ends on the run's last step, so the three meet the
* 50 ps grid alike and the 3 us to 4 us drift compares like with like
.control
op
ac lin 1 1.5e9 1.5e9
write enable_0000_ac.raw v(outp) v(outn)
alter vens dc = 0
save v(outp) v(outn) v(sp) v(sn) v(en)
tran 20p 4.11u 0 1n
write enable_0000_tran.raw v(outp) v(outn) v(sp) v(sn) v(en)
* trim 1111: reset restores VENS
destroy all
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
op
ac lin 1 1.5e9 1.5e9
write enable_1111_ac.raw v(outp) v(outn)
alter vens dc = 0
save v(outp) v(outn) v(sp) v(sn) v(en)
tran 20p 4.11u 0 1n
write enable_1111_tran.raw v(outp) v(outn) v(sp) v(sn) v(en)
.endc
.end
