* cal: calibration of hydrant_lna at enable, then amplification
.include $ROOT/spice/lna_analog.spice
.include $ROOT/spice/hydrant_lna.spice

.param tone_phase=0
.param en_drop=10u
* vdd_ramp 0: the supply is held from time zero and en rises at 100 ns. Otherwise the
* supply ramps from 0 in vdd_ramp and en rises as it passes en_at, by default 1.62 V, the
* least held supply.
.param vdd_ramp=0
.param en_at=1.62
.param en_frac={en_at/vdd}
.param t_en={vdd_ramp > 0 ? vdd_ramp*en_frac : 100n}
.param vdd_start={vdd_ramp > 0 ? 0 : vdd}
.param t_ramp={vdd_ramp > 0 ? vdd_ramp : 1n}
* Stop 3.1 us after en, 0.77 us after done: the after-done window holds about 230 tone periods.
.param t_run=3.1u
.param tstop={t_en+t_run}
.csparam tstop={tstop}

Vdd vdd 0 PWL(0 {vdd_start} {t_ramp} {vdd})
Iref vdd iref 10u
Vclk clks 0 PULSE(0 {vdd} 25n 200p 200p 24.8n 50n)
Rclk clks clk 50
* en: rises at t_en; en_drop inside the run drops it for 100 ns (re-enable)
Ven ens 0 PWL(0 0 {t_en} 0 {t_en+0.2n} {vdd} {en_drop} {vdd} {en_drop+0.2n} 0 {en_drop+100n} 0
+ {en_drop+100.2n} {vdd})
Ren ens en 50
* tone: -25 dBm available, coherent with the clock
Vtone src 0 SIN(0 35.57m 400meg 0 0 {tone_phase})
Rs src rfin 50
Xdut vdd 0 rfin outp outn iref clk en code4 code3 code2 code1 code0 done hydrant_lna
Cloadp outp 0 200f
Cloadn outn 0 200f
Cdone done 0 5f
Cc4 code4 0 5f
Cc3 code3 0 5f
Cc2 code2 0 5f
Cc1 code1 0 5f
Cc0 code0 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(outp) v(outn) v(en) v(done) i(vdd) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xa.holdp) v(xdut.xa.holdn) v(xdut.cmp_clk) v(xdut.os5) v(xdut.os4) v(xdut.os3) v(xdut.os2) v(xdut.os1) v(xdut.os0)
* Step at most 100 ps, 25 points a tone period: at tt every figure equals the 50 ps run's
* within 0.002 dB and 0.03 mV, in half the time.
tran 100p $&tstop 0 100p
wrdata cal.txt v(rfin) v(outp) v(outn) v(en) v(done) i(vdd) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xa.holdp) v(xdut.xa.holdn) v(xdut.cmp_clk) v(xdut.os5) v(xdut.os4) v(xdut.os3) v(xdut.os2) v(xdut.os1) v(xdut.os0)
.endc
.end
