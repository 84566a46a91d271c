* lna_core of core_rc.spice with a gate resistor on two fingers (CS X1, CG X5)
.subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn
X0 dcs__a_2122_1060t201 vcascs__label4xt198 outn__label6xt108 vss__label8xt302 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 vss__label8xt723 X1_g dcs__a_2122_1060t153 vss__label8xt42 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 dcs__a_2122_1060t0 gcs__label1xt159 vss__label8xt574 vss__label8xt14 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X3 vss__label8xt387 vss__label8xt386 vss__label8xt387 vss__label8xt327 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0 ps=0 w=2 l=0.15
X4 dcg__a_2030_3076t23 vcascg__label3xt24 outp__label5xt9 vss__label8xt272 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X5 dcg__a_2030_3076t69 x5_g x__label0xt30 vss__label8xt30 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X6 vdd__label7xt8 outn__label6xt6 vss__label8xt732 sky130_fd_pr__res_high_po_2p85 l=5.2
X7 vss__label8xt730 vss__label8xt731 vss__label8xt729 sky130_fd_pr__res_high_po_2p85 l=5.2
X8 vdd__label7xt7 outp__label5xt49 vss__label8xt564 sky130_fd_pr__res_high_po_2p85 l=5.2
X9 outn__label6xt247 vss__label8xt728 sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Rw0 vcascg__label3xn38 vcascg__label3xt0 4033.48
Rw1 gcs__label1xn2 gcs__label1xt6 12.5
Rw2 gcs__label1xn2 gcs 0.8
Rw3 vss__label8xt723 vss 0.52
Rw4 x__label0xt30 x 1.75
Rw5 outp__label5xt49 outp__label5xt9 3.2
Cw0 dcg__a_2030_3076n22 dcs__a_2122_1060n155 9.33825e-16
Cw1 vss x__label0xn38 1.54776e-15
Rgate_X1 gcs__label1xt6 X1_g 36.5
Rgate_X5 X5_g vbcg__label2xt26 36.5
.ends lna_core
