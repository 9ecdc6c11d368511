current_design felspar_sinc3

# 5.12 MHz, fast mode
set period 195.3
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DOUT and the reset change 2 to 40 ns after CLK rises
set inputs [list [get_ports bit_in] [get_ports rst_n]]
set_input_delay -clock clk -max 40 $inputs
set_input_delay -clock clk -min 2 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

set_output_delay -clock clk -max 40 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]
