# Collects the crossing runs' logs into build/crossings/summary.md.
# Usage: tclsh scripts/crossings.tcl DIRECTORY BENCHES CORNERS

lassign $argv directory benches corners
if {$corners eq ""} {
    puts stderr "crossings: usage DIRECTORY BENCHES CORNERS"
    exit 2
}

set lines {}
lappend lines "| Bench | Corner | Exit | Figures | Rows |" "|---|---|---|---|---|"
set failures 0
foreach bench $benches {
    foreach corner $corners {
        set path [file join $directory $bench.$corner.log]
        set status "no log"
        set figures ""
        set rows {}
        if {[file exists $path]} {
            set channel [open $path]
            set text [read $channel]
            close $channel
            set status "?"
            foreach line [split $text \n] {
                if {[string match "$bench $corner*: *" $line] && ![string match "* mismatch: *" $line]} {
                    append figures [string range $line [expr {[string first ": " $line] + 2}] end] " "
                } elseif {[regexp {^row (\S+), (\S+)} $line -> row verdict]} {
                    lappend rows "$row [string trimright $verdict ,]"
                } elseif {[regexp {^exit (\d+)$} $line -> code]} {
                    set status $code
                }
            }
        }
        if {$status ne "0"} {
            incr failures
        }
        if {$figures eq ""} {
            set figures "none printed"
        }
        lappend lines "| $bench | $corner | $status | [string trim $figures] | [join $rows {, }] |"
    }
}

set channel [open [file join $directory summary.md] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
puts "crossings: $failures of [expr {[llength $benches] * [llength $corners]}] runs exited non-zero, from a missed row or an error"
