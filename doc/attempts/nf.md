# Row nf (NF <= 3.5 dB over 0.8-2.5 GHz after trim, every corner): attempts

Figures are from `python -m sienca.trim CORNER` (the trim command bench run by hand on the schematics, picked code
1000), the same deck that `signoff run` runs; NF counts the source at 290 K. Worst over the band, dB.

| | typical | slow | fast | slow_hot |
|---|---|---|---|---|
| first cut (Cc 5.1 pF, W_CS 560 um) | 3.243 | 2.613 | 3.801 | 3.625 |
| attempt 1: Cc 9.1 pF (kept) | 3.108 | 2.525 | 3.643 | 3.491 |
| attempt 2: and W_CS 720 um (rejected) | 3.117 | 2.551 | 3.597 | 3.512 |
| attempt 3, CG replica 19 units (M1 about 0.99 mA) | 3.050 | 2.482 | 3.571 | 3.438 |
| attempt 3, 17 units | 2.986 | 2.437 | 3.492 | 3.380 |
| attempt 3, 16 units, 0.84 mA (kept) | 2.952 | 2.412 | 3.449 | 3.349 |
| attempt 3, 15 units | 2.916 | 2.387 | 3.404 | 3.316 |

## Attempt 1: Cc 5.1 -> 9.1 pF (k_c 0.84 -> 0.90, R3)
- Analysis: `make size` read k_c = 0.837 from the AC run: the CS pair's gate saw only 84 % of the opposite input, so
  G was 81.8 mS against the plan's 96.9 mS. F - 1 is 0.64-0.69 CS pair and 0.21-0.23 loads, both over G^2.
- Change: Cc 78 x 78 um (9.1 pF), bottom-plate wire load on the inputs 77 -> 117 fF.
- Result: k_c 0.902, G 86.6 mS, gain at 1.5 GHz 13.73 -> 14.18 dB; NF -0.13 to -0.16 dB at every corner; S11 over
  the band -9.0 to -9.4 dB (was -9.8 to -10.2). slow_hot now meets 3.5 dB by 0.01 dB; fast misses by 0.14 dB.
- Kept.

## Attempt 2: W_CS 560 -> 720 um at the same current (CS replica 16 -> 20 um)
- Analysis: a wider CS pair at 5.6 mA raises gm/ID (13 -> about 14.5), so gm_CS and G rise and the CS share falls.
- Result: NF at 0.8 GHz fell by 0.07-0.08 dB, but at 2.5 GHz it rose by 0.03-0.05 dB (C_IN grows with the CS gate
  and its Miller term), so the worst over the band barely moved (fast 3.597, slow_hot 3.512 now at 2.5 GHz), and
  S11 fell to -7.6 dB at slow, 0.6 dB from its limit.
- Rejected: the netlists were put back.

## Attempt 3: less current in the CG pair (CG replica 21 -> 16 units of 5 uA; M1 1.09 -> 0.84 mA)
- Analysis: `make size` at fast (ff, 1.32 V, 85 C, bcs) showed the CG pair at 0.155 of F - 1 against 0.09 at
  typical: the constant-gm bias raises gm_CG as R_S falls (bcs), and the CG pair's residual channel noise grows
  with gm_CG, while Rin sat at 41-45 ohm per side, below the source's 50 ohm, with the plan's 11 mS.
- Change: the CG replica's source (XPG, XSWG in sienca_bias) from 21 to 16 fingers: M1 0.84 mA, gm 9.0 mS.
- Result (swept 19, 17, 16, 15 units, table above): NF falls by about 0.05 dB per 2 units at every corner, and S11
  rises (the worst over the band and corners: -9.03 dB at 21 units, -8.40 at 16, -8.22 at 15, all at slow);
  Rin at 1.5 GHz is 51.2 ohm per side at typical, 46.6 at fast, 56.9 at slow_hot (ac bench). Gain rises 0.2-0.3 dB.
  16 units keep 1.1 dB of S11 margin for the extracted layout's input capacitance and meet NF at fast by 0.05 dB.
- Kept: the row nf is met at all four corners on the schematic.

## Where it stands
On the schematic the row nf was met at every corner after attempt 3, worst 3.449 dB at fast. The bias's changes
(doc/attempts/bias.md) took it to 3.426 dB, and M5/M6 at M7's density (bias A4) to 3.359 dB. The row is now judged
on the extracted core (signoff run 2995e5b): 3.327 dB at fast, 3.253 dB at slow_hot, 2.866 dB at typical and
2.323 dB at slow; the 20 seeds at typical 2.812-2.955 dB. The drawn gate resistance (not in the device model) adds
0.043 dB at fast (3.370 dB, doc/gate_resistance.md), the board inductor 10 % low 0.059 dB (3.386 dB,
doc/board_inductor.md). The lever left is the trim's model-based pick: code 1111 reads 0.12-0.14 dB lower at
1.5 GHz wherever headroom allows (every corner; not at the 1.08 V, 85 C, bcs crossings).
