set cell nelpad_output_stage
drc off
load $cell

# HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc cut {kind x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc mcon {x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw vert
}

# The PMOS row sits above the bus channel with its gates contacted on top, the NMOS row
# below it with its gates at the bottom, so that every stripe leaves towards the channel.
proc device {inst type w l nf x row} {
    global cell device row_edge
    set top [expr {$row eq "upper"}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {!$top}]]
    load $cell
    set p [string match p* $type]
    if {$top} {
        set y [expr {$row_edge(upper) + $w / 2.0 + ($p ? 0.18 : 0.155)}]
        set diff [list $row_edge(upper) [expr {$row_edge(upper) + $w}]]
        set pad [expr {$row_edge(upper) + $w + ($p ? 0.205 : 0.16)}]
        set pad [list $pad [expr {$pad + 0.23}]]
    } else {
        set y [expr {$row_edge(lower) - $w / 2.0 - ($p ? 0.18 : 0.155)}]
        set diff [list [expr {$row_edge(lower) - $w}] $row_edge(lower)]
        set pad [expr {$row_edge(lower) - $w - ($p ? 0.205 : 0.16)}]
        set pad [list [expr {$pad - 0.23}] $pad]
    }
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $inst
    set device($inst) [list $l $nf $x $diff $pad]
}

