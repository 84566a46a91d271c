* pkdet_tb: peak detector pair with its offset trim, loaded by the comparator

* Run by `make blocks`, which writes build/blocks/corners.lib from $PDK_ROOT. The corner
* is a section of that file (tt_mm with a seed for mismatch), with vd and .temp set to
* match; amp is the tone that the whole circuit gives each detector at that corner (98m tt,
* 110m ss_cold, 81m ss_hot, 116m ff_cold); phi is the tone phase against the control edges
* in degrees.
.param vd=1.8
.param fdb=0.7
.param amp=98m
.param phi=0
.temp 27
.option num_threads=1 seed=1
.lib build/blocks/corners.lib tt
.lib build/blocks/corners.lib cells
.include build/netlist/pkdet.spice
.include build/netlist/strongarm.spice

Vdd vdd 0 {vd}
Vddp vddp 0 {vd}

* bias lines made by bias_mirror in the product
Vdbs vdbs 0 {fdb*vd}
Rdb vdbs vdb 10k
XCdb vdb 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
Inbd vdd nbd 10u
XMnbd nbd nbd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LNA outputs: the tone EMF through 350 ohm into 200 fF; outn's DC steps when the trial bit is set
Vap ap 0 {amp}
Van an 0 {amp}
Vlong long 0 0
Vtg tg 0 PWL(0 1 1030n 1 1031n 0)
Vdcn dcn 0 PWL(0 1.1 700n 1.1 700.2n 0.9)
Bsp sp 0 V = 1.3 + v(ap)*(1 - v(long)*(1 - v(tg)))*sin(2*pi*400e6*time + {phi*pi/180})
Bsn sn 0 V = v(dcn) - v(an)*sin(2*pi*400e6*time + {phi*pi/180})
Vacp sp2 sp DC 0 AC 1
Rop sp2 outp 350
Ron sn outn 350
XCLp outp 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
XCLn outn 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
Vmeas outp inp_det 0

* controller sequence through kit buffers
* 0-150 ns start (holds reset), 150-200 holds released, 200-700 zero (strobes at 250..650),
* 700-800 trial (clamped, reset), 800-850 clamp released, 850-950 track, 950-1000 strobe,
* then finish; long=1 tracks from 850 to 1100 ns with no strobe and stops the tone at 1030 ns;
* cold=1 raises det_en at 1 ns instead of starting from the powered operating point
Vkf kf 0 1
Vcold cold 0 0
Vfen fen 0 0
Vfcl fcl 0 0
Ven s_en 0 PWL(0 1 1000n 1 1000.2n 0)
Venc s_enc 0 PWL(0 0 1n 0 1.2n 1 1000n 1 1000.2n 0)
Vcl s_cl 0 PWL(0 1 800n 1 800.2n 0)
Vrs s_rs 0 PWL(0 1 150n 1 150.2n 0 700n 0 700.2n 1 850n 1 850.2n 0)
Vck s_ck 0 PWL(0 0 250n 0 250.2n 1 300n 1 300.2n 0 350n 0 350.2n 1 400n 1 400.2n 0
+ 450n 0 450.2n 1 500n 1 500.2n 0 550n 0 550.2n 1 600n 1 600.2n 0 650n 0 650.2n 1 700n 1 700.2n 0
+ 950n 0 950.2n 1 1000n 1 1000.2n 0)
Ven2 s_en2 0 PWL(0 1 1100n 1 1100.2n 0)
Benb en_b 0 V = {vd}*(v(kf)*((1-v(long))*((1-v(cold))*v(s_en) + v(cold)*v(s_enc)) +
+ v(long)*v(s_en2)) + (1-v(kf))*v(fen))
Bclb cl_b 0 V = {vd}*(v(kf)*v(s_cl) + (1-v(kf))*v(fcl))
Brsb rs_b 0 V = {vd}*v(kf)*v(s_rs)
Bckb ck_b 0 V = {vd}*v(kf)*(1-v(long))*v(s_ck)
Xben en_b 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
Xbcl cl_b 0 0 vdd vdd det_clamp sky130_fd_sc_hd__buf_2
Xbrs rs_b 0 0 vdd vdd det_rst sky130_fd_sc_hd__buf_2
Xbck ck_b 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* offset trim code of the outp detector; the outn detector is fixed at 100000
Vo5 os5 0 {vd}
Vo4 os4 0 0
Vo3 os3 0 0
Vo2 os2 0 0
Vo1 os1 0 0
Vo0 os0 0 0
Voh oshalf 0 {vd}

