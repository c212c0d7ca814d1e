source /opt/signoff/sdc.tcl

set clk_period 7.8125
set port_delay [expr {0.2 * $clk_period}]
set register_port [get_ports {write address[*] write_data[*]}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# decisions, launched on the falling edge by the modulator's retiming flip-flops
set_input_delay {*}$outside -clock_fall -max 1.0 [get_ports {d[*]}]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports {d[*]}]

# register port and outputs
set_input_delay {*}$outside -max $port_delay $register_port
set_input_delay {*}$outside -min 0.1 $register_port
set_output_delay {*}$outside -max $port_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Reset is asserted at any time but released by a synchroniser on clk outside
# this block, so recovery and removal are timed like a register-port input.
set_input_delay {*}$outside -max $port_delay [get_ports reset_n]
set_input_delay {*}$outside -min 0.1 [get_ports reset_n]
