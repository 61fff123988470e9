set period 1000.0
set port_share 0.5

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set clocked_inputs [get_ports {start fast v}]
set_input_delay {*}$outside -max [expr {$period * $port_share}] $clocked_inputs
set_input_delay {*}$outside -min 0 $clocked_inputs
set_output_delay {*}$outside -max [expr {$period * $port_share}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asynchronous: its release keeps a bound on the path to the registers, and no hold check
set_max_delay -ignore_clock_latency [expr {$period * $port_share}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