* the pair and its comparator
Xp vddp 0 inp_det hp vdb nbd det_en det_clamp det_rst os5 os4 os3 os2 os1 os0 oshalf pkdet
Xn vdd 0 outn hn vdb nbd det_en det_clamp det_rst vdd 0 0 0 0 0 0 pkdet
Xsa vdd 0 hp hn clk cmpo strongarm
Xbo cmpo 0 0 vdd vdd cmpob sky130_fd_sc_hd__buf_2
.ic v(xsa.srq)=0 v(xsa.srqn)={vd}
.save v(hp) v(hn) v(xp.g) v(xp.hi) v(outp) i(vddp) i(vmeas)

.control
let vdd = @vdd[dc]
let amp = @vap[dc]

* trim codes: held difference at the last zero strobe, no tone
alter vap dc = 0
alter van dc = 0
compose codes values 0 1 2 4 8 16 31 32 63
let dcode = vector(9)
let i = 0
while i < 9
  let c = codes[i]
  echo "code $&c"
  alter vo5 dc = vdd*floor(c/32)
  alter vo4 dc = vdd*(floor(c/16) - 2*floor(c/32))
  alter vo3 dc = vdd*(floor(c/8) - 2*floor(c/16))
  alter vo2 dc = vdd*(floor(c/4) - 2*floor(c/8))
  alter vo1 dc = vdd*(floor(c/2) - 2*floor(c/4))
  alter vo0 dc = vdd*(c - 2*floor(c/2))
  tran 0.1n 660n
  let dd = v(hp) - v(hn)
  meas tran dz find dd at=649.9n
  let dcode[i] = dz*1000
  if c = 32
    meas tran hz1 find v(hp) at=249.9n
    meas tran hz5 find v(hp) at=649.9n
    meas tran hns avg v(hp) from=640n to=650n
    let settle = (hz5 - hz1)*1000
    echo "hold_ns_v = $&hns"
    let dzmid = dcode[i]
    echo "dzero_mv = $&dzmid"
    echo "zero_settle_mv = $&settle"
  end
  destroy
  let i = i + 1
end

* range, step and bit weights (bit k at index k + 1, bit 5 at index 7)
let tmin = dcode[8] - dcode[7]
let tmax = dcode[0] - dcode[7]
let tstep = (dcode[0] - dcode[8])/63
echo "trim_min_mv = $&tmin"
echo "trim_max_mv = $&tmax"
echo "trim_step_mv = $&tstep"
let k = 0
while k < 6
  let wk = (dcode[0] - dcode[k + 1 + floor(k/5)])/tstep
  echo "bit_lsb_$&k = $&wk"
  let k = k + 1
end
let smid = dcode[6] - dcode[7]
echo "step_31_32_mv = $&smid"

* Start codes 0 and 63 cold and compare them at the second zero strobe (350 ns after det_en),
* where a trial is 16 steps from mid code: the trim current charges the unit gates from zero.
alter vcold dc = 1
let dcold = vector(4)
let i = 0
while i < 2
  let c = 63*i
  echo "cold start, code $&c"
  alter vo5 dc = vdd*i
  alter vo4 dc = vdd*i
  alter vo3 dc = vdd*i
  alter vo2 dc = vdd*i
  alter vo1 dc = vdd*i
  alter vo0 dc = vdd*i
  tran 0.1n 660n
  let dd = v(hp) - v(hn)
  meas tran dl find dd at=349.9n
  meas tran dz find dd at=649.9n
  let dcold[2*i] = dl*1000
  let dcold[2*i + 1] = dz*1000
  destroy
  let i = i + 1
end
alter vcold dc = 0
let lag = 16*(1 - (dcold[0] - dcold[2])/(dcold[1] - dcold[3]))
echo "trim_lag_lsb = $&lag"

