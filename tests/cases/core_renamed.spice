* lna_core of core_rc.spice with every device renamed and the devices in another order
.subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn
Cq vss x__label0xn38 1.54776e-15
C5 dcg__a_2030_3076n22 dcs__a_2122_1060n155 9.33825e-16
R_9 outp__label5xt49 outp__label5xt9 3.2
Rx x__label0xt30 x 1.75
R1 vss__label8xt723 vss 0.52
RW0 gcs__label1xn2 gcs 0.8
Rpar_a gcs__label1xn2 gcs__label1xt6 12.5
R7 vcascg__label3xn38 vcascg__label3xt0 4033.48
XCAP outn__label6xt247 vss__label8xt728 sky130_fd_pr__cap_mim_m3_1 l=15 w=15
XLOAD vdd__label7xt7 outp__label5xt49 vss__label8xt564 sky130_fd_pr__res_high_po_2p85 l=5.2
XD4 vss__label8xt730 vss__label8xt731 vss__label8xt729 sky130_fd_pr__res_high_po_2p85 l=5.2
X0 vdd__label7xt8 outn__label6xt6 vss__label8xt732 sky130_fd_pr__res_high_po_2p85 l=5.2
XM_9 dcg__a_2030_3076t69 vbcg__label2xt26 x__label0xt30 vss__label8xt30 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
XR2 dcg__a_2030_3076t23 vcascg__label3xt24 outp__label5xt9 vss__label8xt272 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 vss__label8xt387 vss__label8xt386 vss__label8xt387 vss__label8xt327 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0 ps=0 w=2 l=0.15
XMCG dcs__a_2122_1060t0 gcs__label1xt159 vss__label8xt574 vss__label8xt14 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
XA vss__label8xt723 gcs__label1xt6 dcs__a_2122_1060t153 vss__label8xt42 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
XQ17 dcs__a_2122_1060t201 vcascs__label4xt198 outn__label6xt108 vss__label8xt302 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
.ends lna_core
