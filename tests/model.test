package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts readout_run.tcl]
source [file join $root scripts model_figures.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) + 1e-18}
}

# SYNTHETIC READOUT RUN
# Known plate loads, current, additive terms and delay. Phases 1 to 4 are PTAT, 5 and 6
# Vbe. Each phase trips at the time that the model's equations give, and the bench's
# step follows 20 ns later, as in benches/model/readout.sp.
array set known {
    capacitor 2.5e-12 coupling 0.1e-12 upLoad 0.15e-12 downLoad 0.2e-12 current 0.5e-6
    vcm 0.9 m 0.2 e 0.7 d_u_ptat 0.002 d_d_ptat -0.003 d_u_be 0.0025 d_d_be -0.01
    delay 6e-9 lag 20e-9 enable 0.2e-6 release 1.0e-6
}

proc synthetic_readout {{swap 0} {offsetTime 0.0}} {
    global known
    set c [expr {$known(capacitor) + $known(coupling)}]
    set slopeUp [expr {$known(current) / ($c + $known(upLoad))}]
    set slopeDown [expr {$known(current) / ($c + $known(downLoad))}]
    set kappaP [expr {$c / ($c + $known(upLoad))}]
    set kappaQ [expr {$c / ($c + $known(downLoad))}]
    set swing(ptat) [expr {$known(vcm) - $known(e)}]
    set swing(be) [expr {$known(vcm) - $known(m)}]

    # The comparator's offset makes rising decisions early and falling ones late, and
    # the bench steps CMP 20 ns after the trip or at the decision, whichever is later.
    set trips {}
    set edges {}
    set outputs {}
    set start $known(release)
    set lag $known(lag)
    foreach k {0 1 2 3 4 5} label {ptat ptat ptat ptat be be} {
        set up [expr {$k % 2 == 0}]
        if {$k < 2} {
            set duration [expr {$up ? 1.2e-6 : 1.1e-6}]
        } else {
            set d $known([expr {$up ? "d_u_" : "d_d_"}]$label)
            set load [expr {$up ? $c : $c + $known(downLoad)}]
            set carry [expr {$up ? $kappaQ : $kappaP}]
            set duration [expr {$load * ($swing($label) + $d) / $known(current) + $carry * $lag}]
        }
        set trip [expr {$start + $duration}]
        set output [expr {$trip + $known(delay) + ($up ? -$offsetTime : $offsetTime)}]
        set edge [expr {max($trip + $known(lag), $output + 1e-12)}]
        set lag [expr {$edge - $trip}]
        lappend trips $trip
        lappend outputs $output
        lappend edges $edge
        lappend starts $start
        lappend labels $label
        set start $edge
    }

    # sample times
    set ps 1e-12
    set times [list 0.0 $known(enable) [expr {$known(enable) + $ps}] \
        [expr {$known(release) - $ps}] $known(release)]
    foreach trip $trips edge $edges output $outputs {
        lappend times $trip $output [expr {$output + $ps}] $edge [expr {$edge + $ps}]
    }
    lappend times [expr {[lindex $edges end] + 1e-6}]
    set times [lsort -real -unique $times]

    set lines [list "time vddd en rst phase type cmp cmp_open vcm m e p q inn ir icap"]
    foreach t $times {
        set en [expr {$t > $known(enable) ? 1.8 : 0.0}]
        set rst [expr {$t < $known(release) ? 1.8 : 0.0}]
        set index -1
        foreach start $starts edge $edges {
            if {$t > $start && $t <= $edge + $ps / 2} {
                set index [expr {[lsearch $starts $start]}]
            }
        }
        set open 0.0
        foreach output $outputs k {0 1 2 3 4 5} {
            if {$t > $output} {
                set open [expr {$k % 2 == 0 ? 1.8 : 0.0}]
            }
        }
        if {$swap} {
            set open [expr {1.8 - $open}]
        }
        if {$index < 0} {
            set p 0.0
            set q 0.0
            set inn $known(vcm)
        } else {
            set trip [lindex $trips $index]
            set floor [expr {[lindex $labels $index] eq "be" ? $known(m) : $known(e)}]
            if {$index % 2 == 0} {
                set p [expr {$known(vcm) + $slopeUp * ($t - $trip)}]
                set q $floor
                set inn $known(vcm)
            } else {
                set p $known(vcm)
                set q [expr {$known(vcm) + $slopeDown * ($t - $trip)}]
                set inn $q
            }
        }
        lappend lines [join [list $t 1.8 $en $rst 0 0 0 $open $known(vcm) $known(m) $known(e) \
            $p $q $inn $known(current) -2.5e-6] " "]
    }
    set path [makeFile [join $lines \n] readout.dat]
    return [list [waveform::read $path] $edges]
}

# KNOWN ANSWERS
test readout-1 {plate loads, current, C, delay and release of a known run} -body {
    lassign [synthetic_readout] table edges
    set values [readout::parameters $table $edges $known(coupling)]
    list [near [dict get $values c] 2.6e-12 1e-9] \
        [near [dict get $values c_p] $known(upLoad) 1e-6] \
        [near [dict get $values c_q] $known(downLoad) 1e-6] \
        [near [dict get $values i_r] $known(current) 1e-9] \
        [near [dict get $values t_d] $known(delay) 1e-3] \
        [near [dict get $values t_r] 0.8e-6 1e-3] \
        [near [dict get $values vcm_be] 0.9 1e-9] [near [dict get $values m] 0.2 1e-9] \
        [near [dict get $values e] 0.7 1e-9]
} -result {1 1 1 1 1 1 1 1 1}

