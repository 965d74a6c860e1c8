# Controller constraints, 2 MHz

source /opt/signoff/sdc.tcl

set period 500.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Count port budgets from the mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]

# The comparator resets only after crst rises, which follows the sampling edge, and may decide
# late in its 750 ns window: it must be stable in the last 100 ns of the cycle.
set_input_delay {*}$outside -max [expr {0.8 * $period}] [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# pd and gain are asynchronous and enter through synchronisers: bound their wires, no hold.
set asynchronous [get_ports {pd gain[*]}]
set_input_delay {*}$outside 0 $asynchronous
# bound the skew into the synchronisers
set_max_delay 10 -ignore_clock_latency -from $asynchronous
# no hold on asynchronous inputs
set_false_path -hold -from $asynchronous

# Outputs drive analog switches, which sample nothing: settle within a fifth of the cycle.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
