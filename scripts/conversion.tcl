# Pair times and reference voltages of a conversion, from a waveform table with the
# columns time, vddd, en, phase, type, vcm, vm and ve.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval conversion {
    variable settleTolerance 0.001        ;# a pair is valid within 0.1 % of its settled duration
    variable windowShare 0.1              ;# references over the last tenth of each U phase
}

# LOGIC LEVELS
# Logic nets are divided by the VDDD column, so edges sit at half the supply.
proc conversion::normalised {table name} {
    set result {}
    foreach v [waveform::column $table $name] supply [waveform::column $table vddd] {
        if {$supply <= 0.0} {
            error "conversion: VDDD column is not positive"
        }
        lappend result [expr {$v / $supply}]
    }
    return $result
}

# ENABLE EDGE
proc conversion::enable_time {table} {
    set times [waveform::column $table time]
    set edges [waveform::crossings $times [conversion::normalised $table en] 0.5 rise]
    if {[llength $edges] == 0} {
        error "conversion: EN never rises through half the supply"
    }
    return [lindex $edges 0]
}

# PAIRS
# Pair k (k >= 2) runs between the PHASE falling edges k-1 and k. Pair 1 starts at
# release, which PHASE does not mark, so it is left out. Each pair is labelled from
# TYPE at the PHASE rising edge inside it (1 = Vbe pair). Edges from EN falling on
# are not counted, because power-down forces PHASE low.
proc conversion::pairs {table} {
    set times [waveform::column $table time]
    set start [conversion::enable_time $table]
    set enable [conversion::normalised $table en]
    set stop Inf
    foreach t [waveform::crossings $times $enable 0.5 fall] {
        if {$t > $start} {
            set stop $t
            break
        }
    }
    set phase [conversion::normalised $table phase]
    set type [conversion::normalised $table type]

    set rises {}
    foreach t [waveform::crossings $times $phase 0.5 rise] {
        if {$t > $start && $t < $stop} {
            lappend rises $t
        }
    }
    set falls {}
    foreach t [waveform::crossings $times $phase 0.5 fall] {
        if {$t > $start && $t < $stop} {
            lappend falls $t
        }
    }

    set pairs {}
    set index 1
    foreach begin [lrange $falls 0 end-1] end [lrange $falls 1 end] {
        incr index
        set inside {}
        foreach t $rises {
            if {$t > $begin && $t < $end} {
                lappend inside $t
            }
        }
        if {[llength $inside] != 1} {
            error "conversion: pair $index has [llength $inside] PHASE rising edges"
        }
        set rise [lindex $inside 0]
        set label [expr {[waveform::value_at $times $type $rise] > 0.5 ? "vbe" : "ptat"}]
        lappend pairs [dict create index $index start $begin rise $rise end $end \
            duration [expr {$end - $begin}] type $label]
    }
    return $pairs
}

proc conversion::of_type {pairs label} {
    set result {}
    foreach pair $pairs {
        if {[dict get $pair type] eq $label} {
            lappend result $pair
        }
    }
    return $result
}

# SETTLED DURATIONS
# The last pair of each type sets its settled duration. The run must hold at least two
# pairs of each type after pair 1, and the last two of a type must agree within the
# validity tolerance, or the run did not settle.
proc conversion::settled {pairs} {
    variable settleTolerance
    set result {}
    foreach label {vbe ptat} {
        set list [conversion::of_type $pairs $label]
        if {[llength $list] < 2} {
            error "conversion: only [llength $list] $label pairs after pair 1"
        }
        set last [dict get [lindex $list end] duration]
        set before [dict get [lindex $list end-1] duration]
        if {abs($before / $last - 1.0) > $settleTolerance} {
            error "conversion: the last two $label pairs differ by more than 0.1 %"
        }
        dict set result $label $last
    }
    return $result
}

# FIRST VALID PAIR
# The first pair from which every later pair lies within 0.1 % of its settled duration.
proc conversion::first_valid {pairs} {
    variable settleTolerance
    set settled [conversion::settled $pairs]
    set first {}
    foreach pair $pairs {
        set reference [dict get $settled [dict get $pair type]]
        if {abs([dict get $pair duration] / $reference - 1.0) <= $settleTolerance} {
            if {$first eq {}} {
                set first $pair
            }
        } else {
            set first {}
        }
    }
    return $first
}

# U-PHASE REFERENCES
# Mean of VCM minus the floor over the last tenth of the pair's U phase.
proc conversion::swing {table pair} {
    variable windowShare
    set times [waveform::column $table time]
    set floor [expr {[dict get $pair type] eq "vbe" ? "vm" : "ve"}]
    set difference {}
    foreach a [waveform::column $table vcm] b [waveform::column $table $floor] {
        lappend difference [expr {$a - $b}]
    }
    set stop [dict get $pair rise]
    set begin [expr {$stop - $windowShare * ($stop - [dict get $pair start])}]
    return [waveform::mean $times $difference $begin $stop]
}

