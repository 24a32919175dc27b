# Supply bench: X from short conversions at 1.62, 1.80 and 1.98 V at the run's
# temperature, and at 1.80 V 10 C either side for dX/dT. Each case is a run of its own
# of the spread deck (benches/spread.sp, to pair 3), with the corner's header and
# netlist, a .temp and a .param vdd that overrides the header's. Prints shift_c, the
# largest spread of X over the supplies in degrees.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts conversion.tcl]
source [file join $root scripts runs.tcl]

runs::environment supply
if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
    puts stderr "supply: SIGNOFF_TEMP is not set to a number"
    exit 2
}
set temperature $env(SIGNOFF_TEMP)

# CASES
# name, supply in V, temperature offset in C
set cases {
    1v62 1.62 0
    1v80 1.80 0
    1v98 1.98 0
    hot 1.80 10
    cold 1.80 -10
}
set folders {}
foreach {name supply offset} $cases {
    lappend folders [runs::deck $name benches/spread.sp \
        [list ".temp [expr {$temperature + $offset}]" ".param vdd=$supply"]]
}
set failed [runs::all supply $folders]
if {[llength $failed] > 0} {
    puts stderr "supply: simulations failed:\n[join $failed \n]"
    exit 1
}

if {[catch {
    foreach {name supply offset} $cases {
        set table [waveform::read [file join $env(SIGNOFF_DIR) $name spread.dat]]
        set x($name) [dict get [conversion::figures $table 1] x]
    }
    set figures [conversion::supply_shift [list $x(1v62) $x(1v80) $x(1v98)] $x(hot) $x(cold) 20.0]
} message]} {
    puts stderr "supply: $message"
    exit 1
}
foreach {name value} [list shift_c [dict get $figures shift_c] \
        dxdt_per_c [dict get $figures dxdt_per_c] x_1v62 $x(1v62) x_1v80 $x(1v80) x_1v98 $x(1v98)] {
    puts [format "%s = %.6g" $name $value]
}
