* ==============================================================================================================
* fixture: the board around the LNA, shared by every bench
* ==============================================================================================================
* Plain ngspice, included by the decks; parameter lin, L_IN.
*
* ---------------------------------------------------------------- input inductors: board parts, not IP
* L_IN to ground on each input: series R_s = 0.0606 w1 L, shunt R_p = w1 L / 0.0303, w1 = 2 pi 1 GHz
* Q = 10 at 0.8 and 2.5 GHz, at most 11.7 between (7.62 ohm, 4.15 kohm at 20 nH)
* they carry the CG DC current: the CG sources sit a few mV above ground
* 20 nH, not 16 nH: resonates the input's 1.1 pF near 1.07 GHz, so the NF at 0.8 and 2.5 GHz come out equal at fast
* (the inductor's loss falls as 1/L, the input's detuning moves up the band); NF at fast 0.09 dB lower, S11 at slow
* 0.46 dB higher, still under -8 dB (doc/attempts/margin.md, attempt 1); 19 and 21 nH give less
.param lin=20n w1={2*3.14159265358979*1e9}
LINP  inp  linp {lin}
RINPS linp 0    {0.0606*w1*lin}
RINPP inp  0    {w1*lin/0.0303}
LINN  inn  linn {lin}
RINNS linn 0    {0.0606*w1*lin}
RINNP inn  0    {w1*lin/0.0303}
*
* ---------------------------------------------------------------- the macro under test
* inp inn: driven by the source (benches/source.inc) or the deck's own port drive
* vdd: the deck's supply node
xdut  inp inn outp outn en trim0 trim1 trim2 trim3 vdd 0 sienca
*
* ---------------------------------------------------------------- next stage: passive mixer switch gates
* each output: the gates of a switch pair, two sg13_lv nMOS of 20 um (ng = 4, L = 0.13 um)
* source and drain at ground: the switches' DC level does not move their gate C much
XMLP1 0    outp 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMLP2 0    outp 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMLN1 0    outn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMLN2 0    outn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
*
* ---------------------------------------------------------------- enable and trim pins
* enable: the kit's sg13g2_buf_1 from the deck's edge at enx, supplied from vdd
XENBUF en enx vdd 0 sg13g2_buf_1
* trim: the deck's .param t3 t2 t1 t0 (1000 is nominal), static CMOS levels through 1 kohm
VT3   t3x  0     {t3*vdd}
RT3   t3x  trim3 1k
VT2   t2x  0     {t2*vdd}
RT2   t2x  trim2 1k
VT1   t1x  0     {t1*vdd}
RT1   t1x  trim1 1k
VT0   t0x  0     {t0*vdd}
RT0   t0x  trim0 1k
