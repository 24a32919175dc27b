# ngspice runs of a command bench: each deck in a folder of its own under SIGNOFF_DIR,
# with the corner's header and netlist from signoff, one thread a run, a few runs at a
# time. Used by the model bench and the supply bench.

namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable queue {}
    variable active 0
    variable failed {}
    variable done 0
}

# SIGNOFF'S ENVIRONMENT
proc runs::environment {bench} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 2
        }
    }
}

# CONCURRENCY
# signoff runs a command bench at its three corners together, beside its other jobs,
# so each command takes a third of the cores that this process may use, rounded up:
# one run at a time on two cores, three on eight. With two on eight cores the model
# fault, which runs alone at the end, left two cores idle and took 770 s.
proc runs::concurrency {} {
    set cores 1
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        set cores $count
    }
    return [expr {max(1, ($cores + 2) / 3)}]
}

# DECK
# Writes SIGNOFF_DIR/NAME/run.sp from a template deck: its title with NAME, the
# header and netlist, the extra lines (a .temp or a .param that then overrides the
# header's), and the template's body with its spice/ includes made absolute.
# Returns the folder.
proc runs::deck {name template extra} {
    global env
    variable root
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set channel [open [file join $root $template] r]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(spice/\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        lappend body $line
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel "[lindex $lines 0] ($name)"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    foreach line $extra {
        puts $channel $line
    }
    puts $channel [join $body \n]
    close $channel
    return $folder
}

# RUNS
# Runs ngspice on each folder's run.sp, concurrency at a time, and returns the list of
# runs that exited non-zero (empty when all ran). Each run's time goes to stderr.
proc runs::all {bench folders} {
    variable queue $folders
    variable active 0
    variable failed {}
    variable done 0
    variable limit [runs::concurrency]
    variable name $bench
    if {[llength $folders] == 0} {
        return {}
    }
    runs::launch
    vwait runs::done
    return $failed
}

proc runs::launch {} {
    variable queue
    variable active
    variable limit
    while {$active < $limit && [llength $queue] > 0} {
        set folder [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set channel [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list runs::finish $folder $channel [clock milliseconds]]
        incr active
    }
}

proc runs::finish {folder channel started} {
    variable active
    variable failed
    variable done
    variable name
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "[file tail $folder]: $message"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts stderr [format "%s: %s took %.0f s" $name [file tail $folder] $seconds]
    incr active -1
    runs::launch
    if {$active == 0} {
        set done 1
    }
}
