# Murdac logic constraints

source /opt/signoff/sdc.tcl

create_clock -name clk -period 160.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5 % each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Load the ports
set inputs [list {*}[get_ports mode*] {*}[get_ports main_code*] {*}[get_ports diff_code*] [get_ports rst_n]]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs
set_load 0.02 $outputs

# Count port budgets from the mean clock arrival at the registers
# The shaper's registers and the analog latches' clock buffer hang on the same
# clock as this logic, so their clock comes about as late as its own.
set outside [at_mean_arrival clk]

# Take the inputs from the shaper's registers
# The shaper launches on the rising edge like this logic. A kit flop gives
# 0.17 ns of clock to output at the fast corner and under 2 ns with its wire at
# the slow one. The mode is not synchronised, so it must come from a register
# on the same clock as well.
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.15 $inputs

# Capture the outputs at the analog latches' falling edge
# The latches are given 2 ns of setup and 1 ns of hold. A kit latch
# (sky130_fd_sc_hd__dlxtp_1) with 0.5 ns edges needs about 0.5 ns of setup and
# no hold at the slow corner, and the rest covers the skew of the latches' own
# clock buffer. The hold check is against the falling edge half a period
# before the launch.
set_output_delay {*}$outside -clock_fall -max 2.0 $outputs
set_output_delay {*}$outside -clock_fall -min -1.0 $outputs
