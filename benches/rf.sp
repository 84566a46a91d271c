* rf: gain and noise figure after calibration
.include $ROOT/spice/lna_analog.spice
.include $ROOT/spice/hydrant_lna.spice

Vdd vdd 0 {vdd}

* calibration, as in the cal bench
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

* amplifier under .ac and .noise, held off during the transient, then set to the code found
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
* The source resistor is noiseless: the post script adds 4kT0Rs at 290 K exactly.
Vs2 src2 0 dc 0 ac 1
Rs2 src2 rfin2 50 noisy=0
Xamp vdd 0 rfin2 outp2 outn2 iref2 en2 k4 k3 k2 k1 k0 os3 os2 os2 os2 os1 os0 off off off off cmpo2 lna_analog
Cloadp2 outp2 0 200f
Cloadn2 outn2 0 200f
Ccmpo2 cmpo2 0 3f
* output test currents, zero except while the load resistances are measured
Itp 0 outp2 dc 0 ac 0
Itn 0 outn2 dc 0 ac 0

.options sparse
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* calibrate, read the code 200 ns after done
save v(vdd) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
* Step at most 100 ps, 25 points a tone period: at tt every figure equals the 50 ps run's
* within 0.002 dB and 0.03 mV, in half the time.
tran 100p 2.75u 0 100p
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

* set the amplifier to that code
alter vk4 dc = k4v
alter vk3 dc = k3v
alter vk2 dc = k2v
alter vk1 dc = k1v
alter vk0 dc = k0v
alter ven2 dc = hi
save all
op
let v_vdd = v(vdd)
let v_outp = v(outp2)
let v_outn = v(outn2)
let v_x = v(xamp.x)
echo "v_vdd $&v_vdd" > rf_op.txt
echo "v_outp $&v_outp" >> rf_op.txt
echo "v_outn $&v_outn" >> rf_op.txt
echo "v_x $&v_x" >> rf_op.txt

* measure the path gains at lna_core's pins in mid-band
ac lin 1 100e6 100e6
wrdata rf_pins.txt v(xamp.x) v(xamp.gcs) v(outp2) v(outn2)

* measure the load resistances with the source off
alter vs2 acmag = 0
alter itp acmag = 1
ac lin 1 1e6 1e6
wrdata rf_rcg.txt v(outp2)
alter itp acmag = 0
alter itn acmag = 1
ac lin 1 1e6 1e6
wrdata rf_rcs.txt v(outn2)
alter itn acmag = 0
alter vs2 acmag = 1

* sweep the band
ac lin 42 0.4e9 2.45e9
wrdata rf_ac.txt v(rfin2) v(outp2) v(outn2)
noise v(outp2,outn2) vs2 lin 42 0.4e9 2.45e9
setplot previous
wrdata rf_noise.txt inoise_spectrum onoise_spectrum

* split the noise by device at 2.45 and 0.4 GHz
* A one-point .noise makes no integrated plot, so its spectral plot is the current one.
noise v(outp2,outn2) vs2 lin 1 2.45e9 2.45e9 1
write rf_noise_2g45.raw all
noise v(outp2,outn2) vs2 lin 1 0.4e9 0.4e9 1
write rf_noise_0g4.raw all
.endc
.end
