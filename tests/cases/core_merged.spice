* lna_core, merged C-only extraction: transistors keep the schematic's names, loads do not
.subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn
XMCSC outn vcascs dcs vss sky130_fd_pr__nfet_01v8_lvt l=0.15 nf=240 w=480 ad=79.2 as=85 pd=559.2 ps=605
XMCS dcs gcs vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=160 w=320 ad=52.8 as=58.6 pd=372.8 ps=418.6
XMCGC outp vcascg dcg vss sky130_fd_pr__nfet_01v8_lvt l=0.15 nf=48 w=96 ad=15.84 as=17.58 pd=111.84 ps=125.58
XMCG dcg vbcg x vss sky130_fd_pr__nfet_01v8 l=0.15 nf=48 w=96 ad=17.58 as=15.84 pd=125.58 ps=111.84
XR0 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=5.2
XR1 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=5.2
XR2 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=5.2
XC3 outn vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
C0 vbcg dcg 3.55846f
C1 outn outp 8.38376f
C2 x vss 6.19105f
.ends
