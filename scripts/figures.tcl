# Prints the figures of a bench run as 'name = value' lines for signoff.
# Usage: tclsh scripts/figures.tcl convert|spread|current [DIRECTORY]

source [file join [file dirname [info script]] conversion.tcl]

proc print_figures {figures names} {
    foreach name $names {
        if {[dict exists $figures $name]} {
            puts [format "%s = %.6g" $name [dict get $figures $name]]
        }
    }
}

set mode [lindex $argv 0]
if {[llength $argv] > 1} {
    set directory [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set directory $env(SIGNOFF_DIR)
} else {
    puts stderr "figures: no directory given and SIGNOFF_DIR is not set"
    exit 2
}

if {[catch {
    switch -- $mode {
        convert {
            set table [waveform::read [file join $directory convert.dat]]
            print_figures [conversion::figures $table] {t_valid_us valid_from_pair
                ratio_error_pct x t_be_us t_ptat_us v_be_mv v_ptat_mv}
        }
        spread {
            set table [waveform::read [file join $directory spread.dat]]
            # The bias state steps between pair 2 and pair 3, so the ratio compares
            # the pairs' ramp charges with their swings.
            print_figures [conversion::figures $table 1 charge] {ratio x t_be_us t_ptat_us}
        }
        current {
            set table [waveform::read [file join $directory current.dat]]
            print_figures [conversion::supply_current $table] {idd_on_ua idd_off_ua}
        }
        default {
            error "figures: unknown mode '$mode'"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
