# ngspice runs of a command bench: each deck in a folder of its own under SIGNOFF_DIR,
# with the corner's header and netlist from signoff, one thread a run, a few runs at a
# time. Used by the model bench and the supply bench.

namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable queue {}
    variable active 0
    variable failed {}
    variable done 0
    variable timer ""
    variable cores ""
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
# so each command may run a third of the cores at a time, rounded up: one run on two
# cores, three on eight. Beyond its first run, a command starts another only while
# fewer processes are running on the machine than it has cores (from /proc/loadavg),
# so that it fills cores that signoff leaves idle, as when the model fault runs alone
# at the end, and does not crowd them while signoff's own jobs are running. signoff
# sets OMP_NUM_THREADS=1 for its jobs, which nproc would read as one core, so nproc
# runs without it.
proc runs::cores {} {
    set cores 1
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            && [string is integer -strict $count] && $count > 0} {
        set cores $count
    }
    return $cores
}

proc runs::concurrency {} {
    return [expr {max(1, ([runs::cores] + 2) / 3)}]
}

# Cores with nothing running on them, less this process. None when /proc/loadavg
# cannot be read.
proc runs::idle_cores {} {
    variable cores
    if {$cores eq ""} {
        set cores [runs::cores]
    }
    if {[catch {
        set channel [open /proc/loadavg r]
        set fields [split [string trim [read $channel]]]
        close $channel
    }] || ![regexp {^(\d+)/} [lindex $fields 3] -> running]} {
        return 0
    }
    return [expr {$cores - ($running - 1)}]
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
    variable timer
    while {$active < $limit && [llength $queue] > 0
            && ($active == 0 || [runs::idle_cores] > 0)} {
        set folder [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set channel [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list runs::finish $folder $channel [clock milliseconds]]
        incr active
    }
    # Runs held back for want of an idle core are tried again every 5 s.
    if {$timer eq "" && $active < $limit && [llength $queue] > 0} {
        set timer [after 5000 runs::retry]
    }
}

proc runs::retry {} {
    variable timer ""
    runs::launch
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
