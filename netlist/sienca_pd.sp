* ==============================================================================================================
* sienca_pd: enable inverters and power-down network
* ==============================================================================================================
.subckt sienca_pd vdd vss en ena enb gcgp gcgn gcsp gcsn vcas vbcg vbcs vbp vbn
*
* ---------------------------------------------------------------- enable inverters: en -> enb -> ena
* en: CMOS pin, high = on
* first inverter: enb carries most of the load
* enb load: gates of sienca_bias's source switches (109 um of pMOS) and of the eight pull-downs (16 um), about 0.2 pF
* 2 um nMOS / 4 um pMOS: switch it in well under 1 ns
XI1P enb  en  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XI1N enb  en  vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* second inverter: ena drives the vbp pull-up, the bleed and little else
XI2P ena  enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI2N ena  enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* ---------------------------------------------------------------- power-down: gates and bias lines to 0 V, vbp to vdd
* off (enb high, ena low): sienca_bias's source switches and start-up off (enb, ena), nothing opposes the pull-downs
* off: every gate at 0 V, the outputs rise to vdd through the loads, the supply current is leakage
* leakage 0.70, 0.71 and 0.72 uA at codes 0000, 1000 and 1111, fast, 10-12 us after en falls (benches/off.sp by
* hand with the fast corner's sections and the schematic core, commit cf22d35; signoff runs the off bench at 1000)
* on: the pull-downs off, only a small drain on each line
* pull-downs, 2u/0.13u: a few kohm on
* discharge: the lines and the coupling capacitors (through the 32 and 8 kohm gate resistors, or directly on the gate
* nodes) within a few ns, under 5 ns at fast; then held at 0 V against leakage
* on the running LNA: about 2 fF of drain each
* amplifier gates
XDGP gcgp enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDGN gcgn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDSP gcsp enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDSN gcsn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* cascode line, bias lines
XDCA vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBG vbcg enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBS vbcs enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBN vbn  enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* vbp to vdd: every pMOS source of the bias at V_SG = 0 V
XUBP vbp  ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends sienca_pd
