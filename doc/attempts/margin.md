# Margin targets: attempts

The design targets of plan revision 5 are not locked and gate nothing; the README prints them beside the rows. They
hold at the held code, with the drawn gate paths in series and the notch low:

| target | figure |
|---|---|
| NF over 0.8-2.5 GHz, every CI corner | <= 3.30 dB |
| NF at ff, 1.08 V, 85 C, bcs, 20 seeds | <= 3.40 dB |
| gain over 0.8-2.5 GHz, every CI corner | >= 13 dB |
| S11 over 0.8-2.5 GHz, every CI corner | <= -8 dB |
| power | the specification's row, and I_max at test unchanged |

## Method
- The attempts below are the trim procedure by hand: sienca.trim's two phases, the 16 codes at the test condition and
  then at the corner, and the held code's figures.
- They ran on copies of the netlists at commit 397aa8e with each attempt's edits. Each copy had the drawn gate paths
  in series, at the corner's temperature (gate_r.with_gate_r, the values `make extract` now inserts).
- These scratch runs were not kept. Their base case reads 3.407 dB at fast, equal to the trim command on the
  committed netlist with the resistors in (`python -m sienca.trim fast --extracted` at 44f222b).
- The kept design's figures come from the committed tree. Each table below names its run.
- NF is the worst over the band, in dB, with the two band edges in brackets. S11 is the worst over the band. Gain is
  the least over the band.

## Where the margin was
At fast, with the gate paths in, NF was 3.407 dB at 0.8 GHz and 3.321 dB at 2.5 GHz. S11 at slow was -8.60 dB at
2.5 GHz. The model bench at slow splits F - 1 at 0.8 GHz into these parts:

| part | share of F - 1 |
|---|---|
| CS pair | 0.45 |
| loads | 0.16 |
| CG pair | 0.05 |
| board inductor | 0.05 |
| gate resistors | 0.02 |
| cascodes | 0.01 |

x = k_c gm_CS Z_s = 2.7-2.8, so the CS pair's gm per mA and the signal at the input set most of F. At fast the held
code is 1010: code 1011 would draw more than I_max at the test condition. Current is therefore no lever at fast.

## Attempt 1: the board inductor L_IN (the specification fixes its Q of 10, not its inductance)
Analysis:
- With 16 nH the input's net susceptibility is -8.4 mS at 0.8 GHz. The inductor's loss conductance there is 1.24 mS:
  R_s / X^2 is 0.94 mS and 1/R_p is 0.30 mS, against the source's 20 mS. Both parts fall as 1/L.
- The AC run at slow reads C_IN = 1.10 pF a side (Y = 15.3 + j14.2 mS at 2.5 GHz with 20 nH). A larger L moves the
  input's resonance down, so it trades NF and S11 at 2.5 GHz for NF at 0.8 GHz.

| L_IN | NF fast | S11 slow | gain fast |
|---|---|---|---|
| 16 nH (before) | 3.407 (3.407 / 3.321) | -8.60 | 13.38 |
| 18 nH | 3.350 (3.350 / 3.318) | -8.34 | 13.37 |
| 20 nH | 3.315 (3.307 / 3.315) | -8.14 | 13.36 |
| 22 nH | 3.312 (3.273 / 3.312) | -7.97 | 13.36 |

Kept: 20 nH, where the NF at the two band edges come out equal at fast. S11 is still under -8 dB. 19 and 21 nH were
run again with attempt 3's changes in place (fast 3.275 and 3.267 dB, S11 at slow -8.36 and -8.17 dB). Neither is
better on both figures.

## Attempt 2: the input's capacitance, and the load
Each with L_IN 20 nH:

