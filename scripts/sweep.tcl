# Longer sweep of the model with the controller: 1 C steps and 8 clock phases at one
# corner, from the parameter table of an earlier model run. A failing corner is
# reported, not hidden.
# Usage: tclsh scripts/sweep.tcl RUN_FOLDER CORNER

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/sweep.tcl RUN_FOLDER CORNER"
    exit 2
}
lassign $argv run corner
set output [file join $root build sweep]
file mkdir $output
set limit 2.0

set status 0
foreach corner [list $corner] {
    set table [file join $run model $corner parameters.txt]
    if {![file readable $table]} {
        puts "sweep: $corner has no parameter table at $table"
        set status 1
        continue
    }
    if {[catch {
        set text [model::error_bench [file join $output error_bench_$corner] $table {+step=1 +phases=8}]
    } message]} {
        puts "sweep: $corner failed to run: $message"
        set status 1
        continue
    }
    set channel [open [file join $output $corner.log] w]
    puts $channel $text
    close $channel
    lassign [model::worst_error $text] worst where count
    set failures [expr {[regexp -line {^conversion_failures = (\d+)} $text -> value] ? $value : "missing"}]
    set verdict [expr {$worst <= $limit && $failures eq "0" ? "within" : "beyond"}]
    puts [format "%s: worst %.3f C (%s, phase %s, %s C) over %d points, conversion failures %s, %s the %.1f C limit" \
        $corner $worst {*}$where $count $failures $verdict $limit]
    if {$verdict ne "within"} {
        set status 1
    }
}
exit $status
