set cell nelpad_followers
drc off
load $cell

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc mcon {x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw vert
}

# Gates of the upper row are contacted on top and those of the lower row at the bottom,
# so that every source and drain stripe leaves its device towards the bus channel.
proc device {inst type w l nf x y {guard 0}} {
    global cell device
    set top [string match p* $type]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 \
        guard $guard topc $top botc [expr {!$top}]]
    load $cell
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $inst
    set device($inst) [list $top $w $l $nf $x $y]
}

proc stripe_x {inst k} {
    global device
    lassign $device($inst) top w l nf x y
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# Offsets of the diffusion and gate pads from the generator's origin, for one-sided gate contacts
proc diff_edges {inst} {
    global device
    lassign $device($inst) top w l nf x y
    if {$top} {
        return [list [expr {$y - $w / 2.0 - 0.18}] [expr {$y + $w / 2.0 - 0.18}]]
    }
    return [list [expr {$y - $w / 2.0 + 0.155}] [expr {$y + $w / 2.0 + 0.155}]]
}

proc pad_edges {inst} {
    global device
    lassign $device($inst) top w l nf x y
    if {$top} {
        return [list [expr {$y + $w / 2.0 + 0.025}] [expr {$y + $w / 2.0 + 0.255}]]
    }
    return [list [expr {$y - $w / 2.0 - 0.235}] [expr {$y - $w / 2.0 - 0.005}]]
}

proc device_center {inst} {
    global device
    lassign $device($inst) top w l nf x y
    return $x
}

proc half_width {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

# stripe k runs on metal 1 from its diffusion to the bus of its net
proc to_bus {inst k net} {
    global bus reach
    set x [stripe_x $inst $k]
    lappend reach($net) $x
    lassign [diff_edges $inst] low high
    set middle [expr {($low + $high) / 2.0}]
    set target $bus($net)
    if {$target > $middle} {
        rect m1 [expr {$x - 0.115}] $middle [expr {$x + 0.115}] [expr {$target + 0.13}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$target - 0.13}] [expr {$x + 0.115}] $middle
    }
    via1 $x $target
}

proc tap {inst k y} {
    mcon [stripe_x $inst $k] $y
}

proc gate_bar {inst} {
    global device
    lassign $device($inst) top w l nf x y
    set pitch [expr {$l + 0.29}]
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch - $half}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch + $half}]
    lassign [pad_edges $inst] low high
    rect m1 $first $low $last $high
    return [list $first $last $low $high]
}

proc gate_to_bus {inst net} {
    global bus reach
    lassign [gate_bar $inst] first last low high
    set x [device_center $inst]
    lappend reach($net) $x
    set y [expr {($low + $high) / 2.0}]
    set target $bus($net)
    via1 $x $y
    via2 $x $y
    if {$target > $y} {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] [expr {$target + 0.165}]
    } else {
        rect m3 [expr {$x - 0.2}] [expr {$target - 0.165}] [expr {$x + 0.2}] [expr {$y + 0.165}]
    }
    via2 $x $target
}

# diode connection of stripe k to the gate bar
proc diode {inst k} {
    lassign [gate_bar $inst] first last low high
    set x [stripe_x $inst $k]
    lassign [diff_edges $inst] bottom top
    rect m1 [expr {min($first, $x - 0.115)}] $low [expr {max($last, $x + 0.115)}] $high
    if {$low > $top} {
        rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $high
    } else {
        rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    }
}

proc ring {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    switch $layer {
        ptap {sky130::subconn_guard_draw}
        nwell {sky130::nwell_draw}
        dnwell {sky130::deep_nwell_draw}
    }
}

# BUS CHANNEL
# Buses on metal 2, upper row above ENL and lower row below it. Nets used by both rows
# have a bus on each side, joined by metal 3 at the left end. Each bus runs only as far
# as its last connection, so the two short series nets of each row share one track.
# The follower source and output gate buses carry the signal and lie wide next to their rows.
set upper {ENL NBIAS ENB VSS VDD REF_FOLLOW_N REF_FOLLOW_P DRIVE_N DRIVE_P SERIES FS_P GATE_P}
set lower {ENL NBIAS_LOW ENB_LOW VSS_LOW VDD_LOW DRIVE_P_LOW DRIVE_N_LOW SERIES_LOW FS_N GATE_N}
foreach net {FS_P GATE_P FS_N GATE_N} {
    set bus_width($net) 0.8
}

proc width {net} {
    global bus_width
    if {[info exists bus_width($net)]} {
        return $bus_width($net)
    }
    return 0.4
}

# tracks 0.4 um apart from ENL outwards; returns the outer edge
proc stack {nets sign} {
    global bus
    set y 0.0
    set bus([lindex $nets 0]) $y
    foreach previous [lrange $nets 0 end-1] net [lrange $nets 1 end] {
        set y [expr {$y + $sign * ([width $previous] / 2.0 + 0.4 + [width $net] / 2.0)}]
        set bus($net) $y
    }
    return [expr {$y + $sign * [width $net] / 2.0}]
}

