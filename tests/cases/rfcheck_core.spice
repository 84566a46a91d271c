* lna_core in the RC extraction's style: two CS fingers, a CG finger, a dummy, a load
.subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn
X0 dcs__a_1t0 gcs__label1xt6 vss__label8xt1 vss__label8xt2 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 vss__label8xt3 gcs__label1xt7 dcs__a_1t1 vss__label8xt2 sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 dcg__a_2t0 vbcg__label2xt1 x__label0xt3 vss__label8xt2 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 vss__label8xt9 vss__label8xt8 vss__label8xt9 vss__label8xt2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X4 vdd__t1 outp__t2 vss sky130_fd_pr__res_high_po_2p85 l=5.2
Rw0 gcs gcs__label1xt6 600
Rw1 gcs gcs__label1xt7 600
Rw3 gcs__label1xn9 gcs__label1xt6 600
Rw4 gcs__label1xn9 gcs__label1xt7 600
Rw2 vbcg vbcg__label2xt1 600
.ends lna_core
