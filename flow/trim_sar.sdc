# errand-bridge: timing constraints of trim_sar (rtl/trim_sar.sv); ns and pF.
# Read by the flow at floorplan, again once the clock tree is built
# (post_cts.tcl sets ::clock_tree_built), and by flow/sta.tcl on the routed
# design. Port budgets count from the tree's mean clock arrival.
current_design trim_sar
source /opt/signoff/sdc.tcl

# The trim clock: 1 MHz (rtl/trim_sar.sv header; flow/run.sh checks the two agree).
set period 1000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]  ;# jitter of the on-chip clock, generous at 1 MHz
set_clock_uncertainty -hold 0.05 [get_clocks clk]   ;# skew left after the tree

# 5 % derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. CMPOUT and NCMPOUT come from the comparator's output
# inverter (P 1.68 / N 0.84 um at L 0.15, blocks/comparator.sch), about a
# buf_2; CLK, RST_N and TRIM_EN are taken as the same. The outputs drive the
# DAC and sense switch gates and the comparator clocks across the analog
# area: 20 fF with their wires, an estimate until the top is drawn.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

set outside [at_mean_arrival clk]

# CMPOUT and NCMPOUT: each comparator decides after the CMPCLK (NCMPCLK) edge
# that this block raises, and its latch holds the decision for the whole
# period until the edge that samples it: half a period is budgeted to the
# comparator, and a change right at the edge (min 0) is still timed for hold.
set cmp_in [get_ports {CMPOUT NCMPOUT}]
set_input_delay {*}$outside -max [expr {0.50 * $period}] $cmp_in
set_input_delay {*}$outside -min 0.0 $cmp_in

# Outputs: the DAC codes, the sense and balance-test switches and the
# comparator clocks settle within a fifth of a period outside (the shortest
# wait is one period, the balance trial's hold, N_BH; the comparator latch
# needs the rest of its clock's period).
set_output_delay {*}$outside -max [expr {0.20 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# TRIM_EN is asynchronous (a two-flop synchroniser takes it) and RST_N is an
# asynchronous reset. While TRIM_EN is low, a released register's next state
# is its reset state, so a release near an edge moves nothing. Both keep a
# bound (5 % of a period to every register), and no hold or removal check.
set async_in [get_ports {TRIM_EN RST_N}]
set_input_delay {*}$outside 0.0 $async_in
# exception: asynchronous inputs, bounded instead of timed against the clock
set_max_delay -ignore_clock_latency -from $async_in [expr {0.05 * $period}]
# exception: asynchronous inputs have no hold (removal) relation to CLK
set_false_path -hold -from $async_in