proc half_width {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

proc stripe_x {inst k} {
    global device
    lassign $device($inst) l nf x
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# stripe k runs on metal 1 from its diffusion to the bus of its net
proc to_bus {inst k net} {
    global device bus
    lassign $device($inst) l nf x diff
    set x [stripe_x $inst $k]
    reach $net $x
    set middle [expr {([lindex $diff 0] + [lindex $diff 1]) / 2.0}]
    set target [lindex $bus($net) 0]
    rect m1 [expr {$x - 0.115}] [expr {min($middle, $target - 0.13)}] [expr {$x + 0.115}] [expr {max($middle, $target + 0.13)}]
    cut via1 $x $target 0.13
}

# gate pads joined by a metal 1 bar, then metal 3 from the bar's centre to the bus
proc gate_to_bus {inst net} {
    global device bus
    lassign $device($inst) l nf x diff pad
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set reach [expr {($nf - 1) / 2.0 * ($l + 0.29) + $half}]
    lassign $pad low high
    rect m1 [expr {$x - $reach}] $low [expr {$x + $reach}] $high
    set y [expr {($low + $high) / 2.0}]
    set target [lindex $bus($net) 0]
    reach $net $x
    cut via1 $x $y 0.13
    cut via2 $x $y 0.14
    rect m3 [expr {$x - 0.2}] [expr {min($y, $target) - 0.165}] [expr {$x + 0.2}] [expr {max($y, $target) + 0.165}]
    cut via2 $x $target 0.14
}

# Stripes alternate between the source and drain nets, and sources on the rail also tap the well ring.
proc wire {inst source drain gate rail ring} {
    global device
    lassign $device($inst) l nf
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        to_bus $inst $k $net
        if {$net eq $rail} {mcon [stripe_x $inst $k] $ring}
    }
    gate_to_bus $inst $gate
}

proc row {name start devices} {
    global busy
    set x $start
    foreach {inst type w l nf} $devices {
        set half [half_width $l $nf]
        set x [expr {$x + $half}]
        device $inst $type $w $l $nf $x $name
        lappend busy [expr {$x - 0.6}] [expr {$x + 0.6}]
        set x [expr {$x + $half + 1.0}]
    }
    return [expr {$x - 1.0}]
}

proc row_width {devices} {
    set width -1.0
    foreach {inst type w l nf} $devices {
        set width [expr {$width + 2 * [half_width $l $nf] + 1.0}]
    }
    return $width
}

# Each bus runs only between the first and last point that it serves.
proc reach {net x} {
    global span
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# first x from the wanted one, outwards, that keeps 0.7 um from every vertical on metal 3
proc free_x {wanted} {
    global busy
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$wanted + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
        set clear 1
        foreach {low high} $busy {
            if {$x > $low - 0.7 && $x < $high + 0.7} {set clear 0; break}
        }
        if {$clear} {return $x}
    }
    error "no free column near $wanted"
}

# BUS CHANNEL
# Buses on metal 2, those of the NMOS row below PAD and those of the PMOS row above it.
# PAD lies between the two sets and serves both rows. Nets used by both rows have a bus
# in each set, joined by metal 3 where the two spans meet. The drive nodes are kept apart
# from each other and from PAD, whose coupling would add to Cm1. The sense gates FS_N and FS_P
# lie beside the output gates that they follow.
set shared {DRIVE_P DRIVE_N SENSE_N BIAS_CASC SENSE_P MORE LESS SENSE_REF MIRROR_N GATE_P}
set order {
    VSS 1.6 DRIVE_P_LOW 0.4 MORE_S 0.4 DRIVE_N_LOW 0.4 LESS_S 0.4 SINK_P 0.4 SINK_N 0.4
    GATE_N 0.4 FS_N 0.4 SENSE_N_LOW 0.4 BIAS_CASC_LOW 0.4 SENSE_P_LOW 0.4 MORE_LOW 0.4
    LESS_LOW 0.4 SENSE_REF_LOW 0.4 MIRROR_N_LOW 0.4 GATE_P_LOW 0.4 PAD 2.0 GATE_P 0.4 FS_P 0.4
    MIRROR_N 0.4 SENSE_REF 0.4 LESS 0.4 MORE 0.4 SENSE_P 0.4 BIAS_CASC 0.4 SENSE_N 0.4 TAIL 0.4
    DRIVE_N 0.4 REF_CLASS_AB 0.4 DRIVE_P 0.4 VDD 1.6
}
set y 0.0
foreach {net width} $order {
    set bus($net) [list [expr {$y + $width / 2.0}] $width]
    set y [expr {$y + $width + 0.4}]
}
set channel_top [expr {$y - 0.4}]
set row_edge(upper) [expr {$channel_top + 1.6}]
set row_edge(lower) -1.6
set busy {}

# PMOS ROW
# One n-well on VDD holds every PMOS. The sense device M3 continues the finger array of M1,
# and the sources into the drive nodes sit above the capacitors.
set upper_end [row upper 0.0 {
    M11 pfet_01v8 8 4 8
    M9 pfet_01v8 8 4 4
    M12 pfet_01v8 8 4 2
    M15 pfet_01v8_lvt 6 2 4
    M13 pfet_01v8_lvt 6 2 2
    M14 pfet_01v8_lvt 6 2 2
    M7 pfet_01v8 4 1 2
    M6 pfet_01v8 4 1 16
    M26 pfet_01v8 8 4 1
    M25 pfet_01v8 8 4 1
    M24 pfet_01v8 8 4 1
    M3 pfet_01v8_lvt 10 0.5 4
    M1 pfet_01v8_lvt 10 0.5 48
}]
set well_ring [expr {$row_edge(upper) - 0.7}]
set well_top [expr {$row_edge(upper) + 10.0 + 1.0}]
box values [um -0.8] [um $well_ring] [um [expr {$upper_end + 0.8}]] [um $well_top]
sky130::nwell_draw

# NMOS ROW
# The control devices, then the compensation capacitors, then the output device with its
# sense device M5 continuing its finger array, aligned under M1.
set control {
    M10 nfet_01v8_lvt 3 4 1
    M8 nfet_01v8_lvt 3 4 1
    M4 nfet_01v8_lvt 3 4 5
    M27 nfet_01v8 0.42 8 1
    M19 nfet_01v8 0.7 3 1
    M17 nfet_01v8 0.7 3 1
    M18 nfet_01v8 0.7 3 1
    M16 nfet_01v8 0.7 3 1
    M21 nfet_01v8 2 0.5 1
    M20 nfet_01v8 2 0.5 1
    M23 nfet_01v8 2 0.5 1
    M22 nfet_01v8 2 0.5 1
}
set output {
    M5 nfet_01v8_lvt 10 0.5 2
    M2 nfet_01v8_lvt 10 0.5 12
}
set capacitors {C1 9.5 DRIVE_P C2 9.5 DRIVE_N C3 6.5 GATE_P C4 6.5 GATE_N}
set width [expr {[row_width $control] + [row_width $output] + 2.0}]
foreach {inst size top} $capacitors {
    set width [expr {$width + $size + 1.86 + 2.0}]
}
set x [expr {$upper_end - $width}]
set x [expr {[row lower $x $control] + 2.0}]

# COMPENSATION CAPACITORS
# Bottom plates (metal 3) on PAD, top plates (metal 4) on the drive nodes and gates.
foreach {inst size top} $capacitors {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size nx 1 ny 1]
    load $cell
    set x [expr {$x + $size / 2.0 + 0.93}]
    set y [expr {$row_edge(lower) - 1.0 - $size / 2.0 - 0.2}]
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $inst
    set pad [lindex $bus(PAD) 0]
    set left [expr {$x - $size / 2.0 - 0.6}]
    rect m3 $left [expr {$y + $size / 2.0 - 0.2}] [expr {$left + 0.8}] [expr {$pad + 0.3}]
    cut via2 [expr {$left + 0.4}] $pad 0.14
    reach PAD [expr {$left + 0.4}]
    set net [expr {$top eq "GATE_N" ? $top : "${top}_LOW"}]
    set target [lindex $bus($net) 0]
    set right [expr {$x + $size / 2.0 - 2.0}]
    rect m4 [expr {$right - 0.4}] [expr {$y + $size / 2.0 - 1.0}] [expr {$right + 0.4}] [expr {$target + 0.3}]
    rect m3 [expr {$right - 0.4}] [expr {$target - 0.3}] [expr {$right + 0.4}] [expr {$target + 0.3}]
    cut via3 $right $target 0.16
    cut via2 $right $target 0.14
    reach $net $right
    lappend busy $left [expr {$left + 0.8}] [expr {$right - 0.4}] [expr {$right + 0.4}]
    set x [expr {$x + $size / 2.0 + 0.93 + 2.0}]
}
set lower_end [row lower $x $output]
set lower_start [expr {$upper_end - $width}]
box values [um [expr {$lower_start - 0.8}]] [um [expr {$row_edge(lower) - 11.0}]] [um [expr {$lower_end + 0.8}]] [um [expr {$row_edge(lower) + 0.7}]]
sky130::subconn_guard_draw
set tap_ring [expr {$row_edge(lower) + 0.7}]

