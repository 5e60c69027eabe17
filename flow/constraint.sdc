current_design msb_rotator

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n rand_en d9 d8}]
set_load 0.02 [get_ports {m2 m1 m0}]

# The inputs change just after the falling edge at the DAC's clk pin.
set inputs [get_ports {rst_n rand_en d9 d8}]
set_input_delay -clock clk -clock_fall -max 0.5 $inputs
set_input_delay -clock clk -clock_fall -min 0.1 $inputs

# The register takes a d pin from 0.10 ns before the clk pin's rising edge at
# ss_1v62_m40C, and a change right at that edge still misses it at ff_1v98_85C. m2..m0
# must hold that window here, with 0.3 ns of margin on hold.
set outputs [get_ports {m2 m1 m0}]
set_output_delay -clock clk -max 0.1 $outputs
set_output_delay -clock clk -min -0.3 $outputs
