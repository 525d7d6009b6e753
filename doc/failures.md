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
- Cause: at 5.6 mA a narrower cascode needs a larger V_GS, so from the same vcas its source, M3's drain, sits
  lower; M3 moves toward triode and its gm and output resistance fall.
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

## F8. Cascodes in triode at ff, 1.08 V, 85 C, bcs
- Seen: runs outside CI at that crossing (now `make crossings`, commit 17fd3b8): M5/M6 6.6 mV over V_DSsat at code
  1000 and 76 mV under it at 1111, M7/M8 27 mV under at 1111; at ss, 1.08 V, 85 C, bcs M5/M6 kept 4.9 mV at 1111.
- Cause: vcas was V_GS + I R_V from ground, so the output's fall (I R_L grows as rppd falls, vdd low) landed on the
  cascodes alone. Besides, M5 runs at a third of M7's density: on the one vcas line their sources sit 80 mV apart,
  and the room both paths share at that crossing is only 8-13 mV wide (doc/attempts/bias.md, 1.1).
- Fix: vcas = V_GS(XMV, at M7's density) + a tap at 0.40 vdd less I_net R_th (I_net from the units, R_th of rppd):
  M3's V_DS 0.245 V there, 0.33 V at fast. M1-M8 keep 50 mV at 1000 at the four corners and eight crossings (least
  54 mV, M3, at ff, 1.08 V; `make crossings` at commit 3e3a13e). Code 1111 keeps none at the two 1.08 V, 85 C, bcs
  crossings (-25 and 29 mV): less room than two V_DSsat and 100 mV. A wider margin needs M5/M6 on a gate line of
  their own or at M7's density (the core).
- Second fix: M5/M6 at 52 um, near M7's density, so both cascodes' sources sit at one level, and the tap at 0.42
  vdd: least headroom at 1000 at ff, 1.08 V, 85 C, bcs 70 mV on the extracted core (signoff run 2995e5b, row
  headroom_low_supply; doc/crossings.md); 1111 there still -7 mV.

## F9. The bias's current spread 11 % (1 sigma) under mismatch
- Seen: 100 seeds of the trim bench at typical (commit 17fd3b8): seed 9 gain 11.71 dB; supply current 9.3-17.3 mA.
- Cause: the reference's current is (V_GS,A - V_GS,B) / R_S = 0.10 V / R_S, and one 2 um XMNA spread that
  difference by 11 mV; the replicas were single devices, and the kit draws L and W once per instance, so a device
  of many fingers averages only its V_th.
- Fix: K = 16 (0.15 V), XMNA one 4 um finger at M1's density (75 uA a branch), XMNB and the replicas as repeated
  4 um instances: reference 4.6 %, replica ratios 4.4 %, supply current 5.8 % (100 seeds, operating points). 20
  seeds: gain worst 12.86 dB, NF worst 3.041 dB; 100 seeds: gain worst 12.77 dB (doc/attempts/bias.md, 2).

## F10. A cascode line that lowered M3's V_DS cost NF at the hot corners
- Seen: trim bench at the four corners with the tap fed by a copy of the DAC (attempt A2): NF 3.370 dB at
  slow_hot (3.349 before) and 3.452 dB at fast (3.449).
- Cause: M3's V_DS fell to 0.240 V at slow_hot and 0.301 V at fast (0.257 and 0.325 before); near V_DSsat M3's gm
  falls. With K = 16 the reference also gives 2 % less current at fast.
