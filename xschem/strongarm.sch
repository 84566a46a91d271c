v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=clk}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=os3}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=os2}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=os1}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=os0}
C {opin.sym} -200 -420 0 0 {name=p10 lab=out}
T {strongarm: PMOS-input StrongARM latch (the held peaks sit at 0.45-0.75 V, too low for an NMOS pair at ss 1.62 V), NOR SR latch after it.} -200 -700 0 0 0.2 0.2 {}
T {clk low: precharge, p q x y to vss, out holds. clk high: evaluate. out = 1 when inp > inn + Vtrim, Vtrim ~ (os - 8) * 1 mV.} -200 -680 0 0 0.2 0.2 {}
T {Trim: os-weighted pfet MOS capacitors on q (code 8 balanced by a fixed 8 units on p); more load on q slows y, so a larger code raises the threshold.} -200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vdd}
T {MCKP W=2 L=0.15: clkb = not clk, drives the tail and the four resets} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCKN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=clkb}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
T {MCKN W=0.42 L=0.5: weak pull-down: tail turns on over ~1 ns, less charge pulled out of p/q by the big input pair} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MT L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l20 lab=clkb}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l22 lab=vdd}
T {MT W=24 L=0.15: tail switch; keeps the tail within ~10 mV of vdd while the pair conducts} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M1 L=1 W=96 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l24 lab=inp}
C {lab_pin.sym} 1620 30 0 1 {name=l25 lab=p}
C {lab_pin.sym} 1620 0 0 1 {name=l26 lab=vdd}
T {M1 W=96 L=1: input pair: WL=96 um2 -> pfet vth sigma 5.86 mV*um / 9.8 um = 0.6 mV per device; L=1 keeps the decision < 4 ns at ss -20 C} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M2 L=1 W=96 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1580 300 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 1620 330 0 1 {name=l29 lab=q}
C {lab_pin.sym} 1620 300 0 1 {name=l30 lab=vdd}
T {M2 W=96 L=1: separate instance from M1 (own mismatch draw)} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l31 lab=p}
C {lab_pin.sym} 1580 600 0 0 {name=l32 lab=y}
C {lab_pin.sym} 1620 630 0 1 {name=l33 lab=x}
C {lab_pin.sym} 1620 600 0 1 {name=l34 lab=vdd}
T {M3 W=4 L=0.15: latch pfets; W=4 halves their offset share at little speed cost} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l35 lab=q}
C {lab_pin.sym} 1580 900 0 0 {name=l36 lab=x}
C {lab_pin.sym} 1620 930 0 1 {name=l37 lab=y}
C {lab_pin.sym} 1620 900 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l39 lab=x}
C {lab_pin.sym} 1580 1200 0 0 {name=l40 lab=y}
C {lab_pin.sym} 1620 1230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l42 lab=vss}
T {M5 W=2 L=0.15: latch nfets} 1660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l43 lab=y}
C {lab_pin.sym} 1580 1500 0 0 {name=l44 lab=x}
C {lab_pin.sym} 1620 1530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l47 lab=p}
C {lab_pin.sym} 3180 0 0 0 {name=l48 lab=clkb}
C {lab_pin.sym} 3220 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l50 lab=vss}
T {MR1 W=0.5 L=0.15: precharge to vss, minimum size (small load on p q x y)} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l51 lab=q}
C {lab_pin.sym} 3180 300 0 0 {name=l52 lab=clkb}
C {lab_pin.sym} 3220 330 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l55 lab=x}
C {lab_pin.sym} 3180 600 0 0 {name=l56 lab=clkb}
C {lab_pin.sym} 3220 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 900 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l59 lab=y}
C {lab_pin.sym} 3180 900 0 0 {name=l60 lab=clkb}
C {lab_pin.sym} 3220 930 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 3220 900 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MTQ0_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l63 lab=os3}
C {lab_pin.sym} 4780 0 0 0 {name=l64 lab=q}
C {lab_pin.sym} 4820 30 0 1 {name=l65 lab=os3}
C {lab_pin.sym} 4820 0 0 1 {name=l66 lab=vdd}
T {MTQ0_os3 W=0.42 L=0.17: trim unit: pfet MOS cap, gate on q, S/D on the os bit: on (inverted, ~0.7 fF) when the bit is high, depleted when low. 0.42x0.17 um gives ~1 mV per unit} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 300 0 0 {name=MTQ1_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l67 lab=os3}
C {lab_pin.sym} 4780 300 0 0 {name=l68 lab=q}
C {lab_pin.sym} 4820 330 0 1 {name=l69 lab=os3}
C {lab_pin.sym} 4820 300 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 600 0 0 {name=MTQ2_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=l71 lab=os3}
C {lab_pin.sym} 4780 600 0 0 {name=l72 lab=q}
C {lab_pin.sym} 4820 630 0 1 {name=l73 lab=os3}
C {lab_pin.sym} 4820 600 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 900 0 0 {name=MTQ3_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 870 0 1 {name=l75 lab=os3}
C {lab_pin.sym} 4780 900 0 0 {name=l76 lab=q}
C {lab_pin.sym} 4820 930 0 1 {name=l77 lab=os3}
C {lab_pin.sym} 4820 900 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1200 0 0 {name=MTQ4_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1170 0 1 {name=l79 lab=os3}
C {lab_pin.sym} 4780 1200 0 0 {name=l80 lab=q}
C {lab_pin.sym} 4820 1230 0 1 {name=l81 lab=os3}
C {lab_pin.sym} 4820 1200 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1500 0 0 {name=MTQ5_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1470 0 1 {name=l83 lab=os3}
C {lab_pin.sym} 4780 1500 0 0 {name=l84 lab=q}
C {lab_pin.sym} 4820 1530 0 1 {name=l85 lab=os3}
C {lab_pin.sym} 4820 1500 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1800 0 0 {name=MTQ6_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1770 0 1 {name=l87 lab=os3}
C {lab_pin.sym} 4780 1800 0 0 {name=l88 lab=q}
C {lab_pin.sym} 4820 1830 0 1 {name=l89 lab=os3}
C {lab_pin.sym} 4820 1800 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 2100 0 0 {name=MTQ7_os3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 2070 0 1 {name=l91 lab=os3}
C {lab_pin.sym} 4780 2100 0 0 {name=l92 lab=q}
C {lab_pin.sym} 4820 2130 0 1 {name=l93 lab=os3}
C {lab_pin.sym} 4820 2100 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 2400 0 0 {name=MTQ0_os2 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 2370 0 1 {name=l95 lab=os2}
C {lab_pin.sym} 4780 2400 0 0 {name=l96 lab=q}
C {lab_pin.sym} 4820 2430 0 1 {name=l97 lab=os2}
C {lab_pin.sym} 4820 2400 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 2700 0 0 {name=MTQ1_os2 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 2670 0 1 {name=l99 lab=os2}
C {lab_pin.sym} 4780 2700 0 0 {name=l100 lab=q}
C {lab_pin.sym} 4820 2730 0 1 {name=l101 lab=os2}
C {lab_pin.sym} 4820 2700 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5500 0 0 0 {name=MTQ2_os2 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 1 {name=l103 lab=os2}
C {lab_pin.sym} 5480 0 0 0 {name=l104 lab=q}
C {lab_pin.sym} 5520 30 0 1 {name=l105 lab=os2}
C {lab_pin.sym} 5520 0 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5500 300 0 0 {name=MTQ3_os2 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 270 0 1 {name=l107 lab=os2}
C {lab_pin.sym} 5480 300 0 0 {name=l108 lab=q}
C {lab_pin.sym} 5520 330 0 1 {name=l109 lab=os2}
C {lab_pin.sym} 5520 300 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5500 600 0 0 {name=MTQ0_os1 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 570 0 1 {name=l111 lab=os1}
C {lab_pin.sym} 5480 600 0 0 {name=l112 lab=q}
C {lab_pin.sym} 5520 630 0 1 {name=l113 lab=os1}
C {lab_pin.sym} 5520 600 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5500 900 0 0 {name=MTQ1_os1 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 870 0 1 {name=l115 lab=os1}
C {lab_pin.sym} 5480 900 0 0 {name=l116 lab=q}
C {lab_pin.sym} 5520 930 0 1 {name=l117 lab=os1}
C {lab_pin.sym} 5520 900 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5500 1200 0 0 {name=MTQ0_os0 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 1170 0 1 {name=l119 lab=os0}
C {lab_pin.sym} 5480 1200 0 0 {name=l120 lab=q}
C {lab_pin.sym} 5520 1230 0 1 {name=l121 lab=os0}
C {lab_pin.sym} 5520 1200 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=MTP0_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 6180 0 0 0 {name=l124 lab=p}
C {lab_pin.sym} 6220 30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 6220 0 0 1 {name=l126 lab=vdd}
T {MTP0_on8 W=0.42 L=0.17: p side: 8 units always on (code 8 = balanced) ...} 6260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 300 0 0 {name=MTP1_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 270 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 6180 300 0 0 {name=l128 lab=p}
C {lab_pin.sym} 6220 330 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 6220 300 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 600 0 0 {name=MTP2_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 6180 600 0 0 {name=l132 lab=p}
C {lab_pin.sym} 6220 630 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 6220 600 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 900 0 0 {name=MTP3_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 870 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 6180 900 0 0 {name=l136 lab=p}
C {lab_pin.sym} 6220 930 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 6220 900 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 1200 0 0 {name=MTP4_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 6180 1200 0 0 {name=l140 lab=p}
C {lab_pin.sym} 6220 1230 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 6220 1200 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 1500 0 0 {name=MTP5_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 1470 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 6180 1500 0 0 {name=l144 lab=p}
C {lab_pin.sym} 6220 1530 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 6220 1500 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 1800 0 0 {name=MTP6_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 1770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 6180 1800 0 0 {name=l148 lab=p}
C {lab_pin.sym} 6220 1830 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 6220 1800 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 2100 0 0 {name=MTP7_on8 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 2070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 6180 2100 0 0 {name=l152 lab=p}
C {lab_pin.sym} 6220 2130 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 6220 2100 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6200 2400 0 0 {name=MTP0_off4 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 2370 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 6180 2400 0 0 {name=l156 lab=p}
C {lab_pin.sym} 6220 2430 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 6220 2400 0 1 {name=l158 lab=vdd}
T {MTP0_off4 W=0.42 L=0.17: ... and 7 units always off, so both sides carry the same off-state parasitics} 6260 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 2700 0 0 {name=MTP1_off4 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 2670 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 6180 2700 0 0 {name=l160 lab=p}
C {lab_pin.sym} 6220 2730 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 6220 2700 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6900 0 0 0 {name=MTP2_off4 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 -30 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 6880 0 0 0 {name=l164 lab=p}
C {lab_pin.sym} 6920 30 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 6920 0 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6900 300 0 0 {name=MTP3_off4 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 270 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 6880 300 0 0 {name=l168 lab=p}
C {lab_pin.sym} 6920 330 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 6920 300 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6900 600 0 0 {name=MTP0_off2 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 570 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 6880 600 0 0 {name=l172 lab=p}
C {lab_pin.sym} 6920 630 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 6920 600 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6900 900 0 0 {name=MTP1_off2 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 870 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 6880 900 0 0 {name=l176 lab=p}
C {lab_pin.sym} 6920 930 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 6920 900 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6900 1200 0 0 {name=MTP0_off1 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 1170 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 6880 1200 0 0 {name=l180 lab=p}
C {lab_pin.sym} 6920 1230 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 6920 1200 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8300 0 0 0 {name=MN1PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 -30 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 8280 0 0 0 {name=l184 lab=x}
C {lab_pin.sym} 8320 30 0 1 {name=l185 lab=n1}
C {lab_pin.sym} 8320 0 0 1 {name=l186 lab=vdd}
T {MN1PA W=1 L=0.15: SR latch (NOR): x high clears, y high sets; holds while x=y=0 in precharge; same load on x and y} 8360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8300 300 0 0 {name=MN1PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 270 0 1 {name=l187 lab=n1}
C {lab_pin.sym} 8280 300 0 0 {name=l188 lab=srqn}
C {lab_pin.sym} 8320 330 0 1 {name=l189 lab=srq}
C {lab_pin.sym} 8320 300 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8300 600 0 0 {name=MN1NA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 570 0 1 {name=l191 lab=srq}
C {lab_pin.sym} 8280 600 0 0 {name=l192 lab=x}
C {lab_pin.sym} 8320 630 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 8320 600 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8300 900 0 0 {name=MN1NB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 870 0 1 {name=l195 lab=srq}
C {lab_pin.sym} 8280 900 0 0 {name=l196 lab=srqn}
C {lab_pin.sym} 8320 930 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 8320 900 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9000 0 0 0 {name=MN2PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 8980 0 0 0 {name=l200 lab=y}
C {lab_pin.sym} 9020 30 0 1 {name=l201 lab=n2}
C {lab_pin.sym} 9020 0 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 9000 300 0 0 {name=MN2PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 270 0 1 {name=l203 lab=n2}
C {lab_pin.sym} 8980 300 0 0 {name=l204 lab=srq}
C {lab_pin.sym} 9020 330 0 1 {name=l205 lab=srqn}
C {lab_pin.sym} 9020 300 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 9000 600 0 0 {name=MN2NA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 570 0 1 {name=l207 lab=srqn}
C {lab_pin.sym} 8980 600 0 0 {name=l208 lab=y}
C {lab_pin.sym} 9020 630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 9020 600 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9000 900 0 0 {name=MN2NB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 870 0 1 {name=l211 lab=srqn}
C {lab_pin.sym} 8980 900 0 0 {name=l212 lab=srq}
C {lab_pin.sym} 9020 930 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 9020 900 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8300 1500 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 1470 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 8280 1500 0 0 {name=l216 lab=srqn}
C {lab_pin.sym} 8320 1530 0 1 {name=l217 lab=out}
C {lab_pin.sym} 8320 1500 0 1 {name=l218 lab=vdd}
T {MOP W=1 L=0.15: output inverter (out = srq) into a buf_2 input} 8360 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8300 1800 0 0 {name=MON L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 1770 0 1 {name=l219 lab=out}
C {lab_pin.sym} 8280 1800 0 0 {name=l220 lab=srqn}
C {lab_pin.sym} 8320 1830 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 8320 1800 0 1 {name=l222 lab=vss}
C {capa.sym} 9000 1500 0 0 {name=cw_p value=2f}
C {lab_pin.sym} 9000 1470 0 0 {name=l223 lab=p}
C {lab_pin.sym} 9000 1530 0 0 {name=l224 lab=vss}
T {cw_p 2f: estimated routes inside the cell} 9040 1480 0 0 0.2 0.2 {}
C {capa.sym} 9000 1800 0 0 {name=cw_q value=2f}
C {lab_pin.sym} 9000 1770 0 0 {name=l225 lab=q}
C {lab_pin.sym} 9000 1830 0 0 {name=l226 lab=vss}
C {capa.sym} 9000 2100 0 0 {name=cw_x value=2f}
C {lab_pin.sym} 9000 2070 0 0 {name=l227 lab=x}
C {lab_pin.sym} 9000 2130 0 0 {name=l228 lab=vss}
C {capa.sym} 9000 2400 0 0 {name=cw_y value=2f}
C {lab_pin.sym} 9000 2370 0 0 {name=l229 lab=y}
C {lab_pin.sym} 9000 2430 0 0 {name=l230 lab=vss}
