# The noise model in closed form (R39): from the paper's equations to sienca/model.py

The model (sienca/model.py) is the noise factor of the reference's section 2 (the wideband noise-cancelling LNA
with capacitive cross-coupling for LTE receivers, equations (1)-(6)) for one half circuit a side, with R4's
differential cancellation x = k_c gm_CS Z_s = 1. Its rows (model_nf, model_nf_0p8, model_nf_2p5: 0.3 dB;
model_rin_min, model_rin_max: 19-131 ohm) are met at the four corners; no row went pending and no attempt on a
miss was needed. This record gives the steps from the paper's equations to the model as committed, each with the
error it left, so that each term's reason is on file.

Runs: `signoff sim signoff/sienca.toml model --corner CORNER --samples 0 -j 2` at commit e4f72c8 (extracted core,
code 1000, 0.8-2.5 GHz in 0.1 GHz steps). Each step is the committed code with the inputs of the later steps set
back, on the same run's files (below). Model minus transistors' NF, dB, at 0.8 / 1.5 / 2.5 GHz, and Rin of inp at
1.5 GHz against the AC run's (the source current less the board's):

| step | typical | slow | fast | slow_hot | Rin inp, typical |
|---|---|---|---|---|---|
| 0: the paper's equations, R4's x, ideal cascodes | +0.133 / +0.158 / +0.206 | +0.085 / +0.106 / +0.147 | +0.185 / +0.210 / +0.262 | +0.125 / +0.157 / +0.206 | 58.07 (AC 62.05) |
| 1: cascode gains a5, a7, b1; F_CAS | +0.130 / +0.165 / +0.245 | +0.093 / +0.125 / +0.200 | +0.163 / +0.200 / +0.282 | +0.142 / +0.186 / +0.280 | 58.07 |
| 2: the drain nets' feedback | +0.092 / +0.093 / +0.088 | +0.064 / +0.065 / +0.064 | +0.115 / +0.117 / +0.109 | +0.116 / +0.117 / +0.108 | 58.07 |
| 3: M1's gds as its drain moves (g1) | +0.002 / +0.002 / +0.005 | +0.002 / +0.003 / +0.008 | +0.002 / +0.002 / +0.003 | +0.002 / +0.002 / +0.006 | 62.12 |
| 4: the signal's cascode gains (committed) | -0.001 / -0.003 / -0.005 | -0.001 / -0.002 / -0.002 | -0.001 / -0.003 / -0.006 | -0.002 / -0.005 / -0.010 | 62.12 |

In every step: k and k_c taken per volt at the side's own input (-v(gate)/v(inp)), C_IN by the rule "each
capacitance at the input times (1 - v(far end)/v(inp))", the gate networks (F_RG), and every admittance with far
ends held counting the net's mirror on the other side at -1 V.

## Step 0: the paper's equations with R4's condition
- Equations: g1 = gm1 (1 + k) + gmb1 + gds1, G_cs = k_c gm3, Z_s = R // L_IN (with its loss) // C_IN,
  A = (g1 + G_cs) Z_s / (R (1 + g1 Z_s)), F_CG = S_M1 |(1 - Z_s G_cs)/(1 + g1 Z_s)|^2 / (4 k T0 R |A|^2),
  F_CS = S_M3 / (4 k T0 R |A|^2), F_L, F_LIN = (T/T0) R Re(Y_LIN). The paper's equation (3) carries M2 as a CS
  device of the half circuit (g_mM2 / (1 + Z_s g_mM2)); under differential drive M2's current is M1's k term, so
  that term is left out (R4).
- Result: 0.13-0.26 dB high, rising with frequency; F_CS 14 % over .noise's at 1.5 GHz, typical (0.5974 against
  0.5233); Rin 6 % low (58.07 against 62.05 ohm); the cascodes' own noise missing (0.0142 of F).

## Step 1: the cascodes' current gain and their noise (F_CAS)
- Analysis: M1's and M3's currents reach the outputs through M5 and M7, whose sources carry the drain
  capacitance: a5 = gm5''/D1, a7 = gm7''/D3 (0.94 and 0.92 at 1.5 GHz, typical), and M1 keeps b1 = 1 - gds1/D1 of
  its own current (its drain is not held). The cascodes' channel noise and rg reach the outputs as 1 - a.
- Result: F_CG within 3 % (0.0866 against 0.0888), F_L now 7 % high, F_CAS 0.0078 against 0.0142; the error grew
  at 2.5 GHz (F_CS still 13 % high).

## Step 2: the drain nets' feedback through the gates (drain_feedback)
- Analysis: M3's channel noise moves its drain n3p by -(1 + y_out Z_L a7)/D3 per ampere (the output's swing
  comes back through M7's gds and 32 fF of wiring: 1.24 times the direct part); n3p reaches M3's gate through
  188 fF (cgd, cgdol and 24 fF of wiring), and the gate the opposite input through Cc, 9.14 pF. The nodal model
  of commit c93d382, on its own model-bench run at typical, put 0.35 V of differential input voltage at 1.5 GHz
  per ampere of M3's noise, which the closed form of step 1 lacked. The same path for M7's noise, and for M1's
  drain n1p to its gate (15 fF) and n1p's couplings to inp.
