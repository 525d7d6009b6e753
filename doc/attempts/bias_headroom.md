# Bias: its own cascodes' headroom, and M1-M8 at ff, 1.08 V, 85 C, bcs with mismatch (attempts)

This record covers review cases R41 (the bias's replica and reference cascodes in triode at fast) and R42 (M1's margin
at the crossing ff, 1.08 V, 85 C, bcs on the mismatch seeds). The core is its extraction
(build/extracted/sienca_core.merged.spice, `make extract`), the other blocks their schematics.

"Before" is commit c93d382. The design landed in two commits: 5ec93eb (level-shifted copies, 8 um pMOS units, tap at
0.44 vdd, sienca/bias.py) and 40e0200 (the start-up bypass XMBC); every "final" figure is at 40e0200.

## Runs
- S1, trim at the corners: `signoff sim signoff/sienca.toml trim --corner typical,slow,fast,slow_hot --samples 0 -j 2
  --out build/hA_f1_trim4`.
- S2, the crossing on 20 seeds: `signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08 --samples 20 -j 2
  --out build/hA_f1_x` (samples 1-20 as signoff numbers them; the nominal draw is the run fast_vdd_1.08). The
  per-code table is read from each sample's `headroom_code_CODE_mv` lines. Before: the same at c93d382
  (build/hA_base_x).
- S3, typical on 20 seeds (nf_mismatch, gain_mismatch, dac_monotonic): `signoff sim signoff/sienca.toml trim --corner
  typical --samples 20 -j 2 --out build/hA_f1_typ20`.
- S4, the other benches: `signoff sim signoff/sienca.toml supply enable off stab --corner
  typical,slow,fast,slow_hot --samples 0 -j 2 --out build/hA_f1_benches`; S5: the same with `ac model`.
- H1, band and bias figures at chosen codes: a scratch script outside the repository that calls
  `sienca.trim.measure` with the kit's corner sections (`ngspice.header_at`; the crossing as ff, 1.08 V, 85 C, bcs)
  and the extracted core, with `sienca.bias.PROBES` added to the op writes, then `bias.headroom_mv` and
  `bias.replica_ratio` on each code's op (the trim bench's deck, nothing else changed).
- H2, operating points on seeds: a scratch op-only copy of the trim deck (the same includes, .nodeset and fixture,
  16 or fewer codes, kit mismatch sections and `.option seed=N` as signoff's header writes them); it reproduces
  signoff's draws (sample 3 at c93d382: 36.6 mV at 0000, M2, as S2). Used for device-level figures (each bias
  device's V_DS and V_DSsat, vcas, the tap).
- H3, loop gain of each diode's loop: H2's deck with the copied devices' gates (XMCG0-1, XMCS0-3, XMNA) moved to a
  node held by a 1 kH inductor from their line and driven through 1 F from an AC source; T = -v(line) / v(node),
  10 kHz-30 GHz, code 1000.
- H4, start-up: H2's deck, en rising at 0.2 us with a 100 ps edge, code 1111, bias nodes and supply current against
  time.
None of the scratch decks is kept in the project; each is named where its figure stands.

## 1. R41: the replica and reference cascodes

### 1.1 Analysis
Each copy (XMNA under XMCA, XMCG0-1 under XMCGC, XMCS0-3 under XMCSC) was a diode through its cascode: the cascode's
drain is the copied device's gate, so the cascode's V_DS is V_GS of the copied device less the V_DS it copies. At fast
(low V_GS, M1's and M3's V_DS high at 1.32 V) that difference is 0.06-0.16 V, and PSP's V_DSsat of a cascode at M5's
or M7's density is 0.20-0.23 V there: no sizing of the cascode keeps it 50 mV out of triode (even a cascode in weak
inversion has V_DSsat 0.14-0.15 V at 85 C). So the diode must close through a level shift: the cascode's drain
above the gate line by more than the copy needs. The shift chosen is an rppd from the cascode's drain to the gate line
with a sink from the nk mirror; I R follows 1/R_S^2 times R, so it is largest at fast (ff, 85 C, bcs), where it is
needed, and smallest at slow, where the feeds have the least V_SD.

