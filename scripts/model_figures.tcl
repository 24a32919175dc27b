# Figures of the model bench: the plate coupling from an extracted netlist, X of the
# whole circuit, the error bench's run and the worst error of its points.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# P TO Q COUPLING
# Sum of the capacitors between nets p and q inside readout_core. A schematic core
# has none.
proc model::plate_coupling {text} {
    if {![regexp -nocase {\n\.subckt\s+readout_core\s(.*?)\n\.ends} "\n$text" -> body]} {
        error "model: no readout_core in the netlist"
    }
    set total 0.0
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 4 && [string match -nocase c* [lindex $fields 0]]} {
            set nodes [string tolower [lrange $fields 1 2]]
            if {$nodes eq {p q} || $nodes eq {q p}} {
                set value [lindex $fields 3]
                if {![string is double -strict $value]} {
                    error "model: capacitor [lindex $fields 0] has no plain value"
                }
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

# WHOLE-CIRCUIT X
# pairs as from conversion::pairs. X = 4 T_3 / mean(T_2, T_4), with pair 3 a Vbe pair
# and pairs 2 and 4 PTAT pairs.
proc model::transistor_x {pairs} {
    foreach pair $pairs {
        set duration([dict get $pair index]) [dict get $pair duration]
        set label([dict get $pair index]) [dict get $pair type]
    }
    foreach index {2 3 4} expected {ptat vbe ptat} {
        if {![info exists label($index)] || $label($index) ne $expected} {
            error "model: pair $index of the whole circuit is missing or not $expected"
        }
    }
    return [expr {8.0 * $duration(3) / ($duration(2) + $duration(4))}]
}

# WORST ERROR
# The error bench prints 'point CASE PHASE TEMPERATURE MU ERROR' for every conversion
# after a trim. Returns the largest |ERROR| with its case and temperature.
proc model::worst_error {output} {
    set worst -1.0
    set where {}
    set count 0
    foreach line [split $output \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "model: cannot read the error bench line '$line'"
        }
        lassign $fields - name phase temperature mu difference
        foreach value [list $phase $temperature $mu $difference] {
            if {![string is double -strict $value]} {
                error "model: cannot read the error bench line '$line'"
            }
        }
        incr count
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set where [list $name $phase $temperature]
        }
    }
    if {$count == 0} {
        error "model: the error bench printed no points"
    }
    return [list $worst $where $count]
}

# ERROR BENCH
# Builds the error bench with the model and the controller in Verilator, in FOLDER,
# reading the parameter table TABLE, runs it with the plusargs ARGUMENTS and returns
# what it printed. Verilator runs it in a few seconds, where Icarus took minutes, and
# gave the same lines for the same table. A build or run that fails raises an error.
proc model::error_bench {folder table arguments} {
    variable root
    file delete -force $folder
    file mkdir $folder
    # ZERODLY: the bench's clock and the model's phases wait for delays set at run time.
    if {[catch {
        exec verilator --binary --timing -j 1 -Wno-ZERODLY --top-module error_bench \
            -Mdir $folder -GPARAMETERS=\"$table\" \
            [file join $root model error_bench.sv] [file join $root model rumble_flip_model.sv] \
            [file join $root rtl rumble_flip_ctrl.sv] >& [file join $folder build.log]
    } message]} {
        error "model: the error bench did not build, see [file join $folder build.log]"
    }
    if {[catch {exec [file join $folder Verror_bench] {*}$arguments 2>@1} output]} {
        error "model: the error bench failed: $output"
    }
    return $output
}
