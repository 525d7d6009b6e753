# Metal currents and symmetry of the drawn core

## 1. Device currents: doc/core_currents.csv

The record that layout/sienca_core.py checks every wire against. `make currents` (outside CI) runs
`signoff sim signoff/sienca.toml trim --corner fast --samples 20 -j 2 --out build/currents`, then
`python -m sienca.currents build/currents`, which reads the lines `m1_ids_ma = ...` to `m8_ids_ma = ...` that the
trim command prints for the code it holds, in the nominal draw and each of the 20 seeds (post.read_figures). A
missing sample, a missing figure, a figure printed twice or a garbled line fails; so does a sample at another
temperature or supply, without its seed, or a nominal draw with mismatch sections.

Run: the two commands of `make currents` at commit 0813ac6 (the tree dirty only in the records written before it,
which the run does not read; the drawn gate paths in series, the flat bias reference of R51). Fast corner (ff,
1.32 V, 85 C, bcs); the held codes 1010 in the nominal draw and 0111-1100 over the 20 seeds (each die holds the
largest code that draws at most I_max at its test condition); supply current 18.58 mA nominal, 18.22-18.76 mA over
the seeds (the cap holds it within one code step).

| device | nominal (mA) | mean, 20 seeds (mA) | sigma (mA) | design: max(nominal, mean + 3 sigma) (mA) |
|---|---|---|---|---|
| M1, M5 | 1.013 | 1.015 | 0.053 | 1.174 |
| M2, M6 | 1.013 | 1.008 | 0.050 | 1.159 |
| M3, M7 | 7.866 | 7.811 | 0.194 | 8.392 |
| M4, M8 | 7.866 | 7.826 | 0.215 | 8.470 |

The comment the script used before gave 7.2 mA a CS side and 8.3 mA an output. The design figures are now 8.47 mA
and 9.63 mA (M6 + M8).
- The wires were widened (section 3) against the record made before the cap: code 1111 on every die, M3 10.73 mA,
  an output 11.94 mA (`make currents` at 0df6eb5). So they keep that margin.
- At these figures the most loaded wire is at 82 % of its limit: the n1p track, Metal2 0.72 um, 1.174 mA against
  1.44 mA (`python layout/sienca_core.py` at 0813ac6). At the record of 1b84702 it was at 80 %, and at 0df6eb5's
  at 91 %.

## 2. The current check

`python layout/sienca_core.py` (`make gds`) fails the build, naming each wire over its limit, its current and its
limit, and prints the device currents (a stack's two devices at the larger of their design figures; per finger:
the device current over its fingers), the outputs (M5 + M7), vss (M3 + M4), the inputs (M1, M2), and the twelve
most loaded wires. A missing or garbled record fails the build.

Method: each net that carries a drain current (inp, inn, n1p, n1n, n3p, n3n, outp, outn, vss) is solved as a
resistor network of its drawn metal. A rectangle is a line along its longer side, tapped where a via array, the
net's metal of the same layer or a strip's contact meets it; a via array is one link a 1.5 um chunk of its
length; each S/D region's current (its fingers' currents, out of the net at a drain, into it at a source) enters
its strip at its nine contacts; the net's pin bar is one node, and is checked on the net's whole current along
it. Each line is checked on its largest segment current; a rectangle under four times as long as wide also on
the whole current that enters or leaves it sideways; each via chunk on its current against its vias; each
strip's contacts on the region current over nine. Sheet and via resistances: SG13G2 Process Specification
rev. 1.2, sections 2.13-2.14 (RSMET1 0.110, RSMET2-5 0.088, RSTM1 0.018 ohm/sq; RVIA1-4 9, RTV1 2.2 ohm).
Limits, section 2.15 (11 years at 105 C): Metal1 0.36 mA up to 0.36 um wide, 1 mA/um wider; Metal2-5 0.6 mA up to
0.3 um wide, 2 mA/um wider; TopMetal1 15 mA/um; contact 0.3 mA; Via1-4 0.4 mA; TopVia1 1.4 mA. Not modelled: the
current across a wide rectangle between via arrays that face each other (taken as crossing it up or down), and
the temperature coefficients (the same for every metal, so the sharing does not move).

