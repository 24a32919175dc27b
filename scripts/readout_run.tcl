# Model parameters from a readout run with ideal decisions (benches/model/readout.sp).
# The table has the columns time, vddd, en, rst, phase, type, cmp, cmp_open, vcm, m, e,
# p, q, inn, ir and icap. Phases 1 to 4 are the U and D phases of pairs 1 and 2 (PTAT), phases 5
# and 6 those of pair 3 (Vbe). Edge k is the time where the bench stepped CMP at the
# end of phase k.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval readout {
    variable windowShare 0.1              ;# references over the last tenth of each U phase
    variable slopeWindow {0.3 0.9}        ;# share of a phase over which its ramp is fitted
    variable capacitorSweep {0.3e-6 1.1e-6 1.0e6}   ;# window and dV/dt of the MIM sweep
    variable earliest 500e-9              ;# a decision may come this long before its trip
}

proc readout::difference {table a b} {
    set result {}
    foreach x [waveform::column $table $a] y [waveform::column $table $b] {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# RELEASE
# From EN rising through half the supply to RST falling, when the plates are let go.
proc readout::release_time {table} {
    set times [waveform::column $table time]
    set supply [lindex [waveform::column $table vddd] end]
    set enable [waveform::crossings $times [waveform::column $table en] [expr {0.5 * $supply}] rise]
    if {[llength $enable] == 0} {
        error "readout: EN never rises"
    }
    set start [lindex $enable 0]
    foreach t [waveform::crossings $times [waveform::column $table rst] [expr {0.5 * $supply}] fall] {
        if {$t > $start} {
            return [list $start $t]
        }
    }
    error "readout: RST never falls after EN"
}

# TRIP TIME
# Last crossing of P - INN through zero at or before the edge. U phases end rising.
proc readout::trip_time {times difference edge direction} {
    set trip {}
    foreach t [waveform::crossings $times $difference 0.0 $direction] {
        if {$t <= $edge + 1e-12} {
            set trip $t
        }
    }
    if {$trip eq "" || $edge - $trip > 1e-6} {
        error "readout: no $direction trip of P - INN just before the edge at $edge s"
    }
    return $trip
}

# RAMP SLOPE
proc readout::slope {times values start stop} {
    variable slopeWindow
    lassign $slopeWindow from to
    set t0 [expr {$start + $from * ($stop - $start)}]
    set t1 [expr {$start + $to * ($stop - $start)}]
    set v0 [waveform::value_at $times $values $t0]
    set v1 [waveform::value_at $times $values $t1]
    return [expr {($v1 - $v0) / ($t1 - $t0)}]
}

# PARAMETERS
# Returns a dict with the model's columns (without temperature) and the
# measured phase times. coupling is the extracted capacitance between P and Q, which
# adds to the MIM pair in C.
proc readout::parameters {table edges {coupling 0.0}} {
    variable windowShare
    variable capacitorSweep
    variable earliest
    if {[llength $edges] != 6} {
        error "readout: [llength $edges] edges, not 6"
    }
    set times [waveform::column $table time]
    lassign [readout::release_time $table] enable release
    set starts [concat [list $release] [lrange $edges 0 end-1]]
    set difference [readout::difference $table p inn]

    # trips, lags and slopes
    set trips {}
    set slopes {}
    foreach k {0 1 2 3 4 5} start $starts edge $edges {
        set up [expr {$k % 2 == 0}]
        lappend trips [readout::trip_time $times $difference $edge [expr {$up ? "rise" : "fall"}]]
        lappend slopes [readout::slope $times [waveform::column $table [expr {$up ? "p" : "q"}]] $start $edge]
    }

    # comparator delay
    # From each settled trip to the Schmitt output crossing half the supply, the mean
    # of the rising decisions (U) and the falling ones (D). The comparator's own offset
    # moves the two kinds of decision by equal and opposite times, so one kind can
    # come before the trip, and the mean leaves the offset out.
    set supply [lindex [waveform::column $table vddd] end]
    set delays {}
    foreach k {2 3 4 5} {
        set direction [expr {$k % 2 == 0 ? "rise" : "fall"}]
        set from [expr {max([lindex $trips $k] - $earliest, [lindex $edges [expr {$k - 1}]] + 200e-9)}]
        set output {}
        foreach t [waveform::crossings $times [waveform::column $table cmp_open] [expr {0.5 * $supply}] $direction] {
            if {$t > $from && $output eq ""} {
                set output $t
            }
        }
        # The log gives the edges to six digits, 10 ps at 6 us.
        if {$output eq "" || $output > [lindex $edges $k] + 1e-9} {
            error "readout: the comparator did not decide before CMP was stepped at $k"
        }
        lappend delays [expr {$output - [lindex $trips $k]}]
    }
    set delay [expr {([lindex $delays 0] + [lindex $delays 1] + [lindex $delays 2] + [lindex $delays 3]) / 4.0}]

    # capacitor and current
    lassign $capacitorSweep from to rate
    set capacitance [expr {abs([waveform::mean $times [waveform::column $table icap] $from $to]) / $rate + $coupling}]
    set current [expr {abs([waveform::mean $times [waveform::column $table ir] [lindex $edges 1] [lindex $edges 5]])}]
    if {$capacitance <= 0.0 || $current <= 0.0} {
        error "readout: no capacitance or no ramp current"
    }

    # references at the U trips
    set references {}
    foreach {label k} {ptat 2 vbe 4} {
        set stop [lindex $trips $k]
        set begin [expr {$stop - $windowShare * ($stop - [lindex $starts $k])}]
        foreach name {vcm m e} {
            dict set references $label $name [waveform::mean $times [waveform::column $table $name] $begin $stop]
        }
    }
    set swing(ptat) [expr {[dict get $references ptat vcm] - [dict get $references ptat e]}]
    set swing(vbe) [expr {[dict get $references vbe vcm] - [dict get $references vbe m]}]

    # plate loads
    # One C_P and one C_Q for both types, from the settled pairs 2 and 3. The
    # additive terms below are computed with these same loads, so the model gives
    # back exactly the phase times of this run.
    set upLoad [expr {0.5 * ($current / [lindex $slopes 2] + $current / [lindex $slopes 4]) - $capacitance}]
    set downLoad [expr {0.5 * ($current / [lindex $slopes 3] + $current / [lindex $slopes 5]) - $capacitance}]
    set kappaP [expr {$capacitance / ($capacitance + $upLoad)}]
    set kappaQ [expr {$capacitance / ($capacitance + $downLoad)}]

    # ideal phase times
    # From the edge that started the phase to its trip, less the overshoot that the
    # bench's own lag at the previous edge left to undo.
    set phaseTimes {}
    foreach k {2 3 4 5} {
        set previous [expr {$k - 1}]
        set lag [expr {[lindex $edges $previous] - [lindex $trips $previous]}]
        set carry [expr {$k % 2 == 0 ? $kappaQ : $kappaP}]
        lappend phaseTimes [expr {[lindex $trips $k] - [lindex $edges $previous] - $carry * $lag}]
    }
    lassign $phaseTimes upPtat downPtat upVbe downVbe

    set result [dict create \
        vcm_be [dict get $references vbe vcm] m [dict get $references vbe m] \
        vcm_ptat [dict get $references ptat vcm] e [dict get $references ptat e] \
        i_r $current c $capacitance c_p $upLoad c_q $downLoad \
        d_u_be [expr {$upVbe * $current / $capacitance - $swing(vbe)}] \
        d_d_be [expr {$downVbe * $current / ($capacitance + $downLoad) - $swing(vbe)}] \
        d_u_ptat [expr {$upPtat * $current / $capacitance - $swing(ptat)}] \
        d_d_ptat [expr {$downPtat * $current / ($capacitance + $downLoad) - $swing(ptat)}] \
        t_d $delay t_r [expr {$release - $enable}] \
        t_pair_ptat [expr {$upPtat + $downPtat}] t_pair_be [expr {$upVbe + $downVbe}]]
    return $result
}

# EDGES
# The run log carries one line 'edge_times t1 ... t6'.
proc readout::edges {logPath} {
    set channel [open $logPath r]
    set text [read $channel]
    close $channel
    if {![regexp -line {edge_times((?:\s+\S+){6})\s*"?\s*$} $text -> fields]} {
        error "readout: no edge_times line in $logPath"
    }
    set edges {}
    foreach field [regexp -all -inline {[^\s"]+} $fields] {
        if {![string is double -strict $field]} {
            error "readout: edge time '$field' is not a number"
        }
        lappend edges [expr {double($field)}]
    }
    return $edges
}
