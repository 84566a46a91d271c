v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input: AC coupling from the antenna pin, the CG source bias R_X, and the CS gate coupling and bias.} -400 -800 0 0 0.2 0.2 {}
T {C at X budget <= 0.65 pF (design review DR3): bottom plates face rfin and gcs, not X.} -400 -770 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p_rfin lab=rfin}
C {iopin.sym} -400 -560 0 0 {name=p_x lab=x}
C {iopin.sym} -400 -540 0 0 {name=p_gcs lab=gcs}
C {ipin.sym} -400 -520 0 0 {name=p_vbcs lab=vbcs}
C {iopin.sym} -400 -500 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIN1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rfin}
T {Cin: stacked m3_1 + m3_2, 2 x 10.9 pF = 21.8 pF: 18 ohm at 0.4 GHz} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 0 0 0 {name=CIN2 model=cap_mim_m3_2 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=x}
T {stacked over CIN1 and turned over: x on the shared met4 plate, rfin on met3 and met5; half the bottom-plate area} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RX1 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {R_X = 2 load units in parallel (~370 ohm): carries the CG current, V_X ~0.45 V; Rs/R_X ~0.14 in F} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RX2 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 0 0 0 {name=CC2 model=cap_mim_m3_2 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l24 sig_type=std_logic lab=gcs}
C {lab_pin.sym} 1000 30 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=gcs}
T {Cc = 7.2 pF, stacked m3_1 + m3_2 (2 x 3.6 pF), against ~0.8 pF at the CS gate: ~0.90 of v_x reaches it (0.83 at 3.6 pF)} 940 -20 0 0 0.2 0.2 {}
T {stacked over CC1 and turned over: x on the shared met4 plate, gcs on met3 and met5; the bottom-plate area of 3.6 pF} 1040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB W=0.35 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=gcs}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=vbcs}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {R_B ~2.7 kohm, halved with Cc doubled: R_B*(Cc+Cgg) ~22 ns, inside the 25 ns bias budget; Rs/R_B ~0.02 in F} 1240 -20 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=cw_cin_bp value=70f}
C {lab_pin.sym} 0 270 0 0 {name=l16 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 0 330 0 0 {name=l17 sig_type=std_logic lab=vss}
T {Cin bottom plates to substrate (the kit's MIM model has none): ~0.14 pF, halved by stacking} 40 280 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=cw_cc_bp value=50f}
C {lab_pin.sym} 900 270 0 0 {name=l18 sig_type=std_logic lab=gcs}
C {lab_pin.sym} 900 330 0 0 {name=l19 sig_type=std_logic lab=vss}
T {Cc bottom plate, ~1800 um2} 940 280 0 0 0.2 0.2 {}
C {capa.sym} 300 300 0 0 {name=cw_x value=20f}
C {lab_pin.sym} 300 270 0 0 {name=l20 sig_type=std_logic lab=x}
C {lab_pin.sym} 300 330 0 0 {name=l21 sig_type=std_logic lab=vss}
T {route at X} 340 280 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=cw_gcs value=10f}
C {lab_pin.sym} 1200 270 0 0 {name=l22 sig_type=std_logic lab=gcs}
C {lab_pin.sym} 1200 330 0 0 {name=l23 sig_type=std_logic lab=vss}
T {route to the CS gate} 1240 280 0 0 0.2 0.2 {}
