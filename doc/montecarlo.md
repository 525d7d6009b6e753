# SIENCA: mismatch spread over 100 seeds at typical

Made by `make montecarlo` (sienca/montecarlo.py) at commit 0813ac6 + uncommitted changes: `signoff sim
signoff/sienca.toml trim --corner typical --samples 100` into build/montecarlo/, then each sample's run folder read
again (its raw files through sienca/trim.py's figures(), M1-M8 found in its own cells.spice; the log's
test_idd_code_XXXX_ma, nf_code_XXXX_db and nf_max_db must agree with them). Core netlist: sienca_core extracted (as
each sample's cells.spice names it); the other four blocks are their schematics. Model sections: mos_tt_mismatch,
res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch, dio_tt; seeds 1-100 as signoff numbers them. Each seed is one
die: the trim command runs the 16 codes at the test condition (1.2 V, 27 C; at typical the corner's own), holds the
code of least model NF among those drawing at most 16.5 mA there, and reads the corner's figures at it, all in one
run (one draw). Every figure but the held code's model NF is from the transistors: .noise (source at 290 K), AC and
operating points. Outside CI.

## 1. Trim codes held

The code that the trim command held (held_code) and the number of seeds that hold it.

| code | seeds |
|---|---|
| 1100 | 1 |
| 1101 | 3 |
| 1110 | 11 |
| 1111 | 85 |

## 2. Power of each trimmed die at test

The supply current at the test condition of the code each seed holds, times 1.2 V: mean 18.70 mW, least 16.66 mW,
most 19.78 mW (the cap I_max 16.5 mA is 19.80 mW). Seeds over 20 mW: none at the held code, 7 seeds (6, 27, 45, 67,
72, 93, 100) had they held 1111.

## 3. Spread at the held code and at 1111

Mean, sigma (n - 1) and worst of each figure over the 100 seeds, with the seed of the worst, at the code each seed
holds and at 1111; the nominal column is the same command's run without mismatch, at its own held code.

| figure | code | nominal | mean | sigma | worst | worst seed | row |
|---|---|---|---|---|---|---|---|
| NF, worst over 0.8-2.5 GHz | held | 2.711 dB (1111) | 2.720 dB | 0.037 dB | 2.807 dB | 27 | nf_mismatch: <= 3.5 dB |
| NF, worst over 0.8-2.5 GHz | 1111 | 2.711 dB (1111) | 2.716 dB | 0.037 dB | 2.788 dB | 65 | printed |
| gain, least over 0.8-2.5 GHz | held | 14.26 dB (1111) | 14.23 dB | 0.17 dB | 13.85 dB | 24 | gain_mismatch: >= 12 dB |
| gain, least over 0.8-2.5 GHz | 1111 | 14.26 dB (1111) | 14.25 dB | 0.19 dB | 13.85 dB | 24 | printed |
| S11, worst over 0.8-2.5 GHz | held | -8.86 dB (1111) | -8.87 dB | 0.21 dB | -8.28 dB | 90 | s11: <= -7 dB (not judged on seeds) |
| S11, worst over 0.8-2.5 GHz | 1111 | -8.86 dB (1111) | -8.86 dB | 0.21 dB | -8.28 dB | 90 | printed |
| supply current at the operating point | held | 15.69 mA (1111) | 15.58 mA | 0.66 mA | 16.48 mA | 27 | printed |
| supply current at the operating point | 1111 | 15.69 mA (1111) | 15.65 mA | 0.75 mA | 17.61 mA | 27 | printed |
| supply current at the test condition | held | 15.69 mA (1111) | 15.58 mA | 0.66 mA | 16.48 mA | 27 | printed (held: at most I_max 16.5 mA) |
| supply current at the test condition | 1111 | 15.69 mA (1111) | 15.65 mA | 0.75 mA | 17.61 mA | 27 | printed |
| least V_DS - V_DSsat of M1-M8 | held | 165 mV (1111) | 158 mV | 16 mV | 112 mV | 38 | printed (headroom: >= 50 mV at the held code, nominal draw) |
| least V_DS - V_DSsat of M1-M8 | 1111 | 165 mV (1111) | 156 mV | 19 mV | 112 mV | 38 | printed |

## 4. Against the rows

What the seeds show against the specification's rows, which judge the held code (1111 is a record):

- The least headroom at the held code: M5 in 40 seeds, M6 in 30 seeds, M3 in 20 seeds, M4 in 10 seeds.
- The least headroom at 1111: M5 in 41 seeds, M6 in 30 seeds, M3 in 19 seeds, M4 in 10 seeds.
- Seeds that miss NF, gain or S11 at the held code: none.
- Seeds over 20 mW at the corner's operating point (supply current x 1.2 V): none at the held code, 7 seeds (6, 27,
  45, 67, 72, 93, 100) at 1111; the power row itself is the supply bench's at 1111, without mismatch.
