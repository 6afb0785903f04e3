current_design measeg_seq

# CLOCK
set clk_period 647.668
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
# The outputs drive the switch drivers inside the tgate leaves, never a switch itself.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
# DEC comes from the comparator's latch, strobed on clock 13 and read on clock 14,
# so half a clock is given to the latch and its level shift.
set_input_delay -clock CLK -max [expr {0.5 * $clk_period}] [get_ports DEC]
set_input_delay -clock CLK -min 0 [get_ports DEC]
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports RST_N]
set_input_delay -clock CLK -min 0 [get_ports RST_N]

# OUTPUTS
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]
