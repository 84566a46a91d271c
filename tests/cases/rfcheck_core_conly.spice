* lna_core in the C-only merged style: no resistor at any gate
.subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn
X0 dcs gcs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 vss gcs dcs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 dcg vbcg x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X4 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=5.2
C0 x vss 1f
.ends lna_core
