# SIENCA: mismatch spread over 100 seeds at typical

Made by `make montecarlo` (sienca/montecarlo.py) at commit 4035015: `signoff sim signoff/sienca.toml trim --corner
typical --samples 100` into build/montecarlo/, then each sample's run folder read again (its raw files through
sienca/trim.py's figures(), M1-M8 found in its own cells.spice; the log's nf_code_XXXX_db and nf_max_db must agree
with them). Core netlist: sienca_core extracted (as each sample's cells.spice names it); the other four blocks are
their schematics. Model sections: mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch, dio_tt;
seeds 1-100 as signoff numbers them. Every figure is from the transistors: the trim command's .noise (source at 290
K), AC and operating points, one run per seed. Outside CI.

## 1. Trim codes picked

The code that the trim command printed (picked_code) and the number of seeds that got it.

| code | seeds |
|---|---|
| 1111 | 100 |

## 2. Spread at the picked code and at 1111

Mean, sigma (n - 1) and worst of each figure over the 100 seeds, with the seed of the worst, at the picked code of
each seed and at 1111; the nominal column is the same command's run without mismatch, at its own pick.

| figure | code | nominal | mean | sigma | worst | worst seed | row |
|---|---|---|---|---|---|---|---|
| NF, worst over 0.8-2.5 GHz | picked | 2.732 dB (1111) | 2.731 dB | 0.033 dB | 2.822 dB | 95 | nf_mismatch: <= 3.5 dB |
| NF, worst over 0.8-2.5 GHz | 1111 | 2.732 dB (1111) | 2.731 dB | 0.033 dB | 2.822 dB | 95 | printed |
| gain, least over 0.8-2.5 GHz | picked | 15.01 dB (1111) | 15.00 dB | 0.20 dB | 14.44 dB | 37 | gain: >= 12 dB |
| gain, least over 0.8-2.5 GHz | 1111 | 15.01 dB (1111) | 15.00 dB | 0.20 dB | 14.44 dB | 37 | printed |
| S11, worst over 0.8-2.5 GHz | picked | -9.28 dB (1111) | -9.24 dB | 0.17 dB | -8.70 dB | 91 | s11: <= -7 dB |
| S11, worst over 0.8-2.5 GHz | 1111 | -9.28 dB (1111) | -9.24 dB | 0.17 dB | -8.70 dB | 91 | printed |
| supply current at the operating point | picked | 16.12 mA (1111) | 16.01 mA | 0.86 mA | 18.13 mA | 49 | printed |
| supply current at the operating point | 1111 | 16.12 mA (1111) | 16.01 mA | 0.86 mA | 18.13 mA | 49 | printed |
| least V_DS - V_DSsat of M1-M8 | picked | 137 mV (1111) | 125 mV | 21 mV | 68 mV | 29 | printed (headroom: >= 50 mV at 1000) |
| least V_DS - V_DSsat of M1-M8 | 1111 | 137 mV (1111) | 125 mV | 21 mV | 68 mV | 29 | printed |

## 3. Against the rows

What the seeds show against the specification's rows, which judge the picked code (1111 is a record):

- The least headroom at the picked code: M5 in 36 seeds, M6 in 30 seeds, M3 in 21 seeds, M4 in 13 seeds.
- The least headroom at 1111: M5 in 36 seeds, M6 in 30 seeds, M3 in 21 seeds, M4 in 13 seeds.
- Seeds that miss NF, gain or S11 at the picked code: none.
- Seeds over 20 mW at the operating point (supply current x 1.2 V): 21 seeds (13, 14, 29, 41, 43, 49, 50, 53, 54,
  56, 61, 68, 77, 78, 85, 86, 87, 88, 89, 96, 97) at the picked code, 21 seeds (13, 14, 29, 41, 43, 49, 50, 53, 54,
  56, 61, 68, 77, 78, 85, 86, 87, 88, 89, 96, 97) at 1111; the power row itself is the supply bench's, without
  mismatch.
