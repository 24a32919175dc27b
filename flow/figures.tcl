read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# CONSTRAINTS
sta::with_output_to_variable unconstrained { check_setup -verbose }
puts $unconstrained
if {[string trim $unconstrained] ne ""} {
  puts "check_setup is not clean"
  exit 1
}

# PARASITICS
# Clock-load dummies and unused adder outputs drive no load and have no parasitics.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set missing 0
foreach line [split $annotation \n] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net eq "NULL" || $net eq ""} continue
  if {[llength [get_pins -quiet -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]]} {
    incr missing
  }
}
puts $annotation
if {$missing || ![regexp {Found 0 partially unannotated} $annotation]} {
  puts "$missing loaded nets have no parasitics"
  exit 1
}

# PATHS
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3

# FIGURES
puts "figure setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "figure hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "figure antenna [check_antennas]"
