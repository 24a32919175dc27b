# CPU and wall time of each bench of a signoff run, from the processes that it starts.
# Every second the script reads /proc for the processes whose working folder or
# command line lies in the project's build folder, keeps each one's user and system
# time, and files it under its bench (spec/BENCH or fault NAME in signoff's run
# folders, flow for the controller's flow, other for the rest). It stops when the
# process WATCHED ends and prints a table. A process is last read at most a second
# before it ends, so up to a second of each is missed.
# Usage: tclsh scripts/bench_times.tcl PROJECT_ROOT WATCHED_PID > table.md

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/bench_times.tcl PROJECT_ROOT WATCHED_PID"
    exit 2
}
lassign $argv root watched
set build [file join [file normalize $root] build]
set ticks 100.0                           ;# clock ticks per second in /proc/PID/stat

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The bench that a process works for, from its folder and command line.
proc bench_of {text} {
    global build
    if {[string first $build $text] < 0} {
        return ""
    }
    if {[regexp {/build/signoff/[^/\s]+/faults/([^/\s]+)/} $text -> name]} {
        return "fault $name"
    }
    if {[regexp {/build/signoff/[^/\s]+/spec/([^/\s]+)} $text -> name]} {
        return $name
    }
    if {[regexp {/build/flow} $text]} {
        return flow
    }
    return other
}

set start [clock milliseconds]
while {[file exists /proc/$watched]} {
    set now [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach folder [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $folder]
        if {[catch {
            set where [file readlink $folder/cwd]
            set command [string map {\0 " "} [read_text $folder/cmdline]]
            set stat [read_text $folder/stat]
        }]} {
            continue
        }
        set bench [bench_of "$where $command"]
        if {$bench eq ""} {
            continue
        }
        # Fields after the command name in parentheses: utime is the 12th, stime the 13th.
        set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
        set cpu [expr {([lindex $fields 11] + [lindex $fields 12]) / $ticks}]
        set key "$pid [lindex $fields 19]"
        set process($key) [list $bench $cpu]
        if {![info exists first($bench)]} {
            set first($bench) $now
        }
        set last($bench) $now
    }
    after 1000
}

foreach key [array names process] {
    lassign $process($key) bench cpu
    if {![info exists total($bench)]} {
        set total($bench) 0.0
        set count($bench) 0
    }
    set total($bench) [expr {$total($bench) + $cpu}]
    incr count($bench)
}
set sum 0.0
puts "| Bench | Processes | CPU time (s) | First seen to last seen (s) |"
puts "|---|---|---|---|"
foreach bench [lsort [array names total]] {
    puts [format "| %s | %d | %.0f | %.0f to %.0f |" $bench $count($bench) $total($bench) \
        $first($bench) $last($bench)]
    set sum [expr {$sum + $total($bench)}]
}
puts [format "| all | | %.0f | |" $sum]
