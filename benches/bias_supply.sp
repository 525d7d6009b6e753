* ==============================================================================================================
* bias_supply: the reference's supply sensitivity, trim 1111
* ==============================================================================================================
* Figures (sienca/post.py, bias_supply): I_ref (XMNA's drain current) at vdd 1.08 and 1.32 V, its change in % and
* in %/V, and the same for the CG replica (M1's copy) and the CS replica (M3's copy). Operating points only, at the
* corner's process, passives and temperature; a bias left in its zero-current state fails the post.
.param t3=1 t2=1 t1=1 t0=1
.include netlist/sienca.sp
.include benches/fixture.inc
* operating point: the ac bench's .nodeset on the bias core
.include benches/nodeset.inc
* no RF drive: 50 ohm source resistors
RSP inp 0   50
RSN inn 0   50
VDD vdd 0   {vdd}
VEN enx 0   {vdd}
*
* ---------------------------------------------------------------- analyses
* the ends of the supply range, alterparam and reset between them (en follows vdd)
.control
alterparam vdd=1.08
reset
op
write bias_supply_lo.raw v(vdd) @n.xdut.xbias.xmna.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcg0.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcg1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs0.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs3.nsg13_lv_nmos[ids]
alterparam vdd=1.32
reset
op
write bias_supply_hi.raw v(vdd) @n.xdut.xbias.xmna.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcg0.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcg1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs0.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmcs3.nsg13_lv_nmos[ids]
.endc
.end
