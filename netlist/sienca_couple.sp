* sienca_couple: the coupling capacitors and gate-bias resistors of SIENCA (outside the drawn core).
* Cx cross-couples the CG pair: gate of M1 from inn, gate of M2 from inp, so each CG device sees
* v_gs = -(1 + k) v_in and Rin = 1/(gm_CG (1 + k)), k = Cx / (Cx + C_g,CG).
* Cc drives the CS gates from the opposite input: k_c = Cc / (Cc + C_g,CS (1 + Miller)).
* cap_cmim: PLUS is the top plate; the bottom plate (MINUS) and its parasitic to the substrate sit on the
* inputs, the low-impedance side. Gate resistors (rppd, 8 kohm) bring vbcg/vbcs to the gates: their noise
* current sees the low impedance of the coupling capacitor and the source; R x C <= 100 ns for enable.
*
* Ports: inp inn gcgp gcgn gcsp gcsn vbcg vbcs vss
.subckt sienca_couple inp inn gcgp gcgn gcsp gcsn vbcg vbcs vss
* Cx = 0.6 pF (20 x 20 um, 1.5 fF/um2): about 11x the CG gate capacitance (55 fF): k about 0.9.
XCXP gcgp inn cap_cmim w=20u l=20u
XCXN gcgn inp cap_cmim w=20u l=20u
* Cc = 5.1 pF (58.3 x 58.3 um): about 6x the CS gate's 0.85 pF with Miller: k_c about 0.86.
XCCP gcsp inn cap_cmim w=58.3u l=58.3u
XCCN gcsn inp cap_cmim w=58.3u l=58.3u
* Gate resistors: 8 kohm = 30.8 squares of rppd, 1 um wide (RC = 40 ns with Cc).
XRGP vbcg gcgp vss rppd w=1u l=30.8u b=0
XRGN vbcg gcgn vss rppd w=1u l=30.8u b=0
XRSP vbcs gcsp vss rppd w=1u l=30.8u b=0
XRSN vbcs gcsn vss rppd w=1u l=30.8u b=0
.ends sienca_couple
