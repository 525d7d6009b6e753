* ==============================================================================================================
* sienca_couple: coupling capacitors and gate-bias resistors, outside the core
* ==============================================================================================================
* cap_cmim: PLUS is the top plate; the bottom plate (MINUS) and its parasitic to the substrate sit on the inputs,
* the low-impedance side.
.subckt sienca_couple inp inn gcgp gcgn gcsp gcsn vbcg vbcs vss
*
* ---------------------------------------------------------------- Cx: CG cross-coupling
* gate of M1 from inn, of M2 from inp: v_gs = -(1 + k) v_in, Rin = 1/(gm_CG (1 + k)), k = Cx / (Cx + C_g,CG)
* Cx = 0.5 pF, 18.3 x 18.3 um at 1.5 fF/um2: about 7.8x the CG gate capacitance (64 fF with its wire, make size)
* k = 0.89 by Cx / (Cx + C_g); the AC run reads 0.73 at typical, since C_gs returns to the moving source
* 0.5 pF, not 0.6: Rin a little higher, so with x past 1 the CS pair's share of F falls; NF at ff, 1.08 V, 85 C,
* bcs 0.018 dB lower on the 20 seeds (3.390 dB), S11 at slow 0.07 dB higher (doc/attempts/margin.md, attempt 4)
XCXP gcgp inn cap_cmim w=18.3u l=18.3u
XCXN gcgn inp cap_cmim w=18.3u l=18.3u
*
* ---------------------------------------------------------------- Cc: CS gates from the opposite input
* k_c = Cc / (Cc + C_g,CS (1 + Miller))
* Cc = 9.1 pF: 9.2x the CS gate's 0.99 pF with Miller (make size), k_c about 0.9 (R3)
* 5.1 pF: k_c 0.84, NF 0.13-0.15 dB worse at the hot corners (doc/attempts/nf.md)
* two units a side, 55.15 x 55.15 um (3,042 um2): under MIM.g's 5,625 um2 and the model's 75 um (R40)
* two units: 9.142 pF by the kit's C = 1.5 fF/um2 area + 0.04 fF/um edge, against 9.138 pF as one 78 x 78 um
* repeated instances, no m: each unit its own draw; the sides interleaved when drawn
XCCP0 gcsp inn cap_cmim w=55.15u l=55.15u
XCCP1 gcsp inn cap_cmim w=55.15u l=55.15u
XCCN0 gcsn inp cap_cmim w=55.15u l=55.15u
XCCN1 gcsn inp cap_cmim w=55.15u l=55.15u
*
* ---------------------------------------------------------------- gate resistors: vbcg, vbcs to the gates
* their noise current sees the gate node's impedance: the coupling capacitor in series with the source, in parallel
* with the gate; its share of F falls as 1/R
* CG gates, 32 kohm: 123.2 squares of rppd, 1 um wide
* RC = 22 ns with Cx and the gate
* 8 kohm: NF at fast 0.028 dB higher (doc/attempts/margin.md, attempt 3)
XRGP vbcg gcgp vss rppd w=1u l=123.2u b=0
XRGN vbcg gcgn vss rppd w=1u l=123.2u b=0
* CS gates, 8 kohm: 30.8 squares
* RC = 73 ns with Cc: the gates settle well inside the 1 us enable time
* 16 kohm: NF at fast 0.015 dB lower, but the CS gates' 20 pF then charge too slowly from the vbcs line after en
* rises (row startup 0.816 at slow; doc/attempts/margin.md, attempt 3)
XRSP vbcs gcsp vss rppd w=1u l=30.8u b=0
XRSN vbcs gcsn vss rppd w=1u l=30.8u b=0
.ends sienca_couple
