# DEVICE SIZES
set pair_w 2              ;# XPAIRP, XPAIRN total width, two fingers each
set pair_l 0.5
set steer_w 0.42          ;# ramp and leg steering, XR*, XA*, XM*, XE*
set steer_l 0.15
set qm_w 3
set qm_l 0.15
set tgate_w 0.42          ;# XPVN, XNVN, XNVP, XNQN, XNQP
set tgate_l 0.15
set pvp_w 0.42
set pvp_l 0.35
set rst_w 0.42
set rst_l 0.15

# FLOOR SWITCH TO E
# Widths are totals, split into equal fingers.
set qen_w 48
set qen_fingers 6
set qende_w 24
set qende_fingers 3
set qep_w 8
set qep_fingers 2
set qepde_w 4
set qepde_fingers 1
set floor_l 0.15
set qen_gate QE
set qende_gate QEN
set qep_gate QEN
set qepde_gate QE
set floor_room 2.0        ;# spare width on both sides of the floor group

# CAPACITORS
set cap_w 25
set cap_l 25
set cancel_w 4.2          ;# XCQC
set cancel_l 4.2
set balance_w 6.8         ;# XCPB
set balance_l 6.8
set balance_cover +5      ;# top plate contact, percent of the width, at the west edge
set mim_clear 1.34        ;# other metal3 to a MIM plate

# OUTPUT
set out_dir build/layout
file mkdir $out_dir

drc off
load readout_core -silent

