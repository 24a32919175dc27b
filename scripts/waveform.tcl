# Waveform tables written by ngspice's wrdata with wr_singlescale and wr_vecnames.

namespace eval waveform {}

# READ TABLE
proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform: $path has no header starting with time"
    }
    foreach name $names {
        set columns($name) {}
    }

    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "waveform: $path line $row has [llength $fields] fields, not $count"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "waveform: $path line $row has a non-number '$field'"
            }
            lappend columns($name) [expr {double($field)}]
        }
    }

    set previous -Inf
    foreach t $columns(time) {
        if {$t < $previous} {
            error "waveform: $path has time running backwards at $t"
        }
        set previous $t
    }

    set table {}
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# LEVEL CROSSINGS
# Times where values cross level in the given direction (rise or fall),
# interpolated linearly between samples.
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "waveform: direction must be rise or fall, not $direction"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# INTERPOLATED VALUE
proc waveform::value_at {times values t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "waveform: time $t lies outside $first to $last"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} {
        return $vb
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# TIME-WEIGHTED MEAN
# Trapezoidal mean over [start, stop], with the window's ends interpolated.
proc waveform::mean {times values start stop} {
    if {$stop <= $start} {
        error "waveform: empty window $start to $stop"
    }
    set area 0.0
    set tPrevious $start
    set vPrevious [waveform::value_at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $vPrevious) * ($t - $tPrevious)}]
        set tPrevious $t
        set vPrevious $v
    }
    set vStop [waveform::value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($vStop + $vPrevious) * ($stop - $tPrevious)}]
    return [expr {$area / ($stop - $start)}]
}
