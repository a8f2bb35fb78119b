# CLOCK
create_clock -name CLK -period 40 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVE AND LOAD
# Every input is driven through a buf_2, as in the sequencer bench. The outputs drive short wires
# to the DACs, the integrator, the swap and the predriver.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set init_inputs [get_ports {BIAS_INIT[*] MOD_INIT[*]}]
set_input_delay {*}$outside -max 8 $init_inputs
set_input_delay {*}$outside -min 0 $init_inputs

# The comparator decides on the rising edge and is read on the falling edge. Its slowest
# decision, close to the threshold, gets half of that 20 ns.
set_input_delay {*}$outside -max 10 [get_ports CMP]
set_input_delay {*}$outside -min 0 [get_ports CMP]

set_output_delay {*}$outside -max 8 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# CAL, RST_N and SLEEP have no phase to CLK. They clear registers whose release is synchronised,
# and CAL gates CALSEL, so all three are bounded to half a period with no hold check. Their input
# delay only gives the bound a start. CAL and RST_N also clock one flop each (the CAL edge and
# the reset's wake flag). Those stay untimed, because their outputs settle while the CLK-domain
# logic that reads them is still held or synchronising.
set async_inputs [get_ports {CAL RST_N SLEEP}]
set_input_delay 0 -clock CLK $async_inputs
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
