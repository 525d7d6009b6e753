# Design failures met, with cause and fix

Each entry names the run that showed it. Scratch folders (build/run_*) are not kept in the repository; the
commands that remake each figure are `make size`, `make sim` and the signoff runs named.

## F1. CS pair of 400 um: NF 0.1 dB worse than 560 um; 720 um cost S11 at 2.5 GHz
- Seen: core sweeps with ideal bias sources at typical (scratch build/run_core): W_CS 400 um gave NF about
  0.1 dB above 560 um; 720 um pulled S11 at 2.5 GHz to about -9 dB (C_IN).
- Cause: the CS pair's channel noise is the largest share of F - 1 (0.64 at 1.5 GHz, `make size`), and it falls
  with gm_CS only while k_c gm_CS dominates G; past that, C_IN grows faster than the noise falls.
- Fix: W_CS = 560 um at 5.6 mA (gm/ID about 13).

## F2. CS cascodes of 200 um cost 0.5 dB of gain
- Seen: same sweeps: M7/M8 at 200 um left M3 too little V_DS.
- Fix: 280 um (half of W_CS); source-node pole 15.6 GHz (`make size`).

## F3. The bias's first start-up sensed vcas and left a low-current stable state
- Seen: bias block runs (scratch build/run_bias): an operating point at slow, trim 1000, and the 100 us supply ramp at
  slow landed at about 10 uA of bias and 0.4 mA in the amplifier.
- Cause: vcas rises before the reference carries its current, so the sensor turned the start-up off early.
- Fix: the start-up senses current: one pMOS unit on vbp against a 0.7-1.3 uA sink; XMSU injects until the units
  carry more than the sink. An operating point seeded at the low state's voltages now lands in the full state at
  all 12 corner and code points.

## F4. With the start-up gate tied off, the bias started by itself from leakage at fast
- Seen: bias block runs at fast: the reference left its zero-current state within 10 us with XMSU off.
- Cause: leakage into vbn with a loop gain of about 4 at zero current: a planted fault 2 would not have stayed dead,
  and a real bias could start late and uncontrolled.
- Fix: an about 1 uA bleed on vbn, gated by ena. With XMSU tied off the bias now stays dead at all four corners
  (supply and enable transients; at fast it creeps to about 5 uA after 40 us against 18 mA running).

## F5. Supply dependence of the reference: gm moved -7 % / +6 % at 1.08 / 1.32 V
- Seen: bias block runs at typical, supply 1.08 and 1.32 V.
- Cause: short-channel drain effects at L = 0.13 um: the reference devices sat at another V_DS than M1.
- Fix: both reference devices cascoded from vcas, so their V_DS copies M1's; now -2 % / +1.5 %.

## F6. The trim bench read the same figures for all 16 codes
- Seen: first `signoff sim signoff/sienca.toml trim --corner typical`: every code printed NF 3.244 dB and one
  headroom.
- Cause: ngspice's `alterparam` takes one parameter per command; a line with four set only the first or none.
  Separately, each code's .noise adds new plots, so `setplot noise1` read the first code's noise for every code.
- Fix: one `alterparam` per bit, and `destroy all` before each code, so that code's noise plot is noise1 (checked
  on a two-run resistor deck). After the fix the codes spread from NF 3.244 dB (0000) to 2.933 dB (1111) at 1.5 GHz
  (first cut, typical).

## F7. The first cut missed NF at the hot corners: 3.801 dB at fast, 3.625 dB at slow_hot
- Seen: the first whole `signoff run signoff/sienca.toml` (first cut: Cc 5.1 pF, CG pair 1.09 mA): row nf missed at
  fast and slow_hot (worst at 0.8 GHz); met at typical (3.243) and slow (2.613).
- Cause: F - 1 scales with the devices' temperature (x1.19 at 85 C); k_c was 0.84, so G was 82 mS against the
  plan's 97 mS; and at fast the constant-gm bias raised the CG pair's gm (R_S at bcs), whose residual channel
  noise reached 0.155 of F - 1.
- Fix: Cc 9.1 pF (k_c 0.90) and the CG pair at 0.84 mA (CG replica 16 units): 3.449 dB at fast, 3.349 dB at
  slow_hot (signoff run at commit 5e1d339). Each step is recorded in doc/attempts/nf.md.
