v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=in}
C {opin.sym} -200 -540 0 0 {name=p4 lab=hold}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=vdb}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=nbd}
C {ipin.sym} -200 -480 0 0 {name=p7 lab=det_en}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=det_clamp}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=det_rst}
C {ipin.sym} -200 -420 0 0 {name=p10 lab=os5}
C {ipin.sym} -200 -400 0 0 {name=p11 lab=os4}
C {ipin.sym} -200 -380 0 0 {name=p12 lab=os3}
C {ipin.sym} -200 -360 0 0 {name=p13 lab=os2}
C {ipin.sym} -200 -340 0 0 {name=p14 lab=os1}
C {ipin.sym} -200 -320 0 0 {name=p15 lab=os0}
C {ipin.sym} -200 -300 0 0 {name=p16 lab=oshalf}
T {pkdet: source-follower peak detector, one per LNA output. Follower in weak/moderate inversion averages exp(vg/nVt): the held level rises with the tone amplitude.} -200 -700 0 0 0.2 0.2 {}
T {Equilibrium detector: bleed ~6 uA on ~1.2 pF settles in ~15 ns, so the zero (no tone) and trim (tone) reads are both steady states.} -200 -680 0 0 0.2 0.2 {}
T {RF1-CA-RF2-CH filter the 400 MHz ripple (p and n ripple are in antiphase) before the comparator. Held level 0.40-0.66 V over corners (vdb = 0.7 vdd).} -200 -660 0 0 0.2 0.2 {}
T {det_clamp falling: the follower is taken off the hold (and parked), bleed off, for ~8 ns (RD*CD) while the gate recovers from the clamp release.} -200 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC W=6.9 L=6.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l10 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l11 lab=g}
T {CC W=6.9 L=6.9: 99 fF, the largest allowed: gate swing k~0.69 against ~45 fF at g; off-state load on the output ~35 fF. c1 (bottom plate) on g} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l12 lab=vb}
C {lab_pin.sym} 0 330 0 0 {name=l13 lab=g}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=vss}
T {RB W=0.35 L=15: ~15 kohm to vb: RB*(CC+Cg)~2 ns, so the tone phase frozen at clamp release dies inside the blanking; >>1/(wCC)=4 kohm at 400 MHz; ~27 kohm off-state loss at the output} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MF L=0.6 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l16 lab=g}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=fs}
C {lab_pin.sym} 20 600 0 1 {name=l18 lab=vss}
T {MF W=20 L=0.6: follower; W/L=33 keeps ~6 uA in weak/moderate inversion (exponential detector); WL=12 um2 with the larger bleed brings the pair offset to ~1.6 mV sigma (3.6 mV at WL=4.2)} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MTS L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l19 lab=fs}
C {lab_pin.sym} -20 900 0 0 {name=l20 lab=trk}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=hi}
C {lab_pin.sym} 20 900 0 1 {name=l22 lab=vss}
T {MTS W=8 L=0.15: track switch; ~200 ohm so the follower's tens-of-uA peak pulses drop little across it} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MPK L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l23 lab=fs}
C {lab_pin.sym} -20 1200 0 0 {name=l24 lab=tkb}
C {lab_pin.sym} 20 1230 0 1 {name=l25 lab=rep}
C {lab_pin.sym} 20 1200 0 1 {name=l26 lab=vss}
T {MPK W=2 L=0.15: parks the follower source on the replica level while it is off the hold, so no stray peak-detected charge lands on reconnect} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CH1 W=17.2 L=17.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l27 lab=hi}
C {lab_pin.sym} 0 1530 0 0 {name=l28 lab=vss}
T {CH1 W=17.2 L=17.2: 600 fF follower node; ripple here ~I*T/C ~25 mV p-p before the filter} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RF1 W=0.35 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l29 lab=hi}
C {lab_pin.sym} 0 1830 0 0 {name=l30 lab=ha}
C {lab_pin.sym} -20 1800 0 0 {name=l31 lab=vss}
T {RF1 W=0.35 L=5.8: ~6 kohm, first filter pole with CA (~4.8 ns)} 40 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CA W=19.7 L=19.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l32 lab=ha}
C {lab_pin.sym} 0 2130 0 0 {name=l33 lab=vss}
T {CA W=19.7 L=19.7: 800 fF. At 200 fF the differential 400 MHz ripple at hold was 0.55 mV p-p at ss 85 C, and the comparator strobes at one tone phase: up to 0.19 dB of error there. 800 fF cuts it three times; RF1 or RF2 longer did as much but slowed the no-signal hold after each strobe's kickback. Its cost: a zeroing trial (50 ns) settles 0.3-0.4 mV short in some mismatch samples (doc/failures.md)} 40 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RF2 W=0.35 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l34 lab=ha}
C {lab_pin.sym} 0 2430 0 0 {name=l35 lab=hold}
C {lab_pin.sym} -20 2400 0 0 {name=l36 lab=vss}
T {RF2 W=0.35 L=5.8: ~6 kohm, second pole with CH plus the comparator input (~3.6 ns). Differential ripple at hold 0.14 mV p-p at tt and 0.18 mV at ss 85 C (pkdet_tb)} 40 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CH W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 0 2730 0 0 {name=l38 lab=vss}
T {CH W=14 L=14: 400 fF hold cap at the comparator input; with the ~0.2 pF precharged comparator input it takes the strobe kickback} 40 2680 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=cw_in value=8f}
C {lab_pin.sym} 0 2970 0 0 {name=l39 lab=in}
C {lab_pin.sym} 0 3030 0 0 {name=l40 lab=vss}
T {cw_in 8f: estimated route from the LNA output (~50 um)} 40 2980 0 0 0.2 0.2 {}
C {capa.sym} 0 3300 0 0 {name=cw_g value=3f}
C {lab_pin.sym} 0 3270 0 0 {name=l41 lab=g}
C {lab_pin.sym} 0 3330 0 0 {name=l42 lab=vss}
T {cw_g 3f: estimated gate-node route (~20 um)} 40 3280 0 0 0.2 0.2 {}
C {capa.sym} 0 3600 0 0 {name=cw_hold value=5f}
C {lab_pin.sym} 0 3570 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 0 3630 0 0 {name=l44 lab=vss}
T {cw_hold 5f: estimated route to the comparator (~30 um)} 40 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB1 L=2.8 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=hi}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=nbd}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=ben}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=vss}
T {MB1 W=3 L=2.8: bleed from nbd (W=2 L=1 is 10 uA): ~6 uA; sets the detector's equilibrium time C*nVt/I ~10-15 ns; 5x the area of W=1.6 L=1, whose current mismatch was ~1 mV of pair offset; more bleed flattens the held level's slope per dB} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MBT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=ben}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=det_en}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=bet}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=vss}
T {MBT W=1 L=0.15: on with det_en. The bleed mirror hangs on the amplifier's own reference (nbd = iref): switching it with each trial kicked iref and moved the CS current ~1 mA during the search, so it is never switched inside the calibration} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MBE L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l53 lab=bet}
C {lab_pin.sym} 1580 600 0 0 {name=l54 lab=det_en}
C {lab_pin.sym} 1620 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l56 lab=vss}
T {MBE W=1 L=0.15: det_en low: bleed off} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MR L=0.6 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l58 lab=vdb}
C {lab_pin.sym} 1620 930 0 1 {name=l59 lab=rep}
C {lab_pin.sym} 1620 900 0 1 {name=l60 lab=vss}
T {MR W=20 L=0.6: replica follower, gate on vdb: no-signal reset level ~80 mV under the hold's own level, tracks corners} 1660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MRS L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l61 lab=rep}
C {lab_pin.sym} 1580 1200 0 0 {name=l62 lab=nbd}
C {lab_pin.sym} 1620 1230 0 1 {name=l63 lab=ren}
C {lab_pin.sym} 1620 1200 0 1 {name=l64 lab=vss}
T {MRS W=6 L=1: replica sink ~30 uA: resets the hold network in <~40 ns} 1660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MRE L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l65 lab=ren}
C {lab_pin.sym} 1580 1500 0 0 {name=l66 lab=det_en}
C {lab_pin.sym} 1620 1530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l68 lab=vss}
T {MRE W=2 L=0.15: det_en low: replica off} 1660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MRST L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l69 lab=hi}
C {lab_pin.sym} 1580 1800 0 0 {name=l70 lab=det_rst}
C {lab_pin.sym} 1620 1830 0 1 {name=l71 lab=rep}
C {lab_pin.sym} 1620 1800 0 1 {name=l72 lab=vss}
T {MRST W=2 L=0.15: hold reset to the replica level (det_rst)} 1660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MAP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l74 lab=det_clamp}
C {lab_pin.sym} 3220 30 0 1 {name=l75 lab=a}
C {lab_pin.sym} 3220 0 0 1 {name=l76 lab=vdd}
T {MAP W=4 L=0.15: a = not det_clamp} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MAN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l77 lab=a}
C {lab_pin.sym} 3180 300 0 0 {name=l78 lab=det_clamp}
C {lab_pin.sym} 3220 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 600 0 0 {name=RCL W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 570 0 0 {name=l81 lab=a}
C {lab_pin.sym} 3200 630 0 0 {name=l82 lab=ad}
C {lab_pin.sym} 3180 600 0 0 {name=l83 lab=vss}
T {RCL W=0.35 L=8: ~8 kohm with the clamp gate: the clamp opens ~1 ns after the follower is taken off the hold} 3240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 900 0 0 {name=MCL L=0.35 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l84 lab=vb}
C {lab_pin.sym} 3180 900 0 0 {name=l85 lab=ad}
C {lab_pin.sym} 3220 930 0 1 {name=l86 lab=g}
C {lab_pin.sym} 3220 900 0 1 {name=l87 lab=vdd}
T {MCL W=24 L=0.35: gate clamp to vb: lvt, ~160 ohm at tt and ~400 ohm at ss 1.62 V -20 C (tone at a clamped gate ~10%, alike on both cells); half the W=48 first cut, so less parasitic on g and more tone reaches the follower} 3260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MDP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 3180 1200 0 0 {name=l89 lab=ad}
C {lab_pin.sym} 3220 1230 0 1 {name=l90 lab=ud}
C {lab_pin.sym} 3220 1200 0 1 {name=l91 lab=vdd}
T {MDP W=2 L=0.15: ud = not ad, drives the dummy in antiphase} 3260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1500 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l92 lab=ud}
C {lab_pin.sym} 3180 1500 0 0 {name=l93 lab=ad}
C {lab_pin.sym} 3220 1530 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3220 1500 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1800 0 0 {name=MCLD L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l96 lab=vb}
C {lab_pin.sym} 3180 1800 0 0 {name=l97 lab=ud}
C {lab_pin.sym} 3220 1830 0 1 {name=l98 lab=vb}
C {lab_pin.sym} 3220 1800 0 1 {name=l99 lab=vdd}
T {MCLD W=20 L=0.35: dummy on the vb side, S=D=vb: takes back most of the clamp channel charge that would land on vb} 3260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MUP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l101 lab=a}
C {lab_pin.sym} 4820 30 0 1 {name=l102 lab=u}
C {lab_pin.sym} 4820 0 0 1 {name=l103 lab=vdd}
T {MUP W=2 L=0.15: u = det_clamp, buffered} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MUN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l104 lab=u}
C {lab_pin.sym} 4780 300 0 0 {name=l105 lab=a}
C {lab_pin.sym} 4820 330 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 600 0 0 {name=RD W=0.69 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4800 570 0 0 {name=l108 lab=u}
C {lab_pin.sym} 4800 630 0 0 {name=l109 lab=m}
C {lab_pin.sym} 4780 600 0 0 {name=l110 lab=vss}
T {RD W=0.69 L=45: RD*CD ~6.5 ns: blanking 7.5-13.4 ns over corners, >= ~4 RB*C of gate recovery; poly and MIM so the two cells' pulses match} 4840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 900 0 0 {name=CD W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4800 870 0 0 {name=l111 lab=m}
C {lab_pin.sym} 4800 930 0 0 {name=l112 lab=vss}
T {CD W=12 L=12: 295 fF} 4840 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1200 0 0 {name=MTHP L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 4780 1200 0 0 {name=l114 lab=m}
C {lab_pin.sym} 4820 1230 0 1 {name=l115 lab=mb}
C {lab_pin.sym} 4820 1200 0 1 {name=l116 lab=vdd}
T {MTHP W=2 L=1: threshold inverter, long devices: low mismatch on the slow RC ramp} 4860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1500 0 0 {name=MTHN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1470 0 1 {name=l117 lab=mb}
C {lab_pin.sym} 4780 1500 0 0 {name=l118 lab=m}
C {lab_pin.sym} 4820 1530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4820 1500 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=MPL1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 6380 0 0 0 {name=l122 lab=u}
C {lab_pin.sym} 6420 30 0 1 {name=l123 lab=pl1}
C {lab_pin.sym} 6420 0 0 1 {name=l124 lab=vdd}
T {MPL1P W=2 L=0.15: pulse = NOR(u, mb): high from the clamp release until m falls through the threshold} 6460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 300 0 0 {name=MPL2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 270 0 1 {name=l125 lab=pl1}
C {lab_pin.sym} 6380 300 0 0 {name=l126 lab=mb}
C {lab_pin.sym} 6420 330 0 1 {name=l127 lab=pulse}
C {lab_pin.sym} 6420 300 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6400 600 0 0 {name=MPL1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 570 0 1 {name=l129 lab=pulse}
C {lab_pin.sym} 6380 600 0 0 {name=l130 lab=u}
C {lab_pin.sym} 6420 630 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 6420 600 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6400 900 0 0 {name=MPL2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 870 0 1 {name=l133 lab=pulse}
C {lab_pin.sym} 6380 900 0 0 {name=l134 lab=mb}
C {lab_pin.sym} 6420 930 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 6420 900 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1200 0 0 {name=MTK1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 6380 1200 0 0 {name=l138 lab=det_rst}
C {lab_pin.sym} 6420 1230 0 1 {name=l139 lab=tk1}
C {lab_pin.sym} 6420 1200 0 1 {name=l140 lab=vdd}
T {MTK1P W=2 L=0.15: trk = NOR(det_rst, pulse): follower on the hold except in reset and blanking} 6460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1500 0 0 {name=MTK2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 1470 0 1 {name=l141 lab=tk1}
C {lab_pin.sym} 6380 1500 0 0 {name=l142 lab=pulse}
C {lab_pin.sym} 6420 1530 0 1 {name=l143 lab=trk}
C {lab_pin.sym} 6420 1500 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6400 1800 0 0 {name=MTK1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 1770 0 1 {name=l145 lab=trk}
C {lab_pin.sym} 6380 1800 0 0 {name=l146 lab=det_rst}
C {lab_pin.sym} 6420 1830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 6420 1800 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6400 2100 0 0 {name=MTK2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 2070 0 1 {name=l149 lab=trk}
C {lab_pin.sym} 6380 2100 0 0 {name=l150 lab=pulse}
C {lab_pin.sym} 6420 2130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 6420 2100 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6400 2400 0 0 {name=MTBP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 2370 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 6380 2400 0 0 {name=l154 lab=trk}
C {lab_pin.sym} 6420 2430 0 1 {name=l155 lab=tkb}
C {lab_pin.sym} 6420 2400 0 1 {name=l156 lab=vdd}
T {MTBP W=1 L=0.15: tkb = not trk} 6460 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 2700 0 0 {name=MTBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 2670 0 1 {name=l157 lab=tkb}
C {lab_pin.sym} 6380 2700 0 0 {name=l158 lab=trk}
C {lab_pin.sym} 6420 2730 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 6420 2700 0 1 {name=l160 lab=vss}
T {Offset trim: the gate bias vb sits below vdb by the trim current times RTR1+RTR2, and the held level follows vb. MA copies iref's diode (W=2 L=1) into a local diode of 135 trim units, so a unit is 1/135 of iref at every corner and the step tracks the resistor corner only. Bit k is 2^k units, each behind its own switch. The outn cell has its os pins tied to 100000.} 8000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 0 0 0 {name=RTR1 W=0.35 L=2.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8000 -30 0 0 {name=l1001 lab=vdb}
C {lab_pin.sym} 8000 30 0 0 {name=l1002 lab=vm}
C {lab_pin.sym} 7980 0 0 0 {name=l1003 lab=vss}
T {RTR1 W=0.35 L=2.7: upper half of the trim resistor; the half-step unit draws from the tap vm, so its step is exactly half a unit's} 8040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8000 300 0 0 {name=RTR2 W=0.35 L=2.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8000 270 0 0 {name=l1004 lab=vm}
C {lab_pin.sym} 8000 330 0 0 {name=l1005 lab=vb}
C {lab_pin.sym} 7980 300 0 0 {name=l1006 lab=vss}
T {RTR2 W=0.35 L=2.7: equal to RTR1; together ~7 kohm: a unit (~72 nA) is ~0.45 mV at the hold at tt, 0.36 mV at ss 85 C} 8040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8000 600 0 0 {name=CVB W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 8000 570 0 0 {name=l1007 lab=vb}
C {lab_pin.sym} 8000 630 0 0 {name=l1008 lab=vss}
T {CVB W=27 L=27: 1.5 pF: vb stays below ~10% of the tone while a gate is clamped; RTR*CVB ~10 ns, so a trial settles inside its cycle} 8040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 900 0 0 {name=MA L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 870 0 1 {name=l1009 lab=pp}
C {lab_pin.sym} 7980 900 0 0 {name=l1010 lab=nbd}
C {lab_pin.sym} 8020 930 0 1 {name=l1011 lab=sa}
C {lab_pin.sym} 8020 900 0 1 {name=l1012 lab=vss}
T {MA W=2 L=1: a copy of iref's diode, 10 uA} 8060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1200 0 0 {name=MSE L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1170 0 1 {name=l1013 lab=sa}
C {lab_pin.sym} 7980 1200 0 0 {name=l1014 lab=det_en}
C {lab_pin.sym} 8020 1230 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 8020 1200 0 1 {name=l1016 lab=vss}
T {MSE W=4 L=0.15: det_en low: trim reference and units off; wide, so it degenerates MA little} 8060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 1500 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1470 0 1 {name=l1017 lab=pp}
C {lab_pin.sym} 7980 1500 0 0 {name=l1018 lab=pp}
C {lab_pin.sym} 8020 1530 0 1 {name=l1019 lab=vdd}
C {lab_pin.sym} 8020 1500 0 1 {name=l1020 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8000 1800 0 0 {name=MP2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1770 0 1 {name=l1021 lab=nb}
C {lab_pin.sym} 7980 1800 0 0 {name=l1022 lab=pp}
C {lab_pin.sym} 8020 1830 0 1 {name=l1023 lab=vdd}
C {lab_pin.sym} 8020 1800 0 1 {name=l1024 lab=vdd}
T {MP1 MP2 W=2 L=1: 1:1 into the local diode} 8060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 2100 0 0 {name=MB L=4 W=1 nf=1 mult=135 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 2070 0 1 {name=l1025 lab=nb}
C {lab_pin.sym} 7980 2100 0 0 {name=l1026 lab=nb}
C {lab_pin.sym} 8020 2130 0 1 {name=l1027 lab=vss}
C {lab_pin.sym} 8020 2100 0 1 {name=l1028 lab=vss}
T {MB W=1 L=4 mult=135: local diode, 135 trim units (drawn as 135 units; one instance with the kit's mult, whose mismatch scales as 135 units' sum). 135 puts the step at 0.25 dB or less at ss 85 C (81 mV tone, 1.46 mV/dB) and keeps 31 steps above 11 mV there} 8060 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 0 0 0 {name=MSW0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l1029 lab=vb}
C {lab_pin.sym} 8980 0 0 0 {name=l1030 lab=os0}
C {lab_pin.sym} 9020 30 0 1 {name=l1031 lab=u0}
C {lab_pin.sym} 9020 0 0 1 {name=l1032 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9000 300 0 0 {name=MU0 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 270 0 1 {name=l1033 lab=u0}
C {lab_pin.sym} 8980 300 0 0 {name=l1034 lab=nb}
C {lab_pin.sym} 9020 330 0 1 {name=l1035 lab=vss}
C {lab_pin.sym} 9020 300 0 1 {name=l1036 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9700 0 0 0 {name=MSW1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9720 -30 0 1 {name=l1037 lab=vb}
C {lab_pin.sym} 9680 0 0 0 {name=l1038 lab=os1}
C {lab_pin.sym} 9720 30 0 1 {name=l1039 lab=u1}
C {lab_pin.sym} 9720 0 0 1 {name=l1040 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9700 300 0 0 {name=MU1 L=4 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9720 270 0 1 {name=l1041 lab=u1}
C {lab_pin.sym} 9680 300 0 0 {name=l1042 lab=nb}
C {lab_pin.sym} 9720 330 0 1 {name=l1043 lab=vss}
C {lab_pin.sym} 9720 300 0 1 {name=l1044 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10400 0 0 0 {name=MSW2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 -30 0 1 {name=l1045 lab=vb}
C {lab_pin.sym} 10380 0 0 0 {name=l1046 lab=os2}
C {lab_pin.sym} 10420 30 0 1 {name=l1047 lab=u2}
C {lab_pin.sym} 10420 0 0 1 {name=l1048 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 10400 300 0 0 {name=MU2 L=4 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10420 270 0 1 {name=l1049 lab=u2}
C {lab_pin.sym} 10380 300 0 0 {name=l1050 lab=nb}
C {lab_pin.sym} 10420 330 0 1 {name=l1051 lab=vss}
C {lab_pin.sym} 10420 300 0 1 {name=l1052 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 11100 0 0 0 {name=MSW3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11120 -30 0 1 {name=l1053 lab=vb}
C {lab_pin.sym} 11080 0 0 0 {name=l1054 lab=os3}
C {lab_pin.sym} 11120 30 0 1 {name=l1055 lab=u3}
C {lab_pin.sym} 11120 0 0 1 {name=l1056 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 11100 300 0 0 {name=MU3 L=4 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11120 270 0 1 {name=l1057 lab=u3}
C {lab_pin.sym} 11080 300 0 0 {name=l1058 lab=nb}
C {lab_pin.sym} 11120 330 0 1 {name=l1059 lab=vss}
C {lab_pin.sym} 11120 300 0 1 {name=l1060 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 11800 0 0 0 {name=MSW4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11820 -30 0 1 {name=l1061 lab=vb}
C {lab_pin.sym} 11780 0 0 0 {name=l1062 lab=os4}
C {lab_pin.sym} 11820 30 0 1 {name=l1063 lab=u4}
C {lab_pin.sym} 11820 0 0 1 {name=l1064 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 11800 300 0 0 {name=MU4 L=4 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11820 270 0 1 {name=l1065 lab=u4}
C {lab_pin.sym} 11780 300 0 0 {name=l1066 lab=nb}
C {lab_pin.sym} 11820 330 0 1 {name=l1067 lab=vss}
C {lab_pin.sym} 11820 300 0 1 {name=l1068 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 12500 0 0 0 {name=MSW5 L=0.15 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12520 -30 0 1 {name=l1069 lab=vb}
C {lab_pin.sym} 12480 0 0 0 {name=l1070 lab=os5}
C {lab_pin.sym} 12520 30 0 1 {name=l1071 lab=u5}
C {lab_pin.sym} 12520 0 0 1 {name=l1072 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 12500 300 0 0 {name=MU5 L=4 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12520 270 0 1 {name=l1073 lab=u5}
C {lab_pin.sym} 12480 300 0 0 {name=l1074 lab=nb}
C {lab_pin.sym} 12520 330 0 1 {name=l1075 lab=vss}
C {lab_pin.sym} 12520 300 0 1 {name=l1076 lab=vss}
T {MSWk, MUk mult=2^(k): one switch per unit, in its drain (each bit one instance with the kit's mult; drawn as separate units). Each carries one unit's current and sees the same drop, so a bit weighs its unit count at every corner} 9060 -80 0 0 0.2 0.2 {}
T {MU W=1 L=4: trim unit, ~72 nA, moderate inversion, ~4.4% current sigma. Larger units mismatch less but their gates (200 units with the diode) no longer charge from det_en before the second zero strobe at ss -20 C} 9060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 13400 600 0 0 {name=MSH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13420 570 0 1 {name=l1077 lab=vm}
C {lab_pin.sym} 13380 600 0 0 {name=l1078 lab=a}
C {lab_pin.sym} 13420 630 0 1 {name=l1079 lab=uh1}
C {lab_pin.sym} 13420 600 0 1 {name=l1080 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 13400 900 0 0 {name=MSH2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13420 870 0 1 {name=l1081 lab=uh1}
C {lab_pin.sym} 13380 900 0 0 {name=l1082 lab=oshalf}
C {lab_pin.sym} 13420 930 0 1 {name=l1083 lab=uh}
C {lab_pin.sym} 13420 900 0 1 {name=l1084 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 13400 1200 0 0 {name=MUH L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 13420 1170 0 1 {name=l1085 lab=uh}
C {lab_pin.sym} 13380 1200 0 0 {name=l1086 lab=nb}
C {lab_pin.sym} 13420 1230 0 1 {name=l1087 lab=vss}
C {lab_pin.sym} 13420 1200 0 1 {name=l1088 lab=vss}
T {MSH1 MSH2 MUH: one trim unit from the tap vm, on with oshalf while the gates are released (a = not det_clamp): half a step. The zeroing keeps the largest code that the comparator accepts, so it leaves the outp detector up to one step high; half a step during the search centres that residue. oshalf is tied high on the outp cell only.} 13460 580 0 0 0.2 0.2 {}
