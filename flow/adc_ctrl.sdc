current_design adc_ctrl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 5.0 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# the macro settles decision 100 ns after the rising edge, and the
# controller samples it on the falling edge
set_input_delay -max 100.0 -clock clk [get_ports decision]
set_input_delay -min 0.0 -clock clk [get_ports decision]

# rst_n and length come from the system clocked on the same clock
set_input_delay -max [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n length[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n length[*]}]

# the level shifter retimes reset to the next rising edge
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
