* Z-parameters of the 6 dB pad with -150 ohm across port 1: |S11| > 1, an unstable two-port (mu < 1)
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
xpad inp inn outp outn pad
rneg inp inn -150
* 1 A differential AC current into port 1 (first run), then into port 2 (second run)
i1 inn inp dc 0 ac 1
i2 outn outp dc 0 ac 0
.control
ac lin 5 0.8e9 2.5e9
write rf_mu_negres.raw v(inp) v(inn) v(outp) v(outn)
alter i1 acmag=0
alter i2 acmag=1
ac lin 5 0.8e9 2.5e9
set appendwrite
write rf_mu_negres.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