- Result: F_CS 6 % lower (0.5579), F_CAS doubled (0.0158 against 0.0142); the rest of the error is flat with
  frequency, 0.06-0.12 dB.

## Step 3: M1's gds as its drain moves
- Analysis: g1 = gm1 (1 + k) + gmb1 + gds1 holds M1's drain; n1p moves with the input (by g1/D1 and the output's
  swing through M5's gds), 1.79 times v(inp) at 1.5 GHz, typical, so M1 draws gds1 (1 - 1.79) where step 2 counts
  gds1: g1 15.65 mS, not 16.77 mS, and Rin was 7 % low, Z_s's match and every term's normalisation with it.
- Change: g1 = gm1 (1 + k) + gmb1 + gds1 (1 - v(n1p)/v(inp)), the AC run's swing, the rule of C_IN.
- Result: Rin within 0.15 % of the AC run's at the four corners; NF within 0.008 dB.

## Step 4: the signal's cascode gains from the AC run's drain voltages (committed)
- Analysis: for the signal the drain nets' far ends move (M3's gate at -k_c v, 188 fF away); a held admittance
  gives a7 for a noise current, not for the signal's. The output's swing is left to Z_L, common to every source.
- Change: a5, a7 of the signal's P with the drain nets' admittance as the AC run moves their far ends; the load's
  own swing through the drain nets (its noise reaches the output as 1 plus that path: 0.977 at 2.5 GHz on the
  tests' schematic case).
- Result on the extracted core: NF within 0.010 dB (table); on the tests' schematic case (tests/test_model.py)
  every term within 1.3 % of .noise's at 0.8, 1.5 and 2.5 GHz (step 3 left F_CG 4.4 % low and F_CS 2.3 % high at
  2.5 GHz there).

## The committed model's terms against .noise's list, 1.5 GHz, code 1000
Parts of F (not fractions of F - 1), model / .noise (modelbench's f_*_1p5 and f_*_1p5_noise), commit e4f72c8:

| term | typical | fast |
|---|---|---|
| F_CG (M1, M2 channel) | 0.0894 / 0.0888 | 0.1334 / 0.1326 |
| F_CS (M3, M4 channel) | 0.5226 / 0.5233 | 0.6305 / 0.6312 |
| F_L (loads) | 0.1620 / 0.1627 | 0.1873 / 0.1881 |
| F_RG (bias resistors, rg of M1-M4) | 0.0243 / 0.0242 | 0.0345 / 0.0343 |
| F_LIN (L_IN loss) | 0.0294 / 0.0294 | 0.0351 / 0.0351 |
| F_CAS (M5-M8) | 0.0152 / 0.0142 | 0.0177 / 0.0167 |
| not in a term (.noise, of F - 1) | 0.0015 | 0.0016 |

F_CAS is 6-8 % high at every corner: the cascodes' h = 1 - a, the difference of two near-equal numbers, shows the
second-order paths left out (the loop from a drain net through its gate net beyond first order, the drain nets'
couplings to the other half), each under 1 % of a term elsewhere; 0.001 of F, under 0.003 dB.

x = Z_s G_cs at 1.5 GHz (real part, inp / inn): 3.16 / 3.23 typical, 2.81 / 2.88 slow, 3.53 / 3.60 fast,
2.79 / 2.86 slow_hot, far past cancellation at 1: F_CG is M1's residue, and F_CS falls as 1/gm_CS only once G_cs
dominates the output current.

## The trim's codes
`signoff sim signoff/sienca.toml trim --corner CORNER --samples 0 -j 2` at e4f72c8: model minus transistors' NF at
1.5 GHz over the 16 codes: typical -0.003 to -0.002 dB, slow -0.002 to -0.001, fast -0.004 to -0.002, slow_hot
-0.005 to -0.004 (at 1.08 V: -0.004 to -0.002, -0.002 to -0.001, -0.005 to -0.003, -0.005 to -0.004). The pick is
code 1111 at each corner, the transistors' least NF (nf_gap_db 0); at fast with 1.08 V it is 1010, the highest code
with 50 mV of headroom (nf_gap_db 0.062 to code 1111, which lacks it).

## Fault 1 (tests/faults/coupling_own_input.patch, XCXP returned to inp), slow
On a copy of the branch at e4f72c8 with the patch applied: model_rin_max 263.1 ohm (the AC run's 260.8), missed
against 131; model_rin_min 112.5 ohm; model_nf 0.44 dB off (the half circuits are no longer mirrors); the trim
bench's s11 -6.30 dB, missed against -7.

## How each step was set back
On the model bench's folder (spec/model/CORNER/ of the run), with the committed code, each Half of `model.Run`:
step 0 `h.cgc = h.csc = None; h.drains = {}; h.swing = 0`; step 1 `h.drains = {k: model.Drain(y=v.y)}` and
`h.swing = 0`; step 2 `h.drains = {k: model.Drain(v.y, v.c_gate, v.y_out, v.ext, v.g_in)}` (no y_ac) and
`h.swing = 0`; step 3 the same drains with the swing; then `model.noise_factor(halves, freq, temp_c)` against
`rf.noise_figure_db` of the run's trim_noise_1000.raw and `modelbench.noise_parts`.