test readout-2 {additive terms of each phase kind, with their signs} -body {
    lassign [synthetic_readout] table edges
    set values [readout::parameters $table $edges $known(coupling)]
    set result {}
    foreach name {d_u_ptat d_d_ptat d_u_be d_d_be} {
        lappend result [near [dict get $values $name] $known($name) 1e-4]
    }
    set result
} -result {1 1 1 1}

test readout-3 {leaving out the P to Q coupling moves the U terms} -body {
    lassign [synthetic_readout] table edges
    set values [readout::parameters $table $edges 0.0]
    expr {abs([dict get $values d_u_ptat] - $known(d_u_ptat)) > 1e-3}
} -result 1

test readout-4 {a comparator output of the wrong sense fails} -body {
    lassign [synthetic_readout 1] table edges
    readout::parameters $table $edges $known(coupling)
} -returnCodes error -match glob -result {*did not decide*}

test readout-8 {an offset that makes the rising decisions come before the trip} -body {
    lassign [synthetic_readout 0 8e-9] table edges
    near [dict get [readout::parameters $table $edges $known(coupling)] t_d] $known(delay) 1e-3
} -result 1

test readout-9 {an offset large enough that CMP waits for the falling decisions} -body {
    lassign [synthetic_readout 0 60e-9] table edges
    set values [readout::parameters $table $edges $known(coupling)]
    list [near [dict get $values t_d] $known(delay) 1e-3] \
        [near [dict get $values d_d_ptat] $known(d_d_ptat) 1e-4] \
        [near [dict get $values d_u_be] $known(d_u_be) 1e-4]
} -result {1 1 1}

test readout-5 {five edges fail} -body {
    lassign [synthetic_readout] table edges
    readout::parameters $table [lrange $edges 0 4] $known(coupling)
} -returnCodes error -result {readout: 5 edges, not 6}

test readout-6 {edge times from a run log, and a log without them} -body {
    set good [makeFile "x\n\"edge_times 1E-06 2E-06 3E-06 4E-06 5E-06 6E-06\"\n" good.log]
    set bad [makeFile "no edges here\n" bad.log]
    list [readout::edges $good] [catch {readout::edges $bad}]
} -result {{1e-6 2e-6 3e-6 4e-6 5e-6 6e-6} 1}

test readout-7 {a garbled edge time fails} -body {
    set path [makeFile "edge_times 1E-06 2E-06 x 4E-06 5E-06 6E-06\n" garbled.log]
    readout::edges $path
} -returnCodes error -match glob -result {*not a number*}

# PLATE COUPLING
set netlist {* extracted
.subckt other a b
C1 p q 1e-12
.ends
.subckt readout_core VDDA VSS P Q
X5 q p sky130_fd_pr__cap_mim_m3_1 l=25 w=25
C10 p q 1.0e-13
C11 Q P 2.5e-14
C12 p VSS 3e-14
C13 q E 1e-14
.ends
}

test model-1 {capacitance between P and Q in both orders, nothing else} -body {
    near [model::plate_coupling $netlist] 1.25e-13 1e-12
} -result 1

test model-2 {no readout_core, or a capacitor without a plain value, fails} -body {
    list [catch {model::plate_coupling ".subckt other a b\n.ends\n"}] \
        [catch {model::plate_coupling ".subckt readout_core p q\nC1 p q 1p\n.ends\n"}]
} -result {1 1}

# WHOLE-CIRCUIT X
test model-3 {X from pairs 2 to 4, and a mislabelled pair} -body {
    set pairs [list [dict create index 2 type ptat duration 2.0e-6] \
        [dict create index 3 type vbe duration 7.0e-6] [dict create index 4 type ptat duration 2.2e-6]]
    set swapped [list [dict create index 2 type ptat duration 2.0e-6] \
        [dict create index 3 type ptat duration 7.0e-6] [dict create index 4 type vbe duration 2.2e-6]]
    list [near [model::transistor_x $pairs] [expr {28.0 / 2.1}] 1e-12] [catch {model::transistor_x $swapped}]
} -result {1 1}

# WORST ERROR
test model-4 {the largest error in either order, with its case} -body {
    set a "point f_min 0.000 -40.00 0.379 0.3000\npoint coherent 0.250 20.00 0.47 -0.5000"
    set b "point coherent 0.250 20.00 0.47 -0.5000\npoint f_min 0.000 -40.00 0.379 0.3000"
    list [model::worst_error $a] [model::worst_error $b]
} -result {{0.5 {coherent 0.250 20.00} 2} {0.5 {coherent 0.250 20.00} 2}}

test model-5 {no points, or a garbled point, fails} -body {
    list [catch {model::worst_error "x_model = 13.5\n"}] \
        [catch {model::worst_error "point f_min 0.0 20.0 0.47 nan?"}] \
        [catch {model::worst_error "point f_min 0.0 20.0"}]
} -result {1 1 1}

cleanupTests
