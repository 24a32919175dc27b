# Datasheet plots from a signoff run: X and the error after trim against temperature
# (model bench, three corners) and the start-up from EN (convert at tt_1v80_27c).
# Usage: tclsh scripts/plots.tcl [RUN_FOLDER]   (default build/signoff/rumble_flip/spec)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts waveform.tcl]

set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build signoff rumble_flip spec]}]
set corners {tt_1v80_27c ss_1v62_m40c ff_1v98_125c}
set output [file join $root build plots]
file mkdir $output

proc read_file {path} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# MODEL CURVES
# X from the model's own pair times, and the largest |error| over every clock case at
# each temperature.
foreach corner $corners {
    set text [read_file [file join $run model $corner error_bench.log]]
    set curve {}
    array unset worst
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            curve {
                lappend curve "[lindex $fields 1] [lindex $fields 2]"
            }
            point {
                set temperature [format %.2f [lindex $fields 3]]
                set error [expr {abs([lindex $fields 5])}]
                if {![info exists worst($temperature)] || $error > $worst($temperature)} {
                    set worst($temperature) $error
                }
            }
        }
    }
    if {[llength $curve] == 0 || [array size worst] == 0} {
        error "plots: no curve or no points for $corner"
    }
    write_file [file join $output x_$corner.dat] $curve
    set lines {}
    foreach temperature [lsort -real [array names worst]] {
        lappend lines "$temperature $worst($temperature)"
    }
    write_file [file join $output error_$corner.dat] $lines
}

# START-UP
set table [waveform::read [file join $run convert tt_1v80_27c convert.dat]]
set lines {}
set last -1.0
foreach t [waveform::column $table time] en [waveform::column $table en] \
    phase [waveform::column $table phase] vcm [waveform::column $table vcm] \
    m [waveform::column $table vm] e [waveform::column $table ve] {
    if {$t > 20e-6} {
        break
    }
    if {$t - $last >= 5e-9} {
        lappend lines [format "%.4f %.4f %.4f %.4f %.4f %.4f" [expr {$t * 1e6}] $en $phase $vcm $m $e]
        set last $t
    }
}
write_file [file join $output startup.dat] $lines

# GNUPLOT
set doc [file join $root doc]
set script [list \
    "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced" \
    "set grid" \
    "set key top right" \
    "set output '$doc/x_temperature.png'" \
    "set xlabel 'Temperature (C)'" \
    "set xrange \[-40:125\]" \
    "set ylabel 'X = 4 T_be / T_ptat'" \
    "set key top right" \
    "plot '$output/x_tt_1v80_27c.dat' with lines lw 2 title 'tt, 1.80 V', '$output/x_ss_1v62_m40c.dat' with lines lw 2 title 'ss, 1.62 V', '$output/x_ff_1v98_125c.dat' with lines lw 2 title 'ff, 1.98 V'" \
    "set output '$doc/error_temperature.png'" \
    "set ylabel 'Worst |error| after trim (C)'" \
    "set yrange \[0:2.2\]" \
    "plot '$output/error_tt_1v80_27c.dat' with linespoints title 'tt, 1.80 V', '$output/error_ss_1v62_m40c.dat' with linespoints title 'ss, 1.62 V', '$output/error_ff_1v98_125c.dat' with linespoints title 'ff, 1.98 V', 2.0 with lines dt 2 lc rgb 'red' title 'limit', 1.5 with lines dt 3 lc rgb 'gray40' title 'stretch'" \
    "set output '$doc/startup.png'" \
    "set autoscale" \
    "set xlabel 'Time (us)'" \
    "set ylabel 'Voltage (V)'" \
    "set key bottom right" \
    "plot '$output/startup.dat' using 1:2 with lines title 'EN', '' using 1:(\$3 * 0.5) with lines title 'PHASE (scaled by 0.5)', '' using 1:4 with lines lw 2 title 'VCM', '' using 1:5 with lines title 'M', '' using 1:6 with lines title 'E'" \
]
write_file [file join $output plots.gp] $script
exec gnuplot [file join $output plots.gp]
puts "plots: doc/x_temperature.png doc/error_temperature.png doc/startup.png from $run"
