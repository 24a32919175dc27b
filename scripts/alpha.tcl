# ALPHA AND THE NOMINAL RESIDUAL
# Fits alpha, the weight of X in mu = alpha/(X + alpha), to the block-run tables of a
# model bench run (parameters.txt at each corner), and splits the residual after the
# two-point trim at 0 and 100 C into its shares over -40 to 125 C in 1 C steps:
#   curvature   X from the swings alone, 4 (VCM - M)/(VCM - E), mu exact, A and B exact;
#   terms       X with the decision terms and t_d, as the model's pair times give it;
#   pins        the same with A and B rounded to the pins' 1/64;
# each at the controller's ALPHA and at the fitted alpha. The model bench's own figure
# adds the count quantisation on top of these; where the run left the error bench's
# log, its worst error is printed for each kind of clock case (clocks at 95 and
# 105 MHz, a clock coherent at the 0 C trim point, a clock coherent at the converted
# temperature).
# The tables are interpolated as the model does, by the polynomial through all five
# rows, and X with the terms is checked against the error bench's curve lines where
# the run left them.
# Usage: tclsh scripts/alpha.tcl RUN_FOLDER   (RUN/model/CORNER/parameters.txt)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

namespace eval alpha {
    variable corners {tt_1v80_27c ss_1v62_m40c ff_1v98_125c}
    # Columns of parameters.txt, as model/rumble_flip_model.sv reads them.
    variable columns {temp vcm_be m vcm_ptat e i_r c c_p c_q d_u_be d_d_be d_u_ptat d_d_ptat t_d t_r}
    # Search range of 256 alpha.
    variable first 2304
    variable last 4096
}

proc alpha::read_table {path} {
    variable columns
    set channel [open $path r]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $values] != 5 * [llength $columns]} {
        error "alpha: $path holds [llength $values] values, not [expr {5 * [llength $columns]}]"
    }
    set rows {}
    for {set row 0} {$row < 5} {incr row} {
        set record {}
        set start [expr {$row * [llength $columns]}]
        foreach name $columns value [lrange $values $start [expr {$start + [llength $columns] - 1}]] {
            if {![string is double -strict $value]} {
                error "alpha: $path has '$value' for $name"
            }
            dict set record $name $value
        }
        lappend rows $record
    }
    return $rows
}

# The polynomial through all five rows at temperature t.
proc alpha::at {rows name t} {
    set sum 0.0
    foreach row $rows {
        set weight 1.0
        foreach other $rows {
            if {$other ne $row} {
                set weight [expr {$weight * ($t - [dict get $other temp]) / ([dict get $row temp] - [dict get $other temp])}]
            }
        }
        set sum [expr {$sum + $weight * [dict get $row $name]}]
    }
    return $sum
}

# X from the swings alone, and X from the pair times with the terms (the model's
# up_time + down_time of each pair kind, x_exact).
proc alpha::x_swings {rows t} {
    expr {4.0 * ([at $rows vcm_be $t] - [at $rows m $t]) / ([at $rows vcm_ptat $t] - [at $rows e $t])}
}

proc alpha::pair_time {rows t kind} {
    foreach name {vcm_be m vcm_ptat e i_r c c_p c_q d_u_be d_d_be d_u_ptat d_d_ptat t_d} {
        set $name [at $rows $name $t]
    }
    set kappa_p [expr {$c / ($c + $c_p)}]
    set kappa_q [expr {$c / ($c + $c_q)}]
    if {$kind eq "be"} {
        set swing [expr {$vcm_be - $m}]
        set up $d_u_be
        set down $d_d_be
    } else {
        set swing [expr {$vcm_ptat - $e}]
        set up $d_u_ptat
        set down $d_d_ptat
    }
    expr {$c * ($swing + $up) / $i_r + $t_d * (1.0 + $kappa_q)
          + ($c + $c_q) * ($swing + $down) / $i_r + $t_d * (1.0 + $kappa_p)}
}

proc alpha::x_terms {rows t} {
    expr {4.0 * [pair_time $rows $t be] / [pair_time $rows $t ptat]}
}

# Worst |A mu + B - T| over the curve {T X ...} after a two-point trim at 0 and 100 C,
# with mu exact and A and B exact, or with mu and the pins as the controller has them.
proc alpha::residual {curve code rounded} {
    set a [expr {$code / 256.0}]
    foreach {t x} $curve {
        dict set mu $t [expr {$rounded ? [trim::mu_code $x $code] / 65536.0 : $a / ($x + $a)}]
    }
    set gain [expr {100.0 / ([dict get $mu 100] - [dict get $mu 0])}]
    set offset [expr {-$gain * [dict get $mu 0]}]
    if {$rounded} {
        set gain [expr {[trim::pin $gain] / 64.0}]
        set offset [expr {[trim::pin $offset] / 64.0}]
    }
    set worst 0.0
    set where {}
    dict for {t value} $mu {
        set error [expr {$gain * $value + $offset - $t}]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set where $t
        }
    }
    return [list $worst $where]
}