Over their limits at the record's figures on the drawing of c93d382 (the check of this change run on that
drawing's geometry, before any wire was widened):

| wire | current (mA) | limit (mA) | use | change |
|---|---|---|---|---|
| n3p and n3n straps over the cascodes' source tracks, Metal3 1.44 um | 5.18, 4.87 | 2.88 | 180 %, 169 % | Metal3, Metal4 and Metal5, 1.68 um each |
| CS-row n3p tracks, Metal2 1.07 um (both rows) | 3.68 | 2.14 | 172 % | Metal2 0.91 um; Metal4 1.15 um and Metal5 0.83 um over it, joined at the lanes and at n3 islands (Metal3 under and over each vss stack: 16 for n3p) |
| CS-row n3n tracks, Metal2 1.07 um | 3.62, 3.47 | 2.14 | 169 %, 162 % | Metal2 1.05 um, Metal4 and Metal5 as n3p's, over B (8 islands) |
| n3p lanes, Metal3 1.8 um | 5.87, 4.86 | 3.6 | 163 %, 135 % | a Metal4 lane 2.8 um over each, Via3 along it |
| n3n lanes, Metal3 1.8 um and the Metal4 hop over the gcsn pin | 5.30, 5.25 | 3.6 | 147 %, 146 % | Metal4 from R2's n3n track to R1's n3p one; from R1's n3n track up, Metal3, Metal4 and Metal5 3.0 um |
| n3n hop's Via3, 12 a side | 5.30 | 4.8 | 111 % | Via3 along the whole lane |
| outp, outn drain tracks, Metal2 1.44 um | 3.68, 3.62 | 2.88 | 128 %, 126 % | Metal3 and Metal4 over the track beyond the last trunk, the Metal4 on up the trunk's stack |
| outp, outn TopVia1, 3 a trunk | 3.03 a chunk of 2 | 2.8 | 108 % | TopMetal1 output bars 2.2 um: 6 TopVia1 a trunk |
| vss stacks' Via2, 3 each | 1.29-1.36 | 1.2 | 107-114 % | vss track 0.82 um: 6 Via2; 6 Via3 and Via4; TopMetal1 vss bars 2.2 um: 2 TopVia1 |
| n3n source track of the cascodes, Metal2 1.44 um | 2.95 | 2.88 | 103 % | the strap above |
| n1p, n1n tracks, Metal2 0.6 um | 1.207, 1.201 | 1.2 | 101 %, 100 % | 0.72 um (the G row's tracks moved, symmetric about its middle) |

Under its limit but at 95-97 %: each vss stack's single TopVia1 (1.36 mA against 1.4); now two a stack.

The most loaded wires now (`python layout/sienca_core.py` at 0df6eb5; 2,221 wires, via arrays and contact rows
checked):

| wire | current (mA) | limit (mA) | use |
|---|---|---|---|
| n3p lane n2, Metal3 1.8 um, x 10.56-12.36 um | 3.285 | 3.600 | 91 % |
| R1's Metal4 n3p track, 1.15 um | 2.076 | 2.300 | 90 % |
| R2's Metal4 n3p track, 1.15 um | 2.032 | 2.300 | 88 % |
| outp drain strap, Metal4 1.44 um | 2.539 | 2.880 | 88 % |
| n3n lane, Metal3 1.8 um, x 41.19-42.99 um | 3.134 | 3.600 | 87 % |
| outp's last trunk stack, Metal5 2.2 um | 3.825 | 4.400 | 87 % |
| outn drain strap, Metal4 1.44 um | 2.503 | 2.880 | 87 % |
| n3n lane, Metal3 1.8 um, x 46.39-48.19 um | 3.123 | 3.600 | 87 % |
| R1's Metal4 n3n track, 1.15 um | 1.984 | 2.300 | 86 % |
| outn's last trunk stack, Metal5 2.2 um | 3.769 | 4.400 | 86 % |
| R2's Metal2 n3n track, 1.05 um | 1.794 | 2.100 | 85 % |
| n1p track, Metal2 0.72 um | 1.207 | 1.440 | 84 % |

Pin bars on the whole current: vss TopMetal1 2.2 um 21.28 mA (64 %), inp and inn Metal4 0.8 um 1.21 mA (75 %).

The drawing stays DRC clean and LVS-matched (`signoff run signoff/sienca_core.toml --only drawn` at 0df6eb5:
drc, lvs, pex pass), outp and outn mirror images (check_mirror), the CS pair common-centroid
(tests/test_layout.py), the area 77.25 x 30.44 um. The gate path resistances (`python layout/sienca_core.py
--gate-r` at 0df6eb5) equal those of c93d382 to the printed digit: M1 2.415, M2 2.416, M3 0.220, M4 0.216, M5 2.824,
M6 2.824, M7 1.294, M8 1.294 ohm at 27 C (2.787, 2.788, 0.252, 0.248, 3.163, 3.163, 1.416, 1.416 at 85 C); no gate
lane moved.

## 3. Symmetry of the extraction

`python layout/sienca_core.py --symmetry build/extracted/sienca_core.spice`, the last line of `make extract`: for
each pair inp/inn, outp/outn, gcgp/gcgn, gcsp/gcsn, n1p/n1n, n3p/n3n, each net's total wiring capacitance (all
its C lines, to every other net), the coupling between the two, the imbalance in fF and in % of their mean, and
the three most unequal pairs of mirrored couplings. A missing or garbled extraction, a pair's net without any C
line, or an imbalance over the pair's tolerance fails.

