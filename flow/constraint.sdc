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

# MACRO INPUTS
# The macro takes CEN, WEN, A and D at the rising edge of the clock that runs the self-test, which
# runs at the test supply only. Each needs the worst setup and hold that the macro's rows state at
# that supply (pin timing, signoff/vesta_retain.toml), here CEN's and WEN's 0.6 ns and WEN's and
# D's 0.3 ns. STRESS is no clocked input and keeps the default above.
set macro_setup 0.6
set macro_hold 0.3
set macro_inputs [get_ports {macro_cen macro_wen macro_address[*] macro_data[*]}]
set_output_delay -clock clock -max $macro_setup $macro_inputs
set_output_delay -clock clock -min [expr {-$macro_hold}] $macro_inputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
