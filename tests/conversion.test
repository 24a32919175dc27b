package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts conversion.tcl]
set cases [file join $root tests cases]

source [file join $root tests synthetic.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
test figures-1 {period ratio, references and X of a settled run} -body {
    set figures [conversion::figures [synthetic]]
    list [near [dict get $figures x] [expr {4.0 * 6.5 / 2.05}] 1e-9] \
        [near [dict get $figures v_be_mv] 650.0 1e-6] \
        [near [dict get $figures v_ptat_mv] 200.0 1e-6] \
        [near [dict get $figures t_be_us] 6.5 1e-9] \
        [near [dict get $figures t_ptat_us] 2.05 1e-9] \
        [near [dict get $figures ratio_error_pct] [expr {100.0 * (1.0 - (6.5 / 2.05) / 3.25)}] 1e-9]
} -result {1 1 1 1 1 1}

test figures-2 {a slower PTAT pair raises the error past zero with the opposite sign} -body {
    set figures [conversion::figures [synthetic durations {ptat {0.98e-6 1.0e-6} vbe {3.2e-6 3.3e-6}}]]
    near [dict get $figures ratio_error_pct] [expr {100.0 * ((6.5 / 1.98) / 3.25 - 1.0)}] 1e-9
} -result 1

test figures-3 {pairs are labelled from TYPE, not from their order} -body {
    set pairs [conversion::pairs [synthetic]]
    set labels {}
    foreach pair $pairs {
        lappend labels [dict get $pair index] [dict get $pair type]
    }
    set labels
} -result {2 ptat 3 vbe 4 ptat 5 vbe 6 ptat 7 vbe}

test figures-4 {the first valid pair is pair 2 in a settled run} -body {
    set table [synthetic]
    set figures [conversion::figures $table]
    set pairs [conversion::pairs $table]
    set end [dict get [lindex $pairs 0] end]
    list [dict get $figures valid_from_pair] \
        [near [dict get $figures t_valid_us] [expr {($end - 1e-6) * 1e6}] 1e-6]
} -result {2 1}

test figures-5 {a long pair 2 moves the first valid pair to 3} -body {
    set table [synthetic stretch {2 1.005}]
    set figures [conversion::figures $table]
    set end [dict get [lindex [conversion::pairs $table] 1] end]
    list [dict get $figures valid_from_pair] \
        [near [dict get $figures t_valid_us] [expr {($end - 1e-6) * 1e6}] 1e-6]
} -result {3 1}

test figures-6 {a valid pair before an invalid one does not count} -body {
    dict get [conversion::figures [synthetic stretch {3 0.995}]] valid_from_pair
} -result 4

test figures-7 {a short pair 2, the other sign} -body {
    dict get [conversion::figures [synthetic stretch {2 0.995}]] valid_from_pair
} -result 3

test figures-8 {a pair within 0.1 % is valid} -body {
    dict get [conversion::figures [synthetic stretch {2 1.0009}]] valid_from_pair
} -result 2

test figures-9 {short run, one pair of each type} -body {
    set figures [conversion::figures [synthetic pairs 4] 1]
    list [near [dict get $figures ratio] [expr {(6.5 / 2.05) / 3.25}] 1e-9] \
        [dict exists $figures t_valid_us]
} -result {1 0}

test figures-10 {with weight charge a step of I_R between the pairs leaves the ratio at 1} -body {
    # The Vbe pair ramps its swing at 2 % less current than the PTAT pair, as after a
    # bias state step, and so runs 2 % longer: its charge still matches its swing.
    set half [expr {3.25 * 2.05e-6 / 0.98 / 2.0}]
    set table [synthetic pairs 4 durations [list ptat {1.0e-6 1.05e-6} vbe [list $half $half]] \
        ir {vbe 0.98e-6 ptat 1.0e-6}]
    set time [conversion::figures $table 1]
    set charge [conversion::figures $table 1 charge]
    list [near [dict get $charge ratio] 1.0 1e-6] \
        [near [dict get $time ratio] [expr {1.0 / 0.98}] 1e-6] \
        [near [dict get $charge x] [dict get $time x] 1e-12]
} -result {1 1 1}

test figures-11 {weight charge needs the ir column} -body {
    set lines [split [string trim [read [set channel [open [file join [temporaryDirectory] synthetic.dat]]]]] \n]
    close $channel
    set kept {}
    foreach line $lines {
        lappend kept [join [lrange $line 0 end-1] " "]
    }
    set path [makeFile [join $kept \n] no_ir.dat]
    conversion::figures [waveform::read $path] 1 charge
} -returnCodes error -match glob -result {*no column 'ir'*}

test figures-12 {an unknown weight fails} -body {
    conversion::figures [synthetic pairs 4] 1 area
} -returnCodes error -result {conversion: unknown weight 'area'}

test current-1 {enabled current over one pair of each type, power-down current at the end} -body {
    set figures [conversion::supply_current [synthetic disable 1]]
    set on [expr {(20e-6 * 6.5 + 24e-6 * 2.05) / 8.55 + 2e-6}]
    list [near [dict get $figures idd_on_ua] [expr {$on * 1e6}] 1e-6] \
        [near [dict get $figures idd_off_ua] 0.3 1e-9]
} -result {1 1}

test current-2 {EN falling inside a D phase ends no pair} -body {
    set table [synthetic disable 1 pairs 6]
    set times [waveform::column $table time]
    set last [lindex [conversion::pairs $table] end]
    set phase [waveform::column $table phase]
    set en [waveform::column $table en]
    set cut {}
    foreach t $times p $phase e $en {
        if {$t > [dict get $last end] + 0.3e-6 && $t < [dict get $last end] + 0.6e-6} {
            set p 1.8
        }
        lappend cut $p
    }
    dict set table phase $cut
    list [llength [conversion::pairs $table]] [dict get [lindex [conversion::pairs $table] end] index]
} -result {5 6}

test supply-1 {the spread of X in degrees, largest at the low supply} -body {
    set figures [conversion::supply_shift {13.10 13.00 13.02} 12.60 13.40 20.0]
    list [near [dict get $figures shift_c] 2.5 1e-9] [near [dict get $figures dxdt_per_c] -0.04 1e-12]
} -result {1 1}

test supply-2 {the same spread with its order reversed} -body {
    near [dict get [conversion::supply_shift {13.02 13.00 13.10} 12.60 13.40 20.0] shift_c] 2.5 1e-9
} -result 1

test supply-3 {a rising X gives the same shift} -body {
    near [dict get [conversion::supply_shift {13.00 13.05 13.10} 13.40 12.60 20.0] shift_c] 2.5 1e-9
} -result 1

test supply-4 {X that does not move with temperature} -body {
    conversion::supply_shift {13.0 13.1} 13.0 13.0 20.0
} -returnCodes error -match glob -result {*does not move*}

# RUNS THAT CANNOT BE JUDGED
test bad-1 {too few pairs for a settled run} -body {
    conversion::figures [synthetic pairs 4]
} -returnCodes error -match glob -result {*only 1 vbe pairs*}

test bad-2 {the last two pairs of a type disagree} -body {
    conversion::figures [synthetic stretch {7 1.002}]
} -returnCodes error -match glob -result {*differ by more than 0.1 %*}

test bad-3 {no power-down in a current run} -body {
    conversion::supply_current [synthetic]
} -returnCodes error -match glob -result {*EN never falls*}

test bad-4 {missing file} -body {
    waveform::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test bad-5 {a row with a non-number} -body {
    waveform::read [file join $cases garbled_field.dat]
} -returnCodes error -match glob -result {*non-number*}

test bad-6 {a cut row} -body {
    waveform::read [file join $cases cut_row.dat]
} -returnCodes error -match glob -result {*fields, not*}

test bad-7 {no header} -body {
    waveform::read [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header*}

test bad-8 {a column the bench did not write} -body {
    conversion::figures [waveform::read [file join $cases no_phase.dat]]
} -returnCodes error -match glob -result {*no column 'phase'*}

test bad-9 {time running backwards} -body {
    waveform::read [file join $cases time_backwards.dat]
} -returnCodes error -match glob -result {*backwards*}

test bad-10 {EN never rises} -body {
    conversion::figures [waveform::read [file join $cases no_enable.dat]]
} -returnCodes error -match glob -result {*EN never rises*}

# WAVEFORM HELPERS
test wave-1 {crossings interpolate and keep their direction} -body {
    list [waveform::crossings {0 1 2 3} {0 2 0 2} 1.0 rise] \
        [waveform::crossings {0 1 2 3} {0 2 0 2} 1.0 fall]
} -result {{0.5 2.5} 1.5}

test wave-2 {time-weighted mean of a ramp} -body {
    waveform::mean {0 1 2 4} {0 1 2 4} 0.5 3.0
} -result 1.75

test wave-3 {a window outside the data} -body {
    waveform::mean {0 1 2} {0 1 2} 1.0 3.0
} -returnCodes error -match glob -result {*outside*}

cleanupTests