XMCB is no diode: XMCB's and XMNB's V_DS add up to vbp - I R_S, and with the 4 um pMOS units that was 0.38 V at
slow_hot, about both V_DSsat and 80 mV, so the two could not both keep 50 mV. Wider pMOS units lower V_SG and raise
vbp.

Old state (H2 at c93d382, margin over V_DSsat in mV; XMCSC at 0000 / 1111):

| | typical | slow | fast | slow_hot | ff, 1.08 V |
|---|---|---|---|---|---|
| XMCA | 28 | 162 | -77 | 94 | 0 |
| XMCB | 66 | 5 | 156 | -22 | 17 |
| XMCGC | 34 | 167 | -71 | 100 | 6 |
| XMCSC | -8 / 46 | 129 / 173 | -116 / -58 | 61 / 119 | -39 / 23 |
| XPV | 45 | -51 | 166 | -53 | 22 |

The old XMCGC (24 um, sized for a 132 um M5) ran at half of M5's density: the replica's V_DS was 35-55 mV above
M1's, so M1 carried 0.89-0.92 of the replica ratio.

### 1.2 Attempts
| | change | result (H2 unless stated) | kept |
|---|---|---|---|
| A1 | pMOS units 8u/1u (all of them, same ratios), XSWB alone 3x wider | XMCB +39 to +55 mV, but the reference 9 % low: XSWB's drop 7 mV under the other branches' | units yes, switch no |
| A2 | level shifts, sinks 8u/2u on XMKD (16u/1u) | sinks 11.7 uA instead of 10 (the L = 2 um device against the 1 um diode): I_A/I_B 0.957, M3 7 % low | no |
| A3 | sinks 4u/1u against one 16 um finger of XMKD | 7.6 uA, 24 % low (finger width) | no |
| A4 | XMKD and XMK0 as four 4 um fingers, sinks one 3.5 um finger | 9.6 uA at typical (the sinks' V_DS 0.2 V above XMKD's), I_A/I_B 0.99, I_ref 75.0 uA | yes |
| A5 | no capacitors in the diodes' loops (H3) | CG 89-93, CS 100-103, reference 44-47 degrees of phase margin | CG, CS yes |
| A6 | 0.15, 0.29, 0.6 pF cap_cmim across each shift resistor (H3, typical) | reference 93-94 degrees from 0.15 pF on; CG and CS unchanged (their loop gain is cut by the gate lines' load, not by a lag) | 0.15 pF on XRA only |
| A7 | XMCB 48, 16, 12 um with the tap at 0.44 vdd | XMCB at slow_hot -22 (48 um, 4 um units), 50 (16 um), 60 mV (12 um); XMNB at ff, 1.08 V 71 / 57 mV | 12 um |
| A8 | XMCGC 9.5 and 10 um, XMCA 4.7 and 4.8 um | at M5's density (15.3 uA/um at typical) with 10 and 4.8 um; the copied V_DS within 2-12 mV of M1's drain | 10, 4.8 um |
| A9 | the CS shift alone (S4 at 5ec93eb) | row startup 0.907 at slow, 0.916 at slow_hot: XRC (26 kohm) charges the CS gates' 20 pF through the 8 kohm gate resistors in about 1 us (H4: vbcs 0.52 V of 0.62 V 0.5 us after the edge) | no |
| A10 | start-up bypass XMBC, diode-connected across XRC, 2 and 4 um (S4, H2) | startup 0.978 (2 um), 0.9854 (4 um) at slow; leakage at the operating point 0.25 / 0.54 uA at fast (XMCSC 6 / 12 mV less) | 4 um |

Also tried for the vcas line's feed XPV (H2): nothing short of a lower vcas at ss and 1.08 V keeps it saturated
(vcas 1.004 V at slow, vdd 1.08 V, its V_DSsat 0.12 V). With an ideal five-unit source in its place (scratch) vcas
is 50 mV (slow) and 31 mV (slow_hot) higher; with XPV as it is, M1 and M3 keep 129 mV or more there. XPV copies no
V_DS, and the core's headroom rows judge vcas itself, so it is left out of the bias's row (netlist comment).

### 1.3 The devices the margin covers (sienca/bias.py, row bias_headroom)
The cascodes XMCA, XMCB, XMCGC, XMCSC; the devices they copy into (XMNA, XMNB0-15, XMCG0-1, XMCS0-3); the feeds of
those legs (XPA, XPB, XPG, XUD00-25), since the shifts take their room out of the feeds' V_SD. Not covered: XPV (above),
the shift sinks (0.25 V or more over V_DSsat), the DAC's switched units (their margin falls to zero when off; they
share XUD's drain node), switches and start-up devices.

### 1.4 Result (final, 40e0200)
Least margin over the covered devices, nominal draw (H1; equal at codes 0000 and 1111, which move only the DAC
units and XMCSC, both far from the least):

| | typical | slow | fast | slow_hot | ff, 1.08 V |
|---|---|---|---|---|---|
| bias_headroom_mv | 141.0 (XMCB) | 59.8 (XMCB) | 96.0 (XMCGC) | 59.8 (XMCB) | 57.4 (XMNB0) |
| 20 seeds (H2): mean, sigma | 139.0, 5.1 | 59.1, 4.1 | 91.8, 14.9 | 59.1, 4.5 | 57.7, 10.4 |
| 20 seeds: least (seed, device) | 126.4 (12, XMCB) | 50.5 (12, XMCB) | 57.4 (1, XMCGC) | 49.6 (12, XMCB) | 38.7 (20, XMNB8) |

The row asks the nominal draw only; on the seeds XMNB at the crossing (XMCB and XMNB share 0.44-0.50 V) and XMCB at
slow_hot fall under 50 mV. More needs vbp higher still (12 um units) or a lower I R_S (K, R_S: the reference's
matching).

Each cascode (nominal, mV): XMCA 190 / 293 / 105 / 254 / 179 (typical / slow / fast / slow_hot / crossing),
XMCGC 178 / 281 / 96 / 246 / 173, XMCSC at 0000 195 / 295 / 103 / 262 / 180, XMCB 141 / 60 / 252 / 60 / 110.
The copies at code 1000: XMCG0's drain within 2-12 mV of M1's drain, XMNA's within 3-11 mV, XMCS0's within 1-10 mV
of M3's (closest at typical; at the 1.08 V corners the lower output raises M5's and M7's V_GS). Level shifts
0.12-0.19 V (CG, reference) and 0.19-0.29 V (CS) over the corners. Loop phase margins (H3): CG 90-95, CS 101-111,
reference 94 degrees at the four corners and the crossing.

M1's current over the replica ratio (`bias.replica_ratio`, H1, codes 0000 / 1000 / 1111):

| typical | slow | fast | slow_hot | ff, 1.08 V |
|---|---|---|---|---|
| 0.942 / 0.938 / 0.935 | 0.946 / 0.943 / 0.941 | 0.939 / 0.935 / 0.930 | 0.942 / 0.938 / 0.933 | 0.932 / 0.926 / 0.919 |

Before: 0.911, 0.918, 0.910, 0.906, 0.893 at 1000. What remains is M1's source a few mV above ground (the board
inductor's series R: 5-6 mV, 5-6 % of current at gm/I_D about 11) and M5's V_GS at the low output of 1111. On 20 seeds
at the crossing (H2, code 0000): mean 0.936, sigma 0.034.

Currents at typical, code 1000: I_ref 74.7 uA (75.4 before), M1 0.798 mA (0.786), M3 5.57 mA (5.77): the CS replica
now copies M3's V_DS, where before its cascode's triode left the replica 15-30 mV lower and M3 1-3 % over the ratio.

## 2. R42: M1-M8 at ff, 1.08 V, 85 C, bcs on the seeds

### 2.1 Analysis
M1's margin is vcas - V_GS(M5) - v(inp) - V_DSsat(M1); it falls by only about 1 mV a code step, while the output,
and with it M5/M6's margin, falls by 12 mV a step. The sum of M1's and M5's margins, out - v(inp) - V_DSsat(M1) -
V_DSsat(M5), does not depend on vcas: at the crossing (H2, final) it is 272, 166 and 76 mV at 0000, 1000 and 1111.
Three sigma on both needs 100 mV + 3 (sigma_M1 + sigma_M5), and sigma_M1 + sigma_M5 is at least the output level's
spread (17-22 mV at 0000-1111, from the CS current: the replica's and M3's own draws, M3 being one merged device);
with today's 10 and 18-22 mV that is about 190 mV, so no vcas law holds three sigma past about 0110, and the vcas
line can only set where the two meet. M1's spread came mostly from vcas (XMV, one 0.16 um2 device: V_GS 12 mV of
M1's 14 mV, 1 sigma, at 5ec93eb) and from M1's current (4.2 %, 1 sigma, on B1's draws).

### 2.2 Attempts (H2 on the 20 seeds; "3 sigma" is the least M1-M8 margin's mean less three sigma)
| | change | codes meeting 50 mV on the nominal draw, each seed and 3 sigma | kept |
|---|---|---|---|
| before | c93d382 (S2) | none (0000: 25 mV; samples 3 and 13 no code at all) | |
| B1 | the R41 changes, tap at 0.42 vdd | none (0000: 39 mV, M1; sigma_M1 14.8 mV) | no |
| B2 | B1 with vcas moved 5-25 mV (margins shifted on B1's seeds, a linear estimate) | best 0000-0101 at +15-20 mV | led to B4 |
| B3 | XMV as four 1.25 um instances at M7's density (100 uA), XPV 20 units, sink 120 uA, R_th 7.5 kohm | sigma_M1 9.7 mV but sigma_M5 up to 17-20 mV; with the best shift 0000-0110, one code more than B4 for 0.16 mA | no (power) |
| B3' | XMV as four instances at half M7's density (50 uA); at a quarter (25 uA) | half: vcas 65 mV lower, sigma_M1 9.4 mV, sigma_M5 18-22 mV; quarter: V_GS(XMV) - V_GS(M7) spread 27 mV over the corners against 8 mV | no |
| B4 | tap at 0.43, 0.44, 0.45 vdd | 0.44: XMCB at slow_hot 49.5 mV with 16 um (so 12 um, A7); 0.45: XMCB 45 mV | 0.44 |
| final | 40e0200 (S2) | 0000-0101 | yes |

The reference current barely follows the tap (74.97 to 75.25 uA from 0.42 to 0.45 vdd).

### 2.3 Result: least M1-M8 margin at the crossing, per code (S2; mV)
| code | before: nominal | mean | sigma | least (sample) | mean - 3 sigma | final: nominal | mean | sigma | least (sample) | mean - 3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| 0000 | 78.5 | 76.3 | 17.1 | 36.6 (3) | 25.1 | 99.7 | 99.5 | 9.1 | 84.4 (17) | 72.2 |
| 0001 | 77.6 | 75.4 | 17.1 | 35.7 (3) | 24.0 | 98.8 | 98.6 | 9.1 | 83.5 (17) | 71.3 |
| 0010 | 76.7 | 74.5 | 17.1 | 34.7 (3) | 23.1 | 97.9 | 97.7 | 9.1 | 82.6 (17) | 70.4 |
| 0011 | 75.7 | 73.6 | 17.2 | 33.7 (3) | 22.0 | 97.0 | 96.6 | 8.7 | 81.7 (17) | 70.4 |
| 0100 | 74.8 | 72.6 | 17.2 | 32.6 (3) | 21.0 | 96.1 | 94.3 | 8.6 | 80.8 (17) | 68.5 |
| 0101 | 73.8 | 71.6 | 17.2 | 31.6 (3) | 19.9 | 95.1 | 90.3 | 10.6 | 73.8 (19) | 58.6 |
| 0110 | 72.8 | 70.1 | 17.1 | 30.5 (3) | 18.7 | 94.1 | 84.9 | 13.2 | 61.0 (19) | 45.4 |
| 0111 | 71.8 | 67.0 | 16.1 | 29.4 (3) | 18.6 | 86.2 | 76.9 | 15.9 | 48.3 (19) | 29.3 |
| 1000 | 70.0 | 60.8 | 15.1 | 28.3 (3) | 15.5 | 74.2 | 66.6 | 17.4 | 34.6 (19) | 14.3 |
| 1001 | 65.0 | 52.4 | 15.2 | 27.1 (3) | 6.6 | 62.2 | 54.6 | 17.8 | 22.1 (19) | 1.3 |
| 1010 | 53.7 | 42.6 | 16.2 | 15.9 (17) | -5.9 | 50.3 | 42.7 | 18.0 | 9.8 (19) | -11.4 |
| 1011 | 41.3 | 32.3 | 17.5 | 2.9 (17) | -20.2 | 38.5 | 30.8 | 18.3 | -2.5 (19) | -24.0 |
| 1100 | 29.0 | 21.6 | 19.2 | -9.9 (17) | -35.9 | 26.7 | 19.1 | 18.4 | -14.6 (19) | -36.0 |
| 1101 | 16.8 | 10.4 | 20.9 | -22.6 (17) | -52.3 | 15.0 | 7.4 | 18.5 | -26.6 (19) | -48.2 |
| 1110 | 4.7 | -1.5 | 21.3 | -34.5 (17) | -65.5 | 3.4 | -4.1 | 18.7 | -38.2 (19) | -60.2 |
| 1111 | -7.3 | -13.4 | 21.5 | -46.6 (17) | -78.0 | -8.0 | -15.6 | 18.8 | -49.8 (19) | -72.0 |

Met on the nominal draw, every seed and three sigma: 0000-0101. The nominal draw keeps 50 mV to 1010, every seed to
0110. Every seed now has codes with 50 mV (before, samples 3 and 13 had none and the trim run stopped). Codes
0110-1111 stay out of reach (section 2.1): the trim's held code at fast must stay at or under 0101, which an I_max
of about 14.4 mA at test gives an ff, bcs die (H2, its supply current at 1.2 V, 27 C: 13.98 mA at 0100, 14.38 at
0101, 14.77 at 0110); a typical die would then hold 1011 (14.34 mA; 1100 draws 14.67 mA). NF at fast
meets 3.5 dB from 0011 up (H1: 3.527, 3.497, 3.469, 3.442 dB at 0010-0101), so a fast die's held code has the window
0011-0101.

A caution on the seeds: the kit draws mismatch instance by instance in netlist order, so an added instance re-draws
every later one. The one XMBC added in 40e0200 moved sigma at 0000 from 13.1 to 9.1 mV and at 1111 from 14.5 to
18.8 mV (S2 at 5ec93eb against 40e0200); twenty seeds estimate a sigma to about 16 %.

Better places than the bias: a vcas that follows the outputs' common mode (the load's or the top's wiring), which
would cancel the output spread that M5/M6 see; a lower R_L or wider M5/M6 (room, against gain and output
capacitance); M3/M4 simulated as their 140 fingers rather than one merged instance (its one W and L draw overstates
the CS current's spread, doc/attempts/bias.md section 2.1).

## 3. The rows at every corner (final, 40e0200)
| row | before | final | run |
|---|---|---|---|
| nf (worst, at the pick 1111) | 3.200 dB (fast) | 3.237 dB (fast) | S1 |
| nf at typical / slow / slow_hot | 2.728 / 2.194 / 3.110 dB | 2.765 / 2.225 / 3.143 dB | S1 |
| gain (worst) | 14.71 dB (fast) | 14.55 dB (fast) | S1 |
| s11 (worst) | -8.697 dB (slow, slow_hot) | -8.749 dB (slow); -8.823 slow_hot | S1 |
| trim_pick | 0 dB | 0 dB | S1 |
| headroom (code 1000, least corner) | 105.8 mV (slow_hot) | 128.9 mV (slow_hot) | S1 |
| headroom_low_supply (1000, nominal) | 70.0 mV | 74.2 mV | S2 |
| nf_mismatch / gain_mismatch / dac_monotonic (typical, 20 seeds) | 2.801 dB / 14.49 dB / 0.305 mA | 2.833 dB / 14.56 dB / 0.302 mA | S3 |
| power (typical, 1111) | 19.35 mW | 18.82 mW | S4 |
| pd_current (fast) | 0.707 uA | 0.727 uA | S4 |
| enable (worst) / enable_final | 0.022 dB (slow) / 0.017 dB | 0.063 dB (slow) / 0.017 dB | S4 |
| startup (least) | 0.9988 (slow) | 0.9854 (slow) | S4 |
| stability (least mu) | 1.301 (slow) | 1.302 (slow) | S4 |
| function (gain at 1.5 GHz, 1000) | 14.73 dB (fast) | 14.54 dB (fast) | S5 |
| model_nf / _0p8 / _2p5 (worst) | 0.009 / 0.006 / 0.016 dB | 0.012 / 0.008 / 0.017 dB | S5 |
| model_rin_min / max | 56.2 / 71.3 ohm | 55.7 / 70.7 ohm | S5 |

"Before": S1 at c93d382 for the rows nf to trim_pick and headroom, S2 at c93d382 for headroom_low_supply; the
README's signoff run at b8bb039 (the same circuit) for the others. NF rises by 0.03 dB at the pick because M3 now
carries the exact replica ratio (3.5-4.4 % less current at 1111); S11 improves with M1's 0.1-1.8 % more current. At the crossing on 20 seeds (S2): nf_mismatch 3.400 dB, gain_mismatch 13.24 dB,
dac_monotonic 0.365 mA (not rows there).

Fault 2 (tests/faults/startup_tied_off.patch) applied to the worktree at 1dd49b5 and reverted after the run: startup
0.0017 (slow_hot) and enable 53.65 dB (fast), both failing as the fault entries require (`signoff sim
signoff/sienca.toml supply enable --corner typical,slow,fast,slow_hot --samples 0 -j 2 --out build/hA_fault2`).
The patch's context is the netlist's comment line "31 units, 155 uA into two 4 um fingers of M1", kept for it.

Band figures at codes 0000 / 1000 / 1111 (H1; NF worst over 0.8-2.5 GHz, gain least, S11 worst):

| | NF, final | NF, before | gain, final | gain, before | S11, final | S11, before |
|---|---|---|---|---|---|---|
| typical | 3.140 / 2.907 / 2.765 | 3.091 / 2.863 / 2.728 | 12.70 / 13.99 / 14.84 | 12.88 / 14.17 / 15.01 | -9.80 / -9.56 / -9.38 | -9.70 / -9.47 / -9.28 |
| slow | 2.585 / 2.357 / 2.225 | 2.537 / 2.320 / 2.194 | 12.83 / 14.13 / 15.00 | 13.03 / 14.33 / 15.20 | -9.08 / -8.89 / -8.75 | -9.03 / -8.83 / -8.70 |
| fast | 3.592 / 3.369 / 3.237 | 3.534 / 3.323 / 3.200 | 12.54 / 13.78 / 14.55 | 12.76 / 13.97 / 14.71 | -10.21 / -9.95 / -9.71 | -10.10 / -9.85 / -9.61 |
| slow_hot | 3.554 / 3.295 / 3.143 | 3.498 / 3.249 / 3.110 | 12.67 / 13.92 / 14.69 | 12.87 / 14.11 / 14.86 | -9.26 / -9.02 / -8.82 | -9.14 / -8.89 / -8.70 |
| ff, 1.08 V | 3.579 / 3.363 / 3.248 | 3.527 / 3.327 / 3.232 | 12.19 / 13.32 / 13.83 | 12.39 / 13.48 / 13.91 | -9.93 / -9.61 / -9.23 | -9.79 / -9.47 / -9.10 |

Code 0000 misses 3.5 dB at fast (3.592 dB; 3.534 before) and at slow_hot (3.554; 3.498 before); no row judges 0000
today (the pick is 1111 at every corner), but a held code at fast or slow_hot must be 0011 or more (0010 at
slow_hot: 3.478 dB).

## 4. Not done
- No signoff run whole (`signoff run`), no iip3 bench, no crossings record (`make crossings`) and no 100-seed record
  at 40e0200.
- The trim command does not print bias_headroom_mv and m1_replica_ratio yet (sienca/trim.py is not this block's
  file); H1 stands in for it.
- Mismatch seeds at the four corners were run for the bias's devices and M1-M8 only through H2 (section 1.4).

## Attempt 5: R_L 4.6 um long, not 5 um (sienca_load), with the bias of attempt 4
- Analysis: at ff, 1.08 V, 85 C, bcs the held code (the largest that draws at most I_max at the die's test
  condition: 1000-1101 over the 20 seeds) leaves M5/M6 the least margin, 29.3-65 mV, while M1 and M3 keep 82-109 mV
  (signoff sim trim at fast with vdd 1.08, 20 seeds, at df3f3cf). The sum of M1's and M5's margins is the output
  level less the input's and both V_DSsat; the cap on the code already holds the current near I_max on every die,
  so the load drop is the lever: 9.5 mA through R_L.
- Rejected first: R_L 4.8 um (65.9 ohm) with the tap at 0.43 vdd: M1-M8 least over the seeds 56.1 mV, mean less
  three sigma 47.8 mV, and the bias's least margin at the crossing 49.8 mV on the nominal draw (the lower vcas takes
  XMNB's V_DS).
- Change: R_L 4.6 um long (63.3 ohm at typical, against 68.5 ohm), the tap kept at 0.44 vdd.
- Result (signoff sim trim at fast with vdd 1.08, 20 seeds, at df3f3cf with this change): M1-M8 least 65.4 mV over
  the 20 seeds, mean 78.2 mV, sigma 6.8 mV, mean less three sigma 57.7 mV (held codes 1000-1101); nominal draw
  86.1 mV (M5/M6 at 1010); the bias's least margin 57.4 mV nominal (38.6 mV least over the seeds, which the row
  bias_headroom does not judge). At the four corners (signoff sim trim, nominal draw): NF worst 3.363 dB at fast
  (held 1010), gain least 13.38 dB (fast), S11 worst -8.60 dB (slow), trim_pick 0.097 dB (fast), headroom 109.1 mV
  (slow_hot). Gain gives up 0.7 dB, NF 0.02-0.03 dB.
- Kept.
- 100 seeds at the crossing (`signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08 --samples 100`, at
  3104914, the tree holding only uncommitted records; outside CI): held codes 0110-1111 (1011 on 21 seeds, 1001 and
  1010 on 19, 1000 on 17); M1-M8 least 56.2 mV (seed 62), mean 76.7 mV, sigma 7.5 mV, mean less three sigma
  54.3 mV; NF worst 3.449 dB (seed 27), gain least 12.68 dB, trim_pick 0.15 dB at most. The bias's own least margin
  over the seeds: 24.6 mV at worst, mean 55.7 mV, sigma 12.6 mV (the row bias_headroom_low_supply judges the nominal
  draw, 57.4 mV; the seeds' figure is listed in signoff/pending, review_bias_headroom_mismatch).
