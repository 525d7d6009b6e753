* sienca_bias: constant-gm reference with start-up, cascoded replicas of the CG and CS devices, the CS current DAC
* and the cascode gate line of SIENCA.
.subckt sienca_bias vdd vss ena enb trim0 trim1 trim2 trim3 vbcg vbcs vcas vbp vbn
* reference
XSWA vdd enb spa vdd sg13_lv_pmos w=10u l=0.13u ng=10
XPA vbn vbp spa vdd sg13_lv_pmos w={WU10} l=1u ng=10
XSWB vdd enb spb vdd sg13_lv_pmos w=10u l=0.13u ng=10
XPB vbp vbp spb vdd sg13_lv_pmos w={WU10} l=1u ng=10
XMCA vbn vcas na vss sg13_lv_nmos w=6u l=0.13u ng=2
XMNA na vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMCB vbp vcas nb vss sg13_lv_nmos w={WCB} l=0.13u ng={NCB}
XMNB nb vbn ns vss sg13_lv_nmos w=8u l=0.13u ng=4
XRS ns vss vss rppd w=2u l={RSL} b=0
* bleed
XMBL vbn ena vss vss sg13_lv_nmos w=0.15u l=20u ng=1
* start-up
XMSP su enb vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1
XMSD su enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSS su vcas vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMSU vbp su vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* CG replica
XSWG vdd enb spg vdd sg13_lv_pmos w=21u l=0.13u ng=21
XPG vbcg vbp spg vdd sg13_lv_pmos w={WU21} l=1u ng=21
XMCGC vbcg vcas ncg vss sg13_lv_nmos w=12u l=0.13u ng=3
XMCG ncg vbcg vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* CS replica
XMCSC vbcs vcas ncs vss sg13_lv_nmos w=8u l=0.13u ng=2
XMCS ncs vbcs vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* vcas
XSWV vdd enb spv vdd sg13_lv_pmos w=5u l=0.13u ng=5
XPV vcas vbp spv vdd sg13_lv_pmos w={WU5} l=1u ng=5
XRV vcas nv vss rppd w=1u l={RVL} b=0
XMV nv nv vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* trim inverters
XTI0P tb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI0N tb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTI1P tb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI1N tb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTI2P tb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI2N tb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTI3P tb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI3N tb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* DAC
XSWD vdd enb sd vdd sg13_lv_pmos w=24u l=0.13u ng=24
XSWT0 vdd tb0 st0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSWT1 vdd tb1 st1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XSWT2 vdd tb2 st2 vdd sg13_lv_pmos w=4u l=0.13u ng=4
XSWT3 vdd tb3 st3 vdd sg13_lv_pmos w=8u l=0.13u ng=8
XUD00 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD01 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD02 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD03 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD04 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD05 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD06 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD07 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD08 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD09 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD10 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD11 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD12 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD13 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD14 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD15 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD16 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD17 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD18 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD19 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD20 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD21 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD22 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUD23 vbcs vbp sd vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT0_0 vbcs vbp st0 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT1_0 vbcs vbp st1 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT1_1 vbcs vbp st1 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT2_0 vbcs vbp st2 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT2_1 vbcs vbp st2 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT2_2 vbcs vbp st2 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT2_3 vbcs vbp st2 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_0 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_1 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_2 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_3 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_4 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_5 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_6 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
XUT3_7 vbcs vbp st3 vdd sg13_lv_pmos w={WU} l=1u ng=1
.ends sienca_bias
