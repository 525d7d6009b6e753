* sienca_bias: bias generator of SIENCA. A constant-gm reference (beta multiplier with an rppd R_S) copies
* M1's device and V_DS, so gm_CG tracks 1/R_S and Rin = 1/(gm_CG (1 + k)) follows one rppd (+-10%).
* pMOS unit current sources (5 uA each, I_ref / 10) feed:
*   - the CG replica (diode through its cascode): vbcg, M1/M2 carry 10.5x its current (source a few mV up);
*   - the CS replica (diode through its cascode): vbcs, M3/M4 carry 35x the DAC current
*     I_CS,rep = 5 uA x (24 + code): 0.75x (0000) to 1.22x (1111) of 160 uA (1000), binary, monotonic;
*   - the cascode line: vcas = V_GS(diode at M7's density) + I R_V, I R_V tracking the constant-gm current.
* Start-up (XMSU) pulls vbp down while ena is high and the units carry less than a 1 uA sink; off once the
* reference runs; with ena low every start-up device and source switch is off, so the power-down pull-downs
* of sienca_pd meet no opposing current.
* Budget: about 0.40 mA at typical, trim 1111 (reference 0.1 mA, CG replica 0.08, DAC 0.2, vcas 0.025).
*
* Ports: vdd vss
*        ena enb        enable (high = on) and its complement, from the inverters in sienca_pd
*        trim0..trim3   static CMOS trim code of the CS current (trim3 = MSB), 1000 nominal
*        vbcg vbcs      CG and CS gate bias (to the gate resistors in sienca_couple)
*        vcas           cascode gate line of M5-M8
*        vbp vbn        pMOS mirror gate line and nMOS gate line of the reference (pulled off by sienca_pd)
.subckt sienca_bias vdd vss ena enb trim0 trim1 trim2 trim3 vbcg vbcs vcas vbp vbn
*
* --- Constant-gm reference, 50 uA per branch at typical -------------------------------------------------
* Every pMOS current source is built from the unit 4u/1u (5 uA, V_SG about 0.52 V at typical): L = 1 um for
* output resistance and matching, 4 um wide so that vbp stays high enough for XMCB at slow (1.08 V).
* Each branch has its own source switch, 1u/0.13u per unit with its gate at 0 V when on: about 10 mV drop,
* equal in every branch so the unit ratios hold; gated by enb, they cut every pMOS branch in power-down.
XSWA vdd enb spa vdd sg13_lv_pmos w=10u l=0.13u ng=10
XPA vbn vbp spa vdd sg13_lv_pmos w=40u l=1u ng=10
XSWB vdd enb spb vdd sg13_lv_pmos w=10u l=0.13u ng=10
XPB vbp vbp spb vdd sg13_lv_pmos w=40u l=1u ng=10
* XMNA: 2 um at 50 uA, 25 uA/um, L = 0.13 um like M1 (M1 runs at 19 uA/um since attempt 3 of docs/attempts/nf.md:
* gm_M1/gm_XMNA is then a fixed ratio in square law, near enough across corners: Rin 47-57 ohm per side). Diode through its
* cascode XMCA (3x wider, as M5 is to M1), so its V_DS (0.33 V typical) copies M1's instead of V_GS:
* without the cascodes the supply alone moved gm by -7 % / +6 % at 1.08 / 1.32 V (drain-induced barrier
* lowering at L = 0.13 um); with them by -2 % / +1.5 %.
XMCA vbn vcas na vss sg13_lv_nmos w=6u l=0.13u ng=2
XMNA na vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* XMNB: K = 4 fingers of XMNA; I R_S = V_GS,A - V_GS,B = 0.10 V at typical. Its cascode XMCB is 4x XMCA
* (lower V_GS) so XMNB's V_DS stays near XMNA's (0.30 vs 0.33 V at typical) and above V_DSsat at slow.
XMCB vbp vcas nb vss sg13_lv_nmos w=24u l=0.13u ng=6
XMNB nb vbn ns vss sg13_lv_nmos w=8u l=0.13u ng=4
* R_S: 7.65 squares of rppd, 2 um wide (2.0 kohm): sets I_ref = 50 uA, hence M1 at 1.1 mA, gm_A R_S about 0.95.
XRS ns vss vss rppd w=2u l=15.3u b=0
* Bleed: about 1 uA (2 % of I_ref) from vbn while enabled. It makes the zero-current state stable against
* leakage (the reference's loop gain there is K = 4 without it), so that only XMSU starts the bias: without
* it the bias with XMSU's gate tied off self-started from leakage at fast within 10 us.
XMBL vbn ena vss vss sg13_lv_nmos w=0.15u l=20u ng=1
*
* --- Start-up, gated by ena --------------------------------------------------------------------------------
* Current sense: XMSM, one pMOS unit on vbp (5 uA when running), against XMSK, a long nMOS sink of about 1 uA
* on while enabled. Running: run sits near vdd and su (run inverted) at 0 V, XMSU off. Dead (vbp at vdd) or
* in the low-current state the bleed allows (units near 0.1 uA): the sink wins, su rises, XMSU (the injecting
* device) pulls vbp down until the units carry more than the sink. Disabled: XMSK is off and XMSR holds run
* at vdd, so su stays at 0 V and the start-up draws nothing. Fault 2 ("start-up device's gate tied off")
* replaces su on XMSU's gate with vss.
* Sizes: XMSM is one unit (same V_SG as every source); XMSK 0.15u/20u sinks 0.7-1.3 uA over the corners,
* below a unit's 3.6-6.6 uA running, far above its 0.1 uA in the low state; the inverter and XMSR are
* minimum size (they switch only a gate); XMSU 1u/0.13u sinks hundreds of uA from vbp, start within 0.5 us.
XMSM run vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMSK run ena vss vss sg13_lv_nmos w=0.15u l=20u ng=1
XMSR run ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSIP su run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSIN su run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSU vbp su vss vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* --- CG replica: 16 units, 80 uA --------------------------------------------------------------------------
* One 4 um finger of M1 (19-20 uA/um), diode through a cascode 3x its width (as M5 to M1): V_GS and V_DS
* copied, vbcg = its gate. M1's source sits a few mV above ground (inductor series resistance), so M1 carries
* 10.5x the replica: 0.84 mA at typical. 16 units, not 21 (1.09 mA): the CG pair's noise at the hot corners
* (docs/attempts/nf.md, attempt 3).
XSWG vdd enb spg vdd sg13_lv_pmos w=16u l=0.13u ng=16
XPG vbcg vbp spg vdd sg13_lv_pmos w=64u l=1u ng=16
XMCGC vbcg vcas ncg vss sg13_lv_nmos w=12u l=0.13u ng=3
XMCG ncg vbcg vss vss sg13_lv_nmos w=4u l=0.13u ng=1
*
* --- CS replica: 1/35 of M3 (16 um of 560) with 1/35 of M7 as its cascode (8 um of 280) -------------------
* 160 uA at 1000 (10 uA/um, M3's density), diode through its cascode: vbcs = its gate.
XMCSC vbcs vcas ncs vss sg13_lv_nmos w=8u l=0.13u ng=2
XMCS ncs vbcs vss vss sg13_lv_nmos w=16u l=0.13u ng=4
*
* --- vcas: 5 units (25 uA) into R_V and a diode ---------------------------------------------------------
* XMV at 25 uA/um (M7 carries 20-25 uA/um) copies the cascodes' V_GS; R_V (42 squares, 10.9 kohm) adds
* I R_V = 0.27 V, which tracks R_V / R_S over corners: vcas = 0.89 V at typical. It leaves every one of
* M1-M8 at least 55 mV above V_DSsat at trim 1111 in all four corners (M3 and M5 at slow_hot are the least).
XSWV vdd enb spv vdd sg13_lv_pmos w=5u l=0.13u ng=5
XPV vcas vbp spv vdd sg13_lv_pmos w=20u l=1u ng=5
XRV vcas nv vss rppd w=1u l=42u b=0
XMV nv nv vss vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* --- Trim inverters: tbN = not trimN drives the DAC switches (pMOS, on with the gate at 0 V) ---------------
* Minimum-length, small: static inputs driven through 1 kohm.
XTI0P tb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI0N tb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTI1P tb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI1N tb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTI2P tb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI2N tb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTI3P tb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XTI3N tb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
*
* --- CS current DAC: I = 5 uA x (24 + code) into the CS replica ------------------------------------------
* Source switches sized 1 um per unit (same 10 mV drop as the reference branches): the 24 always-on units
* switch with enb, the binary groups with their trim bits. Each unit is its own instance (own mismatch);
* monotonic by construction: each code step adds one unit's worth of current.
XSWD vdd enb sd vdd sg13_lv_pmos w=24u l=0.13u ng=24
XSWT0 vdd tb0 st0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSWT1 vdd tb1 st1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
XSWT2 vdd tb2 st2 vdd sg13_lv_pmos w=4u l=0.13u ng=4
XSWT3 vdd tb3 st3 vdd sg13_lv_pmos w=8u l=0.13u ng=8
* 24 always-on units
XUD00 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD01 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD02 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD03 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD04 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD05 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD06 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD07 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD08 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD09 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD10 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD11 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD12 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD13 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD14 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD15 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD16 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD17 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD18 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD19 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD20 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD21 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD22 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
XUD23 vbcs vbp sd vdd sg13_lv_pmos w=4u l=1u ng=1
* bit 0: 1 unit
XUT0_0 vbcs vbp st0 vdd sg13_lv_pmos w=4u l=1u ng=1
* bit 1: 2 units
XUT1_0 vbcs vbp st1 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT1_1 vbcs vbp st1 vdd sg13_lv_pmos w=4u l=1u ng=1
* bit 2: 4 units
XUT2_0 vbcs vbp st2 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT2_1 vbcs vbp st2 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT2_2 vbcs vbp st2 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT2_3 vbcs vbp st2 vdd sg13_lv_pmos w=4u l=1u ng=1
* bit 3: 8 units
XUT3_0 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT3_1 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT3_2 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT3_3 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT3_4 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT3_5 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT3_6 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
XUT3_7 vbcs vbp st3 vdd sg13_lv_pmos w=4u l=1u ng=1
.ends sienca_bias