set upper_edge [stack $upper 1]
set lower_edge [stack $lower -1]
foreach {net track} {REP_P_S SERIES SRC_N_S SERIES SINK_P_S SERIES_LOW REP_N_S SERIES_LOW} {
    set bus($net) $bus($track)
}

# UPPER ROW
# PMOS follower in its own n-well, then the VDD well with the gate switch, the pull-off,
# the mirrors and the pre-bias devices.
set upper_diff [expr {$upper_edge + 1.8}]
proc upper_y {w} {
    global upper_diff
    return [expr {$upper_diff + $w / 2.0 + 0.18}]
}

# devices side by side from x with 1 um between them, aligned by row_y; returns the row's right edge
proc place_row {row_y x devices} {
    foreach {inst type w l nf} $devices {
        set half [half_width $l $nf]
        set x [expr {$x + $half}]
        device $inst $type $w $l $nf $x [$row_y $w]
        set x [expr {$x + $half + 1.0}]
    }
    return [expr {$x - 0.4}]
}

# The VDD well starts 1.32 um from the follower's n-well (nwell.2a asks 1.27).
device M1 pfet_01v8_lvt 10 0.35 4 0 [upper_y 10] 1
set well_left 3.7

# M23 mirrors M8 eight times over, and its current is what the NMOS replica M21 balances
# during the pre-bias, so it sits beside M8 with the same orientation (source on the left).
# The replicas M17 and M21 are each one whole finger of their output device.
set well_right [place_row upper_y [expr {$well_left + 0.6}] {
    M15 pfet_01v8_lvt 10 0.35 4
    M12 pfet_01v8 2 0.15 1
    M9 pfet_01v8 1 0.15 1
    M3 pfet_01v8 4 1 1
    M2 pfet_01v8 4 1 5
    M17 pfet_01v8_lvt 10 0.5 1
    M18 pfet_01v8 1 0.15 1
    M7 pfet_01v8 4 1 1
    M8 pfet_01v8 4 1 1
    M23 pfet_01v8 8 1 4
    M24 pfet_01v8 2 0.15 1
}]
set well_bottom [expr {$upper_diff - 0.6}]
ring nwell $well_left $well_bottom $well_right [expr {$upper_diff + 11.2}]

# LOWER ROW
# NMOS follower in a p-well inside deep n-well, then the substrate devices in their own tap ring.
set lower_diff [expr {$lower_edge - 1.4}]
proc lower_y {w} {
    global lower_diff
    return [expr {$lower_diff - $w / 2.0 - 0.155}]
}

# The deep n-well's own n-well ring stays 1.3 um clear of the follower's p-tap ring.
set follower_n_y [expr {$lower_diff - 7.3}]
device M4 nfet_01v8_lvt 10 0.5 4 0 $follower_n_y 1
ring dnwell -4.6 [expr {$follower_n_y - 8.05}] 4.6 [expr {$follower_n_y + 8.05}]

set tap_left 6.7

# M19 mirrors M6 twice over for the PMOS replica M17 in the same way, beside M6 and oriented like it.
set tap_right [place_row lower_y [expr {$tap_left + 0.6}] {
    M16 nfet_01v8 5 0.15 1
    M14 nfet_01v8 1 0.15 1
    M10 nfet_01v8 0.5 0.15 1
    M6 nfet_01v8 2 2 1
    M19 nfet_01v8 4 2 1
    M20 nfet_01v8 1 0.15 1
    M5 nfet_01v8 2 2 5
    M21 nfet_01v8_lvt 10 0.5 1
    M22 nfet_01v8 1 0.15 1
}]
set tap_top [expr {$lower_diff + 0.6}]
ring ptap $tap_left [expr {$lower_diff - 11.2}] $tap_right $tap_top

# CELL GUARD RING
set cell_right [expr {max($well_right + 2.0, $tap_right + 1.3)}]
ring ptap -7.4 [expr {$lower_diff - 17.2}] $cell_right [expr {$upper_diff + 12.8}]

# BUS JOINS
set x -5.6
foreach net {VDD VSS ENB NBIAS DRIVE_P DRIVE_N} {
    rect m3 [expr {$x - 0.2}] [expr {$bus(${net}_LOW) - 0.165}] [expr {$x + 0.2}] [expr {$bus($net) + 0.165}]
    via2 $x $bus($net)
    via2 $x $bus(${net}_LOW)
    lappend reach($net) $x
    lappend reach(${net}_LOW) $x
    set x [expr {$x + 0.8}]
}

