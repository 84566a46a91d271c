* cal: the whole circuit calibrates at enable, then amplifies. hydrant_lna on transistors
* with its controller in d_cosim; the bench's 400 MHz, -25 dBm tone (35.6 mV peak EMF)
* through 50 ohm, a 20 MHz clock with 200 ps edges through 50 ohm, en rising at 100 ns
* through 50 ohm, 10 uA into iref, 200 fF on each output. 4 us, so a late done is a
* failing number. The post script measures from cal.txt: cal_time_us (en to done),
* and from done + 200 ns over whole tone periods to the end: gain_db (v(outp,outn) over
* v(rfin) at 400 MHz), imbalance_db (outp against outn), power_mw, code; and
* imbalance_before_db at the reset code (en + 350 ns, 100 periods). A done that never
* rises stops the post script, which voids the run (design review DR6). For design review
* DR1 and DR2 it also prints the held difference v(holdp) - v(holdn) that the comparator
* sees at each of its nine strobes (zero_diff_mv_1..4 with both gates clamped, no signal:
* the detector pair's offset; trim_diff_mv_b4..b0 with the tone, at each trim bit) and the
* offset trim code os found by the zeroing phase.
.include $ROOT/spice/lna_analog.spice
.include $ROOT/spice/hydrant_lna.spice

Vdd vdd 0 {vdd}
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
Cc4 code4 0 5f
Cc3 code3 0 5f
Cc2 code2 0 5f
Cc1 code1 0 5f
Cc0 code0 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(outp) v(outn) v(en) v(done) i(vdd) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xa.holdp) v(xdut.xa.holdn) v(xdut.cmp_clk) v(xdut.os3) v(xdut.os2) v(xdut.os1) v(xdut.os0)
tran 50p 4u 0 50p
wrdata cal.txt v(rfin) v(outp) v(outn) v(en) v(done) i(vdd) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xa.holdp) v(xdut.xa.holdn) v(xdut.cmp_clk) v(xdut.os3) v(xdut.os2) v(xdut.os1) v(xdut.os0)
.endc
.end
