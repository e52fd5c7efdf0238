create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
# The slow Liberty is characterised at 1.08 V and the macro runs down to
# 1.0 V. flow/run.sh simulates the kit's inverter chain at both and passes the
# ratio of the delays, which scales the late derate. set_timing_derate takes no
# corner, so the fast corner gets it too, which is pessimistic there.
set_timing_derate -early 0.95
set_timing_derate -late [expr {1.05 * $::env(TOMKEEP_VOLTAGE_RATIO)}]

# DRIVERS AND LOADS
set host_inputs [get_ports {ce we recal rst_n}]
set enables [get_ports {rd wr}]
set latched_outputs [get_ports {rd wr cal}]
set code_outputs [get_ports {code[*] trial[*]}]
set array_outputs [concat $latched_outputs $code_outputs]
set host_outputs [get_ports {ready cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $host_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rep_q]
# Every array output drives the input stage of a pin driver (tk_ctrl_driver or
# tk_code_driver), whose gate capacitance flow/pin_load.py takes from the
# kit's models in each run. The 2 fF on top is an estimate of the wire, about
# 10 um of Metal2 to a driver placed beside the controller.
set_load [expr {$::env(TOMKEEP_PIN_LOAD_PF) + 0.002}] $array_outputs
# Estimate: a host flip-flop's input and about 50 um of wire to it.
set_load 0.010 $host_outputs

# HOST INPUTS
# The host launches CE, WE, RECAL and RST_N on the rising edge from a
# flip-flop. Its clock-to-output is 0.49 ns for sg13g2_dfrbpq_1 into 39 fF at
# the slow library, and the rest of the 1 ns covers the 1.0 V derate and the
# wire.
set host_launch 1.0
set_input_delay -clock clk -max $host_launch $host_inputs
# The earliest host is a flip-flop and wire that take no time, so the
# synchronisers' first stages meet hold against the controller's own clock
# latency.
set_input_delay -clock clk -min 0.0 $host_inputs
# RECAL and RST_N are asynchronous to the controller and pass through
# synchronisers, but they come from the same host on the same edge, so the
# same window bounds the synchronisers' first stage.

# REPLICA
# The replica's latch closes as LE_REP falls straight from the rising edge, so
# REP_Q has settled 1 ns after it, and it is registered on the falling edge.
set_input_delay -clock clk -max 1.0 [get_ports rep_q]
# The latch opens again only on LE_REP = CKB & DWL & CALL, a clock buffer,
# the dummy wordline and a NAND3 after the falling edge; 0.1 ns is less than
# that chain at the fast corner.
set_input_delay -clock clk -clock_fall -min 0.1 -add_delay [get_ports rep_q]

# ARRAY OUTPUTS
# The array samples RD, WR and CAL in latches that close as PCHB rises after
# the falling edge. The address goes from the host straight into the array
# and must cross its latch, predecoder and NAND before a phase opens a row,
# and RD and WR must be there as early. CODE and TRIAL must have crossed the
# code drivers onto the keeper gates (about 1 ns at slow) before the low
# half's evaluation. Every output therefore settles 1.5 ns ahead of the
# falling edge.
set array_margin 1.5
set_output_delay -clock clk -clock_fall -max $array_margin $array_outputs
# RD, WR and CAL must hold until PCHB has risen and closed the latches. In
# column_read at slow (extracted column, commit f31439e, before the interface
# change) RWL crossed VDD/2 0.96 ns after the falling edge and PCHB reached 90%
# within 90 ps of RWL leaving 10%, so 1.5 ns is held here.
set_output_delay -clock clk -clock_fall -min -1.5 $latched_outputs
# The keepers take CODE and TRIAL through the code drivers' three stages,
# which trail LE and LE_REP falling from the rising edge, so those may change
# as soon as the rising edge has passed.
set_output_delay -clock clk -min 0.0 -add_delay $code_outputs

# ENABLE DELAY
# The transistor benches replace CE and WE to RD and WR by a 0.13 ns bridge,
# and the routed delay is added to the CE and WE setups that pin_timing
# measures, so it is bounded here on its own. OpenSTA counts the external
# delays at both ends against a max delay, so they are added to the bound.
set enable_delay_limit 0.5
set_max_delay [expr {$enable_delay_limit + $host_launch + $array_margin}] \
  -from [get_ports {ce we}] -to $enables

# HOST OUTPUTS
# The host samples READY and CAL_FAIL on its next rising edge, and its
# flip-flop's setup and the wire take at most 1 ns of the cycle.
set_output_delay -clock clk -max 1.0 $host_outputs
# Its hold time is taken as zero against the controller's clock-to-output.
set_output_delay -clock clk -min 0.0 $host_outputs
