* pkdet_tb: block bench for the peak detector pair, loaded by the comparator.
*
* Run from the project root after `make netlists`:  ngspice -b benches/blocks/pkdet_tb.sp
* Corner: the .lib section, vd and .temp below (tt 1.8 V 27 C; ss 1.62 V -20 C and 85 C;
* ff 1.98 V -20 C). Mismatch: section tt_mm and `.option seed=N`, one run per N.
* phi sets the tone phase against the control edges (the tone is coherent with the
* 20 MHz clock, so each phase is one fixed case); the runs here used 0, 90, 180, 270.
*
* Circuit: two pkdet cells, xp on outp (DUT, amplitude ap, swept) and xn on outn
* (reference, 90 mV, antiphase), their holds into a strongarm as in the product.
* Bias lines made elsewhere in the product are ideal stand-ins here:
*   vdb: fdb*vdd through 10 kohm with a 2 pF MIM decoupling cap (the kit-resistor divider);
*   nbd: 10 uA into a diode-connected nfet_01v8 W=2 L=1 (the bias mirror's line).
* LNA outputs: a tone EMF through 350 ohm into a 200 fF MIM load, DC 1.3 V (outp) and
* 1.1 V (outn); outn's DC steps -200 mV at 600 ns, when the trial bit is applied (design review, DR1).
* Control: the controller's sequence (start 4 cycles, zero 4 x 2, one trim trial of 5
* cycles, then finish), ideal waveforms through sky130_fd_sc_hd__buf_2 cells.
*   0-150 ns en, clamp, rst | 150-200 clamp | 200-600 zero: clamp, strobes at 250..550
*   600-700 c0 c1: clamp, rst | 700-750 c2: clamp | 750-800 c3: track | 800-850 c4: strobe
*   850- finish: all low.  Long-track runs (long=1): track 750-950 ns, no strobe, and the
*   DUT tone stops at 880 ns (droop).
*
* Prints (mV unless named otherwise; hold levels in V; "hold" averaged over the last
* tone period before the instant named):
*   hold_ns_v      DUT hold with no tone at the gate (zero phase, 249 ns)
*   dzero_mv       xp - xn hold difference at no tone (zero phase, 249 ns): pair offset
*   hold_rst_v     DUT hold in reset (c1, 699 ns); rep level
*   hold_v_a<ap>   DUT hold at the trial strobe (800 ns) for DUT amplitude ap (mV at the EMF)
*   d_mv_a<ap>     xp - xn at the strobe instant for that ap (xn at 90 mV)
*   slope_mv_per_mv  (hold(101) - hold(80.2)) / 20.8 mV: held level per mV of output swing
*   d1db_mv        hold(101) - hold(90): one dB step around 90 mV on one detector
*   ripple_mv      p-p of xp - xn over the last 5 ns before the strobe (ap = 101)
*   settle_mv_<t>  long track, ap = 101: xp - xn at t ns after the clamp release
*   slew_after_tone_mv_per_ns  fall of the DUT follower node in the first 2.5 ns after its
*                  tone stops (bleed less the follower's residual current)
*   bleed_ua       the bleed current (tracking, no tone); droop = bleed / hold network C
*   idet_ua        one detector's supply current, enabled, no tone; ioff_dc_ua with det_en low
*   cin_off_ff     input capacitance of one pkdet, det_en low (after done), 400 MHz and 2.45 GHz
*   rin_off_kohm   its parallel resistance at the same frequencies
*   k_track        |v(g)/v(in)| tracking (clamp open) at 400 MHz; k_clamped with clamp closed

.param vd=1.8
.param fdb=0.7
.param phi=0
.temp 27
.option num_threads=1 seed=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/pkdet.spice
.include build/netlist/strongarm.spice

Vdd vdd 0 {vd}
Vddp vddp 0 {vd}
Vddn vddn 0 {vd}

* ---- bias stand-ins (made elsewhere in the product)
Vdbs vdbs 0 {fdb*vd}
Rdb vdbs vdb 10k
XCdb vdb 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
Inbd vdd nbd 10u
XMnbd nbd nbd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- LNA output stand-ins
* amplitudes (V at the EMF) and the tone gate for the droop run
Vap ap 0 90m
Van an 0 90m
Vlong long 0 0
Vtg tg 0 PWL(0 1 880n 1 881n 0)
Vdcn dcn 0 PWL(0 1.1 600n 1.1 600.2n 0.9)
Bsp sp 0 V = 1.3 + v(ap)*(1 - v(long)*(1 - v(tg)))*sin(2*pi*400e6*time + {phi*pi/180})
Bsn sn 0 V = v(dcn) - v(an)*sin(2*pi*400e6*time + {phi*pi/180})
Vacp sp2 sp DC 0 AC 1
Rop sp2 outp 350
Ron sn outn 350
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
Vmeas outp inp_det 0

* ---- control: sequence waveforms, long-track variants, forced levels for the AC runs
Vkf kf 0 1
Vfen fen 0 0
Vfcl fcl 0 0
Ven s_en 0 PWL(0 1 850n 1 850.2n 0)
Vcl s_cl 0 PWL(0 1 750n 1 750.2n 0)
Vrs s_rs 0 PWL(0 1 150n 1 150.2n 0 600n 0 600.2n 1 700n 1 700.2n 0)
Vck s_ck 0 PWL(0 0 250n 0 250.2n 1 300n 1 300.2n 0 350n 0 350.2n 1 400n 1 400.2n 0
+ 450n 0 450.2n 1 500n 1 500.2n 0 550n 0 550.2n 1 600n 1 600.2n 0 800n 0 800.2n 1 850n 1 850.2n 0)
Ven2 s_en2 0 PWL(0 1 950n 1 950.2n 0)
Benb en_b 0 V = {vd}*(v(kf)*((1-v(long))*v(s_en) + v(long)*v(s_en2)) + (1-v(kf))*v(fen))
Bclb cl_b 0 V = {vd}*(v(kf)*v(s_cl) + (1-v(kf))*v(fcl))
Brsb rs_b 0 V = {vd}*v(kf)*v(s_rs)
Bckb ck_b 0 V = {vd}*v(kf)*(1-v(long))*v(s_ck)
Xben en_b 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
Xbcl cl_b 0 0 vdd vdd det_clamp sky130_fd_sc_hd__buf_2
Xbrs rs_b 0 0 vdd vdd det_rst sky130_fd_sc_hd__buf_2
Xbck ck_b 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vo3 os3 0 {vd}
Vo2 os2 0 0
Vo1 os1 0 0
Vo0 os0 0 0

* ---- the pair and its comparator
Xp vddp 0 inp_det hp vdb nbd det_en det_clamp det_rst pkdet
Xn vddn 0 outn hn vdb nbd det_en det_clamp det_rst pkdet
Xsa vdd 0 hp hn clk os3 os2 os1 os0 cmpo strongarm
Xbo cmpo 0 0 vdd vdd cmpob sky130_fd_sc_hd__buf_2
.ic v(xsa.srq)=0 v(xsa.srqn)={vd}
.save v(hp) v(hn) v(xp.g) v(xp.hi) v(outp) i(vddp) i(vmeas)

.control
* ---------- amplitude sweep, one trial each
compose amps values 0 30m 60m 80.2m 90m 101m 113.3m
let hold = vector(7)
let i = 0
while i < 7
  let a = amps[i]
  alter vap dc = a
  tran 0.05n 900n
  let dd = v(hp) - v(hn)
  meas tran hs avg v(hp) from=797.5n to=800n
  meas tran ds find dd at=799.9n
  let hold[i] = hs
  let amv = a*1000
  echo "hold_v_a$&amv = $&hs"
  let dsm = ds*1000
  echo "d_mv_a$&amv = $&dsm"
  if i = 4
    meas tran hns avg v(hp) from=246.5n to=249n
    meas tran hnn avg v(hn) from=246.5n to=249n
    meas tran hrst avg v(hp) from=696.5n to=699n
    meas tran ien avg i(vddp) from=200n to=245n
    let dz = (hns - hnn)*1000
    let ie = -ien*1e6
    echo "hold_ns_v = $&hns"
    echo "dzero_mv = $&dz"
    echo "hold_rst_v = $&hrst"
    echo "idet_ua = $&ie"
  end
  if i = 5
    meas tran rmax max dd from=795n to=800n
    meas tran rmin min dd from=795n to=800n
    let rip = (rmax - rmin)*1000
    echo "ripple_mv = $&rip"
  end
  destroy
  let i = i + 1
end
let slope = (hold[5] - hold[3])/20.8m
let d1db = (hold[5] - hold[4])*1000
echo "slope_mv_per_mv = $&slope"
echo "d1db_mv = $&d1db"

* ---------- long track: settling of the pair difference, then droop
alter vap dc = 101m
alter vlong dc = 1
tran 0.05n 960n
let dd = v(hp) - v(hn)
foreach tr 30 40 50 100 125
  let t2 = 750n + $tr*1n
  let t1 = t2 - 2.5n
  meas tran st avg dd from=$&t1 to=$&t2
  let stm = st*1000
  echo "settle_mv_$tr = $&stm"
end
meas tran h1 avg v(xp.hi) from=880n to=882.5n
meas tran h2 avg v(xp.hi) from=882.5n to=885n
let dr = (h1 - h2)*1000/2.5
echo "slew_after_tone_mv_per_ns = $&dr"
destroy
alter vlong dc = 0

* ---------- small-signal: off state (after done), tracking, clamped
alter vkf dc = 0
alter vfen dc = 0
alter vfcl dc = 0
op
let ioffdc = -i(vddp)*1e6
echo "ioff_dc_ua = $&ioffdc"
destroy
foreach f 400Meg 2.45G
  ac lin 1 $f $f
  let y = i(vmeas)/v(outp)
  let cin = imag(y)/(2*pi*frequency)*1e15
  let rin = 1/real(y)/1000
  echo "cin_off_ff_$f = $&cin"
  echo "rin_off_kohm_$f = $&rin"
  destroy
end
alter vfen dc = 1
op
let ib = @m.xp.xmb1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "bleed_ua = $&ib"
destroy
ac lin 1 400Meg 400Meg
let k = abs(v(xp.g)/v(outp))
echo "k_track = $&k"
destroy
alter vfcl dc = 1
ac lin 1 400Meg 400Meg
let k = abs(v(xp.g)/v(outp))
echo "k_clamped = $&k"
.endc
.end
