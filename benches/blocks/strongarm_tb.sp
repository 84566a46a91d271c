* strongarm_tb: StrongARM comparator offset, speed and kickback

* Run by `make blocks`, which writes build/blocks/corners.lib from $PDK_ROOT. The corner
* is a section of that file (tt_mm with a seed for mismatch), with vd, .temp and vcm
* (the held level) set to match.
.param vd=1.8
.param vcm=0.52
.temp 27
.option num_threads=1 seed=1
.lib build/blocks/corners.lib tt
.lib build/blocks/corners.lib cells
.include build/netlist/strongarm.spice

* supplies, the comparator's own for its current
Vdd vdd 0 {vd}
Vdda vdda 0 {vd}

* inputs through the hold network's last stage (RF2 and CH)
Vp srcp 0 {vcm}
Vn srcn 0 {vcm}
Rsp srcp inp 6k
Rsn srcn inn 6k
XCHP inp 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCHN inn 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1

* strobe through the controller's buffer, first edge at 20 ns
Vck ck0 0 PULSE(0 {vd} 20n 200p 200p 49.8n 100n)
Xbck ck0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xdut vdda 0 inp inn clk out strongarm
Xbo out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
.ic v(xdut.srq)=0 v(xdut.srqn)={vd}
.save v(xdut.x) v(xdut.y) v(clk) v(out) v(inp) v(inn) i(vdda)

.control
let vdd = @vdd[dc]
let vcm = @vp[dc]

* find the offset by bisection, one decision from a fresh precharge per step
let lo = -15e-3
let hi = 15e-3
let k = 0
while k < 13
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
let th = (lo+hi)/2*1000
echo "offset_mv = $&th"

* time the decisions at 0.5 mV either side of the offset
let th0 = th/1000
alter vp dc = vcm + (th0 + 0.5e-3)/2
alter vn dc = vcm - (th0 + 0.5e-3)/2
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
alter vp dc = vcm + (th0 - 0.5e-3)/2
alter vn dc = vcm - (th0 - 0.5e-3)/2
tran 0.01n 60n
meas tran tck when v(clk)=0.9 rise=1
meas tran txr when v(xdut.x)=0.9 rise=1
meas tran vxn find v(xdut.x) at=55n
let tdn = (txr - tck)*1e9
let okn = vxn gt 0.9
echo "tdec_n_ns = $&tdn"
echo "res_ok_n = $&okn"
destroy

* supply current over four strobes, inputs equal
alter vp dc = vcm
alter vn dc = vcm
tran 0.05n 420n
meas tran iav avg i(vdda) from=20n to=420n
let iua = -iav*1e6
echo "iavg_ua = $&iua"
.endc
.end
