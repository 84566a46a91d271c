* strongarm_tb: block bench for the StrongARM comparator with its 4-bit offset trim.
*
* Run from the project root after `make netlists`:  ngspice -b benches/blocks/strongarm_tb.sp
* Corner: the .lib section, vd and .temp below (tt 1.8 V 27 C; ss 1.62 V -20 C and 85 C;
* ff 1.98 V -20 C). Mismatch: section tt_mm and `.option seed=N`, one run per N; with
* MC=1 only the thresholds of codes 7, 8 and 9 are measured.
*
* Sources. Each input comes from an ideal DC source through 6 kohm into a 0.4 pF MIM cap:
* a stand-in for the last stage of the pkdet hold network (RF2, CH), which the comparator
* loads in the product, so its kickback is seen as it will be. clk comes from an ideal
* pulse through a sky130_fd_sc_hd__buf_2 (the controller's buffer); out drives a buf_2.
* The os bits are ideal DC levels (in the product, buffered controller outputs, static
* during a decision).
*
* Prints:
*   th_mv_code<k>   input-referred threshold (inp - inn at which out flips) for code k,
*                   by bisection, 12 steps of one decision each from a fresh precharge
*   trim_step_mv    (th(15) - th(0)) / 15;  trim_min_mv, trim_max_mv: th(0), th(15)
*   trim_monotonic  1 if th rises with every code step
*   tdec_p_ns       clk (50%) to out (50%) for inp - inn = th(8) + 0.5 mV (out 0 -> 1)
*   tdec_n_ns       clk (50%) to the latch node x (50%) for inp - inn = th(8) - 0.5 mV
*                   (out stays 0; the SR latch and inverter add ~0.1 ns)
*   res_ok_p/_n     1 if the +0.5 mV (out = 1) and -0.5 mV (out = 0) decisions are right
*   kick_mv         common-mode step on the inputs at the strobe (0.4 pF + 6 kohm source)
*   iavg_ua         supply current of the comparator clocked at 20 MHz (clk high 50 ns)

.param vd=1.8
.param vcm=0.56
.param MC=0
.csparam mc={MC}
.temp 27
.option num_threads=1 seed=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/strongarm.spice

Vdd vdd 0 {vd}
* comparator supply on its own source, for its current
Vdda vdda 0 {vd}
Vp srcp 0 {vcm}
Vn srcn 0 {vcm}
Rsp srcp inp 6k
Rsn srcn inn 6k
XCHP inp 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCHN inn 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
* clk: first rising edge at 20 ns, 20 MHz, 200 ps edges, through the kit buffer
Vck ck0 0 PULSE(0 {vd} 20n 200p 200p 49.8n 100n)
Xbck ck0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vo3 os3 0 {vd}
Vo2 os2 0 0
Vo1 os1 0 0
Vo0 os0 0 0
Xdut vdda 0 inp inn clk os3 os2 os1 os0 out strongarm
Xbo out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
.ic v(xdut.srq)=0 v(xdut.srqn)={vd}
.save v(xdut.x) v(xdut.y) v(clk) v(out) v(inp) v(inn) i(vdda)

.control
let vdd = @vdd[dc]
let vcm = @vp[dc]
if mc = 0
  let codes = vector(16)
else
  compose codes values 7 8 9
end
let ncode = length(codes)
let th = vector(ncode)
let ic = 0
while ic < ncode
  let code = codes[ic]
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alter vo3 dc = vdd*b3
  alter vo2 dc = vdd*b2
  alter vo1 dc = vdd*b1
  alter vo0 dc = vdd*b0
  let lo = -20e-3
  let hi = 20e-3
  let k = 0
  while k < 12
    let mid = (lo+hi)/2
    alter vp dc = vcm + mid/2
    alter vn dc = vcm - mid/2
    tran 0.05n 50n
    let d = v(xdut.y)-v(xdut.x)
    meas tran dd find d at=45n
    if dd > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let k = k + 1
  end
  let th[ic] = (lo+hi)/2*1000
  let thv = th[ic]
  echo "th_mv_code$&code = $&thv"
  let ic = ic + 1
end
if mc = 0
  let tstep = (th[15]-th[0])/15
  let tmin = th[0]
  let tmax = th[15]
  echo "trim_step_mv = $&tstep"
  echo "trim_min_mv = $&tmin"
  echo "trim_max_mv = $&tmax"
  let mono = 1
  let ic = 1
  while ic < 16
    if th[ic] <= th[ic-1]
      let mono = 0
    end
    let ic = ic + 1
  end
  echo "trim_monotonic = $&mono"
  * resolution and decision time at +-0.5 mV around the code-8 threshold
  alter vo3 dc = vdd
  alter vo2 dc = 0
  alter vo1 dc = 0
  alter vo0 dc = 0
  let th8 = th[8]/1000
  alter vp dc = vcm + (th8 + 0.5e-3)/2
  alter vn dc = vcm - (th8 + 0.5e-3)/2
  tran 0.01n 60n
  meas tran tck when v(clk)=0.9 rise=1
  meas tran tout when v(out)=0.9 rise=1
  meas tran vbase find v(inp) at=19n
  meas tran vkick max v(inp) from=20n to=30n
  meas tran vop find v(out) at=55n
  let tdp = (tout - tck)*1e9
  let okp = vop gt 0.9
  let kick = (vkick - vbase)*1000
  echo "tdec_p_ns = $&tdp"
  echo "kick_mv = $&kick"
  echo "res_ok_p = $&okp"
  destroy
  alter vp dc = vcm + (th8 - 0.5e-3)/2
  alter vn dc = vcm - (th8 - 0.5e-3)/2
  * out starts at 0 here, so the latch node x (rising for out = 0) times this decision
  tran 0.01n 60n
  meas tran tck when v(clk)=0.9 rise=1
  meas tran txr when v(xdut.x)=0.9 rise=1
  meas tran vxn find v(xdut.x) at=55n
  let tdn = (txr - tck)*1e9
  let okn = vxn gt 0.9
  echo "tdec_n_ns = $&tdn"
  echo "res_ok_n = $&okn"
  destroy
  * supply current over 4 clock periods, inputs equal
  alter vp dc = vcm
  alter vn dc = vcm
  tran 0.05n 420n
  meas tran iav avg i(vdda) from=20n to=420n
  let iua = -iav*1e6
  echo "iavg_ua = $&iua"
end
.endc
.end
