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
    global bus
    set x [stripe_x $inst $k]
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
    global bus
    lassign [gate_bar $inst] first last low high
    set x [device_center $inst]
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
# have a bus on each side, joined by metal 3 at the left end.
set pitch 0.8
set upper {ENL NBIAS ENB VSS VDD REF_FOLLOW_N REF_FOLLOW_P DRIVE_P GATE_P}
set lower {ENL NBIAS_LOW ENB_LOW VSS_LOW VDD_LOW DRIVE_N GATE_N}
for {set k 0} {$k < [llength $upper]} {incr k} {
    set bus([lindex $upper $k]) [expr {$k * $pitch}]
}
for {set k 1} {$k < [llength $lower]} {incr k} {
    set bus([lindex $lower $k]) [expr {-$k * $pitch}]
}
set bus_left -6.5
set upper_right 25.0
set lower_right 28.2

# UPPER ROW
# PMOS follower in its own n-well, then the VDD well with the pull-offs and both mirrors.
set upper_diff 8.4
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
set well_right [place_row upper_y [expr {$well_left + 0.6}] {
    M11 pfet_01v8 1 0.5 1
    M12 pfet_01v8 2 0.15 1
    M9 pfet_01v8 1 0.15 1
    M3 pfet_01v8 4 1 1
    M2 pfet_01v8 4 1 5
    M8 pfet_01v8 4 1 1
    M7 pfet_01v8 4 1 1
}]
set well_bottom [expr {$upper_diff - 0.6}]
ring nwell $well_left $well_bottom $well_right [expr {$upper_diff + 5.2}]

# LOWER ROW
# NMOS follower in a p-well inside deep n-well, then the substrate devices in their own tap ring.
set lower_diff -6.4
proc lower_y {w} {
    global lower_diff
    return [expr {$lower_diff - $w / 2.0 - 0.155}]
}

# The deep n-well's own n-well ring stays 1.3 um clear of the follower's p-tap ring.
set follower_n_y -13.7
device M4 nfet_01v8_lvt 10 0.5 4 0 $follower_n_y 1
ring dnwell -4.6 [expr {$follower_n_y - 8.05}] 4.6 [expr {$follower_n_y + 8.05}]

set tap_left 6.7
set tap_right [place_row lower_y [expr {$tap_left + 0.6}] {
    M14 nfet_01v8 1 0.15 1
    M13 nfet_01v8 1 0.5 1
    M10 nfet_01v8 0.5 0.15 1
    M6 nfet_01v8 2 2 1
    M5 nfet_01v8 2 2 5
}]
set tap_top [expr {$lower_diff + 0.6}]
ring ptap $tap_left -9.6 $tap_right $tap_top

# CELL GUARD RING
ring ptap -7.4 -23.6 30.0 21.2

# BUSES
foreach net $upper {
    rect m2 $bus_left [expr {$bus($net) - 0.2}] $upper_right [expr {$bus($net) + 0.2}]
}
foreach net [lrange $lower 1 end] {
    rect m2 $bus_left [expr {$bus($net) - 0.2}] $lower_right [expr {$bus($net) + 0.2}]
}

set x -5.6
foreach net {VDD VSS ENB NBIAS} {
    rect m3 [expr {$x - 0.2}] [expr {$bus(${net}_LOW) - 0.165}] [expr {$x + 0.2}] [expr {$bus($net) + 0.165}]
    via2 $x $bus($net)
    via2 $x $bus(${net}_LOW)
    set x [expr {$x + 0.8}]
}

# substrate ring to VSS
rect m1 -7.5 [expr {$bus(VSS) - 0.15}] -6.3 [expr {$bus(VSS) + 0.15}]
rect m2 -7.5 [expr {$bus(VSS) - 0.2}] $bus_left [expr {$bus(VSS) + 0.2}]
mcon -7.4 $bus(VSS)
via1 -6.7 $bus(VSS)

# UPPER ROW WIRING
set ring_p [expr {[upper_y 10] - 5.655}]
foreach k {0 2 4} {
    to_bus M1 $k GATE_P
    tap M1 $k $ring_p
}
foreach k {1 3} {
    to_bus M1 $k VSS
}
gate_to_bus M1 DRIVE_P

foreach {inst drain gate} {
    M11 DRIVE_P ENL
    M12 GATE_P ENL
    M9 ENL ENB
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
    to_bus M2 $k GATE_P
}
gate_to_bus M2 REF_FOLLOW_P

# LOWER ROW WIRING
# The follower's sources strap its p-tap ring, and its drains (VDD) strap the deep n-well ring.
set ring_n [expr {$follower_n_y + 5.63}]
set ring_deep [expr {$follower_n_y + 8.08}]
foreach k {0 2 4} {
    to_bus M4 $k GATE_N
    tap M4 $k $ring_n
}
foreach k {1 3} {
    to_bus M4 $k VDD_LOW
    tap M4 $k $ring_deep
}
gate_to_bus M4 DRIVE_N

foreach {inst drain gate} {
    M14 GATE_N ENB_LOW
    M13 DRIVE_N ENB_LOW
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
    to_bus M5 $k GATE_N
}
gate_to_bus M5 NBIAS_LOW

# PORTS
set number 1
foreach net {DRIVE_N DRIVE_P GATE_N GATE_P REF_FOLLOW_N REF_FOLLOW_P ENB VDD VSS} {
    set y $bus($net)
    box values [um -4.0] [um [expr {$y - 0.1}]] [um -3.8] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c m2
    port make $number
    incr number
}

# Magic's start-up cell would otherwise be written too, and fails for want of a name.
cellname delete (UNNAMED)
writeall force
quit -noprompt
