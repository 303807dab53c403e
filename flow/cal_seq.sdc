# Calibration sequencer constraints (clk at 20 MHz)

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Neighbouring blocks
set inputs [get_ports {cal_en code_in[*] comp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max 10 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# RST_N is asynchronous to clk, so its path to the synchronizer is only bounded
# and has no removal check
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
