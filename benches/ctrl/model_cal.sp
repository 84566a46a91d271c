* model_cal: cal_ctrl in d_cosim around the Verilog-A model

* case
.param imbalance_db=0
.param det_offset=0

* model, typical
.param vdd=1.8
.param g1=0.02
.param rcg=250
.param acs=5
.param code_ref=16
.param dac_fixed=44
.param gm_law=0.5
.param fcg=3.2e9
.param fcs=2.8e9
.param os_lsb=0.45e-3
.param os_release=0.5
.param ftone=400e6
.csparam vdd={vdd}

.model hl hydrant_lna vdd={vdd} g1={g1} rcg={rcg} acs={acs} code_ref={code_ref}
+ dac_fixed={dac_fixed} gm_law={gm_law} fcg={fcg} fcs={fcs} os_lsb={os_lsb} os_release={os_release}
+ imbalance_db={imbalance_db} det_offset={det_offset}

* clock, enable and tone
Vclk clks 0 PULSE(0 {vdd} 25n 200p 200p 24.8n 50n)
Rclk clks clk 50
Ven ens 0 PWL(0 0 100n 0 100.2n {vdd})
Ren ens en 50
* supply up long before: power-on reset released
Vpor por 0 {vdd}
* -25 dBm available, coherent with the clock
Vtone src 0 SIN(0 35.57m {ftone})
Rs src rfin 50

* pins into the logic
.model mc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Ain [por cmp en clk] [por_d cmp_d en_d clk_d] mc_adc

* controller in d_cosim
.model mc_ctrl d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=300p
Actrl [por_d cmp_d en_d clk_d] [done_d cclk_d rst_d clamp_d den_d os5_d os4_d os3_d os2_d
+ os1_d os0_d c4_d c3_d c2_d c1_d c0_d] mc_ctrl

* controller outputs, 100 ps edges
.model mc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Aout [done_d clamp_d os5_d os4_d os3_d os2_d os1_d os0_d c4_d c3_d c2_d c1_d c0_d]
+ [done clamp o5 o4 o3 o2 o1 o0 c4 c3 c2 c1 c0] mc_dac

* amplifier and its calibration view
N1 rfin outp outn c4 c3 c2 c1 c0 o5 o4 o3 o2 o1 o0 clamp detp detn cmp 0 hl

.control
pre_osdi $ROOT/build/model/hydrant_lna.osdi
set num_threads=1
save v(en) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
tran 100p 2.6u 0 100p

* done time from the rise of en
let half = vdd/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let done_us = (t_done - t_en)*1e6

* codes 20 ns after done, once the bridges have settled
let t_read = t_done + 20n
meas tran q4 find v(c4) at=$&t_read
meas tran q3 find v(c3) at=$&t_read
meas tran q2 find v(c2) at=$&t_read
meas tran q1 find v(c1) at=$&t_read
meas tran q0 find v(c0) at=$&t_read
meas tran p5 find v(o5) at=$&t_read
meas tran p4 find v(o4) at=$&t_read
meas tran p3 find v(o3) at=$&t_read
meas tran p2 find v(o2) at=$&t_read
meas tran p1 find v(o1) at=$&t_read
meas tran p0 find v(o0) at=$&t_read
let code = floor((16*q4 + 8*q3 + 4*q2 + 2*q1 + q0)/vdd + 0.5)
let os = floor((32*p5 + 16*p4 + 8*p3 + 4*p2 + 2*p1 + p0)/vdd + 0.5)

echo "done_us = $&done_us"
echo "code = $&code"
echo "os = $&os"
.endc
.end