# The code that gives the smallest worst residual over every corner's curve.
proc alpha::fit {curves} {
    variable first
    variable last
    set best {}
    for {set code $first} {$code <= $last} {incr code} {
        set worst 0.0
        foreach curve $curves {
            set worst [expr {max($worst, [lindex [residual $curve $code 0] 0])}]
        }
        if {$best eq {} || $worst < [lindex $best 1]} {
            set best [list $code $worst]
        }
    }
    return $best
}

# Worst |error| of the error bench's point lines for each kind of case, as a dict
# kind -> {worst phase temperature}, or an empty dict where there is no log.
proc alpha::read_cases {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cases {}
    foreach {- kind phase t error} [regexp -all -line -inline {^point\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $text] {
        set kind [expr {$kind in {f_min f_max} ? "95 and 105 MHz" : $kind eq "coherent_trim" ? "coherent at 0 C" : "coherent at T"}]
        if {![dict exists $cases $kind] || abs($error) > [lindex [dict get $cases $kind] 0]} {
            dict set cases $kind [list [expr {abs($error)}] $phase $t]
        }
    }
    return $cases
}

# The error bench's curve lines, {T X ...}, or an empty list where there are none.
proc alpha::read_curve {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set curve {}
    foreach {- t x} [regexp -all -line -inline {^curve\s+(\S+)\s+(\S+)} $text] {
        lappend curve [expr {round($t)}] $x
    }
    return $curve
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/alpha.tcl RUN_FOLDER"
        exit 2
    }
    set run [lindex $argv 0]
    set code [trim::alpha_code]
    set curves {}
    set status 0
    foreach corner $alpha::corners {
        set path [file join $run model $corner parameters.txt]
        if {[catch {alpha::read_table $path} rows]} {
            puts stderr $rows
            exit 1
        }
        set swings {}
        set terms {}
        for {set t -40} {$t <= 125} {incr t} {
            lappend swings $t [alpha::x_swings $rows $t]
            lappend terms $t [alpha::x_terms $rows $t]
        }
        dict set tables $corner [list $swings $terms]
        lappend curves $terms
        # X with the terms against the error bench's own curve, where there is one.
        set check [alpha::read_curve [file join $run model $corner error_bench.log]]
        set deviation 0.0
        foreach {t x} $check {
            if {[dict exists $terms $t]} {
                set deviation [expr {max($deviation, abs($x / [dict get $terms $t] - 1.0))}]
            }
        }
        if {[llength $check] == 0} {
            puts "$corner: no curve lines in the error bench's log, X not checked against the model"
        } else {
            puts [format "%s: X with the terms within %.1e of the model's curve at %d points" \
                $corner $deviation [expr {[llength $check] / 2}]]
            if {$deviation > 1e-4} {
                set status 1
            }
        }
    }
    lassign [alpha::fit $curves] fitted worst
    puts [format "alpha fitted = %.4f (ALPHA %d), worst curvature and terms %.3f C over the three corners" \
        [expr {$fitted / 256.0}] $fitted $worst]
    puts [format "alpha of the controller = %.4f (ALPHA %d)" [expr {$code / 256.0}] $code]
    puts "worst |error| after the two-point trim, C (at T):"
    puts [format "%-14s %-6s %-16s %-16s %-16s" corner ALPHA curvature "with terms" "with pins"]
    foreach corner $alpha::corners {
        lassign [dict get $tables $corner] swings terms
        foreach which [lsort -unique -integer [list $code $fitted]] {
            set row {}
            foreach result [list [alpha::residual $swings $which 0] [alpha::residual $terms $which 0] \
                                [alpha::residual $terms $which 1]] {
                lappend row [format "%.3f (%s)" {*}$result]
            }
            puts [format "%-14s %-6d %-16s %-16s %-16s" $corner $which {*}$row]
        }
    }
    puts "worst |error| of the model bench with the controller, C (clock phase, T):"
    foreach corner $alpha::corners {
        set cases [alpha::read_cases [file join $run model $corner error_bench.log]]
        if {[dict size $cases] == 0} {
            puts "$corner: no point lines in the error bench's log"
            continue
        }
        set row {}
        foreach kind {"95 and 105 MHz" "coherent at 0 C" "coherent at T"} {
            if {![dict exists $cases $kind]} {
                puts "$corner: no cases '$kind' in the error bench's log"
                set status 1
                continue
            }
            lassign [dict get $cases $kind] worst phase t
            lappend row [format "%s %.3f (%s, %g)" $kind $worst $phase $t]
        }
        puts [format "%-14s %s" $corner [join $row ";  "]]
    }
    exit $status
}
