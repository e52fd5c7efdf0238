# Typical library at 1.2 V, the activity of the macro_power workload from a
# gate-level run of this very netlist.
read_liberty $::env(TOMKEEP_LIBERTY)
read_db $::env(TOMKEEP_RESULTS)/6_final.odb
read_spef $::env(TOMKEEP_RESULTS)/6_final.spef
read_sdc $::env(TOMKEEP_RESULTS)/6_final.sdc
read_vcd -scope tb/dut $::env(TOMKEEP_VCD)
report_activity_annotation

report_power -digits 6

# INSTANCES
set cells [get_cells *]
set listing [open $::env(TOMKEEP_CELLS) w]
foreach cell $cells {
  puts $listing "[get_full_name $cell] [get_property $cell ref_name]"
}
close $listing
report_power -instances $cells -digits 6 > $::env(TOMKEEP_INSTANCE_POWER)

# INPUT NETS
# OpenSTA charges a net's switching to the cell that drives it, and a net from
# an input port has none, so the largest capacitance and the activity of each
# are written here for figures.py to add.
foreach port [get_ports -filter "direction == input"] {
  set name [get_full_name $port]
  sta::redirect_string_begin
  report_net -digits 6 $name
  set text [sta::redirect_string_end]
  if {![regexp {Total capacitance: \S+-(\S+)} $text -> capacitance]} {
    error "no capacitance for net $name"
  }
  lassign [get_property $port activity] density duty origin
  puts "input_net $name $capacitance $density"
}
