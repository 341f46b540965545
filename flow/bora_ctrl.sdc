# bora_ctrl timing constraints (ps, fF)
current_design bora_ctrl

set ref_period 4000
set fb_period  1600
set io_pct     0.2
set cross_ps   1000

# reference, 250 MHz
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
# divided ring: top near 7 GHz, /14 = 500 MHz; 1600 ps leaves 25 % over that
create_clock -name clk_fb -period $fb_period [get_ports clk_fb]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5 % on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: a small buffer drives each input; a few fF on each output
set async_in [get_ports {rst_n lkw}]
set sync_in  [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# register port and analog controls in the REF domain: 20 % of the period outside
set_input_delay  -clock clk_ref -max [expr {$ref_period * $io_pct}] $sync_in
set_input_delay  -clock clk_ref -min 0 $sync_in
set_output_delay -clock clk_ref -max [expr {$ref_period * $io_pct}] [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

# Gray count into REF's falling edge: bits within half an FB period of each other
set fb_regs [all_registers -clock clk_fb]
set_max_delay $cross_ps -ignore_clock_latency -from $fb_regs -to [get_cells {gs1*}]
set_false_path -hold -from $fb_regs -to [get_cells {gs1*}]
# synchronised reset's release into the FB counter, asynchronous to FB
set_max_delay $cross_ps -ignore_clock_latency -from [get_cells {rst_s*}] -to $fb_regs
set_false_path -hold -from [get_cells {rst_s*}] -to $fb_regs
# reset and lock window: asynchronous inputs into two-flip-flop synchronisers; the input
# delay only gives the bound a start
set_input_delay -clock clk_ref 0 $async_in
set_max_delay $cross_ps -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
