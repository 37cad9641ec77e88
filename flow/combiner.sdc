current_design combiner

# the platform takes synthesis's target from a line that sets clk_period
set clk_period 25.0

# dclk, mode A
create_clock -name dclk -period $clk_period [get_ports {in[10]}]
set_clock_uncertainty -setup 0.2 [get_clocks dclk]
set_clock_uncertainty -hold 0.05 [get_clocks dclk]

set decisions [get_ports {in[0] in[1] in[2] in[3] in[4] in[5] in[6] in[7] in[8] in[9]}]
set reset [get_ports {in[11]}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $decisions $reset [get_ports {in[10]}]]
set_load 0.01 [all_outputs]

# the decisions change at the strobe, 0.4 of a period after dclk rises, and settle within the comparators' 2 ns,
# so they are bounded at 0.3 and 0.5 of the period. Mode B doubles the period and every margin with it.
set_input_delay -clock dclk -max [expr {0.5 * $clk_period}] $decisions
set_input_delay -clock dclk -min [expr {0.3 * $clk_period}] $decisions

# y is taken on the next rise of dclk, which leaves half the period outside the block
set_output_delay -clock dclk -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock dclk -min 0.0 [all_outputs]

# rst_n is released with no relation to dclk, so its spread over the registers is bounded to a fifth of the
# period in place of a recovery check, and it has no removal check
set_input_delay -clock dclk 0.0 $reset
set_max_delay [expr {0.2 * $clk_period}] -ignore_clock_latency -from $reset
set_false_path -hold -from $reset

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
