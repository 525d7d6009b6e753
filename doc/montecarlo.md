# SIENCA: mismatch spread over 100 seeds at typical

Made by `make montecarlo` (sienca/montecarlo.py) at commit 3104914: `signoff sim signoff/sienca.toml trim --corner
typical --samples 100` into build/montecarlo/, then each sample's run folder read again (its raw files through
sienca/trim.py's figures(), M1-M8 found in its own cells.spice; the log's test_idd_code_XXXX_ma, nf_code_XXXX_db
and nf_max_db must agree with them). Core netlist: sienca_core extracted (as each sample's cells.spice names it);
the other four blocks are their schematics. Model sections: mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch,
hbt_typ_mismatch, dio_tt; seeds 1-100 as signoff numbers them. Each seed is one die: the trim command runs the 16
codes at the test condition (1.2 V, 27 C; at typical the corner's own), holds the code of least model NF among
those drawing at most 16.5 mA there, and reads the corner's figures at it, all in one run (one draw). Every figure
but the held code's model NF is from the transistors: .noise (source at 290 K), AC and operating points. Outside
CI.

## 1. Trim codes held

The code that the trim command held (held_code) and the number of seeds that hold it.

| code | seeds |
|---|---|
| 1101 | 6 |
| 1110 | 11 |
| 1111 | 83 |

## 2. Power of each trimmed die at test

The supply current at the test condition of the code each seed holds, times 1.2 V: mean 18.78 mW, least 16.70 mW,
most 19.78 mW (the cap I_max 16.5 mA is 19.80 mW). Seeds over 20 mW: none at the held code, 9 seeds (13, 27, 35,
40, 47, 67, 76, 81, 89) had they held 1111.

## 3. Spread at the held code and at 1111

Mean, sigma (n - 1) and worst of each figure over the 100 seeds, with the seed of the worst, at the code each seed
holds and at 1111; the nominal column is the same command's run without mismatch, at its own held code.

| figure | code | nominal | mean | sigma | worst | worst seed | row |
|---|---|---|---|---|---|---|---|
| NF, worst over 0.8-2.5 GHz | held | 2.796 dB (1111) | 2.802 dB | 0.037 dB | 2.886 dB | 82 | nf_mismatch: <= 3.5 dB |
| NF, worst over 0.8-2.5 GHz | 1111 | 2.796 dB (1111) | 2.798 dB | 0.038 dB | 2.886 dB | 82 | printed |
| gain, least over 0.8-2.5 GHz | held | 14.20 dB (1111) | 14.18 dB | 0.18 dB | 13.73 dB | 82 | gain_mismatch: >= 12 dB |
| gain, least over 0.8-2.5 GHz | 1111 | 14.20 dB (1111) | 14.20 dB | 0.21 dB | 13.73 dB | 82 | printed |
| S11, worst over 0.8-2.5 GHz | held | -9.23 dB (1111) | -9.23 dB | 0.18 dB | -8.73 dB | 24 | s11: <= -7 dB (not judged on seeds) |
| S11, worst over 0.8-2.5 GHz | 1111 | -9.23 dB (1111) | -9.23 dB | 0.17 dB | -8.73 dB | 24 | printed |
| supply current at the operating point | held | 15.71 mA (1111) | 15.65 mA | 0.61 mA | 16.48 mA | 96 | printed |
| supply current at the operating point | 1111 | 15.71 mA (1111) | 15.73 mA | 0.72 mA | 17.13 mA | 67 | printed |
| supply current at the test condition | held | 15.71 mA (1111) | 15.65 mA | 0.61 mA | 16.48 mA | 96 | printed (held: at most I_max 16.5 mA) |
| supply current at the test condition | 1111 | 15.71 mA (1111) | 15.73 mA | 0.72 mA | 17.13 mA | 67 | printed |
| least V_DS - V_DSsat of M1-M8 | held | 166 mV (1111) | 157 mV | 16 mV | 113 mV | 96 | printed (headroom: >= 50 mV at the held code, nominal draw) |
| least V_DS - V_DSsat of M1-M8 | 1111 | 166 mV (1111) | 155 mV | 19 mV | 109 mV | 89 | printed |

## 4. Against the rows

What the seeds show against the specification's rows, which judge the held code (1111 is a record):

- The least headroom at the held code: M5 in 37 seeds, M6 in 32 seeds, M3 in 19 seeds, M4 in 12 seeds.
- The least headroom at 1111: M5 in 38 seeds, M6 in 32 seeds, M3 in 18 seeds, M4 in 12 seeds.
- Seeds that miss NF, gain or S11 at the held code: none.
- Seeds over 20 mW at the corner's operating point (supply current x 1.2 V): none at the held code, 9 seeds (13,
  27, 35, 40, 47, 67, 76, 81, 89) at 1111; the power row itself is the supply bench's at 1111, without mismatch.
