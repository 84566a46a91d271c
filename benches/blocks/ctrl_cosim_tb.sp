* ctrl_cosim_tb: cal_ctrl in d_cosim with a behavioural comparator
* Run after `make cosim`: make ctrl-cosim. Expected: os 40, code 21, done 2.40-2.45 us
* after each rise of en.

.param VDD=1.8
.param TCLK=50n
.param OFF=3.3m
.param OSLSB=0.4m
.param AN0=72m
.param ANSTEP=1.1m
.param AP={AN0 + 21.5*ANSTEP - 0.3m}

* stimulus
vclk clk_a 0 PULSE(0 {VDD} 25n 200p 200p {TCLK/2-200p} {TCLK})
* en: rise 80 ns, low 2.70-2.83 us, then a 30 ns pulse across the clk edge at 4.025 us
ven en_a 0 PWL(0 0 80n 0 80.2n {VDD} 2.7u {VDD} 2.7002u 0 2.83u 0 2.8302u {VDD}
+ 4.01u {VDD} 4.0102u 0 4.04u 0 4.0402u {VDD})

.model abr adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
* supply up long before: power-on reset released
vpor por_a 0 {VDD}
aclk [clk_a en_a por_a] [clk en por] abr

* controller
.model ctrl d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=300p
actrl [por cmpq en clk] [done cmp_clk det_rst det_clamp det_en os5 os4 os3 os2 os1 os0
+ c4 c3 c2 c1 c0] ctrl

* outputs, 100 ps edges
.model dbr dac_bridge out_low=0 out_high={VDD} out_undef={VDD/2} t_rise=100p t_fall=100p
aout [done cmp_clk det_rst det_clamp det_en os5 os4 os3 os2 os1 os0 c4 c3 c2 c1 c0]
+ [done_a cmp_clk_a det_rst_a det_clamp_a det_en_a os5_a os4_a os3_a os2_a os1_a os0_a
+ c4_a c3_a c2_a c1_a c0_a] dbr

* comparator model
* bal > 0: outp's detector above outn's plus the os trim
bbal bal 0 V = (v(det_clamp_a) > {VDD/2} ? 0 :
+ {AP} - {AN0} - {ANSTEP}*(16*v(c4_a) + 8*v(c3_a) + 4*v(c2_a) + 2*v(c1_a) + v(c0_a))/{VDD})
+ + {OFF} - {OSLSB}*((32*v(os5_a) + 16*v(os4_a) + 8*v(os3_a) + 4*v(os2_a) + 2*v(os1_a) + v(os0_a))/{VDD} - 32)
rbal bal 0 1meg
.model acmp adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
acmp [bal] [cmpd] acmp
* latch on cmp_clk rising, 0.5 ns decision
.model latch d_dff clk_delay=500p set_delay=100p reset_delay=100p ic=0
+ rise_delay=100p fall_delay=100p
alatch cmpd cmp_clk NULL NULL cmpq NULL latch

.control
set num_threads=1
save clk_a en_a done_a cmp_clk_a det_rst_a det_clamp_a det_en_a os5_a os4_a os3_a os2_a os1_a os0_a
+ c4_a c3_a c2_a c1_a c0_a bal
tran 0.1n 6.8u

* first calibration
meas tran t_en1 when v(en_a)=0.9 rise=1
meas tran t_done1 when v(done_a)=0.9 rise=1
let cal_time_us = (t_done1 - t_en1)*1e6
let cal_cycles = (t_done1 - t_en1)/50n
* code and os 0.2 us after done, before en falls
meas tran q4 find v(c4_a) at=2.6u
meas tran q3 find v(c3_a) at=2.6u
meas tran q2 find v(c2_a) at=2.6u
meas tran q1 find v(c1_a) at=2.6u
meas tran q0 find v(c0_a) at=2.6u
meas tran p5 find v(os5_a) at=2.6u
meas tran p4 find v(os4_a) at=2.6u
meas tran p3 find v(os3_a) at=2.6u
meas tran p2 find v(os2_a) at=2.6u
meas tran p1 find v(os1_a) at=2.6u
meas tran p0 find v(os0_a) at=2.6u
let code = floor((16*q4 + 8*q3 + 4*q2 + 2*q1 + q0)/1.8 + 0.5)
let os = floor((32*p5 + 16*p4 + 8*p3 + 4*p2 + 2*p1 + p0)/1.8 + 0.5)

* reset state at 10 ns, before the first clock edge (en low from time 0)
meas tran r4 find v(c4_a) at=10n
meas tran r3 find v(c3_a) at=10n
meas tran r2 find v(c2_a) at=10n
meas tran r1 find v(c1_a) at=10n
meas tran r0 find v(c0_a) at=10n
meas tran rcl find v(det_clamp_a) at=10n
meas tran rrs find v(det_rst_a) at=10n
let code_at_start = floor((16*r4 + 8*r3 + 4*r2 + 2*r1 + r0)/1.8 + 0.5)
let det_clamp_at_start = floor(rcl/1.8 + 0.5)
let det_rst_at_start = floor(rrs/1.8 + 0.5)

* inside the 30 ns pulse, before the clock edge
meas tran i4 find v(c4_a) at=4.02u
meas tran i3 find v(c3_a) at=4.02u
meas tran i2 find v(c2_a) at=4.02u
meas tran i1 find v(c1_a) at=4.02u
meas tran i0 find v(c0_a) at=4.02u
meas tran ien find v(det_en_a) at=4.02u
let code_in_pulse = floor((16*i4 + 8*i3 + 4*i2 + 2*i1 + i0)/1.8 + 0.5)
let det_en_in_pulse = floor(ien/1.8 + 0.5)

* after the pulse: done rises once
meas tran t_en3 when v(en_a)=0.9 rise=3
meas tran t_done2 when v(done_a)=0.9 rise=2
let restart_cal_time_us = (t_done2 - t_en3)*1e6
* code and os after the second done
meas tran s4 find v(c4_a) at=6.6u
meas tran s3 find v(c3_a) at=6.6u
meas tran s2 find v(c2_a) at=6.6u
meas tran s1 find v(c1_a) at=6.6u
meas tran s0 find v(c0_a) at=6.6u
meas tran u5 find v(os5_a) at=6.6u
meas tran u4 find v(os4_a) at=6.6u
meas tran u3 find v(os3_a) at=6.6u
meas tran u2 find v(os2_a) at=6.6u
meas tran u1 find v(os1_a) at=6.6u
meas tran u0 find v(os0_a) at=6.6u
let restart_code = floor((16*s4 + 8*s3 + 4*s2 + 2*s1 + s0)/1.8 + 0.5)
let restart_os = floor((32*u5 + 16*u4 + 8*u3 + 4*u2 + 2*u1 + u0)/1.8 + 0.5)

echo "cal_time_us = $&cal_time_us"
echo "cal_cycles = $&cal_cycles"
echo "code = $&code"
echo "os = $&os"
echo "code_at_start = $&code_at_start"
echo "det_clamp_at_start = $&det_clamp_at_start"
echo "det_rst_at_start = $&det_rst_at_start"
echo "code_in_pulse = $&code_in_pulse"
echo "det_en_in_pulse = $&det_en_in_pulse"
echo "restart_cal_time_us = $&restart_cal_time_us"
echo "restart_code = $&restart_code"
echo "restart_os = $&restart_os"
.endc
.end
