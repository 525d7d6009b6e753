==========================
SIENCA design review table
==========================

1. Scope
========

One row per case found by the design reviews of the plan (R1-R12), of the first whole circuit (C1, R13-R19) and
of this release's runs (R20 onward): the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. Severity: *high* where the case fails or would hide the failure of a binding row; *medium*
where it costs margin or leaves a check blind; *low* where it is a record or a wrong comment. "signoff run X" is
`signoff run signoff/sienca.toml` at commit X; the figures of a run are in its build/signoff/sienca/spec/values.csv.

2. Cases
========

The table below holds every case; a case that waits names the row of signoff/pending that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - ID
     - case
     - severity
     - fix, or reason for none
     - shown by
   * - R1
     - start-up row passes on a dead bias
     - high
     - Reference is the operating point found with the ac bench's .nodeset on the bias core; start_ratio printed for run 1 and run 2 over it, both judged; power from run 2.
     - supply bench: reference is the operating point with the ac bench's .nodeset; start_ratio printed for run 1 (100 us ramp, read 1 us after it) and run 2 (read 1 us after the en edge), both judged: 0.9988-1.000 at the four corners; power from run 2 (19.19 mW). Fault 2 (tests/faults/startup_tied_off.patch) turns startup to fail: 8.0e-08 to 3.2e-04 at all four corners (signoff run 5e1d339, faults)
   * - R2
     - enable row passes if the bias never starts
     - high
     - settle_db = abs(G(1 us) - G_ac), with G_ac the AC gain at the started operating point (C1); the window gains and the 3-4 us drift printed.
     - enable bench: settle_db = abs(G(1 us) - G_ac), G_ac the AC gain at the started operating point; the window gains (1, 3, 4 us), the 3-4 us drift and final_db = abs(G(4 us) - G_ac) printed; final_db is a row of the project's own (enable_final, at most 0.5 dB): 0.020-0.025 dB. Tone-amplitude tests in tests/test_rf.py (a stepped synthetic tone, both window orders). Fault 2 turns enable to fail: 83-112 dB at all four corners
   * - R3
     - k_c missing from G
     - high
     - G = gm_CG (1 + k) + k_c gm_CS in gain, noise table and model; Cc >= 9x C_g,CS with Miller (k_c >= 0.9), outside the core: Cc 9.1 pF.
     - `make size` prints k and k_c from the operating point and the AC run: k_c 0.902 with Cc 9.1 pF (5.1 pF gave 0.837: doc/attempts/nf.md, attempt 1); G = gm_CG (1 + k) + k_c gm_CS = 83.8 mS. The model bench's agreement waits for the model
   * - R4
     - differential cancellation condition; model from a nodal analysis
     - medium
     - Waits: model.py from a nodal analysis of the differential half-circuit, complex Z_s and Z_IN; the reference paper's equations (2)-(5) as its starting point.
     - the model (sienca/model.py) is not built: signoff/pending `model`, `sienca:spec:model_nf`
   * - R5
     - Rin moves with the inductor's series R and the replica's V_DS
     - high
     - Cascoded replicas; L_IN with series R_s = 0.0606 w1 L and shunt R_p = w1 L / 0.0303 in benches/fixture.inc; CG pair at 0.84 mA.
     - cascoded replicas in sienca_bias (the CG replica's ratio counts M1's source sitting a few mV up); L_IN with R_s and R_p in benches/fixture.inc; ac bench prints Rin at 1.5 GHz: 102.4 ohm differential at typical, 112.2 slow, 93.2 fast, 113.7 slow_hot; the s11 row is met at every corner (-8.40 to -9.15 dB, signoff run 5e1d339)
   * - R6
     - trim always picks 1111; headroom at 1111, hot
     - high
     - Headroom budgeted at trim 1111, 85 C, 1.08 V; R_L 65 ohm; DAC (24 + code)/32; the trim prints headroom_mv; the rejection of a code without headroom comes with the model's pick.
     - ac and trim benches print headroom_mv (least V_DS - V_DSsat of M1-M8): at code 1000 108 mV typical, 86 mV slow_hot; bias block runs at trim 1111 slow_hot (with the CG pair at 1.09 mA): least 56 mV (M3). The trim's rejection of a code without headroom comes with the model's pick (pending `trim_pick_model`); the crossing ss/85 C/1.08 V/bcs is not run (pending `crossings`)
   * - R7
     - noise budget only at 1.5 GHz typical
     - high
     - Noise table at 0.8, 1.5 and 2.5 GHz at typical, slow_hot and fast with gamma from make tables; the NF levers recorded in doc/attempts/nf.md.
     - `make size` prints the noise table at 0.8, 1.5 and 2.5 GHz at typical, slow_hot and fast from .noise on the whole macro, with gamma from `make tables` (about 0.8 for M1 and M3); the trim bench prints NF at 0.8, 1.5 and 2.5 GHz at every corner. The row nf is met at every corner on the schematic, worst 3.449 dB at fast (doc/attempts/nf.md)
   * - R8
     - C_IN ceiling
     - medium
     - Waits: C_IN <= 0.8 pF for noise with L_IN 16 nH; the model bench prints C_IN.
     - the model bench prints C_IN; not built (pending `model`)
   * - R9
     - extracted rows ran on the schematic
     - high
     - sienca_core gets its layout key in signoff/sienca.toml once drawn; signoff/sienca_core.toml (kind analog) runs DRC, LVS, extraction and one row on the core; fault 3 lives there.
     - the core is not drawn (pending `layout_core`, `fault_3`); signoff's note in every run says the cells are simulated from their SPICE netlists
   * - R10
     - CS cascodes at 2x gm impossible
     - medium
     - None for two targets: CS cascodes at gm/ID 10.3 (gm/ID 15 needs 925 um against W <= 1.3 W_CS = 728 um: the targets conflict at 5.6 mA); CG cascodes 1.37x M1's gm against 2x (2x needs 484 um on the output node). Source-node poles >= 10 GHz kept.
     - `make size` checks each cascode: CS cascodes' source-node pole 15.6 GHz (>= 10 GHz, met), W 280 um <= 1.3 W_CS (met), gm/ID 10.3 against 15-20 (missed: gm/ID 15 needs 925 um > 728 um, the targets conflict); CG cascodes 1.37x M1's gm against 2x (missed). Pending `review_R10_cs_cascode`, `review_R10_cg_cascode`
   * - R11
     - start-up fights the pull-downs when off
     - high
     - Start-up gated by ena; the off bench measures 10-12 us after en falls.
     - start-up gated by ena in sienca_bias; off bench (en falls at 1 us, average 11-13 us): 0.656 uA at fast (limit 10 uA)
   * - R12
     - trim draws different mismatch per deck
     - medium
     - One ngspice run per sample, codes swept by alterparam and reset (one parameter each).
     - sienca/trim.py runs one ngspice deck per sample, codes by alterparam and reset; the same seed repeats to the last digit (typical sample 1 of signoff run b767ed9 run twice by hand with that run's header and netlist: equal to signoff's output, nf_max_db 3.097), and seeds differ (sample 2: 3.056; in signoff run 5e1d339 the 20 seeds spread 2.863-3.239 dB)
   * - C1
     - enable row passes when the amplifier is still off at both windows
     - high
     - settle_db = abs(G(1 us) - G_ac) with G_ac the AC gain at the .nodeset operating point, same corner and trim; the supply bench's runs read 1 us after the ramp's end and after the en edge; the tone against .ac kept as the project's row enable_final.
     - case held for the plan: with fault 2 the plan's figure abs(G(1 us) - G(4 us)) reads 0.33 dB at typical, 0.00 at slow and 0.28 at slow_hot (gains -93 to -98 dB, off-state feedthrough), so the row would pass at three corners; the startup row's run 2 had no reading time. Fix: settle_db = abs(G(1 us) - G_ac) (AC gain at the .nodeset operating point, same corner and trim): 83-112 dB with fault 2, 0.020-0.029 dB on the design; run 1 and run 2 of the supply bench read 1 us after the ramp's end and after the en edge. Shown by signoff run 5e1d339 (fault startup_tied_off_enable, its post.log at each corner)
