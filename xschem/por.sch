v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -560 0 0 {name=p3 lab=por_n}
T {por: power-on reset. por_n is low while vdd is below the trip (1.21-1.33 V on a 1 ms ramp, 1.30-1.40 V on a 1 us ramp) and high above it; it holds the controller's flops while the supply ramps.} -200 -700 0 0 0.2 0.2 {}
T {MN compares the divider tap (18/28 of vdd) with its own Vgs at the pull-up current. It runs near its zero-temperature-coefficient point, so the trip follows process more than temperature.} -200 -680 0 0 0.2 0.2 {}
T {Released: rst falls, MH shorts RH, and the tap steps up by 2/28 of vdd. This is the hysteresis (about 0.1 V), a ratio of like units. A Schmitt stage on det, tried first, added 0.08-0.11 V that followed det's slope and slowed the 1 us release.} -200 -660 0 0 0.2 0.2 {}
T {Every stage is sized to hold its reset level from 0.6 V up: det is pulled up, x, rst and por_n each have a single device to their reset rail with the gate at the opposite rail.} -200 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RH[1:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd,h[0]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=h[0],n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {RH, RT, RB: one unit, W=0.35 L=100 (~93 kohm); 28 units, ~0.75 uA at 1.98 V. RH[1:0]: the two units that MH shorts} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RT[7:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l4 lab=n1,t[6:0]}
C {lab_pin.sym} 0 330 0 0 {name=l5 lab=t[6:0],tap}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=vss}
T {RT[7:0]: with RH, 10 units above the tap} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RB[17:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=tap,b[16:0]}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=b[16:0],vss}
C {lab_pin.sym} -20 600 0 0 {name=l9 lab=vss}
T {RB[17:0]: 18 units below: tap = 0.64 vdd in reset, 0.69 vdd released; centres the trip between the corners on both ramps} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MH L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 20 930 0 1 {name=l12 lab=n1}
C {lab_pin.sym} 20 900 0 1 {name=l13 lab=vdd}
T {MH W=0.42 L=0.15: a few kohm on, small against the 186 kohm it shorts; off in reset (gate at vdd)} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CT W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l14 lab=tap}
C {lab_pin.sym} 0 1230 0 0 {name=l15 lab=n1}
T {CT W=11 L=11: ~0.25 pF across RT, 18/10 of the tap's own load (MN's gate and the poly, ~0.14 pF), so the tap stays on 18/28 of vdd on a fast ramp and MH's step reaches it at once. c1 (bottom plate) on n1} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN L=10 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=det}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=tap}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
T {MN W=1 L=10: ~0.7 uA at the trip, near the zero-TC point of this length (Vgs 0.78-0.86 V at the trip over the corners)} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RP[9:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l20 lab=vdd,p[8:0]}
C {lab_pin.sym} 1600 330 0 0 {name=l21 lab=p[8:0],det}
C {lab_pin.sym} 1580 300 0 0 {name=l22 lab=vss}
T {RP[9:0]: 10 units, ~0.93 Mohm pull-up: sets MN's current at the trip. With det's ~20 fF (~20 ns) it is why the 1 us ramp releases 0.06-0.1 V later than the 1 ms one. Draws ~2 uA at 1.98 V once released} 1640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MXP L=0.5 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l24 lab=det}
C {lab_pin.sym} 1620 630 0 1 {name=l25 lab=x}
C {lab_pin.sym} 1620 600 0 1 {name=l26 lab=vdd}
T {MXP W=0.6 L=0.5, MXN W=0.42 L=0.5: x = not det; small gates, so det stays fast; threshold near vdd/2} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MXN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l27 lab=x}
C {lab_pin.sym} 1580 900 0 0 {name=l28 lab=det}
C {lab_pin.sym} 1620 930 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l30 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=cw_det value=3f}
C {lab_pin.sym} 1600 1170 0 0 {name=l31 lab=det}
C {lab_pin.sym} 1600 1230 0 0 {name=l32 lab=vss}
T {cw_det 3f: estimated route from MN to the inverter (~20 um)} 1640 1180 0 0 0.2 0.2 {}
C {capa.sym} 1600 1500 0 0 {name=cw_tap value=3f}
C {lab_pin.sym} 1600 1470 0 0 {name=l33 lab=tap}
C {lab_pin.sym} 1600 1530 0 0 {name=l34 lab=vss}
T {cw_tap 3f: estimated route from the divider to MN (~20 um)} 1640 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MRP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l36 lab=x}
C {lab_pin.sym} 3220 30 0 1 {name=l37 lab=rst}
C {lab_pin.sym} 3220 0 0 1 {name=l38 lab=vdd}
T {MRP W=0.84 L=0.15: rst = not x; rst high in reset comes from this pfet, so it is the wider one} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l39 lab=rst}
C {lab_pin.sym} 3180 300 0 0 {name=l40 lab=x}
C {lab_pin.sym} 3220 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MOP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 3180 600 0 0 {name=l44 lab=rst}
C {lab_pin.sym} 3220 630 0 1 {name=l45 lab=por_n}
C {lab_pin.sym} 3220 600 0 1 {name=l46 lab=vdd}
T {MOP W=0.42 L=0.5, MON W=1 L=0.15: por_n = not rst, skewed low (weak pfet, strong nfet) so a half-risen rst early in a fast ramp still holds por_n low; rises in <1 ns into ~15 fF} 3260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 900 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l47 lab=por_n}
C {lab_pin.sym} 3180 900 0 0 {name=l48 lab=rst}
C {lab_pin.sym} 3220 930 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 3220 900 0 1 {name=l50 lab=vss}
C {capa.sym} 3200 1200 0 0 {name=cw_por_n value=8f}
C {lab_pin.sym} 3200 1170 0 0 {name=l51 lab=por_n}
C {lab_pin.sym} 3200 1230 0 0 {name=l52 lab=vss}
T {cw_por_n 8f: estimated route to the controller (~50 um)} 3240 1180 0 0 0.2 0.2 {}
