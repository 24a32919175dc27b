package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts conversion.tcl]
source [file join $root tests synthetic.tcl]
set script [file join $root scripts figures.tcl]

proc run_figures {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

test cli-1 {a settled run prints every convert figure} -body {
    set directory [makeDirectory convert_run]
    synthetic name [file join $directory convert.dat]
    lassign [run_figures convert $directory] status output
    list $status [regexp -line {^x = 12\.6829$} $output] [regexp -line {^valid_from_pair = 2$} $output] \
        [regexp -line {^t_valid_us = } $output]
} -result {0 1 1 1}

test cli-2 {a missing table prints no figure and fails} -body {
    set directory [makeDirectory empty_run]
    lassign [run_figures convert $directory] status output
    list $status [regexp {=} $output]
} -result {1 0}

test cli-3 {a garbled table prints no figure and fails} -body {
    set directory [makeDirectory garbled_run]
    file copy -force [file join $root tests cases garbled_field.dat] [file join $directory spread.dat]
    lassign [run_figures spread $directory] status output
    list $status [regexp {=} $output]
} -result {1 0}

test cli-4 {an unknown mode fails} -body {
    lindex [run_figures nomode [makeDirectory any_run]] 0
} -result 1

cleanupTests