* Measure the half step in one trial each, no tone: mid code with oshalf high, mid code
* with it low, and code 33 with it low. half_lsb is in steps of the zero phase, half_unit
* in the trial's own step, because a trial passes vb to the hold a few percent weaker.
alter vo5 dc = vdd
alter vo4 dc = 0
alter vo3 dc = 0
alter vo2 dc = 0
alter vo1 dc = 0
let dhalf = vector(3)
let i = 0
while i < 3
  echo "half step, trial $&i"
  alter voh dc = vdd*floor(1/(i + 1))
  alter vo0 dc = vdd*floor(i/2)
  tran 0.1n 1000n
  let dd = v(hp) - v(hn)
  meas tran dh avg dd from=945n to=950n
  let dhalf[i] = dh*1000
  destroy
  let i = i + 1
end
alter voh dc = vdd
alter vo0 dc = 0
let hlsb = (dhalf[1] - dhalf[0])/tstep
let hunit = (dhalf[1] - dhalf[0])/(dhalf[1] - dhalf[2])
echo "half_lsb = $&hlsb"
echo "half_unit = $&hunit"
alter van dc = amp

* held level against tone amplitude, 1 dB either side of amp: one trial each, outn at amp
let amps = vector(3)
let amps[0] = amp/1.122018
let amps[1] = amp
let amps[2] = amp*1.122018
let hold = vector(3)
let i = 0
while i < 3
  alter vap dc = amps[i]
  tran 0.1n 1000n
  let dd = v(hp) - v(hn)
  meas tran hs avg v(hp) from=947.5n to=950n
  meas tran ds find dd at=949.9n
  let hold[i] = hs
  let dsm = ds*1000
  echo "d_mv_$&i = $&dsm"
  if i = 2
    meas tran rmax max dd from=945n to=950n
    meas tran rmin min dd from=945n to=950n
    let rip = (rmax - rmin)*1000
    echo "ripple_mv = $&rip"
    meas tran gf avg v(xp.g) from=847.5n to=850n
    meas tran gtk avg v(xp.g) from=947.5n to=950n
    let gres = (gf - gtk)*1000
    echo "gate_residue_mv = $&gres"
  end
  destroy
  let i = i + 1
end
let slope = (hold[2] - hold[0])/(amps[2] - amps[0])
let d1db = (hold[2] - hold[1])*1000
let sdb = tstep/d1db
echo "slope_mv_per_mv = $&slope"
echo "d1db_mv = $&d1db"
echo "step_db = $&sdb"

* long track: the pair difference against time after the holds are released, then droop
alter vap dc = amps[2]
alter vlong dc = 1
tran 0.1n 1100n
let dd = v(hp) - v(hn)
foreach tr 25 50 75 100 150
  let t2 = 850n + $tr*1n
  let t1 = t2 - 2.5n
  meas tran st avg dd from=$&t1 to=$&t2
  let stm = st*1000
  echo "settle_mv_$tr = $&stm"
end
meas tran h1 avg v(xp.hi) from=1030n to=1032.5n
meas tran h2 avg v(xp.hi) from=1032.5n to=1035n
let dr = (h1 - h2)*1000/2.5
echo "droop_mv_per_ns = $&dr"
destroy
alter vlong dc = 0

* small signal: off (after done), tracking, clamped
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
let itr = @m.xp.xma.msky130_fd_pr__nfet_01v8[id]*1e6
let ion = -i(vddp)*1e6
echo "bleed_ua = $&ib"
echo "trim_reference_ua = $&itr"
echo "idet_ua = $&ion"
destroy
ac lin 1 400Meg 400Meg
let y = i(vmeas)/v(outp)
let cin = imag(y)/(2*pi*frequency)*1e15
let rin = 1/real(y)/1000
let k = abs(v(xp.g)/v(outp))
echo "cin_on_ff = $&cin"
echo "rin_on_kohm = $&rin"
echo "k_track = $&k"
destroy
alter vfcl dc = 1
ac lin 1 400Meg 400Meg
let k = abs(v(xp.g)/v(outp))
echo "k_clamped = $&k"
.endc
.end