| change | NF fast | S11 slow | gain fast | kept |
|---|---|---|---|---|
| none (attempt 1) | 3.315 | -8.14 | 13.36 | |
| input estimate 117 -> 97 fF (a probe of the fF's worth) | 3.308 | -8.29 | 13.39 | |
| plate estimate from the kit's coefficients: 89 fF | 3.309 | -8.35 | 13.39 | yes |
| Cc 11.4 pF (61.7 um units, estimate 140 fF) | 3.295 | -7.90 | 13.45 | no: S11 |
| R_L 5.0 um (68.5 ohm) | 3.281 | -8.12 | 13.92 | no: headroom |
| Cx 0.5 pF (with attempt 3) | 3.262 | -8.23 | 13.46 | no: S11 |
| Cx 0.7 pF (with attempt 3 and CS 16 kohm) | 3.283 | -8.31 | 13.39 | no |

- **The input's plate estimate.** The old estimate was 97 fF of bottom plate, about 6,500 um2 of Metal5 at
  0.015 fF/um2, plus a 20 fF route. The kit's Magic extraction rules (the high-capacitance variant) give Metal5 to
  substrate as 7.78 aF/um2 and 30.3 aF/um of edge.
  - A Cc unit's 56.35 um bottom plate is 31.5 fF, and Cx's 21.2 um plate is 6.1 fF: 69 fF an input, with nothing
    drawn under the plates.
  - Each fF on the input costs about 0.0075 dB of S11 at slow.
  - The plate stays an estimate until sienca_couple is drawn, and its extraction then replaces it.
- **Cc 11.4 pF** raises k_c, but its larger gate admittance and plate add to C_IN: 0.02 dB of NF for 0.24 dB of S11.
- **R_L 5.0 um** spends the headroom account at the crossing (below): 29.3 mV least over the 20 seeds against
  65.4 mV (netlist/sienca_load.sp's comment; doc/attempts/bias_headroom.md, attempt 5).
- **Cx** moves Rin. A smaller Cx raises Rin, so with x past 1 NF falls and S11 at slow rises. 0.6 pF stays, for
  S11's margin, which the drawn couple's plates will take from.

## Attempt 3: the gate bias resistors (sienca_couple)
Analysis: each gate resistor's noise current sees the gate node's impedance. At the CS gate that is Cc in series with
the source, in parallel with the gate. At the CG gate it is Cx in series with the source (about 180 ohm at 1.5 GHz).
Their share of F falls as 1/R.

| change (L_IN 20 nH, estimate 89 fF) | NF fast | S11 slow | start-up at slow | kept |
|---|---|---|---|---|
| CS 16 kohm, CG 32 kohm | 3.269 | -8.26 | 0.816 (row startup: fails) | no |
| CS 16 kohm | 3.294 | -8.32 | not run alone | no: with CG 32 kohm it failed, CG 32 kohm alone passes |
| CG 32 kohm | 3.281 | -8.30 | 0.985 | yes |
| CG 64 kohm | 3.276 | -8.23 | | no: 0.005 dB for 0.07 dB of S11 |

The start-up figures are `signoff sim signoff/sienca.toml supply --corner slow` on the tree with each change.
- With 16 kohm the CS gates' 20 pF charge from the vbcs line too slowly after en rises: the supply current 1 us
  after the edge is 18 % low at slow (doc/failures.md, F27).
- The CG gates hold 0.7 pF, so 32 kohm is 22 ns.

## Attempt 4: the flat bias reference, then Cx 0.5 pF
- **The flat reference.** The bias repair makes I_ref flat over the supply (doc/attempts/bias_reference.md). It
  also gives the CS replica a deliberate supply share (XRV): +7 to +10 % from 1.08 to 1.32 V.
- At the CI corners this helped NF at fast, which sits at 1.32 V: 3.264 dB against 3.281 dB.
- At ff, 1.08 V, 85 C, bcs on the 20 seeds it cost 0.060 dB: 3.408 dB (sample 7) against 3.348 dB. The flat
  reference with the supply share leaves less CS current at 1.08 V than the design before it had.
  - The trim command by hand at 61fb1b6 merged with the bias branch (a trial tree, not kept).
  - `signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08 --samples 20` on that tree.
- **Cx 0.5 pF** (18.3 um), attempt 2's rejected lever, was taken up again to win back the crossing:

| | NF fast | NF, crossing, 20 seeds | S11 slow | gain fast |
|---|---|---|---|---|
| flat reference, Cx 0.6 pF | 3.264 | 3.408 (sample 7) | -8.36 | 13.47 |
| flat reference, Cx 0.5 pF | 3.245 | 3.390 (sample 7) | -8.30 | 13.51 |

Kept: Cx 0.5 pF (commit 2da6176). S11 at slow gives up 0.06 dB of its margin to the -8 dB target.

## The kept design: each target against its figure
Every target is met. The README's margin table gives the signoff run of this design at the four corners. The
figures below are the trim command by hand at 2da6176 (`python -m sienca.trim CORNER --extracted`) and the 20 seeds
at the crossing (`signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08 --samples 20`, on the tree of
2da6176).

| target | typical | slow | fast | slow_hot | ff, 1.08 V, 85 C, bcs, 20 seeds |
|---|---|---|---|---|---|
| NF <= 3.30 dB (3.40 at the crossing) | 2.711 | 2.218 | 3.245 | 3.146 | 3.390 (sample 7) |
| gain >= 13 dB | 14.26 | 14.35 | 13.51 | 14.07 | 12.72 (sample 7; no target) |
| S11 <= -8 dB | -8.861 | -8.303 | -9.363 | -8.491 | |

Power at typical, code 1111: 18.86 mW. I_max at test: 16.5 mA, unchanged.

## The crossing's headroom account (ff, 1.08 V, 85 C, bcs; least V_DS - V_DSsat of M1-M8 over the 20 seeds)
Each change in mV, at the held code (1010), from `signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08
--samples 20`:

| change | least over 20 seeds | change in mV | run |
|---|---|---|---|
| as built (R_L 4.6 um) | 65.4 mV (seed 1) | | 2fc975d |
| drawn gate paths in series | not run on the seeds | 0 (no DC change: the trim command's headroom at the four corners equal before and after) | trim by hand at 397aa8e and a0a1223 |
| L_IN 20 nH, plate estimate, CG 32 kohm | 65.53 mV (seed 1) | +0.1 (L_IN's R_s: 7.62 against 6.09 ohm under the CG current) | 61fb1b6 |
| R_L 5.0 um (not kept) | 29.3 mV | -36 | netlist/sienca_load.sp's comment, df3f3cf |
| flat reference alone (not kept) | 34.1 mV | -31 | the bias branch's trial (doc/attempts/bias_reference.md) |
| flat reference with the CS replica's supply share (kept) | 54.36 mV (sample 14) | -11 | 61fb1b6 with the bias branch merged |
| Cx 0.5 pF | 54.36 mV (sample 14) | 0 (no DC change) | 2da6176's tree |

So the account stands at 54.4 mV against the row's 50 mV. It has no room for R_L 5.0 um, nor for more CS current at
1.08 V. A further lever must raise the output level or lower V_DSsat.
