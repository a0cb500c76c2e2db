current_design rf_seq

# 565 kHz sample clock
set period 1770.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# off-block 1.2 V logic on both sides, clocked by the same clk
set inputs [get_ports rst_n]
set outputs [get_ports {sel[*] sync}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_load 0.005 $outputs

# the bus gives each side 30 % of the period
set_input_delay -max [expr {0.3 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.3 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
