# Review table: the design-review findings and the runs that show their fixes

The design review of the plan (document "hydrant-lna: design review of the plan") found
DR1-DR9. Each row names the test or run that shows the fix and its result, or says that
it has not been run yet. Figures name the run that made them.

Run "R1" below is `signoff run signoff/hydrant_lna.toml` on this machine at commit 14a5337
(2026-12-21, schematic netlists with estimated wire loads, corners tt, ss_cold, ss_hot,
ff_cold, and eight fixed-seed mismatch samples at tt for the calibration bench). Block
Run "R2" is `signoff sim signoff/hydrant_lna.toml cal --corner tt` (tt and the eight
mismatch samples) with the cal bench that prints the held difference at each comparator
strobe, at commit 332c7c2 (the
gating figures equal R1's). Block
figures come from the block benches `benches/blocks/pkdet_tb.sp` and
`benches/blocks/strongarm_tb.sp`, run at tt and at the three other corners' process,
supply and temperature.

| # | Fix in the design | Test or run that shows it | Result |
|---|---|---|---|
| DR1 | Each detector's gate is clamped to vdb and its hold reset to a replica level while a trial bit is applied (controller trim cycles c0-c2); the clamp is released after the reset, then the detector tracks one cycle. The detector also blanks its follower for 8-13 ns at clamp release (see failures). | R1, bench `cal`: the whole circuit calibrates with the tone present at every corner and over the eight mismatch samples. Block bench `pkdet_tb.sp`: pair difference at the trim strobe minus the zero-phase value. | R1: imbalance after calibration 0.06-0.34 dB over the corners and 0.05-0.46 dB over the samples (limit 1.0). Block bench, 8 samples at tt: +0.09 +- 0.07 mV. R2, bench `cal` (the code steps with the tone present), held difference v(holdp) - v(holdn) at the trim strobes, bits 4 to 0, at tt: +0.22, -1.31, -0.66, -0.24, -0.42 mV, against ~2.9 mV per dB of imbalance: no false difference of the tens of mV that a DC step through the coupling caps would leave. Over the eight samples the last strobe's difference, less the sample's zero-phase offset, is -0.31 to -1.16 mV. |
| DR2 | Offset-zeroing phase (4-bit os trim in the StrongARM, searched with both gates clamped) before the gain search; PMOS input pair W=96 L=1. | R1, bench `cal`, eight mismatch samples at tt; block bench `strongarm_tb.sp`, 8 samples. | R1: imbalance 0.05-0.46 dB after calibration in all eight samples. Block bench: comparator offset mean 0.49 mV, sigma 1.39 mV (target 0.6 mV sigma: **not met**; the zeroing absorbs it: trim range -8.7 to +7.0 mV at tt, but only -4.5 to +3.4 mV at ss -20 C); detector pair offset sigma 2.74 mV. R2, per sample (tt, samples 1-8): held difference at the zero-phase strobes (gates clamped, no signal: the detector pair's offset before zeroing; the comparator's own offset is not observable as a node voltage) +1.96, +1.10, +3.81, -2.73, -5.15, -1.34, +1.58, -3.02 mV (tt without mismatch 0.00 mV); the os code the zeroing chose 9, 9, 10, 4, 5, 6, 9, 4 (8 at tt; ~1 mV a step at tt); after zeroing and the search, the imbalance left is 0.31, 0.05, 0.10, 0.26, 0.36, 0.17, 0.46, 0.09 dB (0.06 dB at tt), before calibration it was 0.42, 0.01, 0.69, 0.60, 0.69, 0.44, 0.36, 0.79 dB. |
| DR3 | CS at gm/ID ~9-10; Cin stacked MIM with bottom plates on the rfin side; bottom-plate estimates as cw_* capacitors; Rin centred below 50 ohm; DAC span 0.68x-1.30x. | R1, bench `s11`: S11 at codes 0, 16, 31 and every corner; the capacitance at X (cx_max_ff, from the source current over v(X) at 2.45 GHz, counting Cin's bottom-plate estimate). | R1: S11 worst -10.57 dB (ss_hot, code 31; limit -8). C at X 665-689 fF (tt 674), **above the 0.65 pF budget** by up to 6%; S11 keeps 2.6 dB of margin on the schematic. |
| DR4 | The budget is evaluated with the circuit's own gmt, gm_CS and resistors (from the operating point), and prints R_X, R_B, CS gate and residual CG terms beside the specification's formula. | R1, bench `rf`: nf_db (.noise) beside nf_budget_db and each budget term, at tt and ss_hot (and the other corners). | R1: tt .noise 3.89 dB, budget 2.46 dB, specification's formula 1.81 dB; ss_hot .noise 4.93 dB, budget 2.66 dB. The budget's largest term is the CS channel noise (0.39 with gamma = 1); the kit's noise model gives the CS about 1.7 times that (per-device .noise of the amplifier at tt, sizing run), which is most of the gap. **Not done yet:** the term-by-term .noise column printed by the bench. |
| DR5 | Every small-signal bench (s11, rf) uses lna_analog with both detectors and the comparator, detectors off (det_en low, clamp and reset open); the off gate stays on its bias resistor. | R1, benches `s11` and `rf`. Block bench `pkdet_tb.sp`: off-state input load. | Off-state load per detector 33.6 fF // 27.7 kohm at 0.4 GHz, 30.7 fF // 24.3 kohm at 2.45 GHz. C_eq was sized before the detectors existed and has not been re-tuned for their load. |
| DR6 | The cal and rf benches measure t_done when done rises and take every after-done figure from t_done + 200 ns over whole tone periods; the rf bench's measure t_done is not in may_fail; the cal post script stops when done never rises; the cal bench runs 4 us. | `tests/test_main.py` (done never rising, done too late), R1. | Tests pass; R1: done at 1.976 us after en at every corner. |
| DR7 | en low clears every controller flop at once (asynchronous assert, synchronised release); the controller gates its own clock after done. | Bench `ctrl` (Icarus): en pulses from 0.3 to 49 ns, en toggled with the clock stopped after done and mid-calibration, re-enable; block deck `benches/blocks/ctrl_cosim_tb.sp` in d_cosim (30 ns en pulse mid-calibration). | R1: failures = 0, unknown_outputs = 0. **Not built yet:** the make target that re-enables hydrant_lna on transistors mid-calibration. |
| DR8 | The CS reference is a cascoded replica of one CS unit (same cascode bias), the diode taken at the replica cascode's drain. | R1: the code found at each corner (bench `cal`). | Codes 18 (tt), 12 (ss_cold), 17 (ff_cold), **31 (ss_hot: the top of the DAC)**; 13, 16, 19, 28, 28, 29, 30, 31 over the eight samples at tt. The DAC range is not yet centred on the spread: at ss_hot and in one sample the search ends at its rail (0.34 dB and 0.46 dB left). The single-unit CS replica's own mismatch against 160 CS units is the likely cause of the sample spread; a larger replica is the next step. |
| DR9 | lvt cascodes; the CG cascode gate is vdd - 0.1 V (a resistor from vdd and a mirrored sink), so the cascode's Vds tracks outp and the CG keeps its Vds at 1.62 V. | R1, bench `s11`: vds - vdsat of CG, CG cascode, CS, CS cascode at codes 0, 16, 31. | Least vds - vdsat: tt 138 mV (CS, code 31), ss_cold 112 mV (CG), ss_hot 64 mV (CS, code 31), ff_cold 220 mV; all above 50 mV. |
