Design review
=============

This table keeps every fault that a review of hydrant-lna found, with its failing case,
its severity, the fix (or the reason for none) and the test or run that covers it. The
plan was reviewed before the first circuit (DR1-DR9), read again (R2-1 to R2-3), the
first circuit was reviewed by runs at further corners, tone phases and mismatch draws
(C1-C9), the changes that followed were reviewed before they were built (P1-P5), and
the six-bit offset-trim attempt was reviewed before it was measured (O1-O6; its block
bench found O7). The drawn core was then reviewed with its wiring resistance (R3-1 to
R3-6, with R3-7 from a run at a further hot corner), and the changes for the RF path were
read twice before they were committed (W1-W2 on the first plan, W3-W7 on the revised one).
The calibration's revision for every part (six-bit offset trim, power-on reset, bias
start-up, the model's cubic terms) was read as a plan by a reviewer who had no part in it
(C4-1 to C4-6); its runs found C4-7.
Severity is serious where a binding row could fail or the calibration could end wrong,
moderate where a margin or a target was lost, and minor otherwise.

Runs named in the last column:

R1
   ``signoff run signoff/hydrant_lna.toml`` at commit 14a5337, the first circuit on the
   schematic with estimated wire loads.
R2
   ``signoff sim signoff/hydrant_lna.toml cal --corner tt`` at commit 332c7c2 (tt and eight
   mismatch samples), with the held difference printed at each strobe.
R3
   ``signoff sim signoff/hydrant_lna.toml cal --corner tt`` at commit 0887b45 (the changed
   design, extracted core), at 50 ps and 100 ps steps: code 16, os 16, imbalance 0.148 dB in
   both.
R4
   ``.ci/run`` on a clean clone of commit e5feb34 (2808 s): ``signoff run`` on both
   configurations, the extracted core inside every whole-circuit run.
Block runs
   The detector and comparator block benches (benches/blocks/) and the amplifier's rf,
   s11 and headroom benches were run while the changes were made, at the commits named in
   each row.
R5
   ``.ci/run`` on a clean clone of commit 9057f4f (3601 s): ``signoff run`` on both
   configurations, with the model, twotone and model-moving fault.
Branch ostrim
   The six-bit offset trim at 042f285 (not in this release): pkdet_tb at tt and ss 85 C, the
   cal bench at the four corners with ``--samples 0``, and ``make phases``.
Long runs
   ``make phases``, ``make mismatch``, ``make reenable`` and ``make crossings``, recorded in
   doc/runs/ with their commit.

R6
   ``.ci/run`` on a clean clone of commit 2008924 (1531 s): ``signoff run`` on the three
   configurations, among them ``signoff/lna_core_rc.toml``, the RC check of the RF path at
   the four corners.
Design bench
   ``hydrant.rfcheck`` run through a working copy of the sign-off configuration on the
   C-only core (``--no-wires``), and through ``signoff sim signoff/lna_core_rc.toml
   rfcheck`` on the RC extraction, at the four corners, while the changes were made.
R7
   ``.ci/run`` on a clean clone of commit fed9f8a (3462 s, with the long runs beside it):
   ``signoff run`` on the three configurations; hydrant_lna SIGNOFF OPEN (model_cal),
   lna_core SIGNOFF PASS, lna_core_rc SIGNOFF OPEN (its four RC rows).
Cal runs
   ``signoff sim signoff/hydrant_lna.toml cal --corner tt,ss_cold,ss_hot,ff_cold
   --samples 0`` (each corner at tone phases 0 and 135 degrees) on the six-bit design: at
   66af931 (the detector before its filter change) and at 503160c.
