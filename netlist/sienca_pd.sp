* sienca_pd: enable inverters and power-down network of SIENCA.
* en (CMOS pin, high = on) -> enb -> ena. Off (enb high, ena low): nMOS pull-downs take every amplifier gate
* (gcgp gcgn gcsp gcsn), the cascode line and the bias lines (vbcg vbcs vbn) to 0 V, and a pMOS takes the
* reference's pMOS gate line vbp to vdd; sienca_bias's source switches and start-up are off (enb, ena), so
* nothing opposes the pull-downs. With every gate at 0 V the outputs rise to vdd through the loads and the
* supply current is leakage: 0.70, 0.71 and 0.72 uA at codes 0000, 1000 and 1111, fast, 10-12 us after en falls
* (benches/off.sp by hand with the fast corner's sections and the schematic core, commit cf22d35; signoff runs the
* off bench at 1000).
* On: the pull-downs are off and load each line with only a small drain.
*
* Ports: vdd vss en ena enb gcgp gcgn gcsp gcsn vcas vbcg vbcs vbp vbn
.subckt sienca_pd vdd vss en ena enb gcgp gcgn gcsp gcsn vcas vbcg vbcs vbp vbn
* First inverter: enb carries most of the load, the gates of sienca_bias's source switches (70 um of pMOS)
* and of the eight pull-downs (16 um), about 0.15 pF: 2 um nMOS / 4 um pMOS switch it in well under 1 ns.
XI1P enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XI1N enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* Second inverter: ena drives the vbp pull-up, the bleed and little else.
XI2P ena enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI2N ena enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Pull-downs, 2u/0.13u: a few kohm on, enough to discharge the lines and the coupling capacitors (through the
* 8 kohm gate resistors, or directly on the gate nodes) within a few ns (under 5 ns at fast), and hold them at 0 V
* against leakage; on the running LNA they add about 2 fF of drain each.
XDGP gcgp enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDGN gcgn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDSP gcsp enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDSN gcsn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDCA vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBG vbcg enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBS vbcs enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBN vbn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* vbp to vdd: every pMOS source of the bias at V_SG = 0 V.
XUBP vbp ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends sienca_pd
