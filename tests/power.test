package require tcltest
namespace import ::tcltest::*

# The power measurement's own cases: flow/power_sta.tcl on a netlist of three kit
# cells simulated in Icarus. A register behind a clock gate held off must read no
# clock power, and a dump that leaves pins without activity must fail the
# measurement rather than let OpenSTA give them a default activity.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests power]
file delete -force $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set cases [file join $root tests cases]
set netlist [file join $cases gated_flop.v]

exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s gated_flop_tb -o [file join $work tb.vvp] \
    [file join $cases gated_flop_tb.v] $netlist [file join $cells primitives.v] \
    [file join $cells sky130_fd_sc_hd.v]

# Runs the measurement on a dump and returns its exit status and its figure and
# instance lines as a dict.
proc measure {vcd} {
    global env root netlist work
    set env(POWER_LIBERTY) [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]
    set env(POWER_NETLIST) $netlist
    set env(POWER_TOP) gated_flop
    set env(POWER_VCD) $vcd
    set env(POWER_SCOPE) gated_flop_tb/dut
    set env(POWER_PERIOD) 10
    set env(POWER_INSTANCES) {free held gate}
    set status [catch {exec sta -no_init -exit [file join $root flow power_sta.tcl] 2>@1} text]
    set result [dict create status $status]
    foreach line [split $text \n] {
        if {[regexp {^(figure|instance) (\S+) (\S+)$} $line -> - name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# The held flop's only activity is the reset's release, so it reads nanowatts against
# the free flop's clock power of microwatts.
test power-1 {a flop behind a gate held off reads under 0.1 % of a free flop's power} -body {
    exec vvp -n [file join $work tb.vvp] +vcd=[file join $work whole.vcd]
    set result [measure [file join $work whole.vcd]]
    list [dict get $result status] [dict get $result unannotated] \
        [expr {[dict get $result held] < 1e-3 * [dict get $result free]}] \
        [expr {[dict get $result free] > 2e-6}]
} -result {0 0 1 1}

test power-2 {a dump of the free flop alone leaves pins unannotated and fails} -body {
    exec vvp -n [file join $work tb.vvp] +vcd=[file join $work partial.vcd] +partial
    set result [measure [file join $work partial.vcd]]
    list [dict get $result status] [expr {[dict get $result unannotated] > 0}]
} -result {1 1}

cleanupTests
