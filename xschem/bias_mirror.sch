v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: every bias from iref (10 uA into a diode-connected NMOS) through open-loop mirrors; en low turns every current off.} -400 -900 0 0 0.2 0.2 {}
T {PMOS unit: pfet_01v8 W=2 L=1 at 2.86 uA, one instance a unit (arrays [n:0]), so each unit has its own mismatch and all sit in one model bin. A denser unit starves the CG replica's source at ss_cold.} -400 -870 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p_iref lab=iref}
C {ipin.sym} -400 -520 0 0 {name=p_en lab=en}
C {opin.sym} -400 -500 0 0 {name=p_vbcg lab=vbcg}
C {opin.sym} -400 -480 0 0 {name=p_vcascg lab=vcascg}
C {opin.sym} -400 -460 0 0 {name=p_vcascs lab=vcascs}
C {iopin.sym} -400 -440 0 0 {name=p_vbcs lab=vbcs}
C {opin.sym} -400 -420 0 0 {name=p_pb lab=pb}
C {opin.sym} -400 -400 0 0 {name=p_vdb lab=vdb}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -180 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local inverter for en} -140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -180 -170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -200 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reference diode W=2 L=1 at 10 uA; its gate line also feeds the detector bleeds} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MOFF1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {en low: mirror line to ground} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1[7:0] L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {8 units: 80 uA into the PMOS diode; at 40 uA pb took ~75 ns to fall onto ~4 pF of mirror gates} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPD[27:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 -330 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS diode, 28 units at 80 uA: the density of 14 at 40 uA, so pb and every mirrored current stay put} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPOFF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {en low: PMOS line to vdd} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPCG[69:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l29 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 820 -330 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {70 units (200 uA) into the 8-unit CG replica} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MRCGC[7:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l33 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 820 -70 0 1 {name=l34 sig_type=std_logic lab=rcgd}
C {lab_pin.sym} 780 -100 0 0 {name=l35 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 820 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {replica of 8 CG cascode units: same Vds for the replica CG} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MRCG[7:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l37 sig_type=std_logic lab=rcgd}
C {lab_pin.sym} 820 130 0 1 {name=l38 sig_type=std_logic lab=rcgs}
C {lab_pin.sym} 780 100 0 0 {name=l39 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 820 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {replica of 8 CG units (1:6), diode taken at the cascode drain; 8 units keep its mismatch within the trim range} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RRX1 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=lrx1a sig_type=std_logic lab=rcgs}
C {lab_pin.sym} 800 330 0 0 {name=lrx1b sig_type=std_logic lab=rrx1}
C {lab_pin.sym} 780 300 0 0 {name=lrx1c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RRX2 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=lrx2a sig_type=std_logic lab=rrx1}
C {lab_pin.sym} 900 330 0 0 {name=lrx2b sig_type=std_logic lab=rrx2}
C {lab_pin.sym} 880 300 0 0 {name=lrx2c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=RRX3 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=lrx3a sig_type=std_logic lab=rrx2}
C {lab_pin.sym} 1000 330 0 0 {name=lrx3b sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=lrx3c sig_type=std_logic lab=vss}
T {6 x R_X: 3 load units in series, so V_X tracks the core's R_X unit for unit} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MOFF2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l44 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 1020 130 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 100 0 1 {name=l47 sig_type=std_logic lab=vss}
T {en low: CG gate to ground} 1060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=CBCG model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l48 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 1100 -70 0 0 {name=l49 sig_type=std_logic lab=vss}
T {2 pF: AC ground for the CG gate; 1/gm ~3.5 kohm: tau ~7 ns} 1140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=RCASG W=0.35 L=4.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -270 0 0 {name=l51 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 1380 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {5 kohm x 20 uA: CG cascode gate at vdd-0.1 V, so its Vds tracks outp (both vdd - I*R) and the CG keeps Vds >= 0.25 V at ss_cold} 1440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN2[1:0] L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 1420 30 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l55 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1420 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 units: 20 uA sink} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=CCASG model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l57 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 1600 -270 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {2 pF to vdd: tau 10 ns} 1640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MPCS[29:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l59 sig_type=std_logic lab=vcascs}
C {lab_pin.sym} 1920 -330 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -300 0 0 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -300 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {30 units: 85.8 uA, three times the first cut with a third of the resistor and three diodes: the same vcascs, and the replica cascode is up before the DAC current reaches vbcs} 1960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -100 0 0 {name=RCASS[2:0] W=0.35 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -130 0 0 {name=l63 sig_type=std_logic lab=vcascs}
C {lab_pin.sym} 1900 -70 0 0 {name=l64 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1880 -100 0 0 {name=l65 sig_type=std_logic lab=vss}
T {3 x 16.5 kohm in parallel x 85.8 uA = 0.47 V: CS Vds 0.42-0.49 V at the balance; at 0.38 V the CS reached triode at the top codes at ss_hot} 1940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=MCASD[2:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l66 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1920 130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l68 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1920 100 0 1 {name=l69 sig_type=std_logic lab=vss}
T {lvt diodes, 28.6 uA each ~ the CS cascode's current density: tracks its Vgs} 1960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=CCASS model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l70 sig_type=std_logic lab=vcascs}
C {lab_pin.sym} 2100 -70 0 0 {name=l71 sig_type=std_logic lab=vss}
T {1 pF: tau ~6 ns} 2140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -100 0 0 {name=MRCSC[6:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l72 sig_type=std_logic lab=vbcs}
C {lab_pin.sym} 2420 -70 0 1 {name=l73 sig_type=std_logic lab=rcsd}
C {lab_pin.sym} 2380 -100 0 0 {name=l74 sig_type=std_logic lab=vcascs}
C {lab_pin.sym} 2420 -100 0 1 {name=l75 sig_type=std_logic lab=vss}
T {replica of 7 CS cascode units (design review DR8)} 2460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MRCS[6:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l76 sig_type=std_logic lab=rcsd}
C {lab_pin.sym} 2420 130 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l78 sig_type=std_logic lab=vbcs}
C {lab_pin.sym} 2420 100 0 1 {name=l79 sig_type=std_logic lab=vss}
T {replica of 7 CS units (1:22.9) at the CS Vds; diode at the cascode drain; the trim DAC feeds vbcs. With the DAC's 88-unit floor it puts the .ac balance codes inside 3-28 on both the C-only and the RC-extracted core} 2460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MOFF3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l80 sig_type=std_logic lab=vbcs}
C {lab_pin.sym} 2620 130 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 100 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2620 100 0 1 {name=l83 sig_type=std_logic lab=vss}
T {en low: CS gate to ground} 2660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=MPDB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -270 0 1 {name=l84 sig_type=std_logic lab=dbt}
C {lab_pin.sym} 2920 -330 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -300 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2920 -300 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {detector bias divider on only with en} 2960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -100 0 0 {name=RDB1 W=0.35 L=14.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -130 0 0 {name=l88 sig_type=std_logic lab=dbt}
C {lab_pin.sym} 2900 -70 0 0 {name=l89 sig_type=std_logic lab=vdb}
C {lab_pin.sym} 2880 -100 0 0 {name=l90 sig_type=std_logic lab=vss}
T {15 kohm} 2940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 100 0 0 {name=RDB2 W=0.35 L=34.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 70 0 0 {name=l91 sig_type=std_logic lab=vdb}
C {lab_pin.sym} 2900 130 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 100 0 0 {name=l93 sig_type=std_logic lab=vss}
T {35 kohm: vdb ~0.7 vdd, 36 uA; Thevenin 10.5 kohm} 2940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 100 0 0 {name=CDB model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 70 0 0 {name=l94 sig_type=std_logic lab=vdb}
C {lab_pin.sym} 3100 130 0 0 {name=l95 sig_type=std_logic lab=vss}
T {2 pF: AC ground for the clamps; tau ~21 ns} 3140 80 0 0 0.2 0.2 {}
C {capa.sym} 3300 0 0 0 {name=cw_bias value=10f}
C {lab_pin.sym} 3300 -30 0 0 {name=l96 sig_type=std_logic lab=vbcs}
C {lab_pin.sym} 3300 30 0 0 {name=l97 sig_type=std_logic lab=vss}
T {route of the CS gate reference} 3340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MSUP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -270 0 1 {name=l98 sig_type=std_logic lab=hs}
C {lab_pin.sym} 3620 -330 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -300 0 0 {name=l100 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3620 -300 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {start-up supply, on only with en} 3660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MFG L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l102 sig_type=std_logic lab=hs}
C {lab_pin.sym} 3620 -70 0 1 {name=l103 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 3580 -100 0 0 {name=l104 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 3620 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
T {start-up follower: lifts vbcg (5 pF with the core decap) to vcascg - Vth, 0.7-1.0 V over corners, within ~15 ns and before pb is down, so x rises ahead of the CS gate. At the settled vbcg its Vgs is 0.3 V or more under Vth (0.3 nA at most)} 3660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MFC L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l106 sig_type=std_logic lab=hs}
C {lab_pin.sym} 3620 130 0 1 {name=l107 sig_type=std_logic lab=vcascs}
C {lab_pin.sym} 3580 100 0 0 {name=l108 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 3620 100 0 1 {name=l109 sig_type=std_logic lab=vss}
T {start-up follower for vcascs (2.7 pF): the replica cascode conducts before the DAC current arrives; off at the settled level as MFG} 3660 80 0 0 0.2 0.2 {}
