# Usage: tclsh scripts/plate_load.tcl [NETLIST]  (default $SIGNOFF_NETLIST)

namespace eval plate_load {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc plate_load::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} \
            $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Capacitance from each net to the ground net, inside one subcircuit. Net names are
# compared without case, because Magic writes internal nets in lower case.
proc plate_load::to_ground {text cell ground} {
    set text [regsub -all {\n\+} $text " "]
    set ground [string tolower $ground]
    set inside 0
    set found 0
    set loads [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }
        if {[llength $words] < 4} {
            error "capacitor line too short: $line"
        }
        lassign $words name one two value
        set farad [number $value]
        if {$one eq $ground} {
            set net $two
        } elseif {$two eq $ground} {
            set net $one
        } else {
            continue
        }
        if {$net eq $ground} {
            continue
        }
        if {![dict exists $loads $net]} {
            dict set loads $net 0.0
        }
        dict set loads $net [expr {[dict get $loads $net] + $farad}]
    }
    if {$found == 0} {
        error "no subcircuit $cell"
    }
    return $loads
}

proc plate_load::figures {text} {
    set loads [to_ground $text readout_core VSS]
    set figures [dict create]
    foreach net {p q inn ir} {
        if {![dict exists $loads $net]} {
            error "no capacitance from [string toupper $net] to VSS"
        }
        dict set figures ${net}_vss_ff [expr {[dict get $loads $net] * 1e15}]
    }
    set p [dict get $figures p_vss_ff]
    set q [dict get $figures q_vss_ff]
    dict set figures plate_balance_pct [expr {200.0 * abs($p - $q) / ($p + $q)}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        puts stderr "plate_load: no netlist given and SIGNOFF_NETLIST is not set"
        exit 2
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set figures [plate_load::figures $text]
    } message]} {
        puts stderr "plate_load: $message"
        exit 1
    }
    foreach name {p_vss_ff q_vss_ff inn_vss_ff ir_vss_ff plate_balance_pct} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
