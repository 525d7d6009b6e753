# Row nf (NF <= 3.5 dB over 0.8-2.5 GHz after trim, every corner): attempts

Figures are from `python -m sienca.trim CORNER` (the trim command bench run by hand on the schematics, picked code
1000), the same deck that `signoff run` runs; NF counts the source at 290 K. Worst over the band, dB.

| | typical | slow | fast | slow_hot |
|---|---|---|---|---|
| first cut (Cc 5.1 pF, W_CS 560 um) | 3.243 | 2.613 | 3.801 | 3.625 |
| attempt 1: Cc 9.1 pF (kept) | 3.108 | 2.525 | 3.643 | 3.491 |
| attempt 2: and W_CS 720 um (rejected) | 3.117 | 2.551 | 3.597 | 3.512 |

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

## Where it stands
fast (ff, 1.32 V, 85 C) misses by 0.14 dB: F - 1 scales with the devices' temperature (358/300 = 1.19 against
typical), and typical sits at 3.11 dB. The levers left: the trim's pick (1111 gives 0.10-0.11 dB lower NF at
1.5 GHz wherever headroom allows: the model-based pick is not built yet), R_L against headroom (slow_hot at trim
1111 leaves M3 and M5 about 56 mV over V_DSsat), and the gate resistors (0.02-0.03 of F - 1). A third attempt is
still to come; the row stays in signoff/pending.
