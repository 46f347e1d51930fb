current_design hulvar_ctrl

# CLOCK
create_clock -name CLK -period 12.5 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# PIN ELECTRICAL
set inputs [get_ports {RST_N EN CODE[*] TM STEP}]
set_input_transition 0.5 [get_ports CLK]
set_input_transition 0.5 $inputs

# Every output is loaded as a TH line: the gate inverter of one array cell (2.5 um of 0.13 um gate,
# about 4 fF) and a wire across the 2.66 mm array at 0.17 fF/um. The other outputs have less.
set_load 0.47 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
# The bench and the tester move the inputs on the falling edge of CLK, within 1 ns. The lines must
# settle half a period after the rising edge, which leaves the array's gate inverters the rest.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 7.25 $inputs
set_input_delay {*}$outside -min 5.25 $inputs
set_output_delay {*}$outside -max 6.25 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
