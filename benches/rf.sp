* rf: gain and noise figure after calibration. First the calibration transient of the whole
* circuit (hydrant_lna with its controller, stimulus as in the cal bench) gives the code at
* done + 200 ns; then a second copy of lna_analog, held off (en low) during the transient,
* is set to that code and enabled, and .ac and .noise run on it with its detectors in their
* after-done state. Its source: EMF ac 1 through 50 ohm made noiseless (noisy=0), so
* .noise's inoise holds the circuit's noise alone and the post script adds the source's
* 4kT0Rs at 290 K exactly: F = 1 + inoise^2/(4 k T0 Rs), inoise referred to the EMF.
* A done that never rises fails the measure t_done, on which the code rests: the run is void.
* Post script: gain_min_db over 0.4-2.45 GHz, nf_db at 2.45 GHz, nf_0p4_db, and the
* noise-factor budget (nf_budget_db, each term) from the operating point written to rf_op.txt.
.include $ROOT/spice/lna_analog.spice
.include $ROOT/spice/hydrant_lna.spice

Vdd vdd 0 {vdd}
* ---- the calibration, as in the cal bench
Iref vdd iref 10u
Vclk clks 0 PULSE(0 {vdd} 25n 200p 200p 24.8n 50n)
Rclk clks clk 50
Ven ens 0 PWL(0 0 100n 0 100.2n {vdd})
Ren ens en 50
Vtone src 0 SIN(0 35.57m 400meg)
Rs src rfin 50
Xdut vdd 0 rfin outp outn iref clk en code4 code3 code2 code1 code0 done hydrant_lna
Cloadp outp 0 200f
Cloadn outn 0 200f
Cdone done 0 5f

* ---- the amplifier that .ac and .noise measure, at the code found above
Iref2 vdd iref2 10u
Ven2 en2 0 0
Vk4 k4 0 0
Vk3 k3 0 0
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
Vos3 os3 0 {vdd}
Vos2 os2 0 0
Vos1 os1 0 0
Vos0 os0 0 0
Voff off 0 0
Vs2 src2 0 dc 0 ac 1
Rs2 src2 rfin2 50 noisy=0
Xamp vdd 0 rfin2 outp2 outn2 iref2 en2 k4 k3 k2 k1 k0 os3 os2 os2 os1 os0 off off off off cmpo2 lna_analog
Cloadp2 outp2 0 200f
Cloadn2 outn2 0 200f
Ccmpo2 cmpo2 0 3f

.options sparse
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 50p 2.6u 0 50p
let vhalf = 0.5*v(vdd)
meas tran t_en when v(en)=vhalf rise=1
meas tran t_done when v(done)=vhalf rise=1
let tq = t_done + 200e-9
meas tran b4 find v(code4) at=$&tq
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let hi = v(vdd)[0]
let k4v = hi*floor(b4/hi + 0.5)
let k3v = hi*floor(b3/hi + 0.5)
let k2v = hi*floor(b2/hi + 0.5)
let k1v = hi*floor(b1/hi + 0.5)
let k0v = hi*floor(b0/hi + 0.5)
let code_at_done = floor(16*b4/hi + 8*b3/hi + 4*b2/hi + 2*b1/hi + b0/hi + 0.5)
echo "code_at_done = $&code_at_done"
alter vk4 dc = k4v
alter vk3 dc = k3v
alter vk2 dc = k2v
alter vk1 dc = k1v
alter vk0 dc = k0v
alter ven2 dc = hi
save all
op
let gm_cg = @m.xamp.xcore.xmcg.msky130_fd_pr__nfet_01v8[gm]
let gmb_cg = @m.xamp.xcore.xmcg.msky130_fd_pr__nfet_01v8[gmbs]
let gm_cs = @m.xamp.xcore.xmcs.msky130_fd_pr__nfet_01v8[gm]
let r_cg = (v(vdd) - v(outp2))/@m.xamp.xcore.xmcgc.msky130_fd_pr__nfet_01v8_lvt[id]
let r_cs = (v(vdd) - v(outn2))/@m.xamp.xcore.xmcsc.msky130_fd_pr__nfet_01v8_lvt[id]
let r_x = v(xamp.x)/@m.xamp.xcore.xmcg.msky130_fd_pr__nfet_01v8[id]
* R_B carries no DC current: its drawn value (5.44 kohm at tt) scaled as R_X moved from its tt value
let r_b = 5440*r_x/367.8
* CS gate resistance, estimated (the kit's model has none): poly ~48 ohm/sq, 2 um x 0.15 um
* fingers contacted at one end (R/3 each), 160 fingers in parallel
let rg_cs = 48*(2/0.15)/3/160
echo "gm_cg $&gm_cg" > rf_op.txt
echo "gmb_cg $&gmb_cg" >> rf_op.txt
echo "gm_cs $&gm_cs" >> rf_op.txt
echo "r_cg $&r_cg" >> rf_op.txt
echo "r_cs $&r_cs" >> rf_op.txt
echo "r_x $&r_x" >> rf_op.txt
echo "r_b $&r_b" >> rf_op.txt
echo "rg_cs $&rg_cs" >> rf_op.txt
ac lin 42 0.4e9 2.45e9
wrdata rf_ac.txt v(rfin2) v(outp2) v(outn2)
noise v(outp2,outn2) vs2 lin 42 0.4e9 2.45e9
setplot noise1
wrdata rf_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