# RAMP CHARGE
# I_R integrated over a pair, from the column ir. The bias state steps at the start of
# each Vbe pair, and under mismatch I_R steps with it (the op-amp's offset changes sign
# with the chop state), so a pair's charge, not its duration, is what it ramps through
# its own swing.
proc conversion::charge {table pair} {
    set times [waveform::column $table time]
    set current [waveform::column $table ir]
    set begin [dict get $pair start]
    set end [dict get $pair end]
    return [expr {[waveform::mean $times $current $begin $end] * ($end - $begin)}]
}

# FIGURES
# Period ratio and references from the last two pairs of each type, or from the last
# one of each type where a short run (perType 1) is enough, as in the spread samples.
# With weight charge, ratio and ratio_error_pct compare the pairs' ramp charges with
# their swings; x and the durations stay in time.
proc conversion::figures {table {perType 2} {weight time}} {
    if {$weight ni {time charge}} {
        error "conversion: unknown weight '$weight'"
    }
    set pairs [conversion::pairs $table]
    if {$perType >= 2} {
        conversion::settled $pairs
    }
    foreach label {vbe ptat} {
        set used [lrange [conversion::of_type $pairs $label] end-[expr {$perType - 1}] end]
        if {[llength $used] < $perType} {
            error "conversion: only [llength $used] $label pairs after pair 1"
        }
        set durationSum 0.0
        set swingSum 0.0
        set chargeSum 0.0
        foreach pair $used {
            set durationSum [expr {$durationSum + [dict get $pair duration]}]
            set swingSum [expr {$swingSum + [conversion::swing $table $pair]}]
            if {$weight eq "charge"} {
                set chargeSum [expr {$chargeSum + [conversion::charge $table $pair]}]
            }
        }
        set duration($label) [expr {$durationSum / $perType}]
        set swing($label) [expr {$swingSum / $perType}]
        set charge($label) [expr {$chargeSum / $perType}]
    }
    if {$swing(ptat) <= 0.0 || $swing(vbe) <= 0.0} {
        error "conversion: a ramp swing is not positive"
    }

    set periodRatio [expr {$duration(vbe) / $duration(ptat)}]
    set referenceRatio [expr {$swing(vbe) / $swing(ptat)}]
    set measured $periodRatio
    if {$weight eq "charge"} {
        if {$charge(ptat) <= 0.0 || $charge(vbe) <= 0.0} {
            error "conversion: a ramp charge is not positive"
        }
        set measured [expr {$charge(vbe) / $charge(ptat)}]
    }
    set result [dict create \
        t_be_us [expr {$duration(vbe) * 1e6}] \
        t_ptat_us [expr {$duration(ptat) * 1e6}] \
        v_be_mv [expr {$swing(vbe) * 1e3}] \
        v_ptat_mv [expr {$swing(ptat) * 1e3}] \
        x [expr {4.0 * $periodRatio}] \
        ratio [expr {$measured / $referenceRatio}] \
        ratio_error_pct [expr {100.0 * abs($measured / $referenceRatio - 1.0)}]]
    if {$perType >= 2} {
        set valid [conversion::first_valid $pairs]
        dict set result valid_from_pair [dict get $valid index]
        dict set result t_valid_us [expr {([dict get $valid end] - [conversion::enable_time $table]) * 1e6}]
    }
    return $result
}

# SUPPLY CURRENT
# Enabled current: VDDA plus VDDD over the last two pairs (one of each type).
# Power-down current: VDDA over the last 0.5 us, at least 2 us after EN falls.
proc conversion::supply_current {table} {
    set times [waveform::column $table time]
    set pairs [conversion::pairs $table]
    if {[llength $pairs] < 2} {
        error "conversion: fewer than two whole pairs for the enabled current"
    }
    set begin [dict get [lindex $pairs end-1] start]
    set end [dict get [lindex $pairs end] end]
    if {[dict get [lindex $pairs end-1] type] eq [dict get [lindex $pairs end] type]} {
        error "conversion: the last two pairs are of one type"
    }
    set total {}
    foreach a [waveform::column $table ivdda] d [waveform::column $table ivddd] {
        lappend total [expr {$a + $d}]
    }
    set on [waveform::mean $times $total $begin $end]

    set falls [waveform::crossings $times [conversion::normalised $table en] 0.5 fall]
    if {[llength $falls] == 0} {
        error "conversion: EN never falls"
    }
    set stop [lindex $times end]
    if {$stop - [lindex $falls end] < 2e-6} {
        error "conversion: less than 2 us of power-down after EN falls"
    }
    set off [waveform::mean $times [waveform::column $table ivdda] [expr {$stop - 0.5e-6}] $stop]
    return [dict create idd_on_ua [expr {$on * 1e6}] idd_off_ua [expr {$off * 1e6}]]
}

# SUPPLY SENSITIVITY
# Largest spread of X over the supplies, in degrees through dX/dT from two runs at the
# nominal supply that lie span degrees apart.
proc conversion::supply_shift {xValues xHot xCold span} {
    if {[llength $xValues] < 2} {
        error "conversion: need X at two supplies at least"
    }
    set slope [expr {($xHot - $xCold) / double($span)}]
    if {$slope == 0.0} {
        error "conversion: X does not move with temperature"
    }
    set high [tcl::mathfunc::max {*}$xValues]
    set low [tcl::mathfunc::min {*}$xValues]
    return [dict create shift_c [expr {($high - $low) / abs($slope)}] dxdt_per_c $slope]
}
