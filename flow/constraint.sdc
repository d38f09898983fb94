# Sequencer constraints, 20 MHz on clk

set period 50.0
set inputs [get_ports {start mode_fine average[*] rst_n}]
set outputs [all_outputs]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drivers and loads
# Every pin faces a neighbouring block on the same die (the host logic, the
# comparator, the input mux switches and the ramp), so we drive the inputs
# from a small buffer and load the outputs with a short wire and one gate.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Reset
# rst_n is asserted without a clock, but the parent must release it from a
# register clocked by clk, so its release has the budget of the other inputs
# and recovery and removal are timed at every flop.

# Comparator
# cmp comes from the continuous-time comparator and has no relation to clk.
# It feeds only cmp_meta, the first synchronizer stage, so hold is cut. The
# max delay without clock latency keeps the wire short, because every ns of
# delay shifts the moment the count stops.
set_input_delay -clock clk 0.0 [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
set_max_delay -ignore_clock_latency -from [get_ports cmp] 5.0

# Power-down request
# pd comes from the power controller with no relation to clk and feeds only
# pd_meta, the first stage of its synchronizer. It gets the same short wire as
# cmp, which leaves the synchronizer its whole period to resolve.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -hold -from [get_ports pd]
set_max_delay -ignore_clock_latency -from [get_ports pd] 5.0
