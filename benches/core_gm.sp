* ==============================================================================================================
* core_gm: differential transconductance of sienca_core alone at 1.5 GHz
* ==============================================================================================================
* G = gm_CG (1 + k) + k_c gm_CS with k = k_c = 1 here (row core_gm in signoff/sienca_core.toml).
VDD   vdd   0    {vdd}
*
* ---------------------------------------------------------------- inputs: 0 V DC (they carry the CG current), +-0.5 V AC
VIP   inp   0    dc 0 ac 0.5
VIN   inn   0    dc 0 ac 0.5 180
*
* ---------------------------------------------------------------- bias: replicas as in sienca_bias, diode through its cascode
* ideal currents at trim 1000, typical: CG 0.79 mA, CS 5.6 mA
* CG: one 4 um finger of M1 at 1/11 of 0.79 mA
IBCG  vdd   vbcg 71.5u
XRCGC vbcg  vcas rcg  0 sg13_lv_nmos w=12u l=0.13u ng=3
XRCG  rcg   vbcg 0    0 sg13_lv_nmos w=4u  l=0.13u ng=1
* CS: 16 um of M3's 560 at 1/35 of 5.6 mA
IBCS  vdd   vbcs 160u
XRCSC vbcs  vcas rcs  0 sg13_lv_nmos w=8u  l=0.13u ng=2
XRCS  rcs   vbcs 0    0 sg13_lv_nmos w=16u l=0.13u ng=4
* vcas: a diode near M7's density (25 uA/um) plus 0.33 V
* 0.33 V: M3's V_DS as sienca_bias's tap sets it at typical
IBV   vdd   vcas 100u
RBV   vcas  rv   3.3k
XRV   rv    rv   0    0 sg13_lv_nmos w=4u  l=0.13u ng=1
*
* ---------------------------------------------------------------- gates: bias through 100 kohm, signal from the opposite input through 100 pF
RGCGP vbcg  gcgp 100k
RGCGN vbcg  gcgn 100k
RGCSP vbcs  gcsp 100k
RGCSN vbcs  gcsn 100k
CGCGP inn   gcgp 100p
CGCGN inp   gcgn 100p
CGCSP inn   gcsp 100p
CGCSN inp   gcsn 100p
*
* ---------------------------------------------------------------- the core and its loads
* loads: 63.3 ohm from vdd, R_L of sienca_load at typical
XDUT  inp inn outp outn gcgp gcgn gcsp gcsn vcas 0 sienca_core
RLP   vdd   outp 63.3
RLN   vdd   outn 63.3
*
* ---------------------------------------------------------------- analysis
* gm_ms = |v(outp, outn)| / (R_L |v(inp, inn)|), mS
.control
ac lin 1 1.5e9 1.5e9
let gm_ms = 1000 * mag(v(outp) - v(outn)) / (63.3 * mag(v(inp) - v(inn)))
print gm_ms
.endc
.end
