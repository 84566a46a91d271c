# Controller timing constraints

# Ports are budgeted from the clock's mean arrival at the registers (0 before the tree).
source /opt/signoff/sdc.tcl

current_design cal_ctrl

create_clock -name clk -period 50 [get_ports clk]
# por_n's rise clocks the flop that arms the power-on hold (asynchronous inputs, below).
# It is defined once the tree is built, so that the tree is clk's alone and por_n is
# buffered before it as the data net of the clears.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name por_rise -period 1000 [get_ports por_n]
    set_clock_groups -asynchronous -group clk -group por_rise
}

# 5% on-chip variation on every cell and net, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Kit buffers drive the inputs (clock included) and load the outputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en por_n cmp}]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# cmp: the comparator decides after cmp_clk rises, which this block launches from the
# edge that starts the strobe cycle; it has half the period to arrive and changes
# no earlier than that edge.
set_input_delay {*}$outside -max 25.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# Outputs set the analog's switches, DAC and strobe: settled within 10 ns of the edge
# that launches them, and changing no earlier than that edge.
set_output_delay {*}$outside -max 40.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en and por_n are asynchronous to clk: they clear the two-flop synchroniser (por_n
# also the power-on hold counter) at once and are released through it, so they have no
# window against clk. The flop that arms the power-on hold is clocked by por_n's rise
# and cleared by en: it gets a clock of its own, asynchronous to clk, since it changes
# with por_n and en as the clears do and reaches clk's flops where they do (the
# synchroniser's first stage and the hold counter). Its period is nominal: por_n rises
# once a power-up. The input delay only names their clock; the bound replaces the
# recovery check, and removal is not checked.
set_input_delay -clock clk 0.0 [get_ports {en por_n}]
# en and por_n to the clear pins: bounded, clock latency aside.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en por_n}]
# No removal (hold) window for an asynchronous input.
set_false_path -hold -from [get_ports {en por_n}]
