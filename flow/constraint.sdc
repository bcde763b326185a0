source /opt/signoff/sdc.tcl

# CLOCK
set clock_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT DRIVERS AND LOADS
set data_inputs [get_ports {code[*]}]
set outputs [get_ports {therm[*] bin[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n code[*]}]
# Each output runs into the array to one driver latch
set_load 0.02 $outputs

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# PORT DELAYS
# Once the tree is built, port delays count from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
# The code comes from the chip's own registers on clk. It is budgeted a fifth of the period, and gets no hold credit for their clock-to-Q.
set_input_delay {*}$outside -max [expr {0.2 * $clock_period}] $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
# The driver latches close on the falling edge, so outputs are timed against it with 2 ns for the latch setup and the route into the array.
set_output_delay {*}$outside -clock_fall -max 2.0 $outputs
# Outputs change only after the rising edge, half a period from the closing edge, so a 0.5 ns latch hold is ample.
set_output_delay {*}$outside -clock_fall -min -0.5 $outputs

# RESET
# rst_n is released without regard to clk, so recovery and removal are not timed. A release
# next to an edge can only delay the first code by one cycle. The release must still reach
# every register within 10 ns, and its hold side is cut. The input delay only anchors the bound.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
