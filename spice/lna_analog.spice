* lna_analog: every analog block of hydrant-lna, with the controller's pins exposed.
* Hand-written level above the xschem leaf cells (build/netlist/*.spice). Every small-signal
* bench uses this level with the detectors in their after-done state (det_en low), so the
* outputs carry the detectors' off-state load (design review DR5).
*
* Pins: vdd vss; rfin (antenna, AC-coupled); outp (CG path, in phase), outn (CS path,
* inverted); iref (10 uA sunk into the reference diode); en (bias on); code4..code0 (trim
* DAC, CS current (34+code)/50 of nominal); os3..os0 (comparator offset trim); det_en,
* det_clamp, det_rst (detector power, gate clamp, hold reset); cmp_clk (comparator strobe);
* cmp_out (comparator decision, 1 = outp's peak above outn's).
.subckt lna_analog vdd vss rfin outp outn iref en code4 code3 code2 code1 code0
+ os3 os2 os1 os0 det_en det_clamp det_rst cmp_clk cmp_out
Xin   rfin x gcs vbcs vss lna_input
Xcore vdd vss x gcs vbcg vcascg vcascs outp outn lna_core
Xbias vdd vss iref en vbcg vcascg vcascs vbcs pb vdb bias_mirror
Xdac  vdd vss pb code4 code3 code2 code1 code0 vbcs trim_dac
* one detector on each output; their bleed mirrors hang on the reference diode's gate (iref)
Xdetp vdd vss outp holdp vdb iref det_en det_clamp det_rst pkdet
Xdetn vdd vss outn holdn vdb iref det_en det_clamp det_rst pkdet
Xcmp  vdd vss holdp holdn cmp_clk os3 os2 os1 os0 cmp_out strongarm
.ends lna_analog