Tolerance: the imbalance whose cost, as the same capacitance added on one net alone, reaches 0.01 dB of NF (a
seventh of the least NF margin, nf_typical's 0.068 dB), 0.05 dB of gain or 0.1 dB of S11, whichever comes first
at typical or fast, rounded down to 5 fF. To first order an imbalance moves the differential figures as its extra
capacitance on one side does; no row judges common mode. The cost: a one-off run (not kept in the project) of the
trim bench by hand at code 1111 (sienca.trim.measure on sienca.trim.hand_inputs, without the model) on c93d382's
build/extracted/sienca_core.merged.spice with one element `Csens NET vss 20f` added, one net at a time, at
commit c93d382:

| net | NF max, typical / fast (dB) | gain min, typical / fast (dB) | S11 max, typical / fast (dB) | tolerance |
|---|---|---|---|---|
| none | 2.7282 / 3.2000 | 15.0121 / 14.7069 | -9.2811 / -9.6132 | |
| inp; inn | -0.0009 / -0.0008; -0.0008 / -0.0007 | -0.0115 / -0.0109; -0.0119 / -0.0113 | +0.085 / +0.087; +0.086 / +0.089 | 20 fF (S11) |
| outp; outn | +0.0002 / +0.0002; 0.0000 / 0.0000 | -0.0285 / -0.0245; -0.0284 / -0.0244 | -0.005 / -0.004; -0.006 / -0.005 | 35 fF (gain) |
| gcgp; gcgn | -0.0044 / -0.0057; -0.0046 / -0.0059 | +0.0029 / +0.0054; +0.0031 / +0.0057 | +0.079 / +0.074; +0.079 / +0.073 | 25 fF (S11) |
| gcsp; gcsn | +0.0016 / +0.0020; +0.0016 / +0.0020 | -0.0168 / -0.0167; -0.0165 / -0.0165 | +0.073 / +0.073; +0.072 / +0.072 | 25 fF (S11) |
| n1p; n1n | +0.0006 / +0.0006; +0.0005 / +0.0005 | -0.0080 / -0.0075; -0.0082 / -0.0077 | +0.006 / +0.008; +0.006 / +0.009 | 120 fF (gain) |
| n3p; n3n | +0.0002 / +0.0001; 0.0000 / 0.0000 | -0.0048 / -0.0044; -0.0048 / -0.0044 | -0.004 / -0.003; -0.004 / -0.003 | 205 fF (gain) |

(changes against "none" for 20 fF on the net.) The n3 figure agrees with R33's trace (n3p scaled to n3n's
total, 32 fF less: at most 0.004 dB of NF). The n1 and n3 tolerances are larger than those nets' totals: their
imbalance costs that little, and the check there catches only a gross fault. A coupling to a net that moves
(drain to gate) can cost more than the same capacitance to vss; the check prints the unequal couplings beside
each pair.

