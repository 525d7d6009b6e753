# Bias reference: supply sensitivity (R51) and the bias's room at the crossings on seeds (R54)

Block: netlist/sienca_bias.sp. Before: commit 397aa8e. Final: commit aa0911c (devices as in 5406ded; later commits
changed comments and the fault patch's hunk header only).

## Runs

| id | what | command |
|---|---|---|
| S0 | scratch op decks: the trim deck's circuit (kit header of the corner or crossing, the leaf cells with the trial's sienca_bias, the extracted core, fixture, nodeset), `op` at vdd 1.08, 1.2 and 1.32 V and at the codes named, each by alterparam; seeds as signoff writes them (the kit's mismatch sections, `.option seed=k`) | by hand outside the repository on the tree of 397aa8e with the trial netlist in its place; the scripts are not kept |
| B1 | the reference's supply sensitivity | `signoff sim signoff/sienca.toml bias_supply --corner typical,slow,fast,slow_hot --samples 0 -j 2` (before: the tree of 397aa8e with the bench's three files added) |
| T1 | the trim command at a corner | `python -m sienca.trim CORNER --extracted` |
| T2 | the crossing ff, 1.08 V, 85 C, bcs on 20 seeds | `signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08 --samples 20 -j 2` |
| T3 | typical on 20 seeds | `signoff sim signoff/sienca.toml trim --corner typical --samples 20 -j 2` |
| P1 | start-up, power, power-down current, enable, stability | `signoff sim signoff/sienca.toml supply --corner typical,slow,fast,slow_hot --samples 0 -j 2` (likewise off at fast and typical, enable at the four corners, stab at slow and typical) |
| F2 | fault 2 on a scratch copy of the tree at aa0911c with tests/faults/startup_tied_off.patch applied | `signoff sim signoff/sienca.toml supply --corner slow_hot --samples 0`, `... enable --corner typical --samples 0` |
| X1 | the crossings on 20 seeds | `python -m sienca.crossings --core extracted -j 2 --out /tmp/...` (the record doc/crossings.md is the integrator's to remake) |

## 1. Before (397aa8e)

The reference moved with vdd (B1, code 1111): I_ref (XMNA's current) +6.52 / +6.93 / +5.87 / +6.49 % from 1.08
to 1.32 V at typical / slow / fast / slow_hot (+27.2 / +28.9 / +24.5 / +27.1 %/V); the CG replica +6.71 / +7.52 /
+5.92 / +6.66 %, the CS replica +7.08 / +7.92 / +6.22 / +7.11 %.

Mechanism (S0, slow, code 1111): XMCB's gate was vcas, which follows the 0.44 vdd tap, so XMNB's drain rose 116 mV
over the range and XMNA's 106 mV; with ideal sources in scratch only:

| held still (ideal source, scratch) | I_ref 1.08 to 1.32 V |
|---|---|
| nothing (the design) | +6.93 % |
| XMCA's and XMCB's gates | +5.26 % (the pMOS units' output conductance left) |
| XMCB's gate alone | -0.26 % (slow), +0.40 % (typical), +0.32 % (fast), -0.16 % (slow_hot) |
| XMCA's gate alone | +12.69 % |
| XMNB's V_DS forced equal to XMNA's (ideal amplifier, 1.2-1.32 V only: XMCB in triode below) | +17.9 %/V (slow), +16.2 %/V (typical) |

So XMNB's V_DS is the lever (0.12 % of I_ref per mV at slow); a line that follows XMNA's drain keeps it following
vdd, and holding XMNB's drain still is what removes the term; XMNA's own V_DS, which copies M1's, then offsets the
pMOS units' output conductance.

The bias's least margin over the 16 codes on the nominal draw (S0): typical 141.0 mV (XMCB), slow 59.8 (XMCB), fast
96.0 (XMCGC), slow_hot 59.8 (XMCB); ss/1.08 V/85 C/bcs 32.0 (XUD00 at 1111; XMCB 38.6, XMNB 58.7), ff/1.08 V/85 C/bcs
57.4 (XMNB0), ff/1.32 V/-40 C/bcs 124.8, tt/bcs 126.6, tt/wcs 153.2. T2: bias_headroom 38.65 mV least over the 20
seeds (sample 20, XMNB8), 57.38 mV nominal; M1-M8 (headroom_low_supply) 65.4 mV least (sample 1), 86.1 mV nominal.

## 2. Attempts

| | change | figures | kept |
|---|---|---|---|
| A1 | XMNB L = 0.26 and 0.5 um at equal W/L | I_ref 136.8 and 150.8 uA at typical against 73.9 (the longer device's lower threshold enters I R_S); XMNB's V_DS 73 and 19 mV, in triode (S0) | no |
| A2 | XMCB's gate from vcb = V_GS(XMD) + I_d R_d, XMD at XMCB's density, 1x units | I_ref -1.9 % (slow), +0.05 % (typical) over 1.08-1.32 V; XMNB 33-56 mV; the line is I R_S-like: I_ref at -40 C 7.8 % lower and at fast 7.5 % higher than before once typical is matched (S0) | no |
| A3 | XMCB's gate on dna (no new devices), 2x units, R_S retuned | I_ref -0.4 % (typical, fast), -1.3 % (slow), -1.1 % (slow_hot) (S0); T2: M1-M8 27.2 mV least (5 of 20 under), 67.6 nominal; bias 42.0 mV least; I_ref at 85 C 3.8 % above before | no |
| A4 | pMOS units 2x and 3x, fingers of 8, 16 and 24 um | V_SG at ss/85 C/bcs/1.08 V: 0.4965 V (8 um), 0.4454 (2 x 8), 0.4492 (1 x 16), 0.4187 (3 x 8), 0.4734 (1 x 24), 0.4675 (1 x 12, for 1.5x); V_SDsat 0.180 / 0.157 / 0.148 V at 1x / 2x / 3x (S0) | 3 x 8 um |
| A5 | the CS shift: one for all codes, the MSB tap, two bits of taps (2x units) | ss/85 C/bcs/1.08 V: XUD 85.1 mV at 0000 to 37.5 at 1111 with one shift; with the MSB tap 60.5 mV least (0111); two bits 72.8 (0011); fast: XMCSC 104.8 mV at 0000 (S0) | two bits |
| A6 | XPB's diode through a level shift, its sink from the nk mirror | a second state: vbp 0.30 V, every unit on, 28.6 mA at typical, 1.2 V (the sink's mirror is fed from vbp) (S0) | no |
| A7 | XMCB's gate from the line of the final design (below), 3x units, two-bit taps, R_S 15.26 um | T2: bias 60.9 mV least over 20 seeds; M1-M8 34.1 mV least (6 of 20 under, M5/M6 at held codes 1011-1101), 62.0 nominal; the die draws at 1.08 V what it drew at test | led to A8 |
| A8 | A7 with 4 and then 6 units' worth of the CS replica current from a resistor to vdd (XRV) | T2: M1-M8 46.1 mV least (1 of 20, 4 units), 54.1 mV (6 units), 87.5 nominal | 6 units |
| A9 | the taps' transmission gates 1 um and 8 um | P1 supply, slow: row startup 0.9016 (1 um: the CS gates settle late through the gates), 0.9803 (8 um) | 8 um |

## 3. The final design (aa0911c)

- XMCB (96 um, L = 0.26 um) takes its gate from vcb = V_GS(XMD) + tpn; XMD (12 um, L = 0.26 um, 10 uA from XPL)
  matches XMCB's density and source level, so XMNB's drain sits at tpn. tpn is the divider XRL1/XRL2 of XMX's V_GS
  (1 um, L = 0.13 um, near XMNA's density, 20 uA from XPX) plus XMD's current in XRL1 || XRL2: 0.41 V_GS(XMX) +
  10 uA x 15.6 kohm, a falling and a rising term with temperature. nb 0.37-0.44 V over the four corners and six
  crossings, 11-17 mV over 1.08-1.32 V (S0).
- pMOS units of three 8 um fingers (24 um, L = 1 um), source switches 2 um per unit.
- The CS shift tapped by trim2/trim3 through transmission gates (8 um): 15 mV a quarter at ss/85 C/bcs.
- XRV: 30 uA at typical from vdd (through XSWI) into the CS replica in place of six always-on units: the CS current
  keeps a supply term, the reference and the CG replica do not (section 4).
- R_S 15.26 um (7.63 squares).

## 4. After (aa0911c)

Supply sensitivity (B1, code 1111), from 1.08 to 1.32 V:

| | typical | slow | fast | slow_hot |
|---|---|---|---|---|
| I_ref, before | +6.52 % (+27.2 %/V) | +6.93 % (+28.9) | +5.87 % (+24.5) | +6.49 % (+27.1) |
| I_ref, after | -0.22 % (-0.9 %/V) | -0.66 % (-2.8) | -0.46 % (-1.9) | -0.89 % (-3.7) |
| CG replica (M1's copy), after | +0.06 % | +0.06 % | -0.36 % | -0.65 % |
| CS replica (M3's copy), after | +8.26 % | +10.11 % | +6.68 % | +7.44 % |

Over the crossings (S0) I_ref moves -0.9 to +0.9 %. I_ref at 1.2 V against before at 1.2 V: typical -0.5 %, slow
-2.4 %, fast +1.5 %, slow_hot +0.5 %, ss/85 C/bcs +2.7 %, ff/-40 C/bcs -1.2 %, tt/bcs +0.6 %, tt/wcs -1.5 % (S0).

The CS replica's supply term is deliberate: with the reference still, a die draws at 1.08 V the current its code
drew at test, and M5/M6 at ff/1.08 V/85 C/bcs lost 24 mV (A7: 34.1 mV least over 20 seeds); XRV gives the CS path a
term of about the old size (before: +6.2 to +7.9 % through the reference and every copy).

Operating point at typical (S0 through sienca.trim's own measure, codes 1000 / 1111): M1 0.7951 / 0.7924 mA against
0.7988 / 0.7961 (-0.46 %), M3 5.5555 / 6.7358 mA against 5.5766 / 6.7440 (-0.38 / -0.12 %). Power at 1111: 18.86 mW
(P1; 18.86 before). m1_replica_ratio (T1): 0.9366 / 0.9417 / 0.9359 / 0.9337 at typical / slow / fast / slow_hot
(before 0.9363 / 0.9422 / 0.9351 / 0.9354).

The trim command at the held code (T1; before at 397aa8e, after at aa0911c):

| | held | nf_max_db | gain_min_db | s11_max_db | bias_headroom_mv | headroom_mv | idd_ma |
|---|---|---|---|---|---|---|---|
| typical, before | 1111 | 2.796 | 14.20 | -9.228 | 141.0 | 165.9 | 15.71 |
| typical, after | 1111 | 2.794 | 14.20 | -9.214 | 120.2 | 164.7 | 15.71 |
| slow, before | 1111 | 2.253 | 14.33 | -8.598 | 59.78 | 171.9 | 11.33 |
| slow, after | 1111 | 2.265 | 14.30 | -8.664 | 151.3 | 180.9 | 11.34 |
| fast, before | 1010 | 3.363 | 13.38 | -9.731 | 95.98 | 184.3 | 18.49 |
| fast, after | 1010 | 3.347 | 13.43 | -9.687 | 89.73 | 184.5 | 18.61 |
| slow_hot, before | 1111 | 3.178 | 14.08 | -8.696 | 59.77 | 109.1 | 13.88 |
| slow_hot, after | 1111 | 3.204 | 14.02 | -8.851 | 109.1 | 106.1 | 13.93 |

The bias's least margin over the 16 codes, nominal draw (S0): typical 120.2 mV (XMNB0), slow 151.3 (XMCB), fast 89.7
(XMCGC), slow_hot 109.1 (XMNB0); ss/1.08 V/85 C/bcs 92.3 (XMCB), ff/1.08 V/85 C/bcs 80.0 (XMNB0), ff/1.32 V/-40 C/bcs
113.4 (XMCGC), tt/bcs 123.2, tt/wcs 117.5, ss/1.32 V/-40 C/wcs 161.0.

T2 (ff/1.08 V/85 C/bcs, 20 seeds): bias_headroom_low_supply 67.7 mV least (sample 20), 79.97 nominal (before 38.65 /
57.38); headroom_low_supply 54.22 mV least (sample 14), 87.54 nominal (before 65.4 / 86.1); nf_mismatch 3.465 dB (before
3.41), gain_mismatch 12.65 dB (12.80), dac_monotonic 0.389 mA (0.368).

T3 (typical, 20 seeds): nf_mismatch 2.844 dB, gain_mismatch 13.90 dB, dac_monotonic 0.3004 mA (the README's run at
2fc975d: 2.864 dB, 13.90 dB, 0.303 mA).

P1: startup 0.9803 least (slow; before 0.985); pd_current 0.900 uA at fast (before 0.727); enable 0.196 dB at slow, code
0000 (before 0.071), enable_final 0.0174 dB; stability 1.317 (slow), as before. F2: startup 0.0023 (slow_hot), enable
80.9 dB (typical): both fail, as the fault entries require.

## 5. The crossings on 20 seeds (X1)

X1 at aa0911c: 8 crossings, nominal draw and seeds 1-20 each, 0 misses (37.8 min with two runs at a time). The
seeds draw as signoff's samples do: at ff/1.08 V/85 C/bcs they give T2's figures (M1-M8 54.2 mV on seed 14, the bias
67.7 mV on seed 20). Nominal draw:

| crossing | process, vdd, temp, passives | misses | held code | codes under the headroom | bias, 16 codes | power at test, held | power, held | power, 1111 |
|---|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | ss, 1.08 V, 85 C, bcs | none | 1101 (16.32 mA at test) | none | 92.3 mV (XMCB, 0000) | 19.58 mW | 18.65 mW | 19.51 mW |
| ff_1v08_85c_bcs | ff, 1.08 V, 85 C, bcs | none | 1010 (16.43 mA at test) | 1110, 1111 | 80.0 mV (XMNB0, 1111) | 19.71 mW | 18.64 mW | 21.00 mW |
| ff_1v32_m40c_bcs | ff, 1.32 V, -40 C, bcs | none | 1010 (16.43 mA at test) | none | 113.4 mV (XMCGC, 0000) | 19.71 mW | 20.88 mW | 23.35 mW |
| ss_1v32_m40c_wcs | ss, 1.32 V, -40 C, wcs | none | 1111 (13.13 mA at test) | none | 161.0 mV (XMCGC, 1111) | 15.76 mW | 16.38 mW | 16.38 mW |
| tt_1v2_27c_wcs | tt, 1.2 V, 27 C, wcs | none | 1111 (13.92 mA at test) | none | 117.5 mV (XMNB0, 1111) | 16.70 mW | 16.68 mW | 16.68 mW |
| tt_1v2_27c_bcs | tt, 1.2 V, 27 C, bcs | none | 1011 (16.35 mA at test) | none | 123.2 mV (XMNB0, 1111) | 19.62 mW | 19.64 mW | 21.59 mW |
| sf_1v2_27c_typ | sf, 1.2 V, 27 C, typ | none | 1111 (15.44 mA at test) | none | 134.7 mV (XMNB0, 1111) | 18.53 mW | 18.53 mW | 18.53 mW |
| fs_1v2_27c_typ | fs, 1.2 V, 27 C, typ | none | 1111 (15.76 mA at test) | none | 108.4 mV (XMNB0, 1111) | 18.91 mW | 18.92 mW | 18.92 mW |

On the 20 seeds (each cell the worst, with its seed):

| crossing | seeds | held codes | M1-M8 least, held | bias, 16 codes | bias, held | NF max | gain min | S11 max | seeds with misses |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v08_85c_bcs | 20 | 1010, 1011, 1100, 1101, 1110, 1111 | 71.1 mV M6 (14) | 66.8 mV XMCB at 0000 (20) | 66.8 mV XMCB (20) | 3.396 dB (17) | 12.94 dB (17) | -9.29 dB (15) | none |
| ff_1v08_85c_bcs | 20 | 0111, 1000, 1001, 1010, 1011, 1100 | 54.2 mV M6 (14) | 67.7 mV XMCS3 at 1111 (20) | 69.8 mV XMNB6 (15) | 3.465 dB (7) | 12.65 dB (7) | -9.25 dB (15) | none |
| ff_1v32_m40c_bcs | 20 | 0111, 1000, 1001, 1010, 1011, 1100 | 234.8 mV M3 (12) | 69.3 mV XMCGC at 0000 (14) | 69.3 mV XMCGC (14) | 2.450 dB (7) | 13.52 dB (7) | -9.08 dB (15) | none |
| ss_1v32_m40c_wcs | 20 | 1111 | 254.3 mV M5 (6) | 117.7 mV XMCGC at 1111 (14) | 117.7 mV XMCGC (14) | 2.286 dB (1) | 14.50 dB (1) | -8.13 dB (15) | none |
| tt_1v2_27c_wcs | 20 | 1111 | 128.8 mV M5 (6) | 106.1 mV XMNB6 at 1111 (15) | 106.1 mV XMNB6 (15) | 2.815 dB (1) | 14.16 dB (1) | -8.35 dB (15) | none |
| tt_1v2_27c_bcs | 20 | 0111, 1001, 1010, 1011, 1100, 1101, 1110 | 152.8 mV M6 (14) | 112.0 mV XMNB6 at 1111 (15) | 112.0 mV XMNB6 (15) | 2.995 dB (6) | 13.14 dB (6) | -9.31 dB (15) | none |
| sf_1v2_27c_typ | 20 | 1110, 1111 | 130.7 mV M6 (19) | 123.2 mV XMNB6 at 1111 (15) | 123.2 mV XMNB6 (15) | 2.841 dB (1) | 13.95 dB (1) | -8.85 dB (15) | none |
| fs_1v2_27c_typ | 20 | 1101, 1110, 1111 | 121.9 mV M6 (19) | 97.3 mV XMNB6 at 1111 (15) | 97.3 mV XMNB6 (15) | 2.836 dB (1) | 13.92 dB (1) | -8.72 dB (15) | none |

ss/1.08 V/-40 C/wcs is the corner slow (T2's command at `--corner slow --samples 20`): the bias 126.6 mV least over
the 20 seeds (sample 20), M1-M8 at 1.08 V 160.9 mV, dac_monotonic 0.219 mA. Before (R54): one seed at 47.8 mV there,
every seed under 50 mV at ss/1.08 V/85 C/bcs (0.79 mV least over the 16 codes), 5 of 20 at ff/1.08 V/85 C/bcs.

## 6. Not run

No `signoff run`; no iip3, ac or model bench; stab at slow and typical only; no 100-seed record; no seeds at slow_hot
or fast (1.32 V); the bias's line feeds (XPL, XPX) are outside the row's devices and were not judged on seeds.
