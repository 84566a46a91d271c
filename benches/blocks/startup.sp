* startup: bias start-up of lna_analog at enable

* Run by `make blocks`, which writes build/blocks/corners.lib from $PDK_ROOT. The corner
* is a section of that file, with vd and .temp set to match.
.param vd=1.8
.temp 27
.option num_threads=1
.lib build/blocks/corners.lib tt
.lib build/blocks/corners.lib cells
.include build/netlist/lna_core.spice
.include build/netlist/lna_input.spice
.include build/netlist/bias_mirror.spice
.include build/netlist/trim_dac.spice
.include build/netlist/pkdet.spice
.include build/netlist/strongarm.spice
.include spice/lna_analog.spice

* supplies: the amplifier's own for its current, another for the buffers
Vdd vdd 0 {vd}
Vddd vddd 0 {vd}
Iref vdd iref 10u

* tone: -25 dBm available, as in the calibration bench
Vtone src 0 SIN(0 35.57m 400meg 0 0 0)
Rs src rfin 50
Cloadp outp 0 200f
Cloadn outn 0 200f

* controller sequence: en at 100 ns, det_en two clock periods later, holds reset for three
* more; vop high gives the settled levels for the operating point
Vop vop 0 0
Ven s_en 0 PWL(0 0 100n 0 100.2n 1)
Vden s_den 0 PWL(0 0 200n 0 200.1n 1)
Vrs s_rs 0 PWL(0 1 350n 1 350.1n 0)
Benb en_b 0 V = {vd}*max(v(s_en), v(vop))
Bdenb den_b 0 V = {vd}*max(v(s_den), v(vop))
Brsb rs_b 0 V = {vd}*v(s_rs)*(1 - v(vop))
Xben en_b 0 0 vddd vddd en_a sky130_fd_sc_hd__buf_4
Xbden den_b 0 0 vddd vddd det_en sky130_fd_sc_hd__buf_4
Xbrs rs_b 0 0 vddd vddd det_rst sky130_fd_sc_hd__buf_4
Xbcl vddd 0 0 vddd vddd det_clamp sky130_fd_sc_hd__buf_4
Xbck 0 0 0 vddd vddd cmp_clk sky130_fd_sc_hd__buf_4
Cen en_a 0 10f
Cden det_en 0 15f
Crs det_rst 0 15f
Ccl det_clamp 0 15f
Cck cmp_clk 0 10f

