v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: cascoded common-gate path (outp, in phase) and cascoded common-source path (outn, inverted).} -400 -800 0 0 0.2 0.2 {}
T {Unit finger W=2 L=0.15 for CG and CS, unit load res_high_po W=2.85 L=5.2 (~0.74 kohm at tt): gm and R ratios are unit counts.} -400 -770 0 0 0.2 0.2 {}
T {Balance: gm_CS*R_CS = gmt*R_CG; poles matched by C_eq (R_CS*C(outn) = R_CG*C(outp)).} -400 -740 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p_x lab=x}
C {ipin.sym} -400 -520 0 0 {name=p_gcs lab=gcs}
C {ipin.sym} -400 -500 0 0 {name=p_vbcg lab=vbcg}
C {ipin.sym} -400 -480 0 0 {name=p_vcascg lab=vcascg}
C {ipin.sym} -400 -460 0 0 {name=p_vcascs lab=vcascs}
C {opin.sym} -400 -440 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -420 0 0 {name=p_outn lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCG L=0.15 W=96 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=dcg}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {48 units, ~1.2 mA at gm/ID ~12: gm+gmb ~17 mS = 1/Rs - 1/R_X} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MCGC L=0.15 W=96 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=dcg}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt cascode, same 48 units: low Vgs keeps CG Vds >= 0.25 V at 1.62 V} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RCG1 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -370 0 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
T {R_CG = 2 units in parallel (~370 ohm): path gain gmt*R_CG ~ 6} 440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=RCG2 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -370 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 -400 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MCS L=0.15 W=320 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 sig_type=std_logic lab=dcs}
C {lab_pin.sym} 1020 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=gcs}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {160 units at ~7.6 mA at the balance (tt), gm/ID ~9: wider costs ~2.3 fF at X per unit} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MCSC L=0.15 W=480 nf=240 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 -170 0 1 {name=l20 sig_type=std_logic lab=dcs}
C {lab_pin.sym} 980 -200 0 0 {name=l21 sig_type=std_logic lab=vcascs}
C {lab_pin.sym} 1020 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {lvt cascode, 240 units: low Vgs leaves the CS its Vds at code 31, and its larger gm cuts the Miller gain on the CS Cgd at X} 1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RCS1 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -370 0 0 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 -400 0 0 {name=l25 sig_type=std_logic lab=vss}
T {R_CS = 8 units in parallel (~92 ohm) = R_CG/4: the CS balances at more current, with less channel and R_CS noise; 9 units cost 2 mW more} 1440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -400 0 0 {name=RCS2 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -430 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -370 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -400 0 0 {name=RCS3 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -370 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 -400 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 -400 0 0 {name=RCS4 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -430 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -370 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 -400 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=RCS5 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -370 0 0 {name=l36 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 -400 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -400 0 0 {name=RCS6 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -430 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -370 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1880 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=RCS7 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -370 0 0 {name=l52 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -400 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -400 0 0 {name=RCS8 W=2.85 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -430 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -370 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 -400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -200 0 0 {name=CEQ model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2200 -170 0 0 {name=l42 sig_type=std_logic lab=vss}
T {C_eq 9x9 um on outn: swept from 6 to 18 um, less C_eq gives more gain and less CG residual at 2.45 GHz, NF flat from 6 to 12 um} 2240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MDBCG L=1 W=384 nf=96 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -200 0 0 {name=l56 sig_type=std_logic lab=vbcg}
C {lab_pin.sym} 2620 -200 0 1 {name=l57 sig_type=std_logic lab=vss}
T {vbcg decap, ~3 pF of nfet held in inversion by vbcg: 30x the CG Cgs holds the CG gate at AC ground next to the fingers; L=1 keeps its ESR near 1 ohm} 2660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MDCASG L=1 W=128 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 0 {name=l60 sig_type=std_logic lab=vcascg}
C {lab_pin.sym} 2620 0 0 1 {name=l61 sig_type=std_logic lab=vss}
T {vcascg decap, ~1 pF: 10x the CGC Cgs} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MDCASS L=1 W=128 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 200 0 0 {name=l64 sig_type=std_logic lab=vcascs}
C {lab_pin.sym} 2620 200 0 1 {name=l65 sig_type=std_logic lab=vss}
T {vcascs decap, ~1 pF: twice the CSC Cgs, at the gates; the bias mirror's MIM decap is outside the core} 2660 180 0 0 0.2 0.2 {}
