# SIENCA: linearity record

Made by `make linearity` (sienca/linearity.py) at commit 0813ac6 + uncommitted changes.
Core netlist: extracted (build/extracted/sienca_core.merged.spice); the other four blocks from their schematics, with the wire loads of
netlist/sienca.sp. Trim code 1000. A record outside CI: the stretch row iip3 (typical, -25 dBm tones) is
CI's, and nothing here gates a row. Each run is a bench of benches/ by hand (sienca/bench.py): the kit's
corner sections and the leaf cells ahead of the deck's own lines, as signoff runs it.

## 1. Two-tone IIP3

benches/iip3.sp: two tones at 1.5 and 1.51 GHz, each of equal available power from the 100 ohm
differential source, read over one beat period (40-140 ns, 5 ps steps); IIP3 = Pin + (P_fund - P_IM3) / 2
on each side (2f1 - f2 against f1, 2f2 - f1 against f2), the lower side given (sienca/rf.py iip3_dbm).
Corners: typical, and the specification's extremes slow (cold, low supply) and fast (hot, high supply) that
CI runs every bench at, with slow_hot, the corner of least headroom among the four (the README's results),
where the output stack has the least room to swing. The table gives each corner's figures at the
bench's own tone level.

| corner | process, vdd, temp, passives | each tone | IIP3 | IM3 (worse side) |
|---|---|---|---|---|
| typical | tt, 1.2 V, 27 C, typ | -25.00 dBm | +4.07 dBm | -58.93 dBc |
| slow | ss, 1.08 V, -40 C, wcs | -25.00 dBm | +2.70 dBm | -55.52 dBc |
| fast | ff, 1.32 V, 85 C, bcs | -25.00 dBm | +5.33 dBm | -61.43 dBc |
| slow_hot | ss, 1.08 V, 85 C, wcs | -25.00 dBm | +4.04 dBm | -59.09 dBc |

The same bench at typical with each tone 10 dB lower (alterparam va, vb) checks that the products are
third-order (IIP3 the same at both levels):

| corner | each tone | IIP3 | IM3 (worse side) |
|---|---|---|---|
| typical | -25.00 dBm | +4.07 dBm | -58.93 dBc |
| typical | -35.00 dBm | +3.96 dBm | -78.69 dBc |

IIP3 moves -0.12 dB over those 10 dB of tone level.

## 2. Input 1 dB compression point

benches/p1db.sp at typical: one tone at 1.5 GHz through the 50 ohm source resistors and the fixture (L_IN,
mixer gate load), swept by alterparam in one run; each level starts from the operating point and runs
100 ns (5 ps steps). Gain is the output's amplitude over half the EMF's in the 30 periods ending at
100 ns (sienca/rf.py tone_amplitude), the input level the tone's available power read from the EMF in the
same run. The reference is the lowest level's gain, held to the .ac gain within 0.05 dB and to the
next level's within 0.05 dB; P1dB is the first level where the gain falls 1 dB under it,
linear in dB between the two levels around it. Every level up to that one must agree within 0.05 dB with the
window ending at 60 ns (settling). On a pure cubic with these levels the method reads
0.02 dB low (tests/test_linearity.py). The figures come first, then the sweep.

| figure | typical |
|---|---|
| input P1dB | -6.00 dBm |
| small-signal gain (lowest level; .ac) | 14.228 dB; 14.228 dB |
| output at P1dB, differential peak | 1.027 V |
| IIP3 (section 1) - P1dB | 10.08 dB (9.6 dB for a pure cubic) |

The sweep, level by level (compression against the lowest level; drift: the 100 ns window against the
60 ns one):

| tone | gain | compression | drift |
|---|---|---|---|
| -40 dBm | 14.228 dB | 0.000 dB | +0.000 dB |
| -30 dBm | 14.229 dB | 0.000 dB | +0.000 dB |
| -20 dBm | 14.232 dB | -0.004 dB | -0.002 dB |
| -16 dBm | 14.233 dB | -0.005 dB | -0.004 dB |
| -14 dBm | 14.228 dB | 0.000 dB | -0.006 dB |
| -12 dBm | 14.202 dB | 0.027 dB | -0.009 dB |
| -11 dBm | 14.166 dB | 0.062 dB | -0.010 dB |
| -10 dBm | 14.102 dB | 0.126 dB | -0.010 dB |
| -9 dBm | 13.996 dB | 0.232 dB | -0.011 dB |
| -8 dBm | 13.831 dB | 0.398 dB | -0.010 dB |
| -7 dBm | 13.582 dB | 0.646 dB | -0.008 dB |
| -6 dBm | 13.227 dB | 1.001 dB | -0.006 dB |
| -5 dBm | 12.758 dB | 1.470 dB | -0.004 dB |
| -4 dBm | 12.189 dB | 2.039 dB | -0.002 dB |
| -2 dBm | 10.827 dB | 3.401 dB | -0.001 dB |
| 0 dBm | 9.256 dB | 4.972 dB | -0.002 dB |

## 3. What was not run

- P1dB at corners other than typical, and at the band edges (0.8, 2.5 GHz); IIP3 at the band edges.
- Other trim codes (1000 only), mismatch samples, and the schematic core (`make linearity CORE=schematic`
  runs it).
- Out-of-band blockers (desensitisation, the notch of later work).
- The model: the specification has records too long for CI use it, but the noise model (sienca/model.py)
  is linear and gives no IIP3 or compression, so these runs are on transistors (doc/design_review.rst R32).
