* Noise vector names of ngspice 45 for the split test: a stand-in lna_analog whose core is
* written as signoff's RC extraction is (a device per finger, nets in pieces, wire and gate
* resistors), with stand-ins for the kit's subcircuits so that no PDK is needed. The noise
* at 2.45 GHz, with every device's vectors, is written to split_names.raw.
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nch l=0.5u w=20u
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nch l=0.5u w=20u
.ends
.subckt sky130_fd_pr__res_high_po a b sub
rbody a m 300
rhead m b 20
.ends
.subckt sky130_fd_pr__res_high_po_2p85 a b sub
x0 a b sub sky130_fd_pr__res_high_po
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b
c0 a b 100f
.ends
.model nch nmos level=54 version=4.8

.subckt lna_core vdd vss x gcs vbcg vcascg vcascs outp outn
X0 dcg__a_1t0 X0_g x__label0xt1 vss__label8xt2 sky130_fd_pr__nfet_01v8
Rgate_X0 vbcg__label2xt3 X0_g 40
Rw0 vbcg vbcg__label2xt3 12
X1 outp__label5xt2 vcascg dcg__a_1t4 vss__label8xt2 sky130_fd_pr__nfet_01v8_lvt
Rw1 dcg__a_1t0 dcg__a_1t4 3
Rw2 x x__label0xt1 2
X2 dcs__a_2t0 gcs__label1xt5 vss__label8xt1 vss sky130_fd_pr__nfet_01v8
Rw3 gcs gcs__label1xt5 8
Rw4 vss vss__label8xt1 0.5
Rw5 vss vss__label8xt2 0.7
X3 outn vcascs dcs__a_2t0 vss sky130_fd_pr__nfet_01v8_lvt
X4 vdd outp__label5xt6 vss sky130_fd_pr__res_high_po_2p85
Rw6 outp outp__label5xt6 1.5
Rw7 outp outp__label5xt2 1.5
X5 vdd outn vss sky130_fd_pr__res_high_po_2p85
X6 outn vdd vss sky130_fd_pr__res_high_po_2p85
X7 vss vss vss vss sky130_fd_pr__nfet_01v8
X8 outn vss sky130_fd_pr__cap_mim_m3_1
C0 outp vss 10f
.ends lna_core

.subckt lna_analog vdd vss rfin outp outn
Xin rfin x gcs vbcs vss lna_input
Xcore vdd vss x gcs vbcg vcascg vcascs outp outn lna_core
Xbias vdd vss vbcg vcascg vcascs vbcs bias_mirror
Xdetp vdd vss outp detector
Xdetn vdd vss outn detector
.ends lna_analog
.subckt lna_input rfin x gcs vbcs vss
cin rfin x 20p
Xrx1 x vss vss sky130_fd_pr__res_high_po
Xrx2 x vss vss sky130_fd_pr__res_high_po
cc x gcs 5p
Xrb gcs vbcs vss sky130_fd_pr__res_high_po
.ends
.subckt bias_mirror vdd vss vbcg vcascg vcascs vbcs
r1 vdd vcascg 10k
r2 vcascg vbcg 10k
r3 vbcg vss 10k
r4 vdd vcascs 10k
r5 vcascs vbcs 10k
r6 vbcs vss 10k
cb1 vbcg vss 10p
cb2 vcascg vss 10p
cb3 vcascs vss 10p
cb4 vbcs vss 10p
.ends
.subckt detector vdd vss in
rd in vss 100k
.ends

Vdd vdd 0 1.8
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Xamp vdd 0 rfin outp outn lna_analog
.options sparse
.control
set num_threads=1
set filetype=ascii
noise v(outp,outn) vs lin 1 2.45e9 2.45e9 1
write split_names.raw all
.endc
.end
