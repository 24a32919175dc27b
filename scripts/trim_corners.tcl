# Summary of a signoff run of the trim rows (make trim-corners): for each row and
# corner, the samples, the worst and mean error, and the samples over the limit and
# over the aim. Reads RUN/spec/values.csv; a row or corner with no values, or a value
# that is not a number, stops it with an error.
#   tclsh scripts/trim_corners.tcl RUN

package require csv

set rows {
    trim_two_point_mismatch 2.0 0.5
    trim_one_point_mismatch 2.0 1.0
}

proc fail {message} {
    puts stderr "trim_corners: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh scripts/trim_corners.tcl RUN"
}
set path [file join [lindex $argv 0] spec values.csv]
if {[catch {open $path r} channel]} {
    fail "no $path"
}
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$path does not start with signoff's header"
}

# Values by row and corner; the extremes rows carry the same figure as the rows at
# the typical corner, so both names feed one set, each sample once.
set corners {}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value
    set row [regsub {_extremes$} $row ""]
    if {$row ni {trim_two_point_mismatch trim_one_point_mismatch}} continue
    if {![regexp {^(\S+)(?: temp=\S+)? sample (\d+)$} $where -> corner sample]} {
        fail "unparsed place '$where' of row $row"
    }
    if {![string is double -strict $value]} {
        fail "row $row at $where has the value '$value'"
    }
    if {$corner ni $corners} {
        lappend corners $corner
    }
    dict set values $row $corner $sample $value
}

puts "| Row | Corner | Samples | Worst (C) | Mean (C) | Over the limit | Over the aim |"
puts "|---|---|---|---|---|---|---|"
foreach {row limit aim} $rows {
    foreach corner $corners {
        if {![dict exists $values $row $corner]} {
            fail "row $row has no values at $corner"
        }
        set samples [dict values [dict get $values $row $corner]]
        set worst [tcl::mathfunc::max {*}$samples]
        set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
        set over 0
        set overAim 0
        foreach value $samples {
            if {$value > $limit} {incr over}
            if {$value > $aim} {incr overAim}
        }
        puts [format "| %s | %s | %d | %.3f | %.3f | %d (%.1f C) | %d (%.1f C) |" $row $corner \
            [llength $samples] $worst $mean $over $limit $overAim $aim]
    }
}

# ONE-POINT METHODS COMPARED
# The same samples' X, trimmed at 27 C by the offset (the design's method) and by a
# gain about 0 K: trim_a and trim_b of the typical part scaled together so that the
# line pivots at -273.15 C and reads 27 C less 11/64 at 27 C. The typical part's line
# is trim_a fixed and the trim_b that reads 27 C less 11/64 at its X at 27 C, 13.55175
# (the nominal run named in scripts/trim.tcl). Worst |reading - T| of each corner over
# its samples, from each run's log.
source [file join [file dirname [info script]] trim.tcl]
set alpha [trim::alpha_code]
set typical [expr {$trim::fixed_a / 64.0}]
set target [expr {$trim::single + $trim::fixed_offset / 64.0}]
set typicalB [expr {$target - $typical * [trim::mu_code 13.55175 $alpha] / 65536.0}]
puts ""
puts "| One-point method | [join $corners { | }] |"
puts "|---|[string repeat ---| [llength $corners]]"
foreach method {offset kelvin} {
    set row {}
    foreach corner $corners {
        set logs [glob -nocomplain -directory [file join [lindex $argv 0] spec dem_x_spread] ${corner}_*sample_*/run.log]
        set worst 0.0
        set seen {}
        foreach log $logs {
            regexp {sample_(\d+)$} [file dirname $log] -> sample
            if {$sample in $seen} continue
            lappend seen $sample
            if {[catch {trim::read_x [trim::read_file $log]} x]} {
                fail "$log: $x"
            }
            set mu {}
            dict for {t value} $x {
                dict set mu $t [trim::mu_code $value $alpha]
            }
            lassign [trim::one_point [dict get $mu $trim::single]] gain offset
            if {$method eq "kelvin"} {
                set read [expr {$typical * [dict get $mu $trim::single] / 65536.0 + $typicalB}]
                set k [expr {($target + 273.15) / ($read + 273.15)}]
                set gain [trim::pin [expr {$k * $typical}]]
                set offset [trim::pin [expr {$k * ($typicalB + 273.15) - 273.15}]]
            }
            dict for {t code} $mu {
                set worst [expr {max($worst, abs([trim::reading $code $gain $offset] - $t))}]
            }
        }
        if {[llength $seen] != [llength [dict keys [dict get $values trim_one_point_mismatch $corner]]]} {
            fail "$corner has [llength $seen] run logs for [llength [dict keys [dict get $values trim_one_point_mismatch $corner]]] samples"
        }
        lappend row [format %.3f $worst]
    }
    puts "| [expr {$method eq "offset" ? "offset (trim_a fixed)" : "gain about 0 K"}] | [join $row { | }] |"
}
