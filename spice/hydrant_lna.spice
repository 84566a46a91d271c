* hydrant_lna: the whole IP
.subckt hydrant_lna vdd vss rfin outp outn iref clk en code4 code3 code2 code1 code0 done
Xa vdd vss rfin outp outn iref en_a code4 code3 code2 code1 code0
+ os5 os4 os3 os2 os1 os0 det_en det_clamp det_rst cmp_clk cmp_out lna_analog

* power-on reset
Xpor vdd vss por_n por

* pins into the logic
Xbclk clk vss vss vdd vdd clk_a sky130_fd_sc_hd__buf_2
Xben  en  vss vss vdd vdd en_a  sky130_fd_sc_hd__buf_4
Xbcmp cmp_out vss vss vdd vdd cmp_a sky130_fd_sc_hd__buf_2
Xbpor por_n vss vss vdd vdd por_a sky130_fd_sc_hd__buf_2
cw_en  en_a  vss 10f
cw_clk clk_a vss 3f
cw_cmp cmp_a vss 3f
cw_por por_a vss 3f
.model hl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Ain [por_a cmp_a en_a clk_a] [por_d cmp_d en_d clk_d] hl_adc

* controller in d_cosim
.model hl_ctrl d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=300p
Actrl [por_d cmp_d en_d clk_d] [done_d cclk_d rst_d clamp_d den_d os5_d os4_d os3_d os2_d
+ os1_d os0_d c4_d c3_d c2_d c1_d c0_d] hl_ctrl

* controller outputs
* The dac_bridges get 100 ps edges; their 1 ns default would slow every switch.
.model hl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Aout [done_d cclk_d rst_d clamp_d den_d os5_d os4_d os3_d os2_d os1_d os0_d c4_d c3_d c2_d c1_d
+ c0_d] [done_r cclk_r rst_r clamp_r den_r os5_r os4_r os3_r os2_r os1_r os0_r c4_r c3_r c2_r
+ c1_r c0_r] hl_dac
Xbdone done_r  vss vss vdd vdd done      sky130_fd_sc_hd__buf_2
Xbcclk cclk_r  vss vss vdd vdd cmp_clk   sky130_fd_sc_hd__buf_4
Xbrst  rst_r   vss vss vdd vdd det_rst   sky130_fd_sc_hd__buf_4
Xbclmp clamp_r vss vss vdd vdd det_clamp sky130_fd_sc_hd__buf_4
Xbden  den_r   vss vss vdd vdd det_en    sky130_fd_sc_hd__buf_4
Xbos5  os5_r   vss vss vdd vdd os5       sky130_fd_sc_hd__buf_2
Xbos4  os4_r   vss vss vdd vdd os4       sky130_fd_sc_hd__buf_2
Xbos3  os3_r   vss vss vdd vdd os3       sky130_fd_sc_hd__buf_2
Xbos2  os2_r   vss vss vdd vdd os2       sky130_fd_sc_hd__buf_2
Xbos1  os1_r   vss vss vdd vdd os1       sky130_fd_sc_hd__buf_2
Xbos0  os0_r   vss vss vdd vdd os0       sky130_fd_sc_hd__buf_2
Xbc4   c4_r    vss vss vdd vdd code4     sky130_fd_sc_hd__buf_2
Xbc3   c3_r    vss vss vdd vdd code3     sky130_fd_sc_hd__buf_2
Xbc2   c2_r    vss vss vdd vdd code2     sky130_fd_sc_hd__buf_2
Xbc1   c1_r    vss vss vdd vdd code1     sky130_fd_sc_hd__buf_2
Xbc0   c0_r    vss vss vdd vdd code0     sky130_fd_sc_hd__buf_2
* control net routes
cw_cclk cmp_clk vss 10f
cw_rst det_rst vss 15f
cw_clmp det_clamp vss 15f
cw_den det_en vss 15f
.ends hydrant_lna
