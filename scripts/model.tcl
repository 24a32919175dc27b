# Model bench: block runs at five temperatures, the model with the controller in
# Verilator, and the whole circuit at 27 C. Prints error_c and x_error_pct.
# SIGNOFF_AGREEMENT_C (signoff's --at agreement_c=T) moves the whole circuit and the
# model's x_model to T, off the table's grid; make offgrid runs it at 63.5 C.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts readout_run.tcl]
source [file join $root scripts conversion.tcl]
source [file join $root scripts model_figures.tcl]
source [file join $root scripts runs.tcl]

set temperatures {-40 0 27 100 125}
set agreement 27
if {[info exists env(SIGNOFF_AGREEMENT_C)]} {
    set agreement $env(SIGNOFF_AGREEMENT_C)
    if {![string is double -strict $agreement] || $agreement < -40 || $agreement > 125} {
        puts stderr "model: agreement temperature '$agreement' is not a number from -40 to 125"
        exit 1
    }
}

runs::environment model
set netlist $env(SIGNOFF_NETLIST)
set directory $env(SIGNOFF_DIR)

# RUNS
# The whole circuit at the agreement temperature and a readout run at each temperature, each with the
# corner's header and netlist and a temperature of its own. A run that exits non-zero
# or leaves its output missing stops the bench.
set folders [list [runs::deck whole benches/model/whole.sp [list ".temp $agreement"]]]
foreach temperature $temperatures {
    lappend folders [runs::deck readout_$temperature benches/model/readout.sp [list ".temp $temperature"]]
}
set failed [runs::all model $folders]
if {[llength $failed] > 0} {
    puts stderr "model: simulations failed:\n[join $failed \n]"
    exit 1
}

if {[catch {
    set channel [open $netlist r]
    set coupling [model::plate_coupling [read $channel]]
    close $channel

    # PARAMETER TABLE
    set columns {vcm_be m vcm_ptat e i_r c c_p c_q d_u_be d_d_be d_u_ptat d_d_ptat}
    set rows {}
    foreach temperature $temperatures {
        set folder [file join $directory readout_$temperature]
        set table [waveform::read [file join $folder readout.dat]]
        set values [readout::parameters $table [readout::edges [file join $folder run.log]] $coupling]
        set delay [dict get $values t_d]
        set row [list $temperature]
        foreach column $columns {
            lappend row [format %.9g [dict get $values $column]]
        }
        lappend row [format %.9g $delay] [format %.9g [dict get $values t_r]]
        lappend rows [join $row " "]
        puts stderr [format "model: %4s C  ideal pairs %.5f us PTAT, %.5f us Vbe, t_d %.2f ns" \
            $temperature [expr {[dict get $values t_pair_ptat] * 1e6}] \
            [expr {[dict get $values t_pair_be] * 1e6}] [expr {$delay * 1e9}]]
    }
    set channel [open [file join $directory parameters.txt] w]
    puts $channel [join $rows \n]
    close $channel

    # WHOLE CIRCUIT
    # X from pair 3 (Vbe) against the mean of pairs 2 and 4 (PTAT).
    set xTransistor [model::transistor_x [conversion::pairs [waveform::read [file join $directory whole whole.dat]]]]

    # MODEL AND CONTROLLER
    set output [model::error_bench [file join $directory error_bench] [file join $directory parameters.txt] [list +agreement=$agreement]]
    set channel [open [file join $directory error_bench.log] w]
    puts $channel $output
    close $channel
    if {![regexp -line {^x_model = (\S+)} $output -> figure(x_model)] || ![string is double -strict $figure(x_model)]} {
        error "model: the error bench printed no x_model"
    }
    if {![regexp -line {^conversion_failures = (\d+)$} $output -> figure(conversion_failures)]} {
        error "model: the error bench did not report its conversions"
    }
    if {$figure(conversion_failures) != 0} {
        error "model: $figure(conversion_failures) conversions of the error bench failed"
    }
    lassign [model::worst_error $output] worst where count
    puts stderr "model: worst error $worst C in case [lindex $where 0] at [lindex $where 2] C, $count points"
} message]} {
    puts stderr $message
    exit 1
}

puts [format "error_c = %.4f" $worst]
puts [format "x_error_pct = %.4f" [expr {100.0 * abs($figure(x_model) / $xTransistor - 1.0)}]]
puts [format "x_model = %.5f" $figure(x_model)]
puts [format "x_transistor = %.5f" $xTransistor]
puts [format "agreement_c = %.2f" $agreement]