- Fix: the tap falls with I R and takes 0.40 of vdd (M3's V_DS 0.26 V at slow_hot, 0.33 V at fast), and the CG
  replica at 31 units (M1 0.81 mA): NF 3.426 dB at fast, 3.332 dB at slow_hot.

## F11. With fault 2, the bias at K = 16 starts during the supply ramp at fast
- Seen: fault 2 (tests/faults/startup_tied_off.patch) on a scratch copy at commit 3e3a13e's circuit,
  `signoff sim signoff/sienca.toml supply enable --corner typical,slow,fast,slow_hot --samples 0`: at fast, run 1
  (100 us ramp, en following vdd) reads a start ratio of 1.000; run 2 (en edge after the supply) reads 0.0017, and
  0.0016-0.0020 at the other corners in both runs; enable reads 82-112 dB. Rows startup and enable still fail at
  every corner with the fault.
- Cause (node voltages of run 1 at fast): vbp stayed at 0.03-0.05 V while vdd rose to 0.4 V, and vcas and vbn
  followed vdd; the reference's devices, their cascodes already on, pull vbp down before the inverters drive ena
  and the bleed. The zero-current loop gain is K, now 16 against 4.
- Fix: none needed for the product (it starts either way, and XMSU starts it at every corner); a bleed of 2 or 4
  uA did not keep it dead (the bleed's gate is the missing ena). Recorded so that the fault's run 1 at fast is not
  read as a start-up the fault failed to stop.

## F12. The extracted core, one device a finger, read 0.15 dB more NF than the same devices as ng instances
- Seen: the trim deck by hand at fast on the first drawn core (commit 4172df4's extraction, code 1000): Magic's
  netlist (508 single-finger devices) NF 3.577 dB, gain 12.58 dB, S11 -7.58 dB, 159 s; the same netlist with each
  set of parallel fingers as one device with ng fingers and the summed junction areas: NF 3.433 dB, gain 13.61 dB,
  S11 -9.93 dB, 13.5 s; the schematic 3.426 dB, 13.24 dB, -9.09 dB.
- Cause: the kit's model gives every instance an outer fringe (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib: one per
  instance, whatever its fingers). A deck of 140 single-finger 4 um devices against one of w = 560 um, ng = 140
  with the same summed areas (typical, V_GS 0.55 V, V_DS 0.4 V) gave the same current and gm, but 324 fF against
  210 fF of gate-drain capacitance from the drain's AC current at 2.5 GHz. The drawn fingers share their
  diffusions, so the ng instance is the device the layout holds.
- Fix: sienca/merge.py makes each set of parallel fingers one ng device (`make extract`), keeps every capacitor,
  and signoff signs off on it through the extracted key; signoff checks it against the schematic (a copy with
  M5 narrowed to 40 um failed pex: 'not an extraction of this cell').

## F13. The trim command wrote no operating point on the extracted core, and ngspice exited 0
- Seen: `signoff sim signoff/sienca.toml trim --corner fast` on the first drawn core: every trim row 'not
  measured'; the log held 'write: too many args.' 16 times.
- Cause: one write of 5,588 vectors (508 devices, 11 parameters); ngspice 45 takes 600 and refuses 1,000, and
  prints the refusal without an error word that sienca/ngspice.py knew.
- Fix: writes of 400 vectors; 'too many args' is an error line (tests/test_ngspice.py).

## F14. The first drawn core lost 0.1 dB of NF to its CS gate wiring and 0.07 dB to its gate resistance
- Seen: fast, code 1000, merged extraction of the first drawing: NF 3.433 dB (schematic 3.426 dB at that bias);
  `make gate-r` read 3.504 dB with the drawn gate resistances in series (85 C), over the 3.5 dB limit. Taking the
  gcsp/gcsn wiring out of the extraction one pair at a time gave back about 0.14 dB (per-finger netlist).
- Cause: the CS pair was ABBA in each row, so gcsp and gcsn ran side by side (48 fF between them, in opposite
  phase) and over the drains (32 fF of Miller capacitance a side); M3/M4's gate path was 0.355 ohm, only 0.128 of
  it finger poly.
- Fix: the CS pair common-centroid by columns (M3 outer, M4 middle, both rows), gate bars with three rows of
  contacts and Metal1-3 over them, and M5/M6 at 13 fingers: gcsp-gcsn 7 fF, M3/M4 0.22 ohm, wiring 624 fF in all
  (748); NF at fast 3.327 dB, 3.370 dB with the gate resistances in series (doc/gate_resistance.md, 7b788cc).

## F15. The model's couplings from an input drive were 14 % off the coupling capacitors
- Seen: typical, code 1000, extracted core: with the second AC run driven by 1 A into inp, the admittance found
  from each CG gate to the opposite input read 517-521 fF against the kit's 603 fF for Cx, and 8,993 fF against
  9,139 fF for Cc; the model's C_IN read 1,004 fF against the AC run's 1,078 fF (NF still within 0.02 dB).
- Cause: an input drive is mostly common-mode there, and in common mode each gate follows its inputs to within
  5 %: the gate's KCL then divides a few femtofarads the model did not hold (the power-down pull-downs' drains,
  rppd's body) by a 5 % voltage difference.
- Fix: the second run drives 1 A into each coupled gate net (IDRV1-4 in the trim deck), and the pull-downs of
  sienca_pd are modelled as the off devices they are: Cx found 625 fF, Cc 8,938 fF, C_IN 1,042 fF against
  1,078 fF (sienca/model.py, `make model`).

## F16. A temperature set before the reset was lost: the trim's test phase ran at the corner's temperature
- Seen: a two-condition deck by hand (one MOS and one rppd, typical sections, `.temp 85`): `option temp=27` then
  `reset` printed 'Doing analysis at TEMP = 85' and the 85 C currents.
- Cause: reset reloads the deck, and its `.temp` with it; alterparam needs the reset, so the order matters.
- Fix: the trim deck sets `alterparam vdd=` before each reset and `option temp=` after it (sienca/trim.py deck();
  tests/test_trim.py holds the order). The test phase's currents at typical equal the corner phase's to the last
  printed digit on the nominal draw and on seeds 1 and 2 (the draw is kept across the resets).

## F17. With the code held under I_max, headroom_low_supply missed on 9 of 20 seeds, 16 after the bias repair
- Seen: `signoff run signoff/sienca.toml` at c2967a0 (before the bias repair; the first run with the held code):
  30.5 mV at seed 3, 9 seeds under 50 mV; after the bias repair (df3f3cf), `signoff sim ... trim --corner fast --at vdd=1.08 --samples
  20`: 29.3-59.9 mV, 16 seeds under 50 mV, M5/M6 the least at held codes 1000-1101.
- Cause: a fast die holds the largest code under I_max at its test condition, so its current at 85 C is near the
  cap's on every die; M1's and M5's margins share the output level less both V_DSsat, and the vcas tap only moves
  room between them (M1 and M3 kept 82-109 mV).
- Fix: R_L 4.6 um (63.3 ohm, from 68.5): 65.4 mV least over the seeds, mean less three sigma 57.7 mV
  (doc/attempts/bias_headroom.md, attempt 5); gain 0.7 dB and NF 0.02-0.03 dB given up.

## F18. The bias's plain replica diodes could not keep their cascodes saturated at fast
- Seen: the copies' cascodes (XMCGC, XMCA, XMCSC) 58-84 mV into triode at fast (R41).
- Cause: a diode closed through its cascode sets the cascode's V_DS to V_GS less the copied V_DS, about 0.15 V at
  fast, against the cascode's V_DSsat of about 0.2 V.
- Fix: each copy's diode closes through an rppd level shift with a 10 uA sink (XRA/XMKA, XRG/XMKG, XRC/XMKC), the
  cascodes at their main cascode's density (doc/attempts/bias_headroom.md).

## F19. The shift sinks came out 17-24 % off the mirror
- Seen: bias runs by hand while sizing the level shifts: the sinks' currents 17-24 % from the nk mirror's ratio.
- Cause: sinks with another length or finger width than the mirror's diode.
- Fix: the same 4 um finger as the diode, the sink at 3.5 um.

## F20. Widening one branch's source switch moved that branch's current by 9 %
- Seen: bias runs by hand: one enb source switch made wider, its branch's current 9 % off the others.
- Cause: the source switches' drops are part of each pMOS unit's V_SG; unequal drops give unequal currents.
- Fix: every branch's switch at the same drop (1 um per unit).

## F21. The CS replica's level shift made the start-up slow: startup 0.907 at slow
- Seen: supply bench at slow after the level shifts (5ec93eb): start_ratio 0.907 after the en edge.
- Cause: the CS shift's 26 kohm into the CS gates' 20 pF took about 1 us to settle.
- Fix: XMBC, a 4 um start-up bypass across the shift resistor (40e0200): least start ratio 0.9854 (slow).

## F22. Adding one instance to the bias re-drew every later device's mismatch
- Seen: the 20-seed sigma of the bias margins moved by up to 30 % between two netlists that differed by one
  instance.
- Cause: the kit draws mismatch in netlist order, so one more instance shifts every later draw.
- Fix: none in the design; 20-seed three-sigma figures are read as estimates (about 16 % on sigma), and the
  headroom budget keeps margin beyond them.

## F23. The closed-form model in the paper's form read 0.13-0.26 dB high, and Rin 7 % low
- Seen: the model bench at e4f72c8's first steps (doc/attempts/model.md): 0.185-0.262 dB high at fast, Rin 58.07
  against the AC run's 62.05 ohm at typical.
- Cause: g1 held M1's drain still, while n1p moves at 1.79 v(inp); the cascodes' current gains (0.92-0.94) and the
  drain nets' feedback through their gates were left out.
- Fix: g1 = gm1 (1 + k) + gmb1 + gds1 (1 - v(n1p)/v(inp)), the cascode gains a5, a7, b1, the drain feedback inside
  the terms and F_CAS as its own term: within 0.01 dB at the four corners.

## F24. The model raised ModelError under fault 1 instead of missing the row
- Seen: the model bench on a copy with tests/faults/coupling_own_input.patch: the run failed with ModelError.
- Cause: a bound on |k| taken against the opposite input and a check on the sign of Re(Y_C), both assuming the two
  halves mirror each other.
- Fix: each gate's voltage bounded against the inputs' (1.5x), the Re(Y_C) check dropped: model_rin_max 263.1 ohm,
  a miss, as the fault should give.

## F25. The model's load-swing path had the wrong sign on side n, and its held gate admittance missed the mirror
- Seen: tests/test_model.py on the schematic case: factors 0.977 and 1.023 on the two sides, F_L 3.6 % high at
  2.5 GHz; the CG bias-resistor term 8 % high.
- Cause: a sign in the n side's swing; the extraction's 25 fF between the CG gates counted at 25 fF, where the
  mirror gate at -1 V makes it 50 fF in the half circuit.
- Fix: both, before the model landed (e4f72c8).

## F26. The layout script's first current checks and pins after the widening
- Seen: `make gds` while widening (R36): the pin finder took the new outn Metal3 drain strap as outn's pin;
  check_mirror failed on 336 shapes; a near-square plate's sideways current was not checked; one Via4 sat over Metal5
  with no Metal4 under it.
- Cause: the pin finder took the leftmost bar on Metal3, Metal4 or TopMetal1; outp's and outn's via arrays rounded
  their origins to 5 nm on each side separately; every rectangle was modelled as a line along its long side.
- Fix: the topmost layer first; pair_vias mirrors each via of the outp array; rectangles under 4:1 are checked on
  both directions; Via4 only over the Metal4/Metal5 overlap (caught by the current check, before DRC).

## F27. CS gate resistors of 16 kohm: start-up 18 % low at slow
- Seen: `signoff sim signoff/sienca.toml supply --corner slow` with the CS and CG gate resistors at 16 and 32 kohm
  (doc/attempts/margin.md, attempt 3): start_ratio 0.816, against 0.985 with 8 kohm.
- Cause: after en rises, the CS gates' 20 pF charge from the vbcs line through the gate resistors; with 16 kohm the
  time constant is no longer small beside the 1 us of the row, and the supply current 1 us after the edge is low.
- Fix: the CS gate resistors stay at 8 kohm; only the CG gates' (0.7 pF) go to 32 kohm: start_ratio 0.985 at slow.

## F28. The trim command stopped on the netlist with the drawn gate resistors ("no extracted devices found")
- Seen: the trim command on a merged extraction with a resistor inserted at each gate (R59).
- Cause: M1-M8 are found by their terminal nets, and the inserted resistor renames each gate net (gcsp_rg_...).
- Fix: sienca/devices.py follows a two-terminal resistor in series from a gate to its labelled net
  (devices.gate_resistors), with unit tests on a netlist with the resistors and one with a resistor missing.

## F29. The model's cascode gate-resistance noise read 11 % over .noise with the drawn resistors
- Seen: the model bench at fast with the drawn gate resistors: F_CAS's M7/M8 part 11 % over .noise's list; 20-28 %
  on a test case with ten times the drawn values.
- Cause: the term 4kT rg gm^2 |h|^2 left out that the gate voltage also drives C_gs and C_gd, and that the source
  net follows the gate.
- Fix: (gm - jw C_dg) h_draw + (gm + jw C_sg)(h_M - h_draw), over 1 + jw rg C_gg: the cascode parts within 1.1 %
  (M7) and 5.5 % (M5) on that case; a hand-worked unit test.

## F30. The enable bench's first step pilot read G(1 us) 1.3 dB low at fast
- Seen: benches/enable.sp with a 50 ps step only in the bursts, the bursts still gated by a PWL: settle_db 1.32 at
  fast (G(1 us) 11.29 against 12.60 dB).
- Cause: a PWL corner inside a burst is a breakpoint, after which ngspice steps by backward Euler, and it returns to
  trapezoids only where the step may grow by 5 %, which the pilot's 50 ps cap never allows: the whole burst ran at
  backward Euler, whose loss at 13 steps a period is that large.
- Fix: raised-cosine ramps without corners; a unit test runs the bench's own gate, pilot and tran lines on an RC and
  expects the trapezoidal answer (0.7213), which backward Euler (0.658) misses.

## F31. A 1 ns step cap alone mis-timed the start-up in the enable bench
- Seen: the enable bench with tmax 1 ns outside the bursts: the output's common mode 3.6 mV off at 0.18 us at
  slow_hot, G(1 us) 9e-4 dB low.
- Cause: the en edge and the start-up's first 100 ns move faster than a 1 ns step follows.
- Fix: the step pilot is also on from 90 to 210 ns: 9 uV and 6e-6 dB from the 50 ps run.

## F32. A reference flat over vdd failed the low-supply headroom row
- Seen: `signoff sim signoff/sienca.toml trim --corner fast --at vdd=1.08 --samples 20` with XMCB's gate on its own
  line: M5/M6 62 mV nominal, 34.1 mV least over the 20 seeds (6 of 20 under 50 mV).
- Cause: I_ref had risen 6-7 % from 1.08 to 1.32 V through the vcas tap; the trimmed die's current fell with the
  supply, and that fall had been holding M5/M6's room at 1.08 V. Flat, the die draws at 1.08 V what it drew at test.
- Fix: a deliberate supply share in the CS replica only (XRV, 30 uA from vdd in place of six DAC units; the CS
  replica +7 to +10 % from 1.08 to 1.32 V), the reference and the CG replica flat: 87.5 mV nominal, 54.2 mV least
  (doc/attempts/bias_reference.md).

## F33. A level shift on the unit mirror's diode latched the bias into a second state
- Seen: an attempt with a shift on XPB's diode and a sink from the nk mirror: every unit on, vbp 0.30 V, 28.6 mA
  at typical.
- Cause: the shift's sink, fed from the same mirror, closed a second positive loop with its own stable high state.
- Fix: rejected; XMCB's gate from a line of its own instead (doc/attempts/bias_reference.md).

## F34. Transmission gates of 1 um on the CS shift's taps: start-up 0.90 at slow
- Seen: `signoff sim ... supply --corner slow` with the trim-tapped CS shift: start_ratio 0.90.
- Cause: the CS gates' charge after en rises passed through the taps' 1 um gates.
- Fix: 8 um gates (4 fingers): 0.980 at slow.

## F35. A longer XMNB sent I_ref to 137-151 uA and XMNB into triode
- Seen: an attempt at L = 0.26 um for the reference's K side (R51's "or longer reference devices").
- Cause: the longer device's lower threshold at that width raised the constant-gm current, with V_DS unchanged.
- Fix: rejected; XMNB stays at 0.13 um with its drain held still by XMCB.
