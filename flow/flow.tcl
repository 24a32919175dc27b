set root [file normalize [file join [file dirname [info script]] ..]]
set rtl [file join $root rtl rumble_flip_ctrl.sv]
if {$argc > 0} { set rtl [file normalize [lindex $argv 0]] }
set work [file join $root build flow]
set results [file join $work results sky130hd rumble_flip_ctrl base]
set reports [file join $work reports sky130hd rumble_flip_ctrl base]
set logs [file join $work logs sky130hd rumble_flip_ctrl base]

proc fail {message {log ""}} {
  puts stderr "flow: $message"
  if {$log ne "" && [file exists $log]} {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
  }
  exit 1
}

proc read_text {path} {
  if {![file exists $path]} { fail "missing $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# The machine image sets both, and these are its own folders where a shell has not.
foreach {name folder} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
  if {![info exists env($name)]} { set env($name) $folder }
  if {![file isdirectory $env($name)]} { fail "$name ($env($name)) is not a folder" }
}
set lib_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set libraries [dict create \
  slow [file join $lib_dir sky130_fd_sc_hd__ss_n40C_1v60.lib] \
  fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]
if {![file exists $rtl]} { fail "missing $rtl" }

# STOCK FLOW
file delete -force $work
file mkdir $work
set flow_log [file join $work flow.log]
set start [clock seconds]
if {[catch {
  exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 VERILOG_FILES=$rtl finish >& $flow_log
}]} {
  fail "the stock flow failed, see $flow_log" $flow_log
}
puts "flow run time [expr {[clock seconds] - $start}] s"

# ROUTE VIOLATIONS
# The router's metric must agree with its own report, which is empty when clean.
set route_metrics [read_text [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $route_metrics -> drc_errors]} {
  fail "no detailed-route violation count in 5_2_route.json"
}
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
set drc_listed [regexp -all -line {^\s*violation type:} $drc_report]
if {$drc_listed != $drc_errors} {
  fail "5_route_drc.rpt lists $drc_listed violations against $drc_errors in the metrics"
}

# SLACK AT EACH CORNER
foreach file {6_final.odb 6_final.spef} {
  if {![file exists [file join $results $file]]} { fail "missing $file" }
}
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set setup {}
set hold {}
set antenna {}
dict for {corner liberty} $libraries {
  set env(FLOW_LIBERTY) $liberty
  set corner_log [file join $work figures_$corner.log]
  if {[catch {
    exec openroad -exit -no_init -threads 2 [file join $root flow figures.tcl] >& $corner_log
  }]} {
    fail "timing at $corner failed, see $corner_log" $corner_log
  }
  set text [read_text $corner_log]
  foreach {kind pattern} {setup {^figure setup (\S+)$} hold {^figure hold (\S+)$} antenna {^figure antenna (\d+)$}} {
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]
        || abs($value) > 1000} {
      fail "no $kind figure at $corner, see $corner_log" $corner_log
    }
    lappend $kind $value
  }
  puts "$corner: setup [format %.3f [lindex $setup end]] ns, hold [format %.3f [lindex $hold end]] ns"
}

# FIGURES
# Antenna violations come from check_antennas on the final database, and are added
# to the detailed router's count.
puts "route_violations = [expr {$drc_errors + [tcl::mathfunc::max {*}$antenna]}]"
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
