package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts trim.tcl]

set cases [file join $root tests cases]

# X OF A LINEAR PART
# X at each of the bench's temperatures for a part whose mu is exactly (T - B)/A,
# with alpha = ALPHA/256: X = alpha (1 - mu)/mu. bumps adds K C to the temperature
# at which the part's mu is taken at point T.
proc linear_part {gain offset {bumps {}}} {
    set alpha [expr {[trim::alpha_code] / 256.0}]
    set values {}
    foreach temperature {-40 0 27 100 125} {
        set seen $temperature
        if {[dict exists $bumps $temperature]} {
            set seen [expr {$temperature + [dict get $bumps $temperature]}]
        }
        set mu [expr {($seen - $offset) / double($gain)}]
        dict set values $temperature [expr {$alpha * (1.0 - $mu) / $mu}]
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test trim-1 {mu and the reading by hand: X equal to alpha is mu 1/2, A 100 gives 50 C} -body {
    set alpha [trim::alpha_code]
    list [trim::mu_code [expr {$alpha / 256.0}] $alpha] \
        [trim::mu_code [expr {3.0 * $alpha / 256.0}] $alpha] \
        [trim::reading 32768 6400 0] [trim::reading 32768 6400 -64] [trim::pin -280.9375]
} -result {32768 16384 50.0 49.0 -17980}

test trim-2 {the reading saturates at both ends of the S9.6 word} -body {
    list [trim::reading 65535 65535 32767] [trim::reading 0 0 -32768]
} -result {511.984375 -512.0}

test trim-3 {a linear part: both trims leave only the pins' rounding} -body {
    set gain [expr {$trim::fixed_a / 64.0}]
    set result [trim::errors [linear_part $gain -281.0]]
    lassign [dict get $result two_point] worst2 - - gain2 offset2
    lassign [dict get $result one_point] worst1
    list [near $worst2 0.0 0.04] [near [expr {$gain2 / 64.0}] $gain 0.05] \
        [near [expr {$offset2 / 64.0}] -281.0 0.05] \
        [near $worst1 [expr {abs($trim::fixed_offset) / 64.0}] 0.04]
} -result {1 1 1 1}

test trim-4 {the largest |error| is found at the cold end and at the hot end, with its sign} -body {
    set cold [dict get [trim::errors [linear_part 670.0 -281.0 {-40 1.0 125 -0.5}]] two_point]
    set hot [dict get [trim::errors [linear_part 670.0 -281.0 {-40 0.5 125 -1.5}]] two_point]
    list [lindex $cold 1] [expr {[lindex $cold 2] > 0}] [near [lindex $cold 0] 1.0 0.04] \
        [lindex $hot 1] [expr {[lindex $hot 2] < 0}] [near [lindex $hot 0] 1.5 0.04]
} -result {-40 1 1 125 1 1}

test trim-5 {an offset of the whole curve is taken out by both trims; one at 27 C alone moves the one-point trim's other readings} -body {
    set gain [expr {$trim::fixed_a / 64.0}]
    set shift [dict create -40 0.8 0 0.8 27 0.8 100 0.8 125 0.8]
    set shifted [trim::errors [linear_part $gain -281.0 $shift]]
    set single [trim::errors [linear_part $gain -281.0 {27 0.8}]]
    lassign [dict get $single two_point] worst2 where2
    lassign [dict get $single one_point] worst1 where1 signed1
    list [near [lindex [dict get $shifted two_point] 0] 0.0 0.04] \
        [near [lindex [dict get $shifted one_point] 0] [expr {abs($trim::fixed_offset) / 64.0}] 0.04] \
        $where2 [near $worst2 0.8 0.04] [expr {$where1 != 27}] \
        [near $signed1 [expr {-0.8 + $trim::fixed_offset / 64.0}] 0.04]
} -result {1 1 27 1 1 1}

test trim-6 {the typical part's run gives the one-point constants in scripts/trim.tcl} -body {
    set pins [trim::design [trim::read_x [trim::read_file [file join $cases trim_typical.log]]]]
    list [expr {[lindex $pins 0] == $trim::fixed_a}] [expr {[lindex $pins 1] == $trim::fixed_offset}]
} -result {1 1}

test trim-7 {a missing, repeated or garbled X fails} -body {
    list [catch {trim::read_x [trim::read_file [file join $cases trim_missing.log]]}] \
        [catch {trim::read_x [trim::read_file [file join $cases trim_repeated.log]]}] \
        [catch {trim::read_x [trim::read_file [file join $cases trim_garbled.log]]}] \
        [catch {trim::read_x "x_m40c = -2.0\nx_0c = 1\nx_27c = 1\nx_100c = 1\nx_125c = 1"}]
} -result {1 1 1 1}

test trim-8 {the post fails on a missing log and without SIGNOFF_DIR, and prints its figures} -body {
    set script [file join $root scripts trim.tcl]
    set missing [catch {exec tclsh $script [file join $cases no_such.log] 2>@1}]
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set unset [catch {exec tclsh $script 2>@1}]
    array set ::env $saved
    set garbled [catch {exec tclsh $script [file join $cases trim_garbled.log] 2>@1}]
    set output [exec tclsh $script [file join $cases trim_typical.log]]
    list $missing $unset $garbled [regexp -all -line {^trim[12]_\w+ = \S+$} $output]
} -result {1 1 1 7}

cleanupTests
