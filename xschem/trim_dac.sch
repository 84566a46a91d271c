v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: CS reference current = (44 + code) x 5.7 uA into vbcs: code 16 is nominal, code 0..31 spans 0.73x..1.25x.} -400 -900 0 0 0.2 0.2 {}
T {PMOS unit W=2 L=1 at 2.86 uA (as in bias_mirror), one instance a unit: bit k is an array of 2^(k+1) units, switched at its drain.} -400 -870 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p_pb lab=pb}
C {ipin.sym} -400 -520 0 0 {name=p_code4 lab=code4}
C {ipin.sym} -400 -500 0 0 {name=p_code3 lab=code3}
C {ipin.sym} -400 -480 0 0 {name=p_code2 lab=code2}
C {ipin.sym} -400 -460 0 0 {name=p_code1 lab=code1}
C {ipin.sym} -400 -440 0 0 {name=p_code0 lab=code0}
C {iopin.sym} -400 -420 0 0 {name=p_iout lab=iout}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MFIX[87:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=iout}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {fixed 88 units = 251 uA: the 0.73x floor; the top stays under the CS cascode's headroom at ss_cold} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MB4[31:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l5 sig_type=std_logic lab=n4}
C {lab_pin.sym} 320 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {bit 4: 32 units} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l9 sig_type=std_logic lab=iout}
C {lab_pin.sym} 320 -130 0 1 {name=l10 sig_type=std_logic lab=n4}
C {lab_pin.sym} 280 -100 0 0 {name=l11 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {switch, on when code4 is high} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l13 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 320 120 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 150 0 0 {name=l15 sig_type=std_logic lab=code4}
C {lab_pin.sym} 320 150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {inverter} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l17 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 320 280 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l19 sig_type=std_logic lab=code4}
C {lab_pin.sym} 320 250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MB3[15:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l21 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 -330 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {bit 3: 16 units} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l25 sig_type=std_logic lab=iout}
C {lab_pin.sym} 620 -130 0 1 {name=l26 sig_type=std_logic lab=n3}
C {lab_pin.sym} 580 -100 0 0 {name=l27 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 620 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {switch, on when code3 is high} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l29 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 620 120 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l31 sig_type=std_logic lab=code3}
C {lab_pin.sym} 620 150 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {inverter} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 620 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l35 sig_type=std_logic lab=code3}
C {lab_pin.sym} 620 250 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MB2[7:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l37 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 -330 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {bit 2: 8 units} 960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l41 sig_type=std_logic lab=iout}
C {lab_pin.sym} 920 -130 0 1 {name=l42 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 -100 0 0 {name=l43 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 920 -100 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {switch, on when code2 is high} 960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 180 0 1 {name=l45 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 920 120 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 150 0 0 {name=l47 sig_type=std_logic lab=code2}
C {lab_pin.sym} 920 150 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {inverter} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l49 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 920 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l51 sig_type=std_logic lab=code2}
C {lab_pin.sym} 920 250 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MB1[3:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 -330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l55 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 -300 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {bit 1: 4 units} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l57 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1220 -130 0 1 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 -100 0 0 {name=l59 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1220 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {switch, on when code1 is high} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 180 0 1 {name=l61 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1220 120 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 150 0 0 {name=l63 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1220 150 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {inverter} 1260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l65 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1220 280 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l67 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1220 250 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MB0[1:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l69 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1520 -330 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l71 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 -300 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {bit 0: 2 units} 1560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l73 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1520 -130 0 1 {name=l74 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1480 -100 0 0 {name=l75 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1520 -100 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {switch, on when code0 is high} 1560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 180 0 1 {name=l77 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1520 120 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 150 0 0 {name=l79 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1520 150 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {inverter} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l81 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1520 280 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 250 0 0 {name=l83 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1520 250 0 1 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 1900 -100 0 0 {name=cw_iout value=10f}
C {lab_pin.sym} 1900 -130 0 0 {name=l85 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1900 -70 0 0 {name=l86 sig_type=std_logic lab=vss}
T {route to the CS replica} 1940 -120 0 0 0.2 0.2 {}
