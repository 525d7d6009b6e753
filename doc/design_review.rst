==========================
SIENCA design review table
==========================

1. Scope
========

One row per case found by the design reviews of the plan (R1-R12), of the first whole circuit (C1, R13-R19), of the
drawn core's runs (R20-R27), of the last read of the change (R28, R29), of the model's runs (R30-R34), of the last
read of that change (R35) and of the third review round of the landed model, trim and drawn core with plan revision 4
(R36-R47), the 100-seed run at the fast low-supply crossing (R48), and the fourth review round of the held code,
the equation model and the bias repairs with plan revision 5 (R49-R59): the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. Severity: *high* where the case fails, or would hide the
failure of, a binding row; *medium* where it costs margin or leaves a check blind; *low* where it is a record or a
wrong comment. "signoff run X" is `signoff run signoff/sienca.toml` at commit X, on the extracted core from R9 on;
its figures are in its build/signoff/sienca/spec/values.csv. The clean-clone CI run at e3c7225 printed every figure
of run 2995e5b unchanged.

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
     - The start-up row passes on a dead bias: run 1 over run 2 is about 1.00 when both stay at zero current.
     - high
     - Reference is the operating point found with the ac bench's .nodeset on the bias core; start_ratio printed for run 1 and run 2 over it, both judged; power from run 2.
     - supply bench: start_ratio 0.9988-1.000 at the four corners (signoff run 2995e5b). Fault 2 (tests/faults/startup_tied_off.patch) turns startup from pass to fail: 0.0016 at slow_hot, 6 of 7 values outside (signoff run 2995e5b, faults); at fast the 100 us ramp starts the bias with the fault in (doc/failures.md, F11) and run 2 catches it.
   * - R2
     - The enable row passes if the bias never starts (sign guard; a dead .op reads 0 dB).
     - high
     - settle_db = abs(G(1 us) - G_ac), G_ac the AC gain at the started operating point (C1); the window gains and the 3-4 us drift printed.
     - enable bench: 0.013-0.022 dB at the four corners, enable_final 0.013-0.017 dB (signoff run 2995e5b); fault 2 turns enable to fail: 53.3-53.8 dB at all four corners (signoff run 2995e5b, faults); tone-amplitude tests in tests/test_rf.py.
   * - R3
     - The CS coupling ratio k_c was missing from G, gain and noise.
     - high
     - G = gm_CG (1 + k) + k_c gm_CS in gain, noise table and plan; Cc 9.1 pF, outside the core: k_c >= 0.9.
     - `make size`: k_c 0.902 by capacitances and by the .ac run, G 83.1 mS (make size at commit 2995e5b). The model bench's agreement waits for the model (signoff/pending `model`).
   * - R4
     - The reference paper's half-circuit cancellation condition is not the differential one (k_c gm_CS Z_s = 1).
     - medium
     - sienca/model.py: a nodal analysis of the whole differential circuit (the differential half-circuit is its symmetric case) with complex Z_s (source, L_IN and its R_s and R_p) and Z_IN, each device's operating point, the loads, gate resistors and wiring; F(f) is the reference paper's equation (5) with every element's transfer found by the analysis. The model bench prints k_c gm_CS Z_s (3.44 at typical: well past cancellation, as the plan says).
     - tests/test_model.py: the closed form of an ideal cross-coupled pair (Rin = 1/(2 gm), each part of F - 1, the CG part zero at gm_CS Z_s = 1 and not with the CS gates on their own inputs); each device's part of F - 1 within 5 % of .noise's list at typical on tests/cases/model_ideal_bias.sp; row model_nf 0.003-0.009 dB (signoff run b8bb039).
   * - R5
     - Rin moved with the inductor's series R and the replica's V_DS; S11 missed -7 dB at wcs.
     - high
     - Cascoded replicas; L_IN with series R_s and shunt R_p (benches/fixture.inc); CG pair at 0.81 mA.
     - row s11 on the extracted core: -9.85 to -8.84 dB over the corners, worst at slow (signoff run 2995e5b); the ac bench prints Rin at 1.5 GHz.
   * - R6
     - The trim picks 1111 while headroom was budgeted at 1000 and cold.
     - high
     - Headroom budgeted at 1111, 85 C, 1.08 V; the trim prints each code's least headroom; the model's pick takes only codes that keep every one of M1-M8 50 mV over V_DSsat, and fails the run where none does.
     - rows headroom (106-170 mV at code 1000, worst slow_hot) and headroom_low_supply (70 mV at ff, 1.08 V, 85 C, bcs), signoff run 2995e5b; at 1111, doc/crossings.md lists the codes under 50 mV at the two 1.08 V, 85 C, bcs crossings (1011-1111 at ff, 1110-1111 at ss): the pick skips them (doc/crossings.md). The pick is 1111 at the four corners and 20 seeds, with 76.6 mV of headroom at slow_hot; trim_pick 0 dB (signoff run b8bb039); tests/test_model.py holds the pick in both orders and its failure where no code has headroom.
   * - R7
     - The noise budget closed only at 1.5 GHz typical.
     - high
     - Noise table at 0.8, 1.5 and 2.5 GHz at typical, slow_hot and fast with gamma from make tables; levers in doc/attempts/nf.md.
     - `make size` prints the table; row nf on the extracted core: 3.327 dB at fast, the worst corner (signoff run 2995e5b).
   * - R8
     - C_IN ceiling for S11 contradicted the L_IN loss line.
     - medium
     - C_IN <= 0.8 pF for noise with L_IN 16 nH was not kept: C_IN is about 1.05 pF a side with Cc's Miller share (L_IN 16 nH, NF met); the model bench prints it beside the AC run's.
     - model bench: C_IN 1,042/1,104 fF by the model against 1,078/1,102 fF from the AC run at typical (signoff run b8bb039; doc/failures.md F15).
   * - R9
     - Under kind models the 'extracted' rows ran on the schematic, and nothing could fail a layout fault.
     - high
     - sienca_core's [[cell]] in signoff/sienca.toml has its layout and extracted keys; signoff/sienca_core.toml (kind analog) runs DRC, LVS, extraction and the row core_gm, and holds fault 3.
     - signoff run 2995e5b: no 'simulated from the SPICE netlist' note for sienca_core, its netlist 'extracted by the project'; signoff run signoff/sienca_core.toml at 2995e5b: SIGNOFF PASS, DRC clean, LVS match (8 devices, 10 ports), core_gm 77.0-90.9 mS.
   * - R10
     - CS cascodes at 2x their device's gm need millimetre widths; CG cascodes at 2x M1's gm.
     - medium
     - None for two targets: CS cascodes at gm/ID 10.2 in the whole macro at typical, 10.5 by the tables (gm/ID 15 needs 925 um against W <= 1.3 W_CS = 728 um); CG cascodes now 1.04x M1's gm (52 um at M7's density, R26; 2x needs 484 um). Source-node poles >= 10 GHz kept.
     - `make size` (commit 2995e5b): CS cascode source-node pole 15.6 GHz, CG 18.8 GHz; pending `review_R10_cs_cascode`, `review_R10_cg_cascode`.
   * - R11
     - The start-up fights the pull-downs when off.
     - high
     - Start-up gated by ena; the off bench measures 10-12 us after en falls.
     - row pd_current: 0.707 uA at fast (signoff run 2995e5b).
   * - R12
     - A trim command with several decks per sample draws different mismatch for each.
     - medium
     - One ngspice run per sample, codes by alterparam and reset (one parameter each).
     - rows nf_mismatch, gain_mismatch and dac_monotonic differ across the 20 seeds (signoff run 2995e5b); one seed repeats to the last digit (sample 1 of signoff run b767ed9 rerun by hand with its header and netlist).
   * - C1
     - The enable row passes when the amplifier is still off at both windows.
     - high
     - settle_db = abs(G(1 us) - G_ac) with G_ac the AC gain at the .nodeset operating point, same corner and trim; the supply bench's runs read 1 us after the ramp's end and after the en edge; the tone against .ac kept as the project's row enable_final.
     - fault 2: enable 53.3-53.8 dB; design 0.013-0.022 dB (signoff run 2995e5b).
   * - R13
     - Gate resistance is in no NF figure: the kit's MOS (rfmode 0) has none, a capacitance-only extraction adds none; about 0.4 ohm on M3's gate took the whole margin at fast.
     - high
     - Every finger contacted at both ends, GatPoly gate bars with three rows of contacts and Metal1-3 over them; layout/sienca_core.py solves each device's gate path as a network of the drawn wiring: M3/M4 0.220/0.216 ohm (0.355 in the first drawing), M1/M2 2.42 ohm (4.8). Extraction stays "c": "rc" splits every net into pieces (6,252 resistors, a substrate network at Magic's well figure), the fingers can no longer be merged (R20) and the core's row ran 42 s against 6 s; the solved gate paths are put in series with the gates of the "c" extraction instead (R50).
     - Since R50 every bench simulates the drawn gate paths in series (`make extract`); `make gate-r` (doc/gate_resistance.md, at 0813ac6) prints their cost at the held code: 0.046 dB at fast, 0.035 dB at typical. M3/M4's 0.22 ohm misses the drawing's own 0.20 ohm aim: 0.07 um of finger poly past the Activ edge and the bar poly to the contacts are fixed by the kit's rules (pending `gate_r_m3`).
   * - R14
     - Device probes by instance name vanish with the layout key; the ac bench and trim would fail at every corner.
     - high
     - Device figures only in the trim command: sienca/devices.py groups the devices of the simulated netlist by gate and diffusion nets (either order), sums gm, currents and capacitances, takes the least headroom; an empty group or a width more than 1 % off fails the run. No probes in the ac deck.
     - tests/test_devices.py (a small extraction with swapped fingers, net pieces, a dummy, a missing and an extra finger); the trim rows on the extracted core at every corner and seed (signoff run 2995e5b).
   * - R15
     - Fault 3 would be no catch: a make layout that runs LVS fails the build, and with no build the copy keeps the clean GDS.
     - medium
     - `make gds` only draws; `make layout` adds signoff's drawn checks; fault 3 (tests/faults/cascode_gate_open.patch) builds with `make gds`.
     - signoff run signoff/sienca_core.toml at 2995e5b: fault cascode_gate_open caught by lvs (port vcas lacks a gate).
   * - R16
     - Fault 1 moves no figure of a model that reads only operating points.
     - high
     - The model takes the coupling of each CG and CS gate to each input from two AC runs of its own netlist (the differential source; 1 A into each gate), prints k and k_c per side and its Rin per side; rows model_rin_min and model_rin_max hold Rin within 19-131 ohm.
     - rows model_rin_min/max 56.2-71.3 ohm; fault 1 (tests/faults/coupling_own_input.patch) fails model_rin_max (453.8 ohm at slow) and s11 (-6.30 dB at slow), signoff run b8bb039.
   * - R17
     - model_nf compares only at 1.5 GHz, near the input resonance.
     - medium
     - Project rows model_nf_0p8 and model_nf_2p5; C_IN printed beside the AC run's.
     - model_nf_0p8 0.004-0.006 dB, model_nf_2p5 0.003-0.016 dB over the four corners (signoff run b8bb039).
   * - R18
     - Cascodes in triode at ff, 1.08 V, 85 C, bcs: M5/M6 6.6 mV over V_DSsat at 1000, 76 mV under at 1111.
     - high
     - vcas = V_GS of a diode at M7's density on a tap at 0.42 vdd less a current through rppd that follows I R_L (sienca_bias); M5/M6 at M7's density so one line serves both stacks (R26). Row headroom_low_supply (fast, vdd 1.08) and headroom.
     - headroom_low_supply 70 mV, headroom 106-170 mV (signoff run 2995e5b); doc/crossings.md: every crossing keeps 50 mV at 1000 on the extracted core (least 70 mV at ff, 1.08 V, 85 C, bcs); 1111 keeps none there (-7 mV), listed.
   * - R19
     - 100 seeds at typical: seed 9 gain 11.71 dB; supply 9.3-17.3 mA, the reference's V_GS difference carrying 90 % of it.
     - high
     - Reference at K = 16 with XMNA one 4 um finger at M1's density and XMNB 16 separate fingers; replicas as repeated 4 um instances (the kit draws W and L once an instance). Rows gain_mismatch and dac_monotonic.
     - 20 seeds on the extracted core (signoff run 2995e5b): gain 13.58-14.42 dB, NF 2.812-2.955 dB, least DAC step 0.305 mA (at least 0.17); 100 seeds on the schematic (doc/attempts/bias.md): supply 13.73 +- 0.80 mA, gain worst 12.77 dB. The 100-seed record on the extracted core is a datasheet record (pending `montecarlo`).
   * - R20
     - Magic writes one device a finger (508 in the core); the kit's model counts an outer fringe per instance (cfrw = 2e-16/ng), so the per-finger netlist read 1.5x the gate-drain capacitance of the same device as one ng instance, NF 3.577 against 3.433 dB at fast, and ran 18x slower.
     - high
     - The signed-off netlist is Magic's with its parallel fingers made one ng device each, junction areas summed on their own nets, every capacitor kept (sienca/merge.py, `make extract`), through signoff's extracted key; signoff checks it against the schematic (a copy with M5 at 40 um failed pex).
     - tests/test_merge.py; a 140-finger deck at typical (doc/failures.md F12); signoff's pex item: 624 fF of wiring, 'extracted by the project' (signoff run signoff/sienca_core.toml at 2995e5b).
   * - R21
     - Metal for the current at 85 C: each CS source about 7.2 mA and each output 8.3 mA at 1111.
     - medium
     - Every supply, source and output wire sized for the kit's current-density rules (the process specification's section 2.15, rated at 105 C); the current and limit beside each wire; the build stops on an over-limit strip.
     - `make gds` (its current checks); tests/test_layout.py.
   * - R22
     - A comment credited the power-down current to trim 1111; the off bench runs 1000.
     - low
     - sienca_pd's comment gives 0000, 1000 and 1111 from runs at the present bias.
     - off bench by hand at fast, commit cf22d35: 0.70, 0.71, 0.72 uA; row pd_current 0.707 uA at 1000 (signoff run 2995e5b).
   * - R23
     - Board inductor 10 % low raised NF at fast to 3.506 dB at 1000 (a record: L_IN is nominal in the specification).
     - low
     - Recorded as a sensitivity: `make board` (doc/board_inductor.md) at 14.4, 16 and 17.6 nH, codes 1000 and 1111, typical, fast and slow, on the extracted core.
     - doc/board_inductor.md: NF at fast 3.386 dB at 14.4 nH, code 1000 (3.327 at 16 nH).
   * - R24
     - Power at tt with bcs passives: 22.2 mW at 1111 (a record; the power row holds typical passives).
     - low
     - None: the constant-gm bias holds gm_CG, hence Rin, to 1/R_S, so its current follows 1/R_S^2; the headroom fix did not change that sensitivity.
     - doc/crossings.md: 22.16 mW at tt, bcs, 1111 on the extracted core; row power 19.35 mW (signoff run 2995e5b).
   * - R25
     - The trim command's operating-point write held 5,588 vectors on the extracted core; ngspice printed 'write: too many args', wrote nothing and exited 0.
     - high
     - Writes of 400 vectors; 'too many args' is an error line that fails the run (sienca/ngspice.py).
     - tests/test_ngspice.py (a write of 1,000 vectors fails).
   * - R26
     - M5/M6 at a third of M7's current density: on the one vcas line their sources sat 80 mV apart, and the room both stacks share at ff, 1.08 V was 8-13 mV.
     - medium
     - M5/M6 52 um (13 fingers), near M7's density; vcas tap 0.42 vdd. NF at fast 0.07 dB lower and gain 0.26 dB higher on the schematic, S11 at slow 0.27 dB worse.
     - headroom_low_supply 70 mV (54 before); rows nf, gain, s11 (signoff run 2995e5b); schematic runs by hand at commit 4172df4 (doc/attempts/bias.md, A4).
   * - R27
     - The reference's and replicas' own cascodes (XMCA, XMCB, XMCGC, XMCSC) are in triode at fast, and XPV and XMCB near it at the 1.08 V corners.
     - medium
     - Fixed with R41 (the copies level-shifted, the cascodes at their main cascode's density).
     - row bias_headroom (R41).
   * - R28
     - The runs by hand (`make trim`, `make gate-r`, `make board`) took their models from a header of their own with the MOS lv, res and cap sections only, while signoff's header and `make crossings` also name the MOS hv, HBT and diode sections: two headers for one job.
     - low
     - ngspice.header(corner) is header_at() of the corner, and one list of cell includes (ngspice.cell_includes) serves trim and crossings. No device of SIENCA uses the sections that were missing, so no figure moved.
     - tests/test_crossings.py (a corner's header is its crossing's; only the core is swapped); `make tables` and `make size` wrote the same files, and `python -m sienca.trim fast --extracted` printed every figure of CI's trim at fast unchanged (commit 535041d against the CI run at e3c7225).
   * - R29
     - signoff's spec/values.csv gives "schematic" as the netlist of every row of signoff/sienca.toml, and its stretch-row notes say "on the schematic", though every bench there includes the extracted core (its netlists/sienca_core.spice, 'extracted by the project'); only the four other blocks are schematics, as its own notes name them.
     - low
     - None in the project (signoff is not edited): the README and this table take each figure's source from the netlists the run wrote; the datasheet must do the same. Listed as a tool row.
     - pending `tool_values_netlist_label`; build/signoff/sienca/netlists/ of the CI run at e3c7225.
   * - R30
     - R13 said the kit's MOS has no gate resistance. It has one: PSP's rg, 2.28 ohm for M1, 0.179 ohm for M3, 1.93 ohm for M5, 0.358 ohm for M7 at typical, in series with the gate in .ac and with its noise in .noise. It is the silicide-to-poly interface alone: the sg13_lv card (rfmode 0) sets rint = 1.3025e-11 ohm m2 and leaves rshg, rvpoly and rgo at 0, so PSP's RG_p = RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L) + (RINT + RVPOLY) / (W_f L_f) + NF RGO reduces to RINT / (W_f L_f), 25.05 ohm a 4 x 0.13 um finger. The drawn lateral path (finger poly, contacts, vias, metal) is in no kit term; putting it in series counts nothing twice. The earlier text of this case, that the drawn path on top counts the finger poly twice, was untrue (R50).
     - medium
     - `make extract` puts each of M1-M8's drawn gate path resistance in series with its gates in the merged extraction that every bench simulates (sienca/gate_path.py; tc1, tc2 through -40, 27 and 85 C) and fails where one is missing or differs from the layout's; the model puts PSP's rg and the drawn resistor in series (R50).
     - doc/gate_resistance.md (make gate-r at 0813ac6, sections 1, 3 and 4); the model bench's rg_m*_ohm and rg_drawn_m*_ohm; tests/test_gate_path.py, tests/test_model.py.
   * - R31
     - The least mu of the stability row lies at the 20 GHz end of its sweep, still falling (about 0.03 a point) at typical and fast: the true minimum is above the specified range.
     - low
     - None: the row is specified over 10 MHz-20 GHz and is met there (1.301 at slow); the sweep is not widened past the specification's range. Listed for the datasheet.
     - stab bench, signoff run b8bb039; doc/sienca_typical.s2p and doc/sienca_fast.s2p reach 20 GHz.
   * - R32
     - The specification asks records too long for CI, such as full linearity, to use the model; the model is linear (noise, match, gain) and cannot give IIP3 or compression.
     - low
     - The linearity record runs on the extracted transistors (`make linearity`: two-tone IIP3 at four corners, one-tone P1dB at typical), and says so.
     - doc/linearity.md.
   * - R33
     - The CS drain nodes carry unequal wiring, n3p 176 fF and n3n 144 fF (M3's outer columns share one set of lanes, M4 is one middle column); gcgp-gcgn couple 25 fF (the CG buses side by side).
     - low
     - None: traced with the model, the imbalance costs at most 0.004 dB of NF. The model at code 1111 with n3p's wiring scaled to n3n's total reads 2.727/2.522/2.632 dB against 2.727/2.521/2.628 dB at 0.8/1.5/2.5 GHz at typical, and 3.200/2.971/3.074 against 3.199/2.970/3.071 dB at fast.
     - a one-off evaluation of sienca/model.py on `make trim`'s run at commit 007cf5b (the scaling script is not kept in the project).
   * - R34
     - The model picks 1111 at every corner and seed, and at 1111 the supply current spreads with the bias's mismatch: 16.01 mA mean, 0.86 mA sigma over 100 seeds at typical, and 21 seeds draw over 20 mW at 1.2 V (18.13 mA at worst), while the power row (19.35 mW) is the supply bench's without mismatch.
     - medium
     - Fixed with R37: the code is held under the cap I_max = 16.5 mA at the test condition (1.2 V, 27 C), so no trimmed die draws over 19.8 mW there.
     - doc/montecarlo.md section 2 (make montecarlo at the commit it names); tests/test_trim.py (the cap in both orders).
   * - R35
     - Last read of the change (git diff b8bb039): the benches' 'name = number' lines had two parsers (crossings.printed_figures, strict, and montecarlo.printed, which skips a log's sentences); bench.py kept its own commit label with a special case for the worktrees' .venv link, a fix at the wrong depth, since .gitignore's '.venv/' did not match the link; bench.core_choice only called trim.core_choice.
     - low
     - One parser, post.read_figures (beside say(), which prints the lines), strict unless a log's sentences are allowed; .gitignore matches the link ('.venv'), and linearity and touchstone use crossings.commit_label and trim.core_choice. No figure moves.
     - tests/test_post.py (sentences left aside only when asked, a garbled number fails), tests/test_crossings.py, tests/test_montecarlo.py; the clean-clone CI run at the final commit.
   * - R36
     - The core's metal-current checks used 7.2 mA a CS side and 8.3 mA an output from a comment; an op run at fast, code 1111, read 9.20 and 10.22 mA, so the n3 lanes, the CS-row n3 and vss tracks and the cascode source strap were over the script's own limits.
     - high
     - doc/core_currents.csv, written by `make currents` (sienca/currents.py) from the trim bench at fast, 1.32 V, 85 C, nominal and 20 seeds at each die's held code, design current max(nominal, mean + 3 sigma); layout/sienca_core.py reads it (a missing or garbled record fails the build) and solves each drain-current net as a resistor network of its drawn metal, every line, via array and contact row against section 2.15 of the kit's process specification. The wires were widened against the record at code 1111 (M3 10.73 mA, an output 11.94 mA): n3 lanes and straps, CS-row tracks, output drain straps and TopVia1, vss stacks, n1 tracks. The extraction's symmetry check (`make extract`) prints each differential pair's imbalance (inp/inn, outp/outn, gcgp/gcgn, gcsp/gcsn, n1p/n1n, n3p/n3n) against a tolerance set by its cost in NF, gain or S11.
     - `python layout/sienca_core.py` at 1b84702: most loaded wire 80 % of its limit at the held code's record (91 % at 1111's); tests/test_layout.py and tests/test_currents.py (an over-limit wire, a garbled record, a pair of known imbalance in both orders); doc/core_currents.md; signoff run signoff/sienca_core.toml at 2fc975d: SIGNOFF PASS, DRC clean, LVS match, core_gm 77.0-90.9 mS. The widening cost 0.09 dB of gain and 0.2 dB of S11 at typical (716.7 fF of wiring, from 624.2).
   * - R37
     - The code was re-picked by simulation at each supply and temperature, on V_DS - V_DSsat that no tester sees; a die's code is set once.
     - high
     - The trim command makes both runs in one ngspice run and draw: the 16 codes at the test condition (the die's process and passives, 1.2 V, 27 C) give the held code, the least model NF at 1.5 GHz among the codes whose supply current there is at most I_max = 16.5 mA (20 mW at 1.2 V less 1 % for the tester's reading); the 16 codes at the corner's own supply and temperature judge the rows after trim at that code; where no code qualifies the run fails with the reason (sienca/trim.py).
     - signoff run at 2fc975d: held 1111 at typical, slow and slow_hot, 1010 at fast; nf 3.363 dB (fast), gain 13.38 dB (fast), s11 -8.60 dB (slow), trim_pick 0.097 dB (fast); tests/test_trim.py (the pick in both orders, the cap, no code, the deck's phase order); doc/crossings.md (8 crossings, 0 misses, at c56649e).
   * - R38
     - stab, enable, off and supply judged binding rows at code 1000 while parts ran at 1111; mu had never been judged at 1111.
     - medium
     - stab and enable run at 0000 and 1111, the worse judged (rows stability, enable, enable_final); each code's figures printed. off stays at 1000 (leakage 0.70-0.72 uA across codes, sienca_pd's note) and supply at 1111 (the power row's code).
     - signoff run at 2fc975d: mu 1.317 at worst (slow), enable 0.071 dB (slow), enable_final 0.018 dB (slow_hot); fault 2 still fails enable (54.2 dB at fast) and startup (0.0017 at slow_hot).
   * - R39
     - The noise model re-solved the simulation; model_nf could fail only on a coding bug, and x = k_c gm_CS Z_s = 3.44 lay unseen far past cancellation.
     - high
     - sienca/model.py is the closed form of the reference's section 2 for one half circuit a side with R4's condition, F = 1 + F_CG + F_CS + F_L + F_RG + F_LIN + F_CAS (the cascodes' term added), from each device group's operating point, the passives, and k, k_c and the far-end voltages of the differential AC run; each term, Rin per side and x printed. The paper's form alone read 0.13-0.26 dB high; the steps to the committed form are in doc/attempts/model.md. The nodal re-solve is gone.
     - signoff run at 2fc975d: model_nf 0.007 dB, model_nf_0p8 0.004 dB, model_nf_2p5 0.014 dB (slow_hot), model_rin 55.2-69.7 ohm; fault 1 fails model_rin_max (255.6 ohm at slow) and s11 (-6.29 dB at slow); tests/test_model.py (each term by hand, F_CG nil at x = 1, Rin = 1/(gm (1 + k)), each term against .noise's list within a stated tolerance, garbled inputs).
   * - R40
     - Each Cc was one cap_cmim of 78 x 78 um = 6,084 um2, over MIM.g (5,625 um2) and the model's 75 um.
     - medium
     - Two units a side of 55.15 x 55.15 um (3,042 um2), repeated instances with no m (9.142 pF against 9.138 pF); make size reads the units.
     - netlist/sienca_couple.sp; `make size` at c93d382: Cc 9.142 pF, k_c 0.902; DRC of sienca_couple waits for its drawing (plan revision 4).
   * - R41
     - The bias's replica cascodes were in triode at fast (XMCGC -71, XMCA -77, XMCSC -58 to -84 mV); XMCGC sized for an old M5; M1 carried 9.5 % less than the replica ratio.
     - medium
     - Each copy's diode closes through an rppd level shift with a 10 uA sink, the cascodes at their main cascode's density, pMOS units 8u/1u, a start-up bypass across the CS shift (doc/attempts/bias_headroom.md; doc/failures.md F18-F21). New rows bias_headroom (every corner) and bias_headroom_low_supply (fast at 1.08 V), at least 50 mV over the copies, the devices they copy into and the legs' feeds (sienca/bias.py); M1's current over the replica ratio printed (m1_replica_ratio).
     - signoff run at 2fc975d: bias_headroom 59.8 mV (slow), bias_headroom_low_supply 57.4 mV; m1_replica_ratio 0.93-0.94 at the four corners (the rest M1's source 5-6 mV up on L_IN's resistance); tests/test_bias.py. Over the 20 seeds at the crossing the bias's least margin reaches 38.6 mV (not judged: the row holds the nominal draw).
   * - R42
     - At ff/1.08 V/85 C/bcs one seed had no code that kept M1 50 mV over V_DSsat, and the headroom row was judged on the nominal draw only.
     - high
     - headroom_low_supply judged at the held code on the 20 seeds; the tap at 0.44 vdd with the bias of R41, then R_L 4.6 um (63.3 ohm, from 68.5): the held code keeps the current near I_max on every die, and M5/M6 took the least room (doc/attempts/bias_headroom.md, attempts 1-5; doc/failures.md F17).
     - signoff run at 2fc975d: headroom_low_supply 65.4 mV least over the 20 seeds (seed 1), mean 78.2 mV, sigma 6.8 mV, mean less three sigma 57.7 mV; headroom 109.1 mV (slow_hot).
   * - R43
     - `make sim`, the README's main command, failed on a fresh clone: the extraction it simulates was not built.
     - medium
     - `make sim` depends on `make extract`, and runs each bench once (--samples 0).
     - a fresh clone's `make sim` with an empty HOME (the closing note names the run).
   * - R44
     - A fixed series trap cannot hold 10 dB of rejection over all of 5.15-5.85 GHz at the C_N corners.
     - medium
     - Waits for the notch (plan revision 4): the notch rows and the printed band figure come with it.
     - signoff/pending `notch`.
   * - R45
     - The plan's notch budget was optimistic (depth 14.3 dB at fast, gain with notch high 11.82 dB at slow_hot).
     - high
     - Waits for the notch: rows gain_notch, nf_notch, s11_notch come with it.
     - signoff/pending `notch`.
   * - R46
     - notch_settle with a 1.5 GHz tone cannot fail.
     - medium
     - Waits for the notch: the tone at 5.5 GHz, a 10 dB step and 1 dB settling, with fault 4.
     - signoff/pending `notch`.
   * - R47
     - The whole-macro configuration cannot pass: the route estimates in netlist/sienca.sp are ideal capacitors, which LVS refuses, and Magic cannot extract the inductor.
     - medium
     - Waits for the drawn macro (plan revision 4): the route estimates move to netlist/sienca_routes.sp, and the macro gets its own extracted netlist.
     - not built yet; the macro is drawn after the notch.
   * - R48
     - Mismatch at the fast low-supply crossing: the bias's copies kept 57.4 mV on the nominal draw, but over 100 seeds one of XMNB's 16 fingers fell to 24.6 mV at worst (mean 55.7, sigma 12.6 mV), since each finger's V_DSsat moves with its own draw while they share one V_DS.
     - low
     - Closed by R54: XMNB's drain on a line of its own and the pMOS units at 24 um give the copies more room; the row bias_headroom_low_supply now judges the 20 seeds.
     - signoff run 0813ac6: bias_headroom_low_supply 67.7 mV least over 20 seeds (sample 20). The 100-seed run was not repeated.
   * - R49
     - The model reads the voltage of every signal net of the differential AC run, so its rows test the simulator's own solution; fed another design's AC run it misses .noise by up to 0.36 dB.
     - high
     - Waits for the leaves' drawing and the model of operating points (plan revision 5, "The model"): k, k_c, C_IN and the admittances by equations, the AC run printed beside as the check, and the three changed designs as cases.
     - not built yet; signoff/pending `model_operating_points`.
   * - R50
     - The drawn gate paths of M1-M8 were in no NF figure, and the pending row's "upper bound that counts the finger poly twice" was untrue: the kit's card models only the silicide-to-poly interface. NF at fast 3.363 dB without, 3.407 dB with them.
     - high
     - `make extract` writes each of M1-M8's drawn gate path resistance (layout/sienca_core.py's network solve) in series with its gates in the merged extraction that every bench simulates, with tc1 and tc2 through -40, 27 and 85 C (sienca/gate_path.py), and fails where one is missing or differs from the layout's. The model puts PSP's rg and the drawn resistor in series. R13, R30 and pending `gate_r_m3` corrected.
     - tests/test_gate_path.py (a netlist with a resistor missing fails); doc/gate_resistance.md (make gate-r: ngspice's values against the layout's at three temperatures, NF with and without them); signoff run 0813ac6, every row with the resistors in.
   * - R51
     - The constant-gm reference moved with vdd through the 0.44 vdd tap, vcas and XMCB: I_ref +5.9 to +6.9 % from 1.08 to 1.32 V (the bias_supply bench on 397aa8e; the review read +4.4 % at slow by another route).
     - medium
     - XMCB's gate from vcb, a line of its own (a diode matched to XMCB on a divider tap that mixes a falling V_GS with a rising I R), so XMNB's drain holds still over the supply. The CS replica keeps a deliberate supply share (XRV, 30 uA from vdd), which the crossing's headroom needs (F32); the reference and the CG replica are flat. Making XMNB's drain track XMNA's was tried in scratch runs and moves I_ref more, not less (doc/attempts/bias_reference.md).
     - row iref_supply (bias_supply bench, every corner): signoff run 0813ac6, 0.22-0.89 % (limit 2 %); the CS replica's share printed beside it.
   * - R52
     - The core is not mirror-symmetric (n3p 238.9 fF against n3n's 181.8; gcsn-n3p 24.3 fF against gcsp-n3n 1.4 fF), and the symmetry check's tolerances cannot fail on that.
     - medium
     - Waits for the drawing of the leaves: the core redrawn mirror-symmetric, each tolerance derived from a stated figure.
     - not built yet; signoff/pending `layout_core_symmetry`.
   * - R53
     - The core's layout script holds 560 lines of checks (gate paths, metal currents, symmetry) that every drawing will need.
     - low
     - Waits for the drawing of the leaves: the checks move into sienca/ modules with their tests.
     - not built yet; signoff/pending `layout_shared_checks`.
   * - R54
     - The bias's copies lost their room at crossings the rows did not judge: on 20 seeds at ss, 1.08 V, 85 C, bcs every die under 50 mV (0.79 mV least), 5 of 20 at ff, 1.08 V, 85 C, bcs, one at ss, 1.08 V, -40 C, wcs; bias_headroom_low_supply judged the nominal draw only, and the crossings record printed no bias figure.
     - high
     - The bias repair of R51, with 24 um pMOS units (50 mV less V_SG at ss, 85 C, bcs, 1.08 V), XMCB 96/0.26 um and the CS shift tapped by trim2/trim3. The row bias_headroom_low_supply judges 20 seeds. `make crossings` runs every crossing on its nominal draw and 20 seeds and prints the bias's least margin.
     - signoff run 0813ac6: bias_headroom_low_supply 67.7 mV (sample 20); doc/crossings.md (make crossings at 0813ac6): the bias's least margin at each crossing on 20 seeds, ss, 1.08 V, 85 C, bcs among them.
   * - R55
     - Plan revision 5's first margin target (NF 3.2 dB at fast) was out of reach of its levers.
     - medium
     - Targets reset to NF 3.30 dB at every CI corner and 3.40 dB at ff, 1.08 V, 85 C, bcs on 20 seeds, gain 13 dB and S11 -8 dB, printed beside the rows in the README, not locked. Levers taken: the board inductor 20 nH (its Q fixed, not its value), the inputs' plate estimate from the kit's coefficients, the CG gate resistors 32 kohm, Cx 0.5 pF (doc/attempts/margin.md, attempts 1-4).
     - The README's margin table from signoff run 0813ac6 and the 20 seeds at the crossing: NF 3.245 dB at fast, 3.390 dB at the crossing.
   * - R56
     - The CS width lever fails S11 at slow before its NF optimum, and the 97 fF plate estimate alone moves S11 at slow by 0.82 dB.
     - medium
     - The CS width stays; S11's target -8 dB at every CI corner; the input's capacitance budgeted per fF (0.0075 dB of S11 at slow a fF), the plate estimate taken from the kit's Metal5 coefficients (68 fF, 88 fF with the route). s11 judged on the couple's drawn plates once drawn.
     - signoff run 0813ac6: S11 -8.303 dB at slow; doc/attempts/margin.md, attempt 2.
   * - R57
     - R_L and core current spend one headroom account at ff, 1.08 V, 85 C, bcs; a cascode line that follows the output only divides the room.
     - medium
     - One account in mV per change on the 20 seeds (doc/attempts/margin.md): R_L stays 4.6 um (5.0 um: -36 mV), the flat reference alone -31 mV, with the CS replica's supply share -11 mV; the account stands at 54.4 mV.
     - signoff run 0813ac6: headroom_low_supply 54.36 mV (sample 14).
   * - R58
     - With the notch, gain fails at fast first: 13.38 dB at fast's held code, 13.02 notch low, 11.82 notch high.
     - high
     - The gain won here is the notch's budget: 13.51 dB at fast (signoff run 0813ac6), 0.13 dB more than before; the notch itself waits for its own work.
     - signoff/pending `notch`.
   * - R59
     - The gate resistors stopped the trim command (*_rg_* nets); the kit's rint term was read two ways; the enable bench took 255 s at fast (tmax 50 ps over 4.1 us), and a notch transient inside it would add about 2,300 s through fault 2's reruns.
     - medium
     - devices.py follows a two-terminal resistor from a gate to its labelled net (F28); the kit term settled from PSP's equation and the card (R30); the enable deck takes 50 ps steps only in the bursts and the start-up (a step pilot, raised-cosine bursts: F30, F31), 33 s at fast. The notch's 5.5 GHz transient is to be a bench of its own when the notch lands.
     - tests/test_devices.py, tests/test_post.py (the enable deck's step on an RC); signoff run 0813ac6: spec 223 s, faults 103 s; CI's wall time in the closing note.
