# Model bench: block runs at five temperatures, the model with the controller in
# Icarus, and the whole circuit at 27 C. Prints error_c and x_error_pct.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts readout_run.tcl]
source [file join $root scripts conversion.tcl]
source [file join $root scripts model_figures.tcl]

set temperatures {-40 0 27 100 125}
set concurrent 6                          ;# ngspice runs at a time, one thread each
set parts 4                               ;# error bench processes, each with every fourth case

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set directory $env(SIGNOFF_DIR)

# DECKS
# Each run gets the corner's header and netlist, then a temperature of its own.
proc write_deck {name template temperature} {
    global root header netlist directory
    set folder [file join $directory $name]
    file mkdir $folder
    set channel [open [file join $root $template] r]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(spice/\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        lappend body $line
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel "[lindex $lines 0] ($name)"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".temp $temperature"
    puts $channel [join $body \n]
    close $channel
    return $folder
}

# RUNS
# A run that exits non-zero or leaves its output missing stops the bench.
set queue {}
set active 0
set failed {}

proc launch_next {} {
    global queue active concurrent
    while {$active < $concurrent && [llength $queue] > 0} {
        set folder [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set channel [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $folder $channel [clock milliseconds]]
        incr active
    }
}

proc finish {folder channel started} {
    global active failed done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "[file tail $folder]: $message"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts stderr [format "model: %s took %.0f s" [file tail $folder] $seconds]
    incr active -1
    launch_next
    if {$active == 0} {
        set done 1
    }
}

lappend queue [write_deck whole benches/model/whole.sp 27]
foreach temperature $temperatures {
    lappend queue [write_deck readout_$temperature benches/model/readout.sp $temperature]
}
launch_next
vwait done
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
    set bench [file join $directory error_bench]
    exec iverilog -g2012 -o $bench -P error_bench.PARAMETERS=\"[file join $directory parameters.txt]\" \
        [file join $root model error_bench.sv] [file join $root model rumble_flip_model.sv] \
        [file join $root rtl rumble_flip_ctrl.sv] 2>@1
    # The cases are shared out over several vvp processes, whose outputs are kept in
    # order, part 0 first.
    set channels {}
    for {set part 0} {$part < $parts} {incr part} {
        lappend channels [open "|vvp -n $bench +part=$part +parts=$parts 2>@1" r]
    }
    set output {}
    foreach channel $channels {
        append output [read $channel]
        if {[catch {close $channel} message]} {
            error "model: the error bench failed: $message"
        }
    }
    set channel [open [file join $directory error_bench.log] w]
    puts $channel $output
    close $channel
    if {![regexp -line {^x_model = (\S+)} $output -> figure(x_model)] || ![string is double -strict $figure(x_model)]} {
        error "model: the error bench printed no x_model"
    }
    set failures [regexp -all -line -inline {^conversion_failures = (\d+)} $output]
    if {[llength $failures] != 2 * $parts} {
        error "model: [expr {[llength $failures] / 2}] of $parts error bench parts reported their conversions"
    }
    set figure(conversion_failures) 0
    foreach {- value} $failures {
        incr figure(conversion_failures) $value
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
