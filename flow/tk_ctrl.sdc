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
set host_inputs [get_ports {a[*] d[*] ce we recal rst_n}]
set analog_outputs [get_ports {row_a[*] rd wr wd[*] code[*] trial[*]}]
set host_outputs [get_ports {ready cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $host_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rep_q]
set_load 0.010 $analog_outputs
set_load 0.010 $host_outputs

# HOST INPUTS
# The host launches every input on the falling edge, and its own flip-flop
# and wiring use at most 2 ns, which leaves the input registers 3 ns.
set_input_delay -clock clk -clock_fall -max 2.0 $host_inputs
# No input moves ahead of the falling edge, so the rising edge that registers
# it sees no change for half a cycle on either side and needs no hold buffer.
set_input_delay -clock clk -clock_fall -min 0.0 $host_inputs
# RECAL and RST_N are asynchronous to the controller and pass through
# synchronisers, but they come from the same host on the same edge, so the
# same window bounds the synchronisers' first stage.

# REPLICA
# The replica's latch closes as LE_REP falls straight from the rising edge, so
# REP_Q has settled 1 ns after it, and it is registered on the falling edge.
set_input_delay -clock clk -max 1.0 [get_ports rep_q]
# The latch opens again only on LE_REP = CKB & DWL, a clock buffer, the dummy
# wordline and an AND gate after the falling edge; 0.1 ns is less than that
# chain at the fast corner.
set_input_delay -clock clk -clock_fall -min 0.1 -add_delay [get_ports rep_q]

# ANALOG INPUTS
# The decoder, clock and column latches are transparent while PCHB is low in
# the high half and close as PCHB rises after the falling edge. The address
# must also cross its latch and predecoder before a phase opens a row, so
# every output is settled 1.5 ns ahead of the falling edge.
set_output_delay -clock clk -clock_fall -max 1.5 $analog_outputs
# The latches stay closed from the falling edge until PCHB falls after the
# next rising edge, and the keepers act on CODE and TRIAL only in the low
# half, so an output may change as soon as the rising edge has passed.
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs

# HOST OUTPUTS
# The host samples READY and CAL_FAIL on the falling edge that launches its
# next inputs and keeps 2 ns of the high half for its own input path.
set_output_delay -clock clk -clock_fall -max 2.0 $host_outputs
# It samples on the falling edge only, half a cycle after the rising edge that
# moves them.
set_output_delay -clock clk -clock_fall -min 0.0 $host_outputs
