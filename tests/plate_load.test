package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts plate_load.tcl]
set script [file join $root scripts plate_load.tcl]
set known [file join $root tests cases plate_load_known.spice]

proc read_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.4g $value]
    }
    return $result
}

test loads-1 {known netlist: ground on either side, continuation line, other cell ignored} -body {
    rounded [plate_load::figures [read_case $known]]
} -result {p_vss_ff 12 q_vss_ff 15 inn_vss_ff 3.5 ir_vss_ff 1 plate_balance_pct 22.22}

test loads-2 {balance is the same with P and Q exchanged} -body {
    set text [string map {"Cw2 q VSS" "Cw2 p VSS" "Cw0 p VSS 10f" "Cw0 q VSS 10f"
        "Cw1 VSS p" "Cw1 VSS q"} [read_case $known]]
    rounded [plate_load::figures $text]
} -result {p_vss_ff 15 q_vss_ff 12 inn_vss_ff 3.5 ir_vss_ff 1 plate_balance_pct 22.22}

test number-1 {SPICE suffixes} -body {
    lmap text {2f 0.5p 3e-15 1.5fF 2meg} {format %.4g [plate_load::number $text]}
} -result {2e-15 5e-13 3e-15 1.5e-15 2e+06}

test number-2 {a garbled value fails} -body {
    plate_load::number 12x
} -returnCodes error -match glob -result {not a SPICE number*}

test cli-1 {the known netlist prints every figure} -body {
    set status [catch {exec tclsh $script $known 2>@1} output]
    list $status [regexp -line {^p_vss_ff = 12$} $output] \
        [regexp -line {^plate_balance_pct = 22\.2222$} $output]
} -result {0 1 1}

test cli-2 {a missing netlist prints no figure and fails} -body {
    set status [catch {exec tclsh $script [file join [temporaryDirectory] none.spice] 2>@1} output]
    list $status [regexp {=} $output]
} -result {1 0}

test cli-3 {a garbled capacitor value prints no figure and fails} -body {
    set path [makeFile [string map {"3.5f" "3.5q"} [read_case $known]] garbled.spice]
    set status [catch {exec tclsh $script $path 2>@1} output]
    list $status [regexp {=} $output]
} -result {1 0}

test cli-4 {a netlist without the core fails} -body {
    set path [makeFile [string map {readout_core other_core} [read_case $known]] no_core.spice]
    lindex [list [catch {exec tclsh $script $path 2>@1}]] 0
} -result 1

test cli-5 {a core with no load on Q fails} -body {
    set path [makeFile [string map {"Cw2 q VSS" "Cw2 q IR"} [read_case $known]] no_q.spice]
    lindex [list [catch {exec tclsh $script $path 2>@1}]] 0
} -result 1

cleanupTests
