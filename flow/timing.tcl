# one corner loaded at a time, so no clock's latency mixes the slow and fast libraries
foreach name {FLOW_ODB FLOW_CORNER_LIBS FLOW_SDC PLATFORM_DIR} {
  if { ![info exists ::env($name)] } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_CORNER_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
if { [info exists ::env(FLOW_SPEF)] && $::env(FLOW_SPEF) ne "" } {
  read_spef $::env(FLOW_SPEF)
}
set_propagated_clock [all_clocks]

# a register that no clock reaches is untimed and would leave the slack looking better
set registers [llength [all_registers]]
puts "timing registers $registers"
puts "timing unclocked [expr {$registers - [llength [all_registers -clock [all_clocks]]]}]"
puts "timing endpoints [llength [sta::endpoints]]"
puts "timing setup_ps [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "timing hold_ps [sta::format_time [sta::worst_slack_cmd min] 3]"
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1
exit 0
