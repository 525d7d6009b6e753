* The 6 dB pad loaded by 300 ohm instead of 100 ohm: Zin = 2 rser + 2 rsh || (2 rser + 300), S11 = -18.02 dB
.param loss_db=6
* Balanced T pad, 100 ohm differential: half of the series arm in each leg, the shunt arm split in two with
* its centre grounded (a virtual ground for the differential signal, and the DC path of every node).
.param k={10**(loss_db/20)} rser={50*(k-1)/(k+1)} rsh={100*k/(k*k-1)}
.subckt pad ip in op on
r1p ip mp {rser}
r1n in mn {rser}
r2p mp 0 {rsh}
r2n mn 0 {rsh}
r3p mp op {rser}
r3n mn on {rser}
.ends pad
* The LNA benches' source: 1 V emf, two 50 ohm resistors
vsrc sp sn dc 0 ac 1
rsp sp inp 50
rsn sn inn 50
xpad inp inn outp outn pad
* the termination is the measurement's load, not part of the pad: noiseless, as NF = loss assumes
rl outp outn 300 noisy=0
.control
ac lin 5 0.8e9 2.5e9
write rf_pad_mismatch.raw v(inp) v(inn) v(outp) v(outn) i(vsrc)
noise v(outp,outn) vsrc lin 5 0.8e9 2.5e9 1
setplot noise1
set appendwrite
write rf_pad_mismatch.raw all
.endc
.end
