# Summary of the model bench run off the table's grid (make offgrid): at each corner,
# the whole circuit's X and the model's X at the agreement temperature and their
# difference against the 0.5 % of model_agreement. Reads RUN/spec/model/*/command.log;
# a folder without the four figures, or a run at 27 C, stops it with an error.
#   tclsh scripts/offgrid.tcl RUN

proc fail {message} {
    puts stderr "offgrid: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh scripts/offgrid.tcl RUN"
}
set logs [lsort [glob -nocomplain -directory [file join [lindex $argv 0] spec model] */command.log]]
if {[llength $logs] == 0} {
    fail "no model runs in [lindex $argv 0]"
}

puts "| Corner | T (C) | X transistors | X model | Difference (%) | Limit (%) |"
puts "|---|---|---|---|---|---|"
set status 0
foreach log $logs {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach name {agreement_c x_transistor x_model x_error_pct} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value($name)] || ![string is double -strict $value($name)]} {
            fail "$log has no $name"
        }
    }
    if {$value(agreement_c) == 27.0} {
        fail "$log was run at 27 C, a point of the table"
    }
    set corner [regsub {_agreement_c_.*$} [lindex [file split $log] end-1] ""]
    puts [format "| %s | %.1f | %.5f | %.5f | %.4f | 0.5 |" $corner $value(agreement_c) \
        $value(x_transistor) $value(x_model) $value(x_error_pct)]
    if {$value(x_error_pct) > 0.5} {
        set status 1
    }
}
exit $status
