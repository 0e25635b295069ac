# loopctl constraints

current_design loopctl

# clock
set period $::env(CLOCK_PERIOD)
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs change just after the rising edge, where the comparator decides (its q within about 2 ns at
# ss_cold), and the registers take them at the falling edge. Outputs drive the analog switch drivers,
# which must see them within 10 ns of the falling edge to settle before the next rising edge.
set inputs [list [get_ports rst_n] [get_ports pd] [get_ports cmp]]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max [expr { $period / 2 - 10.0 }] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs
