* lna_analog: every analog block of hydrant-lna
.subckt lna_analog vdd vss rfin outp outn iref en code4 code3 code2 code1 code0
+ os5 os4 os3 os2 os1 os0 det_en det_clamp det_rst cmp_clk cmp_out
Xin   rfin x gcs vbcs vss lna_input
Xcore vdd vss x gcs vbcg vcascg vcascs outp outn lna_core
Xbias vdd vss iref en vbcg vcascg vcascs vbcs pb vdb bias_mirror
Xdac  vdd vss pb code4 code3 code2 code1 code0 vbcs trim_dac
* detector pair
* Their bleed mirrors hang on the reference diode's gate (iref).
Xdetp vdd vss outp holdp vdb iref det_en det_clamp det_rst os5 os4 os3 os2 os1 os0 vdd pkdet
* the outn detector's offset trim is fixed at mid code, without the half step
Xdetn vdd vss outn holdn vdb iref det_en det_clamp det_rst vdd vss vss vss vss vss vss pkdet
Xcmp  vdd vss holdp holdn cmp_clk cmp_out strongarm
.ends lna_analog
