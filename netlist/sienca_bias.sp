* ==============================================================================================================
* sienca_bias: constant-gm bias, replicas, cascode line, trim DAC
* ==============================================================================================================
* Budget at typical, trim 1111: about 0.60 mA (reference 0.15, CG replica 0.155, DAC 0.195, vcas 0.09).
.subckt sienca_bias vdd vss ena enb trim0 trim1 trim2 trim3 vbcg vbcs vcas vbp vbn
*
* ---------------------------------------------------------------- constant-gm reference: 75 uA a branch at typical
* vbp vbn: reference lines, pulled off by sienca_pd
* ena enb: enable and its complement, from sienca_pd
* pMOS current sources: unit 4u/1u, 5 uA, V_SG about 0.52 V at typical
* L = 1 um: output resistance, matching
* source switches, gate enb: 1 um per unit, about 10 mV drop, equal in every branch; off in power-down
* 15 units: 75 uA
XSWA   vdd  enb   spa vdd sg13_lv_pmos w=15u   l=0.13u ng=15
XPA    vbn  vbp   spa vdd sg13_lv_pmos w=60u   l=1u    ng=15
* diode of the unit mirror
XSWB   vdd  enb   spb vdd sg13_lv_pmos w=15u   l=0.13u ng=15
XPB    vbp  vbp   spb vdd sg13_lv_pmos w=60u   l=1u    ng=15
* cascodes from vcas: M1's V_DS copied into both sides
* XMCA: 3x XMNA, as M5 to M1
* XMNA: one 4 um finger of M1 at M1's density (19 uA/um)
* XMNA, L = 0.13 um: gm_M1 / gm_XMNA holds over corners
* XMNA at twice the old area: reference current spread 4.5 % against 11 % (1 sigma, 100 seeds, doc/attempts/bias.md)
XMCA   vbn  vcas  na  vss sg13_lv_nmos w=12u   l=0.13u ng=3
XMNA   na   vbn   vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
* XMCB: 4x XMCA, lower V_GS (R_S's drop)
* XMNB: K = 16 fingers of 4 um, each its own instance (the kit draws L and W per instance)
* K = 16: I R_S = V_GS,A - V_GS,B is 0.15 V against 0.10 V at K = 4
* K = 16: a V_GS mismatch moves the current 1.5x less
XMCB   vbp  vcas  nb  vss sg13_lv_nmos w=48u   l=0.13u ng=12
XMNB0  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB1  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB2  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB3  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB4  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB5  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB6  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB7  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB8  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB9  nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB10 nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB11 nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB12 nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB13 nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB14 nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMNB15 nb   vbn   ns  vss sg13_lv_nmos w=4u    l=0.13u ng=1
* R_S: 7.75 squares of rppd, 2 um wide, 2.0 kohm
* I_ref = 75 uA; M1 0.81 mA, M3 5.75 mA at typical, 1000
XRS    ns   vss   vss rppd         w=2u    l=15.5u b=0
* bleed: about 1 uA from vbn while enabled
* zero-current state: stays stable against leakage (its loop gain would be K otherwise)
* only XMSU starts the bias (doc/failures.md, F4); fault 2 keeps it dead at K = 16
XMBL   vbn  ena   vss vss sg13_lv_nmos w=0.15u l=20u   ng=1
*
* ---------------------------------------------------------------- start-up, gated by ena
* running: run near vdd, su at 0 V, XMSU off
* dead, or in the bleed's low state (units near 0.1 uA): su rises
* then XMSU pulls vbp down until the units carry more than the sink
* disabled: XMSK off, XMSR holds run at vdd, su at 0 V
* fault 2 ("start-up device's gate tied off"): vss on XMSU's gate
* XMSM: one pMOS unit on vbp, 5 uA running
XMSM   run  vbp   vdd vdd sg13_lv_pmos w=4u    l=1u    ng=1
* XMSK: sink while enabled, 0.7-1.3 uA over the corners
XMSK   run  ena   vss vss sg13_lv_nmos w=0.15u l=20u   ng=1
* XMSR, inverter XMSIP/XMSIN, XMSU: minimum size (they switch gates)
XMSR   run  ena   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMSIP  su   run   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMSIN  su   run   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMSU   vbp  su    vss vss sg13_lv_nmos w=1u    l=0.13u ng=1
*
* ---------------------------------------------------------------- CG replica
* 31 units, 155 uA into two 4 um fingers of M1
* vbcg: CG gate bias, to the gate resistors (sienca_couple)
* 31 units, not 32: NF at fast 0.02 dB lower, S11 at slow -8.38 dB as with the old 16 (doc/attempts/bias.md)
* 31 units: 155 uA
XSWG   vdd  enb   spg vdd sg13_lv_pmos w=31u   l=0.13u ng=31
XPG    vbcg vbp   spg vdd sg13_lv_pmos w=124u  l=1u    ng=31
* cascode: 3x the fingers' width, as M5 to M1; V_GS and V_DS copied
* two fingers of M1 (19 uA/um), each its own instance, diode through the cascode: vbcg = their gate
* two, not one: the ratio to M1 spreads 4.4 % against 5.9 %
* M1's source a few mV up (inductor series R): M1 carries 5.2x, 0.81 mA
XMCGC  vbcg vcas  ncg vss sg13_lv_nmos w=24u   l=0.13u ng=6
XMCG0  ncg  vbcg  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCG1  ncg  vbcg  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
*
* ---------------------------------------------------------------- CS replica
* 1/35 of M3 (16 um of 560) with 1/35 of M7 as its cascode (8 um of 280)
* vbcs: CS gate bias, to the gate resistors (sienca_couple)
* 160 uA at 1000: 10 uA/um, M3's density; diode through its cascode, vbcs = its gate
* four 4 um fingers, each its own instance (own L draw)
* ratio to M3: spreads 4.4 %, against 5.2 % as one device
* twice the width (8 fingers, 3.7 %): 0.2 mA more at trim 1111, over the bias's 0.6 mA budget
XMCSC  vbcs vcas  ncs vss sg13_lv_nmos w=8u    l=0.13u ng=2
XMCS0  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCS1  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCS2  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCS3  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
*
* ---------------------------------------------------------------- cascode line vcas
* a diode at M7's density on a tap that follows vdd and falls with I R
* vcas: cascode gates of M5-M8
* vcas = V_GS(XMV) + V_tap: M3's V_DS (M7's source) about V_tap = 0.42 vdd - I_net R_th
* I_net R_th: 0.15 V at typical (15 uA, 10 kohm)
* I_net from the units and R_th of rppd follow I R_L (1/R_S^2 times R)
* the stack's room (output level less both V_DSsat and 2 x 50 mV): least at ff, 1.08 V, 85 C, bcs
* M5 near M7's current density (sienca_core): both cascodes' sources at one level, the tap sets M1's and M3's V_DS
* tap at 0.42 vdd: least margin there 70 mV (M1 71, M3 70, M5 79, M7 92 mV at 1000)
* tap at 0.41: 63 mV (M3); 0.43: 71 mV (M5, the cascodes' side)
* margins: schematic runs at commit 4172df4 with M5 at 52 um
* XMV: 5 units, 25 uA, 1.25 um
* 20 uA/um: M7's density at 1000 (24 at 1111: M3's V_DS falls about 20 mV there)
XSWV   vdd  enb   spv vdd sg13_lv_pmos w=5u    l=0.13u ng=5
XPV    vcas vbp   spv vdd sg13_lv_pmos w=20u   l=1u    ng=5
XMV    vcas vcas  tap vss sg13_lv_nmos w=1.25u l=0.13u ng=1
* sink of 40 uA from the tap: 8 units through a 1:1 nMOS mirror, I_net = 40 - 25 uA
* L = 1 um, 16 um wide: 16 um2 each for matching, saturated down to a 0.22 V tap
* 100 seeds: the tap spreads 7.6 mV, M3's V_DS 12 mV (1 sigma, typical), most of it XMV's V_GS
XSWK   vdd  enb   spk vdd sg13_lv_pmos w=8u    l=0.13u ng=8
XPK    nk   vbp   spk vdd sg13_lv_pmos w=32u   l=1u    ng=8
XMKD   nk   nk    vss vss sg13_lv_nmos w=16u   l=1u    ng=1
XMK0   tap  nk    vss vss sg13_lv_nmos w=16u   l=1u    ng=1
* divider: R2 / (R1 + R2) = 0.42, R1 || R2 = 10 kohm (rppd, 1 um wide, 35 uA)
* XSWR: cuts it in power-down
XSWR   vdd  enb   str vdd sg13_lv_pmos w=5u    l=0.13u ng=5
* R1: 23.8 kohm
XR1    str  tap   vss rppd         w=1u    l=91.6u b=0
* R2: 17.2 kohm
XR2    tap  vss   vss rppd         w=1u    l=66.3u b=0
*
* ---------------------------------------------------------------- trim inverters: tbN = not trimN
* tbN drives the DAC switches (pMOS, on with the gate at 0 V)
* trim0..trim3: trim3 the MSB, 1000 nominal
* minimum length, small: static inputs through 1 kohm
* bit 0
XTI0P  tb0  trim0 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XTI0N  tb0  trim0 vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
* bit 1
XTI1P  tb1  trim1 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XTI1N  tb1  trim1 vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
* bit 2
XTI2P  tb2  trim2 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XTI2N  tb2  trim2 vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
* bit 3
XTI3P  tb3  trim3 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XTI3N  tb3  trim3 vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
*
* ---------------------------------------------------------------- CS current DAC into the CS replica
* I = 5 uA x (24 + code)
* source switches: 1 um per unit, the reference branches' 10 mV drop
* the 24 always-on units: switched with enb; the binary groups: with their trim bits
XSWD   vdd  enb   sd  vdd sg13_lv_pmos w=24u   l=0.13u ng=24
XSWT0  vdd  tb0   st0 vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XSWT1  vdd  tb1   st1 vdd sg13_lv_pmos w=2u    l=0.13u ng=2
XSWT2  vdd  tb2   st2 vdd sg13_lv_pmos w=4u    l=0.13u ng=4
XSWT3  vdd  tb3   st3 vdd sg13_lv_pmos w=8u    l=0.13u ng=8
* units: each its own instance (own mismatch); each code step adds one unit
* 24 always-on units
XUD00  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD01  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD02  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD03  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD04  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD05  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD06  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD07  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD08  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD09  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD10  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD11  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD12  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD13  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD14  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD15  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD16  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD17  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD18  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD19  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD20  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD21  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD22  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUD23  vbcs vbp   sd  vdd sg13_lv_pmos w=4u    l=1u    ng=1
* bit 0: 1 unit
XUT0_0 vbcs vbp   st0 vdd sg13_lv_pmos w=4u    l=1u    ng=1
* bit 1: 2 units
XUT1_0 vbcs vbp   st1 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT1_1 vbcs vbp   st1 vdd sg13_lv_pmos w=4u    l=1u    ng=1
* bit 2: 4 units
XUT2_0 vbcs vbp   st2 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT2_1 vbcs vbp   st2 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT2_2 vbcs vbp   st2 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT2_3 vbcs vbp   st2 vdd sg13_lv_pmos w=4u    l=1u    ng=1
* bit 3: 8 units
XUT3_0 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT3_1 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT3_2 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT3_3 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT3_4 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT3_5 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT3_6 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
XUT3_7 vbcs vbp   st3 vdd sg13_lv_pmos w=4u    l=1u    ng=1
.ends sienca_bias
