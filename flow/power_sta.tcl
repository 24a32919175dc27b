# Power of a gate-level netlist from the switching activity of its own simulation,
# in OpenSTA: sta -no_init -exit flow/power_sta.tcl
#
# Reads POWER_LIBERTY, POWER_NETLIST, POWER_TOP, POWER_VCD, POWER_SCOPE (the
# netlist's instance in the VCD), POWER_PERIOD (ns) and, where set, POWER_SPEF and
# POWER_INSTANCES (instances whose power is printed on their own). Prints
#   figure annotated N, figure unannotated N,
#   figure total_w P, figure internal_w P, figure switching_w P, figure leakage_w P,
#   figure clock_w P (the clock network: its buffers and gates),
#   instance NAME P for each of POWER_INSTANCES,
# and exits with an error if any pin is left without activity from the VCD: OpenSTA
# would give such a pin a default activity, and on a clock pin behind a gate held off
# that is the full clock rate.

foreach name {POWER_LIBERTY POWER_NETLIST POWER_TOP POWER_VCD POWER_SCOPE POWER_PERIOD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "power: $name is not set"
    exit 1
  }
}
foreach name {POWER_LIBERTY POWER_NETLIST POWER_VCD} {
  if {![file exists $::env($name)]} {
    puts "power: missing $::env($name)"
    exit 1
  }
}

read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design $::env(POWER_TOP)
create_clock -name clk -period $::env(POWER_PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]
if {[info exists ::env(POWER_SPEF)] && $::env(POWER_SPEF) ne ""} {
  read_spef $::env(POWER_SPEF)
}

# ACTIVITY
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
sta::with_output_to_variable annotation { report_activity_annotation -report_unannotated }
puts $annotation
if {![regexp -line {^vcd\s+(\d+)$} $annotation -> annotated]
    || ![regexp -line {^unannotated\s+(\d+)$} $annotation -> unannotated]} {
  puts "power: cannot read the activity annotation"
  exit 1
}
puts "figure annotated $annotated"
puts "figure unannotated $unannotated"

# POWER
# design_power returns internal, switching, leakage and total for the whole design,
# then for the sequential, combinational, clock, macro and pad groups.
set scene [sta::cmd_scene]
set power [sta::design_power $scene]
if {[llength $power] != 24} {
  puts "power: design_power gave [llength $power] values"
  exit 1
}
lassign $power internal switching leakage total
puts "figure total_w $total"
puts "figure internal_w $internal"
puts "figure switching_w $switching"
puts "figure leakage_w $leakage"
puts "figure clock_w [lindex $power 15]"
if {[info exists ::env(POWER_INSTANCES)]} {
  foreach name $::env(POWER_INSTANCES) {
    set cell [get_cells -quiet $name]
    if {$cell eq ""} {
      puts "power: no instance $name"
      exit 1
    }
    puts "instance $name [lindex [sta::instance_power $cell $scene] 3]"
  }
}
report_power -digits 4
if {$unannotated != 0} {
  puts "power: $unannotated pins have no activity from the VCD"
  exit 1
}