Imbalance, before (c93d382's drawing, build/extracted/sienca_core.spice of `signoff extract` with c93d382's
layout script) and after (0df6eb5):

| pair | before: C (fF), imbalance | after: C (fF), imbalance | tolerance |
|---|---|---|---|
| inp/inn | 19.5 / 21.5, -2.0 fF (-9.9 %) | 19.9 / 21.9, -2.0 fF (-9.8 %) | 20 fF |
| outp/outn | 57.5 / 56.7, +0.8 fF (+1.3 %) | 61.7 / 61.0, +0.7 fF (+1.2 %) | 35 fF |
| gcgp/gcgn | 40.8 / 41.5, -0.7 fF (-1.8 %); coupling 25.4 fF | 41.4 / 42.5, -1.1 fF (-2.6 %); coupling 25.4 fF | 25 fF |
| gcsp/gcsn | 96.9 / 97.1, -0.1 fF (-0.1 %) | 111.2 / 121.0, -9.8 fF (-8.5 %) | 25 fF |
| n1p/n1n | 20.1 / 19.3, +0.8 fF (+4.1 %) | 20.5 / 19.6, +0.8 fF (+4.1 %) | 120 fF |
| n3p/n3n | 175.8 / 143.8, +32.0 fF (+20.0 %) | 238.9 / 181.8, +57.1 fF (+27.2 %) | 205 fF |

Every pair is within its tolerance, before and after; none was mended. gcsn's extra: the n3p Metal4 and Metal5
tracks cross both devices' gate lanes (n3p-gcsn 24.3 fF against n3n-gcsp 1.4 fF), n3n's only B's. n3p's extra:
its tracks run the whole row, n3n's over B only (n3p-vss 117.0 against n3n-vss 83.0 fF). Balancing either would
add capacitance to the other net for no figure.

## 4. What the widening costs

The trim bench, `signoff sim signoff/sienca.toml trim --corner CORNER --samples 0 -j 2 --out build/hB_after_CORNER`
at b5c48b4 (after) and `--out build/hB_before_CORNER` at b5c48b4 with c93d382's layout/sienca_core.py put back
and extracted (before); the held code 1111 in all four:

| corner | nf_max_db before, after | gain_min_db before, after | s11_max_db before, after |
|---|---|---|---|
| typical | 2.728, 2.731 | 15.01, 14.92 | -9.281, -9.09 |
| fast | 3.200, 3.204 | 14.71, 14.62 | -9.613, -9.41 |

Wiring capacitance (the sum of the extraction's C lines): 624.2 fF before, 716.7 fF after. Most of the cost is
drain-gate capacitance of the CS pair (gcsp +14 fF, gcsn +24 fF, Miller-multiplied at the gate) from the Metal4
and Metal5 n3 tracks over the gate lanes, and the n3 nodes (+63 and +38 fF). Narrower Metal4 tracks (0.95 um)
moved it by under 1 fF (the coupling is mostly at the lane crossings' edges) and put R1's Metal4 n3n track 7 % over
its limit; tracks over only the part of each row that the current crosses saved 2.6 fF and put three wires up to
9 % over theirs (iterations of this change, not kept).