Block runs 2
   ``make pkdet-corners`` (the detector pair's bench at the four corners) at 49027d1, with
   the same decks by hand on 2336bad and on filter variants; the bias start-up bench
   (``startup.sp``) and the power-on reset bench (``signoff sim ... por``) at the four
   corners while they were built; the controller bench (``benches/ctrl/run.sh``) with the
   random-start case and its mutants.
Long runs 2
   ``make mismatch`` (24 samples at tt, 8 at ss_cold, 16 at ss_hot), ``make phases`` (tt
   and ss_hot) and ``make model-cal`` at fecd492, recorded in doc/runs/; and ``make
   mismatch`` at tt and ss_hot on 2336bad (before the filter change), whose figures are
   quoted here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - A trim step moves outn's DC level by about 12 mV per LSB, and the AC-coupled detector
       reads it as signal: wrong MSB decisions, a search that can run to a rail.
     - serious
     - Each detector's gate is clamped to its bias and its hold reset while a trial bit is
       applied and for two cycles after; the bias time constants are short against that.
     - R1: imbalance 0.06-0.34 dB over the corners, 0.05-0.46 dB over eight samples. R3 (tt):
       held difference at the five trim strobes -0.21 to -1.48 mV, no step of the size a DC
       step would leave. R4: imbalance 0.02-0.15 dB over the corners, 0.003-0.300 dB over
       eight samples.
   * - DR2
     - The detector pair and comparator offset (4-8 mV at the outputs) exceed the imbalance
       budget: a 15-60% chance that one of eight mismatch samples misses 1.0 dB.
     - serious
     - A zeroing phase with both gates clamped searches an offset trim before the gain
       search.
     - Block benches at 8cf6f46, 12 fixed seeds each: pair offset sigma 1.23 mV, comparator
       1.48 mV, combined 1.92 mV at tt (1.67 mV at the cold crossing). R4: offset trim code
       15-16 at the corners and 14-24 over the samples (rows os_margin and
       os_margin_mismatch, least margin 7).
   * - DR3
     - The capacitance at X was 0.85-1.05 pF in the plan, so S11 reached -7.1 to -8.1 dB at
       ss_hot, code 31.
     - serious
     - CS at gm/ID 8-10, Cin as stacked MIMs, bottom-plate estimates drawn, Rin centred below
       50 ohm.
     - R4: S11 on the extracted core at codes 0, 16, 31: worst -9.89 dB (ss_hot, code 31);
       the capacitance at X is 737-771 fF (see P3).
   * - DR4
     - The noise and gain budget counted R_X twice and under-counted C(outp); the
       specification's formula as written reads about 1 dB better than .noise.
     - serious
     - The budget uses the circuit's own gmt, gm_CS and resistors, and prints the R_X, R_B,
       CS gate and residual CG terms; .noise is split by device group beside it.
     - Bench rf at 1b7a782 (schematic): the split by device group beside each budget term. R4
       (extracted core): .noise 3.83, 3.30, 4.90, 2.92 dB against the budget's 3.55, 2.98,
       4.42, 2.86 dB at tt, ss_cold, ss_hot, ff_cold: within 0.5 dB at every corner, by 0.49
       dB at ss_hot.
   * - DR5
     - Small-signal benches without the detectors miss 20-50 fF on each output.
     - moderate
     - Every small-signal bench uses lna_analog with both detectors in their after-done
       state.
     - Block bench pkdet_tb at 09c79fd: off-state load 37.0 fF // 30.3 kohm at 0.4 GHz, 34.1
       fF // 24.2 kohm at 2.45 GHz; tracking 49.5 fF // 51.6 kohm. An .ac of lna_analog at
       code 16, tt: the detectors' state moves the imbalance by 0.01 dB.
   * - DR6
     - Rows after calibration could pass when done never rises.
     - moderate
     - The benches measure from the rise of done plus 200 ns; a done that never rises voids
       the run.
     - tests/test_main.py (done never rising, done too late); every cal and rf run.
   * - DR7
     - The enable reset depended on the clock: an en pulse mid-calibration could leave a bad
       code with done high.
     - moderate
     - en low clears every controller flop at once; the controller gates its own clock after
       done.
     - Bench ctrl (Icarus): en pulses, en with the clock stopped, re-enable, failures = 0.
       make reenable (doc/runs/reenable.md): hydrant_lna on transistors, en low for 100 ns in
       the trim search; the second calibration ends at code 16, as an uninterrupted run,
       2.326 us after the second rise.
   * - DR8
     - The CS bias replica ran at another Vds than the CS device, so the search sat near code
       31.
     - moderate
     - A cascoded CS replica at the CS device's Vds.
     - R4: codes 16, 12, 22, 19 at tt, ss_cold, ss_hot, ff_cold (row code_margin, least
       margin 9) and 15-25 over eight samples (code_margin_mismatch, least margin 6).
   * - DR9
     - The CG cascode bias had no headroom at ss_cold.
     - moderate
     - lvt cascodes; the CG cascode gate at vdd - 0.1 V.
     - benches/blocks/headroom.sp (configuration benches/blocks/headroom.toml), commit
       1b7a782: least Vds - Vdsat 68.5 mV (CS cascode, code 31, ss_cold), 131 mV at ss_hot,
       146-214 mV elsewhere.
   * - R2-1
     - Releasing the detector clamp froze the tone's phase on the detector coupling
       capacitor, opposite on the two sides: up to 12 mV (1 dB) left after the track. The
       benches repeated one tone phase. In the first circuit a phase moved the code from 18
       to 23.
     - serious
     - The clamp is released first, with the holds kept reset for one cycle while the gates
       settle; then two track cycles.
     - R4: row imbalance_phase, 0.063 dB with the tone at 135 degrees (code 19, os 15,
       against code 16, os 16 at 0 degrees). One offset-trim step is worth about four trim
       steps at tt, so a flipped last os decision moves the code by several steps. make
       phases in Long runs 2 (doc/runs/phases.md): code 14 at all eight phases at tt, 18-20
       at ss_hot.
   * - R2-2
     - An offset trim of +-8 mV cannot cover a 3-sigma follower offset of 18 mV: 0.9 dB left.
       In the first circuit the trim spanned -4.5 to +3.4 mV at ss, -20 C, and one sample
       ended at the top code.
     - serious
     - The offset trim moved into the detectors' gate bias: 5 bits, each unit 1/80 of a copy
       of iref's own diode into a local diode, so the step follows the resistor corner only;
       a larger follower pair.
     - Block benches at 8cf6f46: range -10.2 to +10.7 mV at tt, -9.3 to +9.8 at ss_cold, -7.9
       to +8.3 at ss_hot, -12.5 to +13.3 at ff_cold, -8.2 to +8.6 at the cold crossing,
       against 4 sigma of 7.7 mV (tt) and 6.7 mV (cold crossing). R4: rows os_margin,
       os_margin_mismatch. The step at ss_hot is still above 0.3 dB (P2).
   * - R2-3
     - A bleed of 0.1 mV/ns leaves the detector unsettled in the zero and track windows (time
       constant 260 ns or more).
     - serious
     - The bleed is kept at a few mV/ns, with the hold's time constant near 25 ns and its
       ripple filtered; the holds are released during zeroing.
     - Block bench pkdet_tb (between 1fcdaf9 and 09c79fd, tt and ss 85 C): the pair
       difference reaches 96% of its final value in 50 ns and 99.9% at the strobe; bleed 6.1
       uA; gate time constant about 2.5 ns. Still open: the first zero strobe falls while the
       bias settles after en (signoff/pending, zero_settling).
   * - C1
     - make sim fails on a fresh machine: the post script needs scipy, which only make test
       installed, and says so after the 14-minute transient.
     - minor
     - make sim installs the measurement package and checks its imports first.
     - make sim on a fresh virtual environment (checked on this machine before the landing).
   * - C2
     - NF at 2.45 GHz stood 2 dB above the budget: 4.93 dB at ss_hot on the schematic,
       leaving 0.07 dB for extraction. The CS's effective gamma near 2 and the CG residual at
       amplitude balance were missing from the budget.
     - serious
     - CS cascode 240 units, R_CS of 7 units so the balance sits at about 7.5 mA, a 6-unit CS
       replica; the budget takes gamma 1.6, the Cc coupling, CS flicker and the corner's
       temperature.
     - Bench rf at 1b7a782 on the schematic: NF 3.67 dB (tt), 3.16 (ss_cold), 4.69 (ss_hot),
       4.26 at the fast hot crossing. R4 on the extracted core: 3.83, 3.30, 4.90, 2.92 dB
       (limit 5.0). The 4.5 dB goal on the schematic is not met at ss_hot (signoff/pending,
       nf_goal).
   * - C3
     - The trim code followed the resistor corner (31 with low R, 12 with high R); the
       single-unit CS replica spread the samples over codes 13 to 31.
     - serious
     - See P1; replicas of 6 (CS) and 8 (CG) units; the DAC re-centred. V_X and the Cc
       coupling still follow the passives' corner and are bounded, not removed.
     - Balance codes at 1b7a782 (rf bench and .ac): 13 (ss_cold) to 25 (ss_hot) over the
       corners and crossings. R4: codes 12-22 over the corners, 15-25 over eight samples.
       make crossings (doc/runs/crossings.md): codes 14-23 at the four crossings, least
       margin 8. make mismatch in Long runs 2 (doc/runs/mismatch.md): least margin 3 at tt,
       0 at ss_cold and ss_hot (signoff/pending, mismatch_code_margin).
   * - C4
     - A systematic calibration error: over 24 mismatch samples at tt outp ended below outn
       in 23, by 0.22 dB on average.
     - moderate
     - Two causes found and removed: the detectors' bleed mirror, switched with every trial,
       kicked iref and moved the CS current by about 1 mA (the bleed now stays on through the
       calibration); the zeroing search's one-sided residue (half a trim step on the outp
       detector during the search). The detectors' load differs by 0.01 dB between the search
       and after done, so C_eq was not changed.
     - R4, eight samples at tt: signed mean +0.01 dB. make mismatch at e24ad9c (24
       samples at tt and 8 at ss_cold; its record since replaced by Long runs 2): signed mean +0.047 dB at tt and +0.005 dB at ss_cold,
       worst 0.373 dB. The calibrated part is worse than the untrimmed one by more than one
       0.07 dB step in 7 of 32 samples, most by 0.304 dB: not met (signoff/pending,
       cal_accuracy).
   * - C5
     - The tone phase moved the result (R2-1 held): codes 18 to 23 and up to 0.35 dB at tt.
     - serious
     - As R2-1. The remaining dependence comes through the offset zeroing: its last decision
       changes with the tone phase, and one offset-trim step is worth about 3.5 trim steps.
     - make phases at e5feb34: codes 15-19 (spread 4). Long runs 2 (doc/runs/phases.md): 14 at
       every phase at tt, 18-20 at ss_hot (not met there; signoff/pending, tone_phase).
   * - C6
     - The offset trim ran out (R2-2 held): -4.5 to +3.4 mV at ss, -20 C, against a combined
       sigma near 3.1 mV.
     - serious
     - As R2-2.
     - As R2-2.
   * - C7
     - Start-up: the supply current overshot to 10.5 mA and outn dipped to 0.6 V about 200 ns
       after en; the bias settled when zeroing began.
     - minor
     - Fixed in this release: start-up followers on vbcg and vcascs, and pb driven by 80 uA
       into a 28-unit diode (doc/failures.md, Amplifier and bias).
     - Cal runs at 503160c, tt: the supply current (one tone period's mean) at most 10.6 mA
       from en to the trim search, outn at or above 1.01 V; startup.sp at the four corners.
   * - C8
     - A re-enable voided the cal post script (13 strobes, not 9): right for the row, but a
       re-enable run needs the last calibration measured.
     - minor
     - The post script measures the calibration that follows the last rise of en; the make
       target reenable drops en for 100 ns mid-calibration.
     - tests/test_main.py (re-enable mid-calibration, done only before the last rise of en).
       make reenable (doc/runs/reenable.md): en low for 100 ns at 1.2 us; the second
       calibration ends at code 16, as an uninterrupted run at tt, done 2.326 us after the
       second rise.
   * - C9
     - Several files opened with a summary of ports, steps or timing, and the review table
       had no failing-case or severity column.
     - minor
     - Source files open with a title; this table.
     - The before-stop file check; this document.
   * - P1
     - At ss_hot the CS gain peaks at code 24 and falls above it, because the CS cascode gate
       is an lvt diode plus 20 uA through a 13 kohm poly resistor: the CS Vds falls as the
       code rises, and the resistor corner alone moves the balance by 0.79 dB at code 16. The
       two outputs never become equal (0.25 dB at best), so the search ends at 31.
     - serious
     - A CS cascode of 240 units (lower Vgs) with its gate raised (RCASS L=16.2 at 23 uA);
       the balance is monotonic to code 31 at every corner, 0.45-1.6% per code.
     - R4: code 22 at ss_hot (row code_margin, margin 9); the balance is monotonic over codes
       14-19 at tt, 0.065-0.080 dB a code (.ac on the extracted core).
   * - P2
     - The detector's held level per dB of imbalance falls from 3.16 mV at tt to 1.75 mV at
       ss, 85 C, so a 5-bit trim cannot have both a step worth 0.3 dB at ss_hot and a range
       of 4 sigma.
     - moderate
     - The trim now follows the resistor corner only (R2-2), which holds its strength within
       1.6 times; the detector's gain at ss_hot is not restored.
     - Block benches at 8cf6f46: step 0.674 mV (0.26 dB) at tt, 0.618 mV (0.17 dB) at
       ss_cold, 0.524 mV (about 0.37 dB, estimated from the detector slope) at ss_hot. Not
       met at ss_hot (signoff/pending, os_step).
   * - P3
     - The 0.65 pF budget at X was already exceeded (665-674 fF) and is stricter than S11
       needs (-9 dB allows 0.88 pF at ss_hot): it blocks the main noise lever.
     - moderate
     - The design is held to S11 at most -9 dB at ss_hot, code 31, in place of the 0.65 pF
       budget.
     - R4: S11 -9.89 dB at ss_hot, code 31, on the extracted core (worst of the four
       corners); 737-771 fF at X.
   * - P4
     - Four tone phases 0-135 degrees cover half a tone cycle and can see 27% of the true
       spread.
     - minor
     - make phases runs eight phases, 0 to 315 degrees.
     - make phases at e5feb34: codes 15-19 over eight phases, spread 4 against one step
       allowed; imbalance 0.004-0.213 dB. Long runs 2 (doc/runs/phases.md): spread 0 at tt,
       2 at ss_hot (signoff/pending, tone_phase).
   * - P5
     - The headroom was checked at ss_cold only; the least margin is at ss_hot (64 mV at code
       31).
     - minor
     - Headroom at every code, every corner and crossing.
     - benches/blocks/headroom.sp over the four corners and four crossings at codes 0, 16,
       31, commit 1b7a782 (DR9): least 68.5 mV, at ss_cold; again after its port fix, on
       9057f4f's circuit: least 68.5 mV at ss_cold, code 31.
   * - O1
     - The first zero strobe, taken while the bias still settles after en, errs by more than one LSB of a six-bit trim (about -0.45 mV at tt), so a part near the MSB decision ends 0.6 mV off.
     - moderate
     - Fixed at its cause in the six-bit trim of this release: the bias start-up (start-up followers, a stronger pb) settles before the first zero strobe.
     - C4-3: startup.sp at the four corners; Cal runs.
   * - O2
     - A finer offset step alone cannot bring the tone-phase spread to one code: with the offset code fixed the trim code still moved by two.
     - moderate
     - Not fixed; the trim search's own phase dependence needs its own change.
     - Branch ostrim make phases: codes 16-18 (signoff/pending, tone_phase).
   * - O3
     - Half and quarter trim units made by doubling the length do not scale over corners (0.54 and 0.28 of a unit at tt, 0.65 and 0.37 at ss -20 C), so the centring step turns one-sided at ss_cold.
     - moderate
     - The six-bit trim of this release takes its half step as one unit from a tap in the middle of the trim resistor; no quarter step.
     - Block runs 2: the half step is 0.476-0.485 LSB at the four corners.
   * - O4
     - One unit's mismatch (W=0.42 L=2) makes the 31-to-32 step of a six-bit trim 0.6 to 1.4 LSB in sigma, at the code where the nominal zeroing lands.
     - moderate (estimate)
     - Units of W=1 L=4 in this release (C4-2).
     - As C4-2.
   * - O5
     - Six zeroing bits leave one cycle of the 2.5 us budget (about 2.451 us with en just after a clock edge).
     - moderate
     - Recorded: no further cycle fits without shortening another phase.
     - Branch ostrim cal bench: 2.4255-2.4257 us at the bench's en phase.
   * - O6
     - The six-bit lna_analog takes a pin more, and the twotone and model benches written meanwhile instantiate the five-bit one.
     - moderate
     - In this release every instance and bench takes the six os pins.
     - Every whole-circuit bench of R7: with a pin count that differs, d_cosim warns and the rows come back without a value (doc/failures.md, Controller and flow).
   * - O7
     - The large offset-trim bits weigh less than their unit counts (the 16-unit bit gives 15.4 units at tt), so the 31-to-32 step is 0.10 mV at tt and 0.02 mV at ss 85 C.
     - serious for the attempt
     - One W=0.42 switch per unit in its drain, so every unit sees the same drop.
     - Block runs 2: bit 5 weighs 31.93-32.01 LSB and bit 0 1.005-1.007 LSB at the four corners; the 31-to-32 step is 0.27-0.49 mV.
   * - R3-1
     - The core's wiring resistance costs 0.7-0.8 dB of NF and 1.6-1.9 dB of gain on the RC
       extraction (ss_hot: NF 5.71 dB, gain 11.81 dB); the CS sources see 3.3 ohm of vss.
     - serious
     - The core redrawn for low resistance (source straps to metal4 trunks, gates contacted
       at both ends, bias decaps in the core), NF margin by design (W rows), and a
       configuration of the project's own, signoff/lna_core_rc.toml, that holds gain, S11,
       NF at 0.4 and 2.45 GHz and the balance code on signoff's RC extraction.
     - R6 and the design bench: NF 3.86 / 3.37 / 4.90 / 3.04 dB at tt / ss_cold / ss_hot /
       ff_cold, least gain 14.05 dB, S11 at most -9.10 dB. The gain lost to the wiring
       (0.43-0.72 dB) and the 4.5 dB goal stay in signoff/pending.
   * - R3-2
     - No simulation carries a transistor's own gate resistance (rgatemod = 0).
     - serious
     - Magic's RC extraction already holds each finger's poly contact and poly up to the
       middle of its channel, more than the distributed value; the RC check keeps it and
       checks it finger by finger against the drawn estimate, and adds the estimate where
       a netlist has none (C-only). Gates are contacted at both ends.
     - tests/test_rfcheck.py (kept, added, a netlist without the gate poly fails); R6: every
       finger at or above its estimate at every corner.
   * - R3-3
     - Mismatch never ran at the hot corner, where one offset-trim step is worth about 0.37 dB
       and the held slope is half that at tt; the tt worst scaled there is about 0.9 dB, and
       about one part in twenty would end at code 31.
     - serious
     - make mismatch runs 16 samples at ss_hot and records per corner the code and
       offset-trim margins, the worst and signed mean imbalance and the samples worse than
       untrimmed by more than a code step. The offset-trim step at ss_hot is now 0.25 dB
       (C4-1), and the ripple at the comparator is a third (C4-7).
     - Long runs 2 at ss_hot: worst 0.474 dB (within 1.0 dB), signed mean -0.105 dB, least
       code margin 0 (2 of 16 samples at code 31), least offset-trim margin 22; worse than
       untrimmed by more than a step in 9. Not met for the code margin (signoff/pending,
       mismatch_code_margin).
   * - R3-4
     - The controller cleared its flops only on en low; a part powered up with en high could
       start with done high and a random code, or end a search whose offset was never
       zeroed.
     - serious
     - A power-on reset cell (por, on transistors) clears every flop and the clock gate
       while vdd is below 1.21-1.40 V, and the controller waits 16 cycles after it before it
       takes an en that was high as it released (S1); the datasheet's start-up section says
       what the user must do.
     - Rows por_trip_fast, por_trip_slow, por_low_fast, por_low_slow, por_hysteresis and
       por_iq at the four corners (1 us and 1 ms ramps); row ctrl_random_start (Verilator,
       random flop states, four seeds, clock running, late and with en toggled): 0 failures.
   * - R3-5
     - The model's cubic terms were read 10 ns after the tone started at the default reltol,
       while the two-tone bench waits 125 ns at reltol 1e-4; at ss_hot a 0.1% error in that
       gain change moves IIP3 by about 0.8 dB.
     - moderate
     - The single-tone runs of the model bench settle 125 ns with the two-tone bench's
       step, tolerance and solver, and fit 48 periods; the two-tone bench runs at ss_hot too.
     - Rows iip3_twotone (tt) and iip3_twotone_hot (ss_hot), at most 2 dB, in R7: 0.22 dB at
       tt (4.67 dB before the change, R6) and 0.86 dB at ss_hot.
   * - R3-7
     - At a further hot corner (slow NMOS, fast PMOS, 1.62 V, 85 C) the tone phase moved the
       code from 23 to 20 and the imbalance from 0.17 to 0.36 dB.
     - moderate
     - Cause found in the runs of this revision (C4-7): the comparator strobes at one phase
       of a 400 MHz differential ripple at the holds, worth up to 0.19 dB at ss_hot. The
       ripple filter's first capacitor is four times larger.
     - make phases at tt and ss_hot (Long runs 2): tt code 14 at all eight phases; ss_hot
       codes 18-20 (spread 2, not met: signoff/pending, tone_phase), imbalance 0.042-0.138 dB.
   * - R3-6
     - The noise split printed zero for the renamed load resistors of the extracted core.
     - moderate
     - Groups found from the netlist that was simulated, by model and nets; a group that
       finds no device fails; wire resistors split by net.
     - tests/test_noise_split.py (merged, RC, renamed and gate-resistor cores); the rf and
       rfcheck benches in R6.
   * - W1
     - Cc 14.4 pF with R_CS 9 units: 19.4 mW at tt on the C-only netlist, under two codes from
       20 mW, and about 21 mW on the real part, whose wiring needs higher codes.
     - serious
     - R_CS 8 units and Cc 7.2 pF: 17.3 mW at tt at the code found (cal bench), 17.3 mW at
       the RC balance code.
     - Cal bench at the four corners and the design bench; R6 (power row).
   * - W2
     - With Cc 14.4 pF, R_B (Cc + Cgg) is 82-105 ns, against 25 ns for the SAR's two-cycle
       hold.
     - serious
     - Cc 7.2 pF with R_B halved: about 22 ns (25 ns at the high-resistor corner).
     - Cal bench at the four corners: imbalance at most 0.14 dB, done 2.326 us.
   * - W3
     - At ss_cold the top codes ran the CS cascode out of headroom and ``|outp|/|outn|`` turned
       back up to +0.94 dB at code 31: a search erring by 0.3 dB could run away to 31.
     - serious
     - A 7-unit replica and an 88-unit DAC floor (0.73x to 1.25x): the top current stays at
       the onset. A row on both netlists counts rises that come within 0.6 dB of balance.
     - Rows balance_monotonic (RC) and balance_monotonic_conly (C-only) at the four corners
       in R6: none; at ss_cold on the C-only netlist the ratio turns up from code 26, 0.71 dB
       below balance, and ratio_rises_all prints it.
   * - W4
     - The balance codes sat low (5.8 at ss_cold on the C-only netlist) and a 5-unit replica
       raised its own mismatch by 10%.
     - serious
     - The replica kept above 6 units (7) and the DAC floor moved to re-centre: .ac balance
       codes 7-18 on the C-only netlist and 14-24 on the RC one.
     - Rows balance_margin_conly, balance_margin_rc and code_margin in R6. Mismatch at ss_cold
       and ss_hot belongs to the calibration's next revision.
   * - W5
     - The 4.5 dB NF goal is missed on the RC extraction (4.90 dB at ss_hot), and the gain
       lost to the wiring exceeds 0.3 dB.
     - moderate
     - Not met; listed with three attempts and the next lever (current bleeding into the
       loads, more source contacts).
     - signoff/pending (lna_core_rc nf_goal, nf_goal_0p4, wiring_gain_loss); R6.
   * - W6
     - Doubling Cc adds capacitance at X (the CS branch alone about 0.67 pF), and the stacked
       MIMs were entered with met4 on both nets.
     - moderate
     - Stacked Cc and Cin turned so that X is the shared met4 plate, gcs and rfin on met3
       and met5; S11 is held on both netlists over all codes.
     - S11 at most -9.10 dB on the RC core over all 32 codes (R6, row s11_rc); row s11 in R6.
   * - W7
     - The smaller C_eq gives up the pole match without saying so.
     - moderate
     - Stated in the core schematic: C_eq 9 um puts the outn pole above the outp pole, chosen
       by a sweep for NF at 2.45 GHz (flat from 6 to 12 um).
     - Design bench sweep (doc/failures.md); make crossings (doc/runs/crossings.md) records
       gain and NF at the crossings on the RC core.
   * - C4-1
     - With a 160-unit local diode the six-bit offset trim's range at ss_hot is about 3.5
       sigma of the pair's offset there, short of 4 sigma.
     - serious
     - A 135-unit diode: a larger LSB, the step still within 0.3 dB at ss_hot.
     - Block runs 2 (make pkdet-corners at 49027d1): range -11.3 to +11.6 mV at ss_hot
       (-14.2 to +14.6 tt, -13.9 to +14.3 ss_cold, -17.4 to +18.0 ff_cold); step 0.175,
       0.124, 0.251, 0.134 dB at tt, ss_cold, ss_hot, ff_cold. Row os_margin; the
       offset-trim margin over make mismatch (Long runs 2): least 23 at tt, 15 at ss_cold, 22
       at ss_hot.
   * - C4-2
     - The mismatch of one trim unit makes the mid-code step (31 to 32), where the nominal
       zeroing lands, uneven: about 0.4 dB at 3 sigma at ss_hot.
     - moderate
     - Units of W=1 L=4 (4.4% current sigma); larger units lag at the second zero strobe at
       ss -20 C, so the size stops there.
     - pkdet_tb on eight tt_mm seeds (2336bad's netlist by hand): the 31-to-32 step is 0.88
       LSB with a sigma of 0.295 LSB, 0.32 dB at 3 sigma at tt and about 0.46 dB at ss_hot,
       scaled. Not met; part of cal_accuracy in signoff/pending.
   * - C4-3
     - A bias start-up criterion taken at the bench's en phase only: with en just after a
       clock edge the first zero strobe comes 300 ns after en, not 376 ns.
     - moderate
     - The start-up is judged against 300 ns: the supply current within 1% of its final
       value and the held difference within 0.1 mV by then.
     - startup.sp at the four corners (Block runs 2): the current within 1% 200-233 ns after
       en; the held difference 300 ns after en within 0.021-0.104 mV of its final value
       (ff_cold 0.104 mV, just over).
   * - C4-4
     - A supply that ramps slowly releases the power-on reset at 1.2-1.4 V, so a calibration
       with en high from power-up runs at the wrong supply.
     - moderate
     - Where en is high as por_n rises, the controller waits 16 cycles (0.8 us), which covers
       a ramp faster than about 0.5 V/us; en low ends the wait (S1). The datasheet asks you
       to raise en, or raise it again, once the supply is in range.
     - tb_cal_ctrl_start in Verilator (row ctrl_random_start) and tb_cal_ctrl (the hold's
       length, and no wait where en rises after the release, also with the clock stopped,
       or falls during the wait); row cal_time_ramp; the cal bench at tt with en raised at
       0.05 V of a 1 us ramp (0a1c2db): done on the 65th edge after the release, code 14,
       0.063 dB.
   * - C4-5
     - The random-start case could pass a controller that clears its synchroniser on the
       clock: the case's clock runs from time zero.
     - moderate
     - Variants with the clock starting late and with en toggled during the reset.
       Verilator's --x-initial-edge still gives the clock an edge at time zero, so a
       synchroniser cleared synchronously is not caught; a controller whose output register
       clears synchronously is.
     - The two mutants run by hand on copies of the controller: the output-register one
       fails the case, the synchroniser one passes it (listed in signoff/pending).
   * - C4-6
     - The project's rows model_cal (zero cases more than one code off) and cal_accuracy
       (never worse than untrimmed by more than one code step) are tighter than the
       architecture's budget: an offset-trim step of 0.3 dB is worth 4 to 6 code steps.
     - moderate
     - The rows stay as defined; where missed they stay in signoff/pending with their best
       figures and attempts.
     - make model-cal and make mismatch (Long runs 2): 33 of 1025 model cases two codes off;
       worse than untrimmed by more than a step in 6 of 24 (tt), 2 of 8 (ss_cold) and 9 of 16
       (ss_hot) samples (signoff/pending, model_cal and cal_accuracy).
   * - C4-7
     - The comparator strobes at one phase of the tone: the two detectors charge at opposite
       tone peaks, so their difference carries a 400 MHz ripple (0.55 mV p-p at ss_hot,
       0.45 at tt), and a strobe at a fixed phase errs by up to half of it, 0.19 dB at
       ss_hot. It biased the search (outp ended below outn in 28 of 40 samples at tt and
       ss_hot) and moves the code with the tone phase.
     - serious
     - The ripple filter's first capacitor from 200 to 800 fF: 0.14 mV p-p at tt, 0.18 mV
       at ss_hot, the held level still within 1.2% (tt) and 2.4% (ss_cold) of its final
       value at the strobe. Longer filter resistors cut the ripple as much but slowed the
       hold's recovery after each strobe's kickback (the zeroing bits lost 0.1-0.2 LSB).
     - Block runs 2 (ripple, settling, bit weights at four corners); Cal runs at 503160c:
       codes 14, 7, 20, 13 with 0.063, 0.042, 0.138, 0.017 dB (was 12, 7, 22, 13 with
       0.075, 0.041, 0.227, 0.016 dB); Long runs 2 against make mismatch at 2336bad (same
       seeds): the signed mean at ss_hot -0.105 dB (was -0.147), at tt -0.084 dB (was
       -0.077), while the worst at tt rose from 0.313 to 0.530 dB: the larger capacitor slows
       the zeroing trials (doc/failures.md). Half fixed; the tails are in signoff/pending.
   * - S1
     - 1 us supply ramp, en raised at 1.62 V: done 3.06-3.08 us after en (limit 2.5 us); the
       power-on hold delayed it.
     - serious
     - The hold applies only where en is high as the reset releases.
     - Row cal_time_ramp at f892ab9, four corners: 2.407-2.426 us.
   * - S2
     - The datasheet gave 25 uA with en low: a mean over the cal run's first 100 ns, which
       hold the settling from the operating point.
     - minor
     - The mean over the 50 ns before en: 12.8 uA at tt.
     - The cal bench at tt, f892ab9.