# substrate ring to VSS
rect m1 -7.5 [expr {$bus(VSS) - 0.15}] -6.3 [expr {$bus(VSS) + 0.15}]
mcon -7.4 $bus(VSS)
via1 -6.7 $bus(VSS)
lappend reach(VSS) -7.2

# UPPER ROW WIRING
set ring_p [expr {[upper_y 10] - 5.655}]
foreach k {0 2 4} {
    to_bus M1 $k FS_P
    tap M1 $k $ring_p
}
foreach k {1 3} {
    to_bus M1 $k VSS
}
gate_to_bus M1 DRIVE_P

foreach k {0 2 4} {
    to_bus M15 $k FS_P
}
foreach k {1 3} {
    to_bus M15 $k GATE_P
}
gate_to_bus M15 ENB

foreach {inst drain gate} {
    M12 GATE_P ENL
    M9 ENL ENB
    M18 REP_P_S ENL
    M7 NBIAS REF_FOLLOW_N
} {
    to_bus $inst 0 VDD
    tap $inst 0 $well_bottom
    to_bus $inst 1 $drain
    gate_to_bus $inst $gate
}
foreach {inst drain} {M3 REF_FOLLOW_P M8 REF_FOLLOW_N} {
    to_bus $inst 0 VDD
    tap $inst 0 $well_bottom
    to_bus $inst 1 $drain
    diode $inst 1
}
foreach k {0 2 4} {
    to_bus M2 $k VDD
    tap M2 $k $well_bottom
}
foreach k {1 3 5} {
    to_bus M2 $k FS_P
}
gate_to_bus M2 REF_FOLLOW_P

# pre-bias replica and its source switch
to_bus M17 0 REP_P_S
to_bus M17 1 DRIVE_P
gate_to_bus M17 FS_P

foreach k {0 2 4} {
    to_bus M23 $k SRC_N_S
}
foreach k {1 3} {
    to_bus M23 $k DRIVE_N
}
gate_to_bus M23 REF_FOLLOW_N
to_bus M24 0 SRC_N_S
to_bus M24 1 VDD
tap M24 1 $well_bottom
gate_to_bus M24 ENL

# LOWER ROW WIRING
# The follower's sources strap its p-tap ring, and its drains (VDD) strap the deep n-well ring.
set ring_n [expr {$follower_n_y + 5.63}]
set ring_deep [expr {$follower_n_y + 8.08}]
foreach k {0 2 4} {
    to_bus M4 $k FS_N
    tap M4 $k $ring_n
}
foreach k {1 3} {
    to_bus M4 $k VDD_LOW
    tap M4 $k $ring_deep
}
gate_to_bus M4 DRIVE_N_LOW

to_bus M16 0 FS_N
to_bus M16 1 GATE_N
gate_to_bus M16 ENL

foreach {inst drain gate} {
    M14 GATE_N ENB_LOW
    M10 ENL ENB_LOW
} {
    to_bus $inst 0 VSS_LOW
    tap $inst 0 $tap_top
    to_bus $inst 1 $drain
    gate_to_bus $inst $gate
}
to_bus M6 0 VSS_LOW
tap M6 0 $tap_top
to_bus M6 1 NBIAS_LOW
diode M6 1
foreach k {0 2 4} {
    to_bus M5 $k VSS_LOW
    tap M5 $k $tap_top
}
foreach k {1 3 5} {
    to_bus M5 $k FS_N
}
gate_to_bus M5 NBIAS_LOW

to_bus M19 0 SINK_P_S
to_bus M19 1 DRIVE_P_LOW
gate_to_bus M19 NBIAS_LOW
to_bus M20 0 SINK_P_S
to_bus M20 1 VSS_LOW
tap M20 1 $tap_top
gate_to_bus M20 ENB_LOW

to_bus M21 0 REP_N_S
to_bus M21 1 DRIVE_N_LOW
gate_to_bus M21 FS_N
to_bus M22 0 REP_N_S
to_bus M22 1 VSS_LOW
tap M22 1 $tap_top
gate_to_bus M22 ENB_LOW

# BUSES
foreach net [array names reach] {
    set y $bus($net)
    set half [expr {[width $net] / 2.0}]
    set reach($net) [lsort -real $reach($net)]
    rect m2 [expr {[lindex $reach($net) 0] - 0.3}] [expr {$y - $half}] \
        [expr {[lindex $reach($net) end] + 0.3}] [expr {$y + $half}]
}

# PORTS
# FS_P and FS_N are ports because the output stage takes its sense gates from them.
set number 1
foreach net {DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P REF_FOLLOW_N REF_FOLLOW_P ENB VDD VSS} {
    set x [expr {[lindex $reach($net) 0] - 0.2}]
    set y $bus($net)
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c m2
    port make $number
    incr number
}

# Magic's start-up cell would otherwise be written too, and fails for want of a name.
cellname delete (UNNAMED)
writeall force
quit -noprompt
