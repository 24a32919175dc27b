# The controller's power from its routed netlist's own activity.
# Usage: tclsh flow/power.tcl RESULTS WORK
#
# flow/power_bench.sv runs in Icarus around the sensor's model at tt, 27 C and
# 100 MHz, with the kit's functional cell models, once on the routed netlist for an
# idle stretch and once for a conversion at n_pairs 16, and once on the RTL for the
# conversion, whose x, mu and reading the netlist must give. flow/power_sta.tcl
# then reads each dump with the routed parasitics at the tt Liberty (1.80 V, 25 C).
# Prints ctrl_energy_nj (the conversion, from the clock before start to the clock
# after done), ctrl_idle_uw (the clock running, no conversion) and ctrl_leakage_nw
# (the clock stopped, which leaves only leakage: the idle run's leakage column).

set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc != 2} {
    puts stderr "usage: tclsh flow/power.tcl RESULTS WORK"
    exit 1
}
lassign $argv results work
set work [file normalize [file join $work power]]
file delete -force $work
file mkdir $work

proc fail {message {log ""}} {
    puts stderr "power: $message"
    if {$log ne "" && [file exists $log]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-20 end] \n]
    }
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} { fail "[lindex $args 0] failed, see $log" $log }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# One figure line from a log, which must stand there exactly once.
proc value {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} { fail "no single $what line" }
    set number [lindex $found 1]
    if {![string is double -strict $number]} { fail "$what is not a number: $number" }
    return $number
}

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set kit [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set netlist [file join $results 6_final.v]
set spef [file join $results 6_final.spef]
foreach file [list {*}$kit $liberty $netlist $spef] {
    if {![file exists $file]} { fail "missing $file" }
}
set bench [file join $root flow power_bench.sv]
set model [file join $root model rumble_flip_model.sv]
set rtl [file join $root rtl rumble_flip_ctrl.sv]

# SIMULATIONS
# The bench reads the model's parameters from a path relative to the project.
cd $root
set flags [list -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s power_bench]
run [file join $work compile_netlist.log] iverilog {*}$flags -o [file join $work netlist.vvp] \
    $bench $netlist $model {*}$kit
run [file join $work compile_rtl.log] iverilog {*}$flags -o [file join $work rtl.vvp] \
    $bench $rtl $model {*}$kit
set outputs {}
foreach {name image window} {rtl rtl conversion conversion netlist conversion idle netlist idle} {
    set log [file join $work $name.log]
    set text [run $log vvp -n [file join $work $image.vvp] +window=$window \
        +vcd=[file join $work $name.vcd]]
    if {![regexp -line {^x = (\d+), mu = (\d+), reading = (-?\d+)$} $text -> x mu reading]} {
        fail "no result line from the $name run" $log
    }
    dict set outputs $name [list $x $mu $reading]
    dict set windows $name [value $text {^window_ns = (\S+)$} "window_ns from $name"]
    regexp -line {valid = (\d+), error = (\d+)} $text -> valid error
    dict set flags_seen $name [list $valid $error]
}
if {[dict get $flags_seen conversion] ne {1 0} || [dict get $flags_seen rtl] ne {1 0}} {
    fail "the conversion did not end valid without error: netlist [dict get $flags_seen conversion], RTL [dict get $flags_seen rtl]"
}
if {[dict get $outputs conversion] ne [dict get $outputs rtl]} {
    fail "the netlist gave x, mu, reading [dict get $outputs conversion], the RTL [dict get $outputs rtl]"
}
puts "netlist and RTL: x, mu, reading [dict get $outputs conversion]"

# POWER
set env(POWER_LIBERTY) $liberty
set env(POWER_NETLIST) $netlist
set env(POWER_TOP) rumble_flip_ctrl
set env(POWER_SPEF) $spef
set env(POWER_SCOPE) power_bench/dut
set env(POWER_PERIOD) 10.0
foreach name {conversion idle} {
    set env(POWER_VCD) [file join $work $name.vcd]
    set log [file join $work sta_$name.log]
    set text [run $log sta -no_init -exit [file join $root flow power_sta.tcl]]
    dict set power $name total [value $text {^figure total_w (\S+)$} "total_w ($name)"]
    dict set power $name leakage [value $text {^figure leakage_w (\S+)$} "leakage_w ($name)"]
    puts "$name: [format %.2f [expr {[dict get $power $name total] * 1e6}]] uW over\
        [format %.0f [dict get $windows $name]] ns"
}

# W times ns is nJ.
puts "ctrl_energy_nj = [format %.2f [expr {[dict get $power conversion total] * [dict get $windows conversion]}]]"
puts "ctrl_idle_uw = [format %.2f [expr {[dict get $power idle total] * 1e6}]]"
puts "ctrl_leakage_nw = [format %.1f [expr {[dict get $power idle leakage] * 1e9}]]"
