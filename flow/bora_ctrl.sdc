# bora_ctrl timing constraints (ps, fF)
current_design bora_ctrl

set ref_period 4000
set fb_period  1250
set io_pct     0.2
set cross_ps   1000
# P and EXT's update window after FB's rise at the divider ("bora_div: update window and
# latency of P and EXT", Window): 20 ps to 7.5 VCO periods, 890 ps at the fastest ring; both
# corners
set win_min_ps 20
set win_max_ps 890

# reference, 250 MHz
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
# divided ring: N(k) down to 11 with a trial band 35 % fast gives FB periods of 1.6 ns; 1250 ps
# leaves about 25 % over that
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

# P and EXT from the modulator (FB domain): changing inside the divider's window after FB's
# rise. The REF-domain flip-flops reach them through run_q's select, which switches only where
# both sides show NDIV's decode (the modulator held in reset) or at a restart, whose BIAS drops
# the counts; so no REF-to-FB path there, and the modulator's only against the window
set pe [get_ports {p[*] ext}]
set_output_delay -clock clk_fb -max [expr {$fb_period - $win_max_ps}] -add_delay $pe
set_output_delay -clock clk_fb -min [expr {-$win_min_ps}] -add_delay $pe
set_false_path -from [get_clocks clk_ref] -through $pe -to [get_clocks clk_fb]
set_false_path -from [get_clocks clk_fb] -through $pe -to [get_clocks clk_ref]

# Gray count and REF at FB's rise into REF's falling edge: bits within half an FB period of
# each other, the lock window's flip-flop a synchroniser
set fb_regs [all_registers -clock clk_fb]
set_max_delay $cross_ps -ignore_clock_latency -from $fb_regs -to [get_cells {gs1* lk1*}]
set_false_path -hold -from $fb_regs -to [get_cells {gs1* lk1*}]
# REF sampled at FB's rise (rhi): asynchronous by design, a synchroniser's first flip-flop
set_max_delay $cross_ps -ignore_clock_latency -from [get_ports clk_ref] -to [get_cells {rhi*}]
set_false_path -hold -from [get_ports clk_ref] -to [get_cells {rhi*}]
# FRAC, NDIV and the dither bit into the modulator, and its reset: static while it runs, since
# every change of them restarts the sequence, which holds the modulator in reset from that REF
# edge on (the sums are cleared; P and EXT show NDIV's decode from the next FB rise); the
# reset's release goes through the modulator's own synchroniser on FB
set sdm_regs [get_cells {u_sdm.*}]
if {[llength $sdm_regs] == 0} { error "no modulator registers u_sdm.*" }
set_false_path -from [all_registers -clock clk_ref] -to $sdm_regs
# synchronised reset's release into the FB counter, asynchronous to FB
set_max_delay $cross_ps -ignore_clock_latency -from [get_cells {rst_s*}] -to $fb_regs
set_false_path -hold -from [get_cells {rst_s*}] -to $fb_regs
# reset and lock window: asynchronous inputs into two-flip-flop synchronisers; the input
# delay only gives the bound a start
set_input_delay -clock clk_ref 0 $async_in
set_max_delay $cross_ps -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
