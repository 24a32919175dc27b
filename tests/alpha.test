package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts alpha.tcl]

# A TABLE OF FIVE ROWS
# Every column of parameters.txt at -40, 0, 27, 100 and 125 C from a function of T.
proc table_rows {function} {
    set rows {}
    foreach t {-40 0 27 100 125} {
        set record {}
        foreach name $alpha::columns {
            dict set record $name [expr {$name eq "temp" ? $t : [$function $name $t]}]
        }
        lappend rows $record
    }
    return $rows
}

proc quartic {name t} {
    expr {1.0 + 0.01 * $t - 2e-5 * $t * $t + 3e-8 * $t ** 3 - 4e-11 * $t ** 4}
}

test alpha-1 {the five-point polynomial gives a quartic back off the grid} -body {
    set rows [table_rows quartic]
    set worst 0.0
    foreach t {-33.5 13 63.5 111.25} {
        set worst [expr {max($worst, abs([alpha::at $rows c $t] - [quartic c $t]))}]
    }
    expr {$worst < 1e-12}
} -result 1

# A part whose X makes mu exactly linear in T at alpha 11.5: after the two-point trim
# at 0 and 100 C its exact residual is nil, and the pins' rounding stays within one
# step of B and the slope's step over 165 C.
test alpha-2 {a curve linear in mu at the code leaves no exact residual} -body {
    set code 2944
    set alpha [expr {$code / 256.0}]
    set curve {}
    for {set t -40} {$t <= 125} {incr t} {
        set mu [expr {($t + 281.0) / 670.0}]
        lappend curve $t [expr {$alpha * (1.0 - $mu) / $mu}]
    }
    lassign [alpha::residual $curve $code 0] exact
    lassign [alpha::residual $curve $code 1] rounded
    list [expr {$exact < 1e-9}] [expr {$rounded < 0.05}]
} -result {1 1}

test alpha-3 {a table with a value missing is refused} -body {
    set path [makeFile [string repeat "1 " 74] short_table.txt]
    alpha::read_table $path
} -returnCodes error -match glob -result {*74 values, not 75}

test alpha-4 {a table with a word for a number is refused} -body {
    set path [makeFile "[string repeat "1 " 74]nan?" garbled_table.txt]
    alpha::read_table $path
} -returnCodes error -match glob -result {*'nan?' for t_r}

cleanupTests
