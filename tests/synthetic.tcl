# SYNTHETIC CONVERSION
# Piecewise-linear waveforms with 1 ps edges. Pairs follow the oscillator's order after
# release (PTAT, PTAT, Vbe, PTAT, ...). VCM, M and E hold their reference values only
# over the last fifth of the matching U phases, so a wrong window or label shows.
proc synthetic {args} {
    array set option {
        stretch {} durations {ptat {1.0e-6 1.05e-6} vbe {3.2e-6 3.3e-6}}
        pairs 7 ivdda {vbe 20e-6 ptat 24e-6} ir {vbe 0.5e-6 ptat 0.5e-6} disable 0
        name synthetic.dat
    }
    array set option $args
    set edge 1e-12
    set tEnable 1e-6
    set tRelease 3e-6

    set sequence {ptat ptat}
    for {set k 3} {$k <= $option(pairs)} {incr k} {
        lappend sequence [expr {$k % 2 ? "vbe" : "ptat"}]
    }

    # events: time, phase, type, vcm, m, e, ivdda, ir
    set rows {}
    lappend rows [list 0.0 0 0 0.0 0.0 0.0 1e-9]
    lappend rows [list $tEnable 0 0 0.0 0.0 0.0 1e-9]
    lappend rows [list [expr {$tEnable + $edge}] 0 0 0.0 0.0 0.0 1e-9]
    set t $tRelease
    set index 0
    foreach label $sequence {
        incr index
        lassign [dict get $option(durations) $label] up down
        set scale 1.0
        if {[dict exists $option(stretch) $index]} {
            set scale [dict get $option(stretch) $index]
        }
        set up [expr {$up * $scale}]
        set down [expr {$down * $scale}]
        set typeLevel [expr {$label eq "vbe" ? 1.8 : 0.0}]
        set current [dict get $option(ivdda) $label]
        set ramp [dict get $option(ir) $label]
        set rise [expr {$t + $up}]
        set window [expr {$rise - 0.2 * $up}]
        lappend rows [list [expr {$t + $edge}] 0 $typeLevel 0.95 0.2 0.6 $current $ramp]
        lappend rows [list $window 0 $typeLevel 0.95 0.2 0.6 $current $ramp]
        set reference [expr {$label eq "vbe" ? {0.9 0.25 0.6} : {0.9 0.2 0.7}}]
        lappend rows [list [expr {$window + $edge}] 0 $typeLevel {*}$reference $current $ramp]
        lappend rows [list [expr {$rise - $edge}] 0 $typeLevel {*}$reference $current $ramp]
        lappend rows [list [expr {$rise + $edge}] 1.8 $typeLevel {*}$reference $current $ramp]
        lappend rows [list [expr {$rise + 2 * $edge}] 1.8 $typeLevel 0.95 0.2 0.6 $current $ramp]
        set t [expr {$rise + $down}]
        lappend rows [list [expr {$t - $edge}] 1.8 $typeLevel 0.95 0.2 0.6 $current $ramp]
    }
    lappend rows [list [expr {$t + $edge}] 0 0 0.95 0.2 0.6 1e-9]
    set tEnd [expr {$t + 1e-6}]
    if {$option(disable)} {
        set tEnd [expr {$t + 3e-6}]
        lappend rows [list [expr {$t + 0.5e-6}] 0 0 0.95 0.2 0.6 0.4e-6]
        lappend rows [list [expr {$t + 0.5e-6 + $edge}] 0 0 0.95 0.2 0.6 0.4e-6]
        lappend rows [list [expr {$t + 2.5e-6}] 0 0 0.0 0.0 0.0 0.3e-6]
    }
    lappend rows [list $tEnd 0 0 0.0 0.0 0.0 0.3e-6]

    set lines [list "time vddd en phase type vcm vm ve ivdda ivddd ir"]
    foreach row $rows {
        lassign $row time phase type vcm m e ivdda ir
        if {$ir eq ""} {
            set ir 0.0
        }
        set en [expr {$time <= $tEnable ? 0.0 : 1.8}]
        if {$option(disable) && $time > $t + 0.5e-6 + 0.5 * $edge} {
            set en 0.0
        }
        set ivddd [expr {$en > 0.0 ? 2e-6 : 0.0}]
        lappend lines [format "%.15e %g %g %g %g %g %g %g %g %g %g" \
            $time 1.8 $en $phase $type $vcm $m $e $ivdda $ivddd $ir]
    }
    set path [makeFile [join $lines \n] $option(name)]
    return [waveform::read $path]
}