* trim code at reset, 10000
Vc4 code4 0 {vd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

* the amplifier; its offset trim pins (second line) at mid code, the top pin high
Xa vdd 0 rfin outp outn iref en_a code4 code3 code2 code1 code0
+ vdd 0 0 0 0 0
+ det_en det_clamp det_rst cmp_clk cmp_out lna_analog
.ic v(xa.xcmp.srq)=0 v(xa.xcmp.srqn)={vd}
.save i(vdd) v(xa.holdp) v(xa.holdn) v(en_a) v(outn) v(outp) v(iref) v(xa.vbcg) v(xa.vcascg)
+ v(xa.vcascs) v(xa.vbcs) v(xa.pb) v(xa.vdb) v(xa.gcs)

.control
let vdd = @vdd[dc]
let ten = 100n
let tend = 900n
let period = 2.5n
let dt = 100p

* operating point at codes 16 and 31, with the settled controls
alter vop dc = 1
compose codes values 16 31
let dc_v = vector(14)
let dc_ma = vector(2)
let k = 0
while k < 2
  let c = codes[k]
  alter vc4 dc = vdd*floor(c/16)
  alter vc3 dc = vdd*(floor(c/8) - 2*floor(c/16))
  alter vc2 dc = vdd*(floor(c/4) - 2*floor(c/8))
  alter vc1 dc = vdd*(floor(c/2) - 2*floor(c/4))
  alter vc0 dc = vdd*(c - 2*floor(c/2))
  echo "startup: operating point at code $&c"
  op
  let dc_ma[k] = -i(vdd)*1000
  let dc_v[7*k] = v(xa.vbcg)
  let dc_v[7*k + 1] = v(xa.vcascg)
  let dc_v[7*k + 2] = v(xa.vcascs)
  let dc_v[7*k + 3] = v(xa.vbcs)
  let dc_v[7*k + 4] = v(xa.pb)
  let dc_v[7*k + 5] = v(xa.vdb)
  let dc_v[7*k + 6] = v(iref)
  destroy
  let k = k + 1
end
alter vc4 dc = vdd
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vop dc = 0

* start-up at code 16
echo "startup: transient to $&tend s"
tran $&dt $&tend 0 $&dt
linearize
let idd = -i(vdd)*1000
let held = (v(xa.holdp) - v(xa.holdn))*1000

* average over each tone period from en to the end
* The tone moves the supply current by more than 1% within a period, so both figures and
* the peak are taken from the period averages.
let per = floor(period/dt + 0.5)
let np = floor((tend - ten)/period + 0.5)
let ia = vector(np)
let ha = vector(np)
let n0 = floor(ten/dt + 0.5)
let j = 0
while j < np
  let lo = n0 + j*per
  let hi = lo + per - 1
  let ia[j] = mean(idd[lo,hi])
  let ha[j] = mean(held[lo,hi])
  let j = j + 1
end
let ifinal = ia[np - 1]
let hfinal = ha[np - 1]
let ipeak = vecmax(ia)

* last period outside each band, counted from en to the end of that period
let ts_i = 0
let ts_h = 0
let j = 0
while j < np
  if abs(ia[j] - ifinal) > 0.01*ifinal
    let ts_i = (j + 1)*period*1e9
  end
  if abs(ha[j] - hfinal) > 0.1
    let ts_h = (j + 1)*period*1e9
  end
  let j = j + 1
end
echo "i_peak_ma = $&ipeak"
echo "i_final_ma = $&ifinal"
echo "t_settle_i_ns = $&ts_i"
echo "t_settle_held_ns = $&ts_h"
echo "held_final_mv = $&hfinal"

* held difference at the earliest first zero strobe
* The holds are released 250 ns after en, and the first strobe comes 50 ns later at the
* earliest, so this is the error that the zeroing sees.
let js = floor(300n/period + 0.5) - 1
let hs = ha[js] - hfinal
echo "held_err_strobe_mv = $&hs"

* settled operating point at codes 16 and 31
let vbcg = dc_v[0]
let vcascg = dc_v[1]
let vcascs = dc_v[2]
let vbcs = dc_v[3]
let pb = dc_v[4]
let vdb = dc_v[5]
let iref = dc_v[6]
let idd_dc = dc_ma[0]
echo "vbcg_v = $&vbcg"
echo "vcascg_v = $&vcascg"
echo "vcascs_v = $&vcascs"
echo "vbcs_v = $&vbcs"
echo "pb_v = $&pb"
echo "vdb_v = $&vdb"
echo "iref_v = $&iref"
echo "idd_dc_ma = $&idd_dc"
let vbcg_31 = dc_v[7]
let vcascg_31 = dc_v[8]
let vcascs_31 = dc_v[9]
let vbcs_31 = dc_v[10]
let pb_31 = dc_v[11]
let vdb_31 = dc_v[12]
let iref_31 = dc_v[13]
let idd_dc_31 = dc_ma[1]
echo "vbcg_31_v = $&vbcg_31"
echo "vcascg_31_v = $&vcascg_31"
echo "vcascs_31_v = $&vcascs_31"
echo "vbcs_31_v = $&vbcs_31"
echo "pb_31_v = $&pb_31"
echo "vdb_31_v = $&vdb_31"
echo "iref_31_v = $&iref_31"
echo "idd_dc_31_ma = $&idd_dc_31"
.endc
.end
