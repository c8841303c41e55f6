# CLOCK
set period 20.0
create_clock -name clock -period $period [get_ports clock]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clock -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clock -min [expr {0.05 * $period}] $inputs
set_output_delay -clock clock -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
