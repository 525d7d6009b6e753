* ==============================================================================================================
* sienca_bias: constant-gm bias, replicas, cascode line, trim DAC
* ==============================================================================================================
* Budget at typical, trim 1111: about 0.66 mA (reference 0.16, CG replica 0.165, DAC 0.205, cascode line 0.10,
* XMCB's line 0.03, start-up 0.005; each level shift's 10 uA within its branch).
* Supply: the reference holds still over 1.08-1.32 V (XMCB's gate from a line that does not follow vdd, below);
* the CS replica takes a resistor share from vdd, the one deliberate supply term (DAC section).
* Copies: each replica's and the reference's lower devices sit under a cascode from vcas at its main cascode's
* density, so they see their main device's V_DS; a diode through that cascode cannot keep the cascode out of triode
* at fast (V_GS less the copied V_DS is about 0.15 V, V_DSsat 0.2 V), so each diode closes through a level shift: an
* rppd from the cascode's drain to the gate line and a sink from the nk mirror (I R 0.12-0.29 V over the corners,
* largest at fast, where it is needed: 1/R_S^2 times R).
* Headroom kept (sienca/bias.py, row bias_headroom): at least 50 mV over V_DSsat on the cascodes XMCA, XMCB, XMCGC,
* XMCSC, on the devices they copy into (XMNA, XMNB0-15, XMCG0-1, XMCS0-3) and on the feeds of those legs (XPA, XPB,
* XPG, XUD00-19): a copy only holds while both its cascode and the copied device are saturated, and the shifts take
* their room out of the feeds' V_SD. Not kept: XPV (the cascode line's feed, below), XMCB's line (XPL, XMD, XPX, XMX),
* the sinks (their V_DS is the gate line's, 0.25 V over V_DSsat or more), the switches and start-up devices.
* Figures: op runs of the trim deck's circuit by hand (extracted core, scratch decks) and signoff sim; lines marked
* (A) are from doc/attempts/bias_reference.md (its runs, commands and commits), the others from
* doc/attempts/bias_headroom.md at commit 40e0200.
.subckt sienca_bias vdd vss ena enb trim0 trim1 trim2 trim3 vbcg vbcs vcas vbp vbn
*
* ---------------------------------------------------------------- constant-gm reference: 75 uA a branch at typical
* vbp vbn: reference lines, pulled off by sienca_pd
* ena enb: enable and its complement, from sienca_pd
* pMOS current sources: unit three 8u/1u fingers (24 um), 5 uA
* 24 um, not 8 um: 78 mV less V_SG and 33 mV less V_SDsat at ss, 85 C, bcs, 1.08 V (A): room for XMCB (vbp) and the
* DAC's feeds XUD there
* 8 um fingers: one 16 or 24 um finger has more V_SG than the same width in 8 um fingers (A)
* L = 1 um: output resistance, matching
* source switches, gate enb: 2 um per unit, about 8 mV drop at ss, 85 C, equal in every branch; off in power-down
* a wider switch in one branch alone moves that branch's current (3x on XSWB: the reference 9 % lower)
* 17 units: 75 uA into XMNA and 10 uA into XMKA, the shift's sink
XSWA   vdd  enb   spa vdd sg13_lv_pmos w=34u   l=0.13u ng=34
XPA    dna  vbp   spa vdd sg13_lv_pmos w=408u  l=1u    ng=51
* diode of the unit mirror
XSWB   vdd  enb   spb vdd sg13_lv_pmos w=30u   l=0.13u ng=30
XPB    vbp  vbp   spb vdd sg13_lv_pmos w=360u  l=1u    ng=45
* XMCA: cascode from vcas at M5's density (4.8 um at 75 uA, 15.5 uA/um; M5 15.3): XMNA's drain at M1's
* XMCA's V_DS = V_GS(XMNA) + I R(XRA) - V_DS(M1): 105 mV over V_DSsat at fast with the shift, -77 mV with none
* XRA: 60 squares of rppd, 15.6 kohm; XMKA's 10 uA and the bleed's 1 uA: shift 0.165 V at typical, 0.14-0.19 V
* XCA: 0.15 pF across XRA (bottom plate on vbn): the diode's loop 94 degrees of phase margin, 44 without
* XMKA: 10 uA from the nk mirror (3.5 um: 1/4 of XMKD's 4 um fingers less its output conductance at vbn's V_DS)
* XMNA: one 4 um finger of M1 at M1's density (19 uA/um)
* XMNA, L = 0.13 um: gm_M1 / gm_XMNA holds over corners
* XMNA at twice the old area: reference current spread 4.5 % against 11 % (1 sigma, 100 seeds, doc/attempts/bias.md)
XMCA   dna  vcas  na  vss sg13_lv_nmos w=4.8u  l=0.13u ng=1
XRA    dna  vbn   vss rppd         w=1u    l=60u   b=0
XCA    dna  vbn   cap_cmim w=10u l=10u
XMKA   vbn  nk    vss vss sg13_lv_nmos w=3.5u  l=1u    ng=1
XMNA   na   vbn   vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
* XMCB: holds XMNB's drain; XMNB's V_DS is no copy (it sits at 1/16 of M1's density on R_S)
* I_ref moves 0.1 % per mV of XMNB's V_DS (L = 0.13 um), so XMNB's drain must not follow vdd
* XMCB's gate from vcas (before): vdd reached I_ref through the 0.44 vdd tap, +5.9 to +6.9 % from 1.08 to 1.32 V at
* the four corners (bench bias_supply)
* XMCB's gate from vcb, a line of its own that holds still over the supply: -0.9 to -0.2 % there (bias_supply),
* -0.9 to +0.9 % over the crossings (A)
* XMCB's and XMNB's V_DS add up to vbp - I R_S: least at ss, 85 C, bcs, 1.08 V (both V_DSsat and 92, 113 mV) (A)
* 96 um, L = 0.26 um: lower V_DSsat and V_GS than 12/0.13 (its L is free: it copies nothing)
* XMNB: K = 16 fingers of 4 um, each its own instance (the kit draws L and W per instance)
* K = 16: I R_S = V_GS,A - V_GS,B is 0.15 V against 0.10 V at K = 4
* K = 16: a V_GS mismatch moves the current 1.5x less
XMCB   vbp  vcb   nb  vss sg13_lv_nmos w=96u   l=0.26u ng=24
* vcb: XMD's V_GS over tpn, so nb sits at tpn (XMD at XMCB's density and source level: their V_GS cancel)
* tpn: the divider of XMX's V_GS (falls with temperature) plus XMD's 10 uA in XRL1 || XRL2 (rises with it, I R_S-like)
* nb 0.37-0.44 V over the four corners and six crossings; 11-17 mV over 1.08-1.32 V (XMCB's output conductance) (A)
* XMNB's V_DS near the old one at 1.2 V: I_ref at each corner and crossing within 3 % of the old one there (A)
* vcas-free: XPL's and XPX's drains sit low (vcb 0.8 V, vx 0.6 V), saturated at 1.08 V
* XPL: 2 units, 10 uA; XMD: 12 um, L = 0.26 um (XMCB's 0.78 uA/um)
* XPX: 4 units into XMX and the divider; XMX: 1 um, L = 0.13 um, near XMNA's density (XMNA's V_GS, scaled)
* XRL1 145 squares, XRL2 102 squares: tpn = 0.41 V_GS(XMX) + 10 uA x 15.6 kohm, about 0.40 V; 15 uA in XRL2
XSWL   vdd  enb   spl vdd sg13_lv_pmos w=4u    l=0.13u ng=4
XPL    vcb  vbp   spl vdd sg13_lv_pmos w=48u   l=1u    ng=6
XMD    vcb  vcb   tpn vss sg13_lv_nmos w=12u   l=0.26u ng=3
XSWX   vdd  enb   spx vdd sg13_lv_pmos w=8u    l=0.13u ng=8
XPX    vx   vbp   spx vdd sg13_lv_pmos w=96u   l=1u    ng=12
XMX    vx   vx    vss vss sg13_lv_nmos w=1u    l=0.13u ng=1
XRL1   vx   tpn   vss rppd         w=1u    l=145u  b=0
XRL2   tpn  vss   vss rppd         w=1u    l=102u  b=0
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
* R_S: 7.63 squares of rppd, 2 um wide, 2.0 kohm
* 7.63 squares: M1 0.795 mA, M3 5.56 mA at typical, 1000 (the old ones within 0.5 %); power 18.86 mW at 1111 (A)
XRS    ns   vss   vss rppd         w=2u    l=15.26u b=0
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
XMSM   run  vbp   vdd vdd sg13_lv_pmos w=24u   l=1u    ng=3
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
* 155 uA, not 160: NF at fast 0.02 dB lower, S11 at slow -8.38 dB as with the old 16 units (doc/attempts/bias.md)
* 33 units in all: the 31 units' 155 uA into the replica, 2 units' 10 uA into XMKG, the shift's sink
XSWG   vdd  enb   spg vdd sg13_lv_pmos w=66u   l=0.13u ng=66
XPG    dcg  vbp   spg vdd sg13_lv_pmos w=792u  l=1u    ng=99
* XMCGC: cascode at M5's density (10 um at 155 uA, 15.5 uA/um; M5 15.3): ncg within 2-12 mV of M1's drain at 1000
* (closest at typical; the 1.08 V corners' lower output raises M5's V_GS)
* the old 24 um (3x, for a 132 um M5) copied 35-55 mV more V_DS and was in triode at fast (-71 mV)
* XRG, XMKG: shift of 10 uA x 15.6 kohm from XMCGC's drain (dcg) down to vbcg, 0.15 V at typical, 0.12-0.175 V
* XMCGC 96 mV over V_DSsat at fast; the diode's loop 90-95 degrees of phase margin with no capacitor
* two fingers of M1 (19 uA/um), each its own instance, diode through the cascode and shift: vbcg = their gate
* two, not one: the ratio to M1 spreads 4.4 % against 5.9 %
* M1's source a few mV up (inductor series R): M1 carries 0.92-0.95 of 5.5x, 0.80 mA at typical
XMCGC  dcg  vcas  ncg vss sg13_lv_nmos w=10u   l=0.13u ng=2
XRG    dcg  vbcg  vss rppd         w=1u    l=60u   b=0
XMKG   vbcg nk    vss vss sg13_lv_nmos w=3.5u  l=1u    ng=1
XMCG0  ncg  vbcg  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCG1  ncg  vbcg  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
*
* ---------------------------------------------------------------- CS replica
* 1/35 of M3 (16 um of 560) with 1/35 of M7 as its cascode (8 um of 280)
* vbcs: CS gate bias, to the gate resistors (sienca_couple)
* 160 uA at 1000: 10 uA/um, M3's density; diode through its cascode and shift, vbcs = its gate
* XMCSC at M7's density (20 uA/um): ncs within 1-10 mV of M3's drain at 1000
* XRC-XRC3, XMKC: shift of 10 uA x 24.6 kohm from XMCSC's drain (dcs) down to vbcs, 0.23 V at typical
* taps: vbcs from csb, cs3, cs2, cs1 at codes 00xx, 01xx, 10xx, 11xx (5.6 um each, 15 mV at ss, 85 C, bcs)
* the taps follow the replica's V_GS, which rises 47 mV from 0000 to 1111 (ss, 85 C, bcs): a step back each quarter
* one shift for all codes (16 um units): XUD 37.5 mV at 1111 at ss, 85 C, bcs, 1.08 V, with XMCSC 105 mV at 0000 at
* fast (A)
* transmission gates: no DC current; 8 um each, 4 fingers: at 1 um the CS gates settled late (row startup 0.90 at
* slow), at 8 um 0.980 (A)
* XMCSC 103 mV over V_DSsat at fast, code 0000 (-116 mV with no shift); loop 101-111 degrees, no capacitor
* four 4 um fingers, each its own instance (own L draw)
* ratio to M3: spreads 4.4 %, against 5.2 % as one device
* twice the width (8 fingers, 3.7 %): 0.2 mA more at trim 1111, over the bias's 0.6 mA budget
XMCSC  dcs  vcas  ncs vss sg13_lv_nmos w=8u    l=0.13u ng=2
* XMBC: start-up bypass of XRC, diode-connected from dcs to vbcs, off at the operating point (0.19-0.29 V against
* its V_th with the body effect: 0.54 uA at fast, 8 nA at typical; XMCSC 12 mV less over V_DSsat at fast)
* from power-down XRC alone charges the CS gates' 20 pF (through the 8 kohm gate resistors) in about 1 us: supply
* current 9 % low at slow 1 us after en rises (row startup 0.907); with XMBC 4 um 1.5 % low (2 um: 2.2 %)
XMBC   dcs  dcs   vbcs vss sg13_lv_nmos w=4u    l=0.13u ng=1
XRC    dcs  cs1   vss rppd         w=1u    l=77.7u b=0
XRC1   cs1  cs2   vss rppd         w=1u    l=5.6u  b=0
XRC2   cs2  cs3   vss rppd         w=1u    l=5.6u  b=0
XRC3   cs3  csb   vss rppd         w=1u    l=5.6u  b=0
XMKC   csb  nk    vss vss sg13_lv_nmos w=3.5u  l=1u    ng=1
* trim2 picks within a pair (csp: csb or cs3; csq: cs2 or cs1), trim3 between the pairs
XTP0N  csb  tb2   csp vss sg13_lv_nmos w=8u    l=0.13u ng=4
XTP0P  csb  trim2 csp vdd sg13_lv_pmos w=8u    l=0.13u ng=4
XTP1N  cs3  trim2 csp vss sg13_lv_nmos w=8u    l=0.13u ng=4
XTP1P  cs3  tb2   csp vdd sg13_lv_pmos w=8u    l=0.13u ng=4
XTQ0N  cs2  tb2   csq vss sg13_lv_nmos w=8u    l=0.13u ng=4
XTQ0P  cs2  trim2 csq vdd sg13_lv_pmos w=8u    l=0.13u ng=4
XTQ1N  cs1  trim2 csq vss sg13_lv_nmos w=8u    l=0.13u ng=4
XTQ1P  cs1  tb2   csq vdd sg13_lv_pmos w=8u    l=0.13u ng=4
XTV0N  csp  tb3   vbcs vss sg13_lv_nmos w=8u   l=0.13u ng=4
XTV0P  csp  trim3 vbcs vdd sg13_lv_pmos w=8u   l=0.13u ng=4
XTV1N  csq  trim3 vbcs vss sg13_lv_nmos w=8u   l=0.13u ng=4
XTV1P  csq  tb3   vbcs vdd sg13_lv_pmos w=8u   l=0.13u ng=4
XMCS0  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCS1  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCS2  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XMCS3  ncs  vbcs  vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
*
* ---------------------------------------------------------------- cascode line vcas
* a diode at M7's density on a tap that follows vdd and falls with I R
* vcas: cascode gates of M5-M8
* vcas = V_GS(XMV) + V_tap: M3's V_DS (M7's source) about V_tap = 0.44 vdd - I_net R_th
* I_net R_th: 0.17 V at typical (17 uA, 10 kohm)
* I_net from the units and R_th of rppd follow I R_L (1/R_S^2 times R)
* the stack's room (output level less both V_DSsat and 2 x 50 mV): least at ff, 1.08 V, 85 C, bcs
* M5 near M7's current density (sienca_core): both cascodes' sources at one level, the tap sets M1's and M3's V_DS
* tap at 0.44 vdd (0.42 before): M1-M8 keep 50 mV over V_DSsat at ff, 1.08 V, 85 C, bcs on the mean less three sigma
* of signoff's samples 1-20 at codes 0000-0101 (72-59 mV), M1/M2 the least at the low codes; M5/M6 bound it from
* 0110 up (45 mV); at 0.42 vdd, with the other changes here: 35-39 mV at 0000-0101 (M1), no code
* XMV's V_GS (one 0.16 um2 device) the largest single term of M1's spread there: 12 of 14 mV (1 sigma) on the draws
* of commit 5ec93eb, 6 of 10 mV on those of 40e0200 (an added instance re-draws every later device)
* XMV: 5 units, 25 uA, 1.25 um
* 20 uA/um: M7's density at 1000 (24 at 1111: M3's V_DS falls about 20 mV there)
* XPV: near vdd at 1.08 V and ss (V_SD 0.08 V at slow): 49 mV into triode at slow and slow_hot, 19 % less current at
* slow; vcas 50 mV (slow) and 31 mV (slow_hot) lower than with an ideal 5-unit source in its place, where M1 and M3
* keep 129 mV or more; left out of the bias's headroom row: it copies no V_DS, and the core's headroom rows judge
* vcas itself
XSWV   vdd  enb   spv vdd sg13_lv_pmos w=10u   l=0.13u ng=10
XPV    vcas vbp   spv vdd sg13_lv_pmos w=120u  l=1u    ng=15
XMV    vcas vcas  tap vss sg13_lv_nmos w=1.25u l=0.13u ng=1
* sink of 40 uA from the tap: 8 units through a 1:1 nMOS mirror, I_net = 40 - 25 uA
* L = 1 um, 16 um wide: 16 um2 each for matching, saturated down to a 0.22 V tap
* four 4 um fingers each: the finger of the shifts' sinks XMKA, XMKG, XMKC (one 16 um finger: theirs 24 % low)
* 20 seeds at ff, 1.08 V, 85 C, bcs: the tap spreads 6 mV, vcas 6-11 mV (1 sigma; draws of 40e0200 and 5ec93eb)
XSWK   vdd  enb   spk vdd sg13_lv_pmos w=16u   l=0.13u ng=16
XPK    nk   vbp   spk vdd sg13_lv_pmos w=192u  l=1u    ng=24
XMKD   nk   nk    vss vss sg13_lv_nmos w=16u   l=1u    ng=4
XMK0   tap  nk    vss vss sg13_lv_nmos w=16u   l=1u    ng=4
* divider: R2 / (R1 + R2) = 0.44, R1 || R2 = 10 kohm (rppd, 1 um wide, 35 uA)
* XSWR: cuts it in power-down
XSWR   vdd  enb   str vdd sg13_lv_pmos w=5u    l=0.13u ng=5
* R1: 22.7 kohm
XR1    str  tap   vss rppd         w=1u    l=87.4u b=0
* R2: 17.9 kohm
XR2    tap  vss   vss rppd         w=1u    l=68.7u b=0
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
* I = 5 uA x (18 + code) + I_v into the replica, with 10 uA more into XMKC (two always-on units)
* source switches: 2 um per unit, the reference branches' 8 mV drop
* the 20 always-on units: switched with enb; the binary groups: with their trim bits
XSWD   vdd  enb   sd  vdd sg13_lv_pmos w=40u   l=0.13u ng=40
* I_v: XRV from vdd (XSWI cuts it in power-down) into dcs, 30 uA at typical in place of six units
* the supply term: the CS replica +6.7 to +10.1 % from 1.08 to 1.32 V (bias_supply; +6.2 to +7.9 % before, then
* through the reference and every copy alike)
* why: the trimmed die draws its test current at 1.08 V too once the reference holds still; M5/M6 at ff, 85 C,
* bcs, 1.08 V then kept 62 mV (34 mV least over 20 seeds); with I_v 88 mV (54 mV least) (A)
* 59 squares, 15.2 kohm; XSWI 2 um, 22 mV
XSWI   vdd  enb   siv vdd sg13_lv_pmos w=2u    l=0.13u ng=2
XRV    siv  dcs   vss rppd         w=1u    l=59u   b=0
XSWT0  vdd  tb0   st0 vdd sg13_lv_pmos w=2u    l=0.13u ng=2
XSWT1  vdd  tb1   st1 vdd sg13_lv_pmos w=4u    l=0.13u ng=4
XSWT2  vdd  tb2   st2 vdd sg13_lv_pmos w=8u    l=0.13u ng=8
XSWT3  vdd  tb3   st3 vdd sg13_lv_pmos w=16u   l=0.13u ng=16
* units: each its own instance (own mismatch); each code step adds one unit
* 20 always-on units
XUD00  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD01  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD02  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD03  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD04  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD05  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD06  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD07  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD08  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD09  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD10  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD11  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD12  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD13  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD14  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD15  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD16  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD17  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD18  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUD19  dcs  vbp   sd  vdd sg13_lv_pmos w=24u   l=1u    ng=3
* bit 0: 1 unit
XUT0_0 dcs  vbp   st0 vdd sg13_lv_pmos w=24u   l=1u    ng=3
* bit 1: 2 units
XUT1_0 dcs  vbp   st1 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT1_1 dcs  vbp   st1 vdd sg13_lv_pmos w=24u   l=1u    ng=3
* bit 2: 4 units
XUT2_0 dcs  vbp   st2 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT2_1 dcs  vbp   st2 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT2_2 dcs  vbp   st2 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT2_3 dcs  vbp   st2 vdd sg13_lv_pmos w=24u   l=1u    ng=3
* bit 3: 8 units
XUT3_0 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT3_1 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT3_2 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT3_3 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT3_4 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT3_5 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT3_6 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
XUT3_7 dcs  vbp   st3 vdd sg13_lv_pmos w=24u   l=1u    ng=3
.ends sienca_bias