# PMOS WIRING
wire M1 VDD PAD GATE_P VDD $well_ring
wire M3 VDD SENSE_P FS_P VDD $well_ring
wire M6 VDD MIRROR_N MIRROR_N VDD $well_ring
wire M7 VDD SENSE_N MIRROR_N VDD $well_ring
wire M13 TAIL MORE SENSE_P VDD $well_ring
wire M14 TAIL MORE SENSE_N VDD $well_ring
wire M15 TAIL LESS SENSE_REF VDD $well_ring
wire M12 VDD TAIL REF_CLASS_AB VDD $well_ring
wire M9 VDD REF_CLASS_AB REF_CLASS_AB VDD $well_ring
wire M11 VDD SENSE_REF REF_CLASS_AB VDD $well_ring
wire M24 VDD DRIVE_P REF_CLASS_AB VDD $well_ring
wire M25 VDD DRIVE_N REF_CLASS_AB VDD $well_ring
wire M26 VDD BIAS_CASC REF_CLASS_AB VDD $well_ring

# NMOS WIRING
wire M2 VSS PAD GATE_N VSS $tap_ring
wire M5 VSS MIRROR_N_LOW FS_N VSS $tap_ring
wire M4 VSS SENSE_P_LOW SENSE_P_LOW VSS $tap_ring
wire M8 VSS SENSE_N_LOW SENSE_N_LOW VSS $tap_ring
wire M10 VSS SENSE_REF_LOW SENSE_REF_LOW VSS $tap_ring
wire M16 VSS MORE_S MORE_LOW VSS $tap_ring
wire M18 VSS SINK_P MORE_LOW VSS $tap_ring
wire M17 VSS LESS_S LESS_LOW VSS $tap_ring
wire M19 VSS SINK_N LESS_LOW VSS $tap_ring
wire M20 MORE_S MORE_LOW BIAS_CASC_LOW VSS $tap_ring
wire M22 SINK_P DRIVE_P_LOW BIAS_CASC_LOW VSS $tap_ring
wire M21 LESS_S LESS_LOW BIAS_CASC_LOW VSS $tap_ring
wire M23 SINK_N DRIVE_N_LOW BIAS_CASC_LOW VSS $tap_ring
wire M27 VSS BIAS_CASC_LOW BIAS_CASC_LOW VSS $tap_ring

# JUMPERS
# Each sits where the spans of its two buses meet, clear of the gate and capacitor columns.
foreach net $shared {
    lassign $span($net) up_low up_high
    lassign $span(${net}_LOW) low_low low_high
    set wanted [expr {(max($up_low, $low_low) + min($up_high, $low_high)) / 2.0}]
    set x [free_x $wanted]
    lappend busy $x $x
    set low [lindex $bus(${net}_LOW) 0]
    set high [lindex $bus($net) 0]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.165}] [expr {$x + 0.2}] [expr {$high + 0.165}]
    cut via2 $x $low 0.14
    cut via2 $x $high 0.14
    reach $net $x
    reach ${net}_LOW $x
}

# BUSES
foreach net [array names span] {
    lassign $bus($net) y width
    lassign $span($net) low high
    rect m2 [expr {$low - 0.4}] [expr {$y - $width / 2.0}] [expr {$high + 0.4}] [expr {$y + $width / 2.0}]
}

# CELL GUARD RING ON VSS
set ring_left [expr {min(-0.8, $lower_start - 0.8) - 3.0}]
set ring_right [expr {max($upper_end, $lower_end) + 3.0}]
box values [um $ring_left] [um [expr {$row_edge(lower) - 14.0}]] [um $ring_right] [um [expr {$well_top + 2.5}]]
sky130::subconn_guard_draw
set y [lindex $bus(VSS) 0]
lassign $span(VSS) low high
rect m2 [expr {$ring_left + 0.5}] [expr {$y - 0.8}] $low [expr {$y + 0.8}]
rect m1 [expr {$ring_left - 0.1}] [expr {$y - 0.15}] [expr {$ring_left + 1.0}] [expr {$y + 0.15}]
mcon $ring_left $y
cut via1 [expr {$ring_left + 0.7}] $y 0.13

# PORTS
# Labels sit on each bus at the start of its span.
set number 1
foreach net {DRIVE_N DRIVE_P GATE_N GATE_P FS_N FS_P PAD REF_CLASS_AB VDD VSS} {
    set y [lindex $bus($net) 0]
    set x [expr {[lindex $span($net) 0] - 0.2}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c m2
    port make $number
    incr number
}

# Magic's start-up cell would otherwise be written too, and fails for want of a name.
cellname delete (UNNAMED)
writeall force
quit -noprompt
