current_design config_matrix

source /opt/signoff/sdc.tcl

# CLOCKS
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# LOAD is pulsed while the shift clock is low and stopped, so it is timed as a
# second clock of the same period, high from 30 ns to 40 ns.
create_clock -name load -period $period -waveform {30.0 40.0} [get_ports load]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 [get_ports {sdi rst_n}]
set_input_delay {*}$outside -min 2.0 [get_ports {sdi rst_n}]
set_output_delay {*}$outside -max 20.0 [get_ports sdo]
set_output_delay {*}$outside -min 0.0 [get_ports sdo]

# The pixel outputs are static levels for the analog channels, which sample
# none of them, so no path to them is timed.
set_false_path -to [get_ports {trim[*] range[*] rsten[*] mask[*]}]