# GEOMETRY HELPERS
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc around {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Enclosures are stretched along the stub that meets each via.
proc via1 {x y} {
    around via1 $x $y 0.26 0.26
    around m1 $x $y 0.26 0.36
    around m2 $x $y 0.26 0.36
}

proc via2 {x y} {
    around via2 $x $y 0.28 0.28
    around m2 $x $y 0.28 0.38
    around m3 $x $y 0.38 0.33
}

proc via3 {x y} {
    around via3 $x $y 0.32 0.32
    around m3 $x $y 0.42 0.32
    around m4 $x $y 0.33 0.33
}

proc mcon {x y} {
    around mcon $x $y 0.17 0.17
    around m1 $x $y 0.23 0.29
}

proc port_label {name layer x y} {
    around $layer $x $y 0.3 0.3
    label $name c $layer
    port make
}

# DEVICE CELLS
# Every device is generated once per size with gate contacts at both ends, which keeps
# its origin at the channel center. Instances are then placed by that origin.
proc device_cell {kind w l} {
    global device_cells
    set key "$kind $w $l"
    if {![info exists device_cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind scratch w $w l $l nf 1 guard 0 \
            topc 1 botc 1
        select cell scratch
        set device_cells($key) [instance list celldef]
        delete
    }
    return $device_cells($key)
}

proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
    select clear
}

# ROW STATE
# Stubs are recorded while devices are placed and drawn once the tracks are known.
set drain_stubs {}        ;# net x y
set gate_stubs {}         ;# net x y direction
set track_points [dict create]

proc track_point {net x} {
    global track_points
    dict lappend track_points $net $x
}

proc mosfet {name kind w l x left right gate {gate_side down}} {
    set top 0.0
    set y [expr {$top - $w / 2.0}]
    place [device_cell $kind $w $l] $name $x $y
    dict set ::device_x $name $x
    set offset [expr {$l / 2.0 + 0.145}]
    lappend ::drain_stubs [list $left [expr {$x - $offset}] $y]
    lappend ::drain_stubs [list $right [expr {$x + $offset}] $y]
    if {$gate_side eq "down"} {
        lappend ::gate_stubs [list $gate $x [expr {$y - $w / 2.0 - 0.3}] down]
    } else {
        lappend ::gate_stubs [list $gate $x [expr {$y + $w / 2.0 + 0.3}] up]
    }

    # The spare gate contact alone is under the metal1 minimum area.
    if {$gate_side eq "down"} {
        rect m1 [expr {$x - 0.145}] [expr {$y + $w / 2.0 + 0.2}] \
            [expr {$x + 0.145}] [expr {$y + $w / 2.0 + 0.5}]
    }
}

# Devices sit side by side with their channel centers one micron apart plus half of
# each gate length. Returns the new center.
set row_x 0.0
set row_l 0.0
proc next_x {l} {
    global row_x row_l
    set row_x [expr {$row_x + $row_l / 2.0 + $l / 2.0 + 1.0}]
    set row_l $l
    return $row_x
}

# Fingers alternate, so neighbouring fingers face each other with the same net.
proc switch_group {name kind w l fingers left right gate} {
    set finger_w [on_grid [expr {double($w) / $fingers}]]
    for {set i 1} {$i <= $fingers} {incr i} {
        mosfet ${name}_$i $kind $finger_w $l [next_x $l] $left $right $gate
        lassign [list $right $left] left right
    }
}

proc open_section {} {
    global row_x row_l
    set left [expr {$row_x + $row_l / 2.0 + 0.29 + 0.9}]
    set row_x [expr {$left + 0.2}]
    set row_l 0.0
    return $left
}

proc close_section {} {
    global row_x row_l
    set right [expr {$row_x + $row_l / 2.0 + 0.29 + 0.9}]
    set row_x [expr {$right + 1.5}]
    set row_l 0.0
    return $right
}

# TRACKS
# Channel tracks above the row are metal3, one per net. The nets with the most stubs
# come first, which keeps the Q and E stubs of the floor switch short side by side.
set channel_nets {Q E TAIL DIP DIN P INN VSS M VCM IR IA IM IE}
set track_pitch 0.8
set channel_base 2.0
set ring_top 1.0
foreach net $channel_nets {
    dict set track_y $net [expr {$channel_base + $track_pitch * [lsearch $channel_nets $net]}]
}

# INPUT PAIR
# Common centroid D A B B A D, with the drains mirrored about the center.
set pair_left [open_section]
set pair_finger [expr {$pair_w / 2.0}]
foreach {name left right gate} {
    XPAIRD_1 VSS VSS VSS
    XPAIRP_1 DIP TAIL P
    XPAIRN_1 DIN TAIL INN
    XPAIRN_2 TAIL DIN INN
    XPAIRP_2 TAIL DIP P
    XPAIRD_2 VSS VSS VSS
} {
    mosfet $name nfet_01v8_lvt $pair_finger $pair_l [next_x $pair_l] $left $right $gate up
}
set pair_right [close_section]
set pair_bottom [expr {-$pair_finger - 1.0}]

# NMOS SWITCHES
set nmos_left [open_section]
mosfet XRSTP nfet_01v8 $rst_w $rst_l [next_x $rst_l] P VSS RST
mosfet XRSTQ nfet_01v8 $rst_w $rst_l [next_x $rst_l] Q VSS RST
mosfet XPVN nfet_01v8_lvt $tgate_w $tgate_l [next_x $tgate_l] P VCM PV
mosfet XNVN nfet_01v8 $tgate_w $tgate_l [next_x $tgate_l] INN VCM NV
mosfet XNQN nfet_01v8 $tgate_w $tgate_l [next_x $tgate_l] INN Q NQ
mosfet XQM nfet_01v8 $qm_w $qm_l [next_x $qm_l] Q M QM
set row_x [expr {$row_x + $floor_room}]
switch_group XQEN nfet_01v8_lvt $qen_w $floor_l $qen_fingers Q E $qen_gate
switch_group XQENDE nfet_01v8_lvt $qende_w $floor_l $qende_fingers E E $qende_gate
set nmos_right [close_section]
set nmos_w [expr {max($rst_w, $tgate_w, $qm_w, double($qen_w) / $qen_fingers,
    double($qende_w) / $qende_fingers)}]
set nmos_bottom [expr {-$nmos_w - 1.0}]

# PMOS SWITCHES
set row_x [expr {$row_x + 0.5}]
set pmos_left [open_section]
switch_group XQEPDE pfet_01v8 $qepde_w $floor_l $qepde_fingers E E $qepde_gate
switch_group XQEP pfet_01v8 $qep_w $floor_l $qep_fingers E Q $qep_gate
set row_x [expr {$row_x + $floor_room}]
mosfet XNQP pfet_01v8 $tgate_w $tgate_l [next_x $tgate_l] Q INN NQN
mosfet XNVP pfet_01v8 $tgate_w $tgate_l [next_x $tgate_l] INN VCM NVN
mosfet XPVP pfet_01v8_lvt $pvp_w $pvp_l [next_x $pvp_l] VCM P PVN
mosfet XRQ pfet_01v8 $steer_w $steer_l [next_x $steer_l] Q IR RQN
mosfet XRP pfet_01v8 $steer_w $steer_l [next_x $steer_l] IR P RPN
set p_riser_x [expr {[dict get $device_x XRP] + $steer_l / 2.0 + 0.145}]
mosfet XRD pfet_01v8 $steer_w $steer_l [next_x $steer_l] IR VSS RDN
mosfet XAL pfet_01v8 $steer_w $steer_l [next_x $steer_l] IA VCM ALN
mosfet XAD pfet_01v8 $steer_w $steer_l [next_x $steer_l] IA VSS ADN
mosfet XML pfet_01v8 $steer_w $steer_l [next_x $steer_l] IM M MLN
mosfet XMD pfet_01v8 $steer_w $steer_l [next_x $steer_l] IM VSS MDN
mosfet XEL pfet_01v8 $steer_w $steer_l [next_x $steer_l] IE E ELN
mosfet XED pfet_01v8 $steer_w $steer_l [next_x $steer_l] IE VSS EDN
set pmos_right [close_section]
set pmos_w [expr {max($steer_w, $tgate_w, $pvp_w, double($qep_w) / $qep_fingers,
    double($qepde_w) / $qepde_fingers)}]
set pmos_bottom [expr {-$pmos_w - 1.0}]
set row_right [expr {$pmos_right + 0.5}]

# GUARD RINGS
# The kit's ring helpers take the box as the centerline of the contacts.
proc ring_box {left bottom right top} {
    box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um
}
ring_box $pair_left $pair_bottom $pair_right $ring_top
sky130::subconn_guard_draw
ring_box $nmos_left $nmos_bottom $nmos_right $ring_top
sky130::subconn_guard_draw
ring_box $pmos_left $pmos_bottom $pmos_right $ring_top
sky130::nwell_draw

# Ring taps
set vss_y [dict get $track_y VSS]
foreach left [list $pair_left $nmos_left] {
    set x [expr {$left + 0.5}]
    mcon $x $ring_top
    rect m1 [expr {$x - 0.115}] $ring_top [expr {$x + 0.115}] $vss_y
    via1 $x $vss_y
    via2 $x $vss_y
    track_point VSS $x
}
set vdda_x [expr {$pmos_left + 0.5}]
mcon $vdda_x $ring_top

# DRAIN AND SOURCE STUBS
foreach stub $drain_stubs {
    lassign $stub net x y
    set y_track [dict get $track_y $net]
    via1 $x $y
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $y_track
    via2 $x $y_track
    track_point $net $x
}

# GATE STUBS
# Gates that drive several devices share a metal2 track below the row. Single gates end
# in a labelled metal1 pad.
set gate_count [dict create]
foreach stub $gate_stubs {
    lassign $stub net x y direction
    if {$direction eq "down"} {
        dict incr gate_count $net
    }
}
set gate_nets [dict keys [dict filter $gate_count script {net count} {expr {$count > 1}}]]
set label_y [expr {min($pair_bottom, $nmos_bottom, $pmos_bottom) - 1.0}]
foreach net $gate_nets {
    dict set gate_track_y $net [expr {$label_y - 0.8 * (1 + [lsearch $gate_nets $net])}]
}
set gate_pads {}
foreach stub $gate_stubs {
    lassign $stub net x y direction
    if {$direction eq "up"} {
        set y_track [dict get $track_y $net]
        rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_track
        via1 $x $y_track
        if {$net ne "VSS"} {
            via2 $x $y_track
            track_point $net $x
        }
    } elseif {$net in $gate_nets} {
        set y_track [dict get $gate_track_y $net]
        rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_track
        via1 $x $y_track
        dict lappend gate_points $net $x
    } else {
        rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $label_y
        lappend gate_pads [list $net $x]
    }
}

# Dummy gates and drains meet on the VSS track, so the pads between them are filled.
foreach name {XPAIRD_1 XPAIRD_2} {
    set x [dict get $device_x $name]
    set reach [expr {$pair_l / 2.0 + 0.145 + 0.14}]
    rect m2 [expr {$x - $reach}] [expr {$vss_y - 0.19}] [expr {$x + $reach}] [expr {$vss_y + 0.19}]
}

# CAPACITOR
# XCAPA (top plate P) is mirrored so that its bottom-plate strip is on the outside, and
# XCAPB (top plate Q) is XCAPA turned half a turn. Each plate's route is then the other
# one turned the same way about the center of the pair.
set channel_top [expr {$channel_base + $track_pitch * ([llength $channel_nets] - 1)}]
set cap_gap 2.0
set cap_half_w 13.43
set cap_half_h 12.7
set route_w 1.0
set balance_y [expr {$channel_top + 0.2 + $mim_clear + $balance_l / 2.0}]
# The P riser steps to metal3 a micron above the clearance of XCPB, which keeps the
# bottom plate of XCAPB (P) further from that of XCPB (VSS).
set p_step_y [expr {$balance_y + $balance_l / 2.0 + $mim_clear + 1.2}]
set cap_base [expr {$p_step_y - 1.5}]
set cap_y [expr {$cap_base + $route_w + 1.0 + $cap_half_h}]
set cap_center [expr {($row_right) / 2.0}]
set cap_a_x [expr {$cap_center - $cap_half_w - $cap_gap / 2.0}]
set cap_b_x [expr {$cap_center + $cap_half_w + $cap_gap / 2.0}]
proc capacitor_cell {w l args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $w l $l {*}$args
    select cell scratch
    set cell [instance list celldef]
    delete
    return $cell
}
set cap_cell [capacitor_cell $cap_w $cap_l]
place $cap_cell XCAPA $cap_a_x $cap_y h
place $cap_cell XCAPB $cap_b_x $cap_y

set plate_leg 5.0
set strip_in 12.93
set strip_out 13.41
set plate_edge 11.5
set p_route_y [expr {$cap_y + $cap_half_h + 1.0}]
set q_route_y $cap_base

# Top plate P to the strip of XCAPB
set leg_x [expr {$cap_a_x + $plate_leg}]
rect m4 [expr {$leg_x - $route_w / 2.0}] [expr {$cap_y + $plate_edge}] \
    [expr {$leg_x + $route_w / 2.0}] [expr {$p_route_y + $route_w}]
rect m4 [expr {$leg_x - $route_w / 2.0}] $p_route_y \
    [expr {$cap_b_x + $strip_out}] [expr {$p_route_y + $route_w}]
rect m4 [expr {$cap_b_x + $strip_in}] [expr {$cap_y + $plate_edge}] \
    [expr {$cap_b_x + $strip_out}] [expr {$p_route_y + $route_w}]

# Top plate Q to the strip of XCAPA
set leg_x [expr {$cap_b_x - $plate_leg}]
rect m4 [expr {$leg_x - $route_w / 2.0}] [expr {$cap_y - $plate_edge}] \
    [expr {$leg_x + $route_w / 2.0}] $q_route_y
rect m4 [expr {$leg_x + $route_w / 2.0}] $q_route_y \
    [expr {$cap_a_x - $strip_out}] [expr {$q_route_y + $route_w}]
rect m4 [expr {$cap_a_x - $strip_in}] [expr {$cap_y - $plate_edge}] \
    [expr {$cap_a_x - $strip_out}] $q_route_y

# CANCEL CAPACITOR
# XCQC sits below the Q route at the left end, over the pair, where the channel holds
# only its lower tracks. It is mirrored so that its bottom plate strip (QC) faces out.
set cancel_half_w [expr {$cancel_w / 2.0 + 0.93}]
set cancel_half_h [expr {$cancel_l / 2.0 + 0.2}]
set cancel_x [expr {$cap_a_x - $cap_half_w + 0.6 + $cancel_half_w}]
set cancel_y [expr {$q_route_y - 0.5 - $cancel_half_h}]
set cancel_right [expr {$cancel_x + $cancel_half_w}]
set cancel_bottom [expr {$cancel_y - $cancel_half_h}]
dict for {net points} $track_points {
    if {[lindex [lsort -real $points] 0] < $cancel_right + 0.5 &&
            [dict get $track_y $net] + 0.2 > $cancel_bottom - 0.5} {
        error "track $net runs under XCQC"
    }
}
place [capacitor_cell $cancel_w $cancel_l] XCQC $cancel_x $cancel_y h
set leg_x [expr {$cancel_x + 0.73}]
rect m4 [expr {$leg_x - $route_w / 2.0}] $cancel_y \
    [expr {$leg_x + $route_w / 2.0}] [expr {$q_route_y + 0.5}]
set qc_x [expr {$cancel_x - $cancel_half_w - 0.25}]
rect m3 [expr {$qc_x - 0.25}] [expr {$cancel_y - 0.25}] \
    [expr {$cancel_x - $cancel_half_w + 0.1}] [expr {$cancel_y + 0.25}]

# BALANCE CAPACITOR
# XCPB sits under XCAPB with its top plate contact on the line of the P riser, which
# passes over it in metal4. Magic counts metal4 over a MIM as metal3 to metal4 overlap,
# here from P to VSS, so the contact is a narrow strip at the west edge and the riser
# is of minimum width. The bottom plate strip faces out and drops in metal4 to the VSS
# track.
set balance_half_w [expr {$balance_w / 2.0 + 0.93}]
set contact_w [expr {($balance_w - 0.4) * abs($balance_cover) / 100.0}]
set balance_x [expr {$p_riser_x + 0.73 + $balance_w / 2.0 - 0.2 - $contact_w / 2.0}]
place [capacitor_cell $balance_w $balance_l ccov $balance_cover] XCPB $balance_x $balance_y
set strip_x [expr {$balance_x + $balance_half_w - 0.22}]
track_point VSS $strip_x
via3 $strip_x $vss_y
rect m4 [expr {$strip_x - 0.2}] $vss_y [expr {$strip_x + 0.2}] $balance_y

# Plate risers
# The Q riser climbs in metal4 to the Q route. The P riser crosses the channel and
# XCPB in metal4 and drops to metal3 to reach the bottom plate of XCAPB.
set cap_bottom [expr {$cap_y - $cap_half_h}]
set q_y [dict get $track_y Q]
set q_riser_x [lindex [lsort -real [dict get $track_points Q]] 0]
set q_riser_x [expr {max($q_riser_x, $cap_a_x - $cap_half_w + 1.0)}]
track_point Q $q_riser_x
via3 $q_riser_x $q_y
rect m4 [expr {$q_riser_x - 0.25}] $q_y [expr {$q_riser_x + 0.25}] [expr {$q_route_y + 0.5}]
set p_y [dict get $track_y P]
if {$p_riser_x < $cap_b_x - $cap_half_w + 0.5} {
    error "P riser at $p_riser_x misses XCAPB"
}
via3 $p_riser_x $p_y
rect m4 [expr {$p_riser_x - 0.15}] $p_y [expr {$p_riser_x + 0.15}] $p_step_y
via3 $p_riser_x $p_step_y
rect m3 [expr {$p_riser_x - 0.25}] $p_step_y [expr {$p_riser_x + 0.25}] [expr {$cap_bottom + 0.5}]

# CHANNEL TRACKS
dict for {net points} $track_points {
    set points [lsort -real $points]
    set y [dict get $track_y $net]
    rect m3 [expr {[lindex $points 0] - 0.19}] [expr {$y - 0.2}] \
        [expr {[lindex $points end] + 0.19}] [expr {$y + 0.2}]
}
dict for {net points} $gate_points {
    set points [lsort -real $points]
    set y [dict get $gate_track_y $net]
    rect m2 [expr {[lindex $points 0] - 0.13}] [expr {$y - 0.15}] \
        [expr {[lindex $points end] + 0.13}] [expr {$y + 0.15}]
}

# PORTS
# Port order follows the subcircuit line of the schematic.
set channel [open spice/readout_core.spice]
set schematic [regsub -all {\n\+} [read $channel] " "]
close $channel
if {![regexp -line {^\.subckt\s+readout_core\s+(.*)$} $schematic -> port_order]} {
    error "no readout_core subcircuit in spice/readout_core.spice"
}
foreach {net x} [concat {*}$gate_pads] {
    dict set pad_x $net $x
}
foreach net $port_order {
    if {$net eq "VDDA"} {
        port_label VDDA m1 $vdda_x $ring_top
    } elseif {$net eq "QC"} {
        port_label QC m3 $qc_x $cancel_y
    } elseif {[dict exists $track_y $net]} {
        port_label $net m3 [lindex [lsort -real [dict get $track_points $net]] 0] \
            [dict get $track_y $net]
    } elseif {[dict exists $gate_track_y $net]} {
        port_label $net m2 [lindex [lsort -real [dict get $gate_points $net]] 0] \
            [dict get $gate_track_y $net]
    } elseif {[dict exists $pad_x $net]} {
        port_label $net m1 [dict get $pad_x $net] $label_y
    } else {
        error "port $net is not drawn"
    }
}

# WRITE
select top cell
set bounds [select bbox]
puts "readout_core bounds (internal units of 5 nm): $bounds"
drc on
drc check
drc catchup
puts "readout_core magic drc errors: [drc list count total]"
gds write $out_dir/readout_core.gds
quit -noprompt
