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
C {opin.sym} -200 -500 0 0 {name=p10 lab=out}
T {strongarm: PMOS-input StrongARM latch (the held peaks sit at 0.45-0.75 V, too low for an NMOS pair at ss 1.62 V), NOR SR latch after it.} -200 -700 0 0 0.2 0.2 {}
T {clk low: precharge, p q x y to vss, out holds. clk high: evaluate. out = 1 when inp > inn. The offset trim is in the detectors' hold path, not here.} -200 -680 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M3 L=0.3 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l31 lab=p}
C {lab_pin.sym} 1580 600 0 0 {name=l32 lab=y}
C {lab_pin.sym} 1620 630 0 1 {name=l33 lab=x}
C {lab_pin.sym} 1620 600 0 1 {name=l34 lab=vdd}
T {M3 W=8 L=0.3: latch pfets; four times the area of W=4 L=0.15, whose mismatch gave most of the 1.7 mV comparator sigma} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M4 L=0.3 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l35 lab=q}
C {lab_pin.sym} 1580 900 0 0 {name=l36 lab=x}
C {lab_pin.sym} 1620 930 0 1 {name=l37 lab=y}
C {lab_pin.sym} 1620 900 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M5 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l39 lab=x}
C {lab_pin.sym} 1580 1200 0 0 {name=l40 lab=y}
C {lab_pin.sym} 1620 1230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l42 lab=vss}
T {M5 W=4 L=0.3: latch nfets, sized with M3} 1660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M6 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
