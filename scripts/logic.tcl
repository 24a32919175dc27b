# Runs the controller's testbench and reset test in Icarus and prints their figures.
# Usage: tclsh scripts/logic.tcl (run folder: $SIGNOFF_DIR, else build/logic)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set directory [file normalize $env(SIGNOFF_DIR)]
} else {
    set directory [file join $root build logic]
}
file mkdir $directory

# Runs a command with its output in a log, and returns its exit status.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        puts stderr "logic: [lindex $args 0] did not run: $message"
        return -1
    }
    return 0
}

proc give_up {message} {
    puts stderr "logic: $message"
    exit 1
}

# The bench's figure line, which must stand exactly once in its log.
proc figure {log name} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            puts stderr "logic: $line"
        }
    }
    set lines [regexp -all -inline -line "^$name\\s*=.*\$" $text]
    if {[llength $lines] != 1} {
        give_up "[file tail $log] has [llength $lines] lines for $name"
    }
    if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
        give_up "[file tail $log]: cannot read '[lindex $lines 0]'"
    }
    return $value
}

# BENCHES
set rtl [file join $root rtl rumble_flip_ctrl.sv]
set model [file join $root model rumble_flip_model.sv]
set benches [list \
    ctrl_bench failures [list [file join $root tests logic ctrl_bench.sv] $rtl $model] \
    reset_test unknown_outputs [list [file join $root tests logic reset_test.sv] $rtl]]

set figures {}
foreach {bench name sources} $benches {
    set image [file join $directory $bench.vvp]
    set log [file join $directory $bench.log]
    file delete $image $log
    if {[run [file join $directory $bench.compile.log] iverilog -g2012 -o $image {*}$sources] != 0} {
        give_up "$bench does not compile, see [file join $directory $bench.compile.log]"
    }
    set status [run $log vvp -n $image]
    if {$status != 0} {
        give_up "$bench ended with status $status, see $log"
    }
    lappend figures $name [figure $log $name]
}

foreach {name value} $figures {
    puts "$name = $value"
}
