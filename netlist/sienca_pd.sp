* sienca_pd: enable inverters and the power-down network of SIENCA.
.subckt sienca_pd vdd vss en ena enb gcgp gcgn gcsp gcsn vcas vbcg vbcs vbp vbn
XI1P enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XI1N enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XI2P ena enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XI2N ena enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XDGP gcgp enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDGN gcgn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDSP gcsp enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDSN gcsn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDCA vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBG vbcg enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBS vbcs enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBN vbn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XUBP vbp ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends sienca_pd
