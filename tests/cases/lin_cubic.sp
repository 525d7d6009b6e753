* ==============================================================================================================
* lin_cubic: known compression for sienca/linearity.py, the p1db deck's sweep
* ==============================================================================================================
* Matched 100 ohm load, v_out = a1 v_in - a3 v_in^3 (a1 = 5.6, a3 = 22.4): the fundamental a1 A (1 - 0.75 (a3/a1)
* A^2) falls 1 dB at A^2 = (1 - 10^-0.05) / 3, an available power of 10 log10(5 A^2 / 1 mW x 1 W) = -7.417 dBm.
.param va=0
* source
VSRC sp sm dc 0 ac 1 sin(0 {va} 1.5e9)
VSRCB sm sn dc 0
RSP sp inp 50
RSN sn inn 50
* load and cubic (v * v * v: ngspice's ^ takes |v|)
RIN inp inn 100
BOP outp 0 v = 0.5 * (5.6 * v(inp, inn) - 22.4 * v(inp, inn) * v(inp, inn) * v(inp, inn))
BON outn 0 v = -0.5 * (5.6 * v(inp, inn) - 22.4 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.control
op
ac lin 1 1.5e9 1.5e9
write p1db_ac.raw v(outp) v(outn)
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
