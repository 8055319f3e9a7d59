set cell nelpad_input_stage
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

proc ring {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    switch $layer {
        ptap {sky130::subconn_guard_draw}
        nwell {sky130::nwell_draw}
        dnwell {sky130::deep_nwell_draw}
    }
}

# every bus remembers the x of each of its connections, so that it is drawn only as long as needed
proc reach {track x} {
    global span
    lappend span($track) $x
}

# PMOS are contacted on top and NMOS at the bottom, so that every stripe leaves its device
# towards the bus channel. The diffusion edge facing the channel sits on the row line.
proc device {inst type w l nf x row channel} {
    global cell device
    set top [string match p* $type]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {!$top}]]
    if {$top} {
        set y [expr {$row + $w / 2.0 + 0.18}]
    } else {
        set y [expr {$row - $w / 2.0 - 0.155}]
    }
    load $cell
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $inst
    set device($inst) [list $top $w $l $nf $x $y $channel]
}

proc stripe_x {inst k} {
    global device
    lassign $device($inst) top w l nf x y
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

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

proc half_width {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

# stripe k runs on metal 1 from its diffusion to the bus of its net
proc to_bus {inst k net} {
    global device bus
    set channel [lindex $device($inst) 6]
    set x [stripe_x $inst $k]
    lassign [diff_edges $inst] low high
    set middle [expr {($low + $high) / 2.0}]
    set target $bus($channel,$net)
    if {$target > $middle} {
        rect m1 [expr {$x - 0.115}] $middle [expr {$x + 0.115}] [expr {$target + 0.13}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$target - 0.13}] [expr {$x + 0.115}] $middle
    }
    via1 $x $target
    reach $channel,$net $x
}

# stripe k runs to a tap ring only, for dummies
proc to_ring {inst k y} {
    set x [stripe_x $inst $k]
    lassign [diff_edges $inst] low high
    set middle [expr {($low + $high) / 2.0}]
    rect m1 [expr {$x - 0.115}] [expr {min($middle, $y - 0.145)}] [expr {$x + 0.115}] [expr {max($middle, $y + 0.145)}]
    mcon $x $y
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

# via stack at (x, y), from metal 1 or from metal 2, and a metal 3 riser to the bus of the net
proc riser {channel x y net {from m1}} {
    global bus risers
    set target $bus($channel,$net)
    if {$from eq "m1"} {
        via1 $x $y
    }
    via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {min($y, $target) - 0.165}] [expr {$x + 0.2}] [expr {max($y, $target) + 0.165}]
    via2 $x $target
    lappend risers $x
    reach $channel,$net $x
}

proc gate_to_bus {inst net} {
    global device
    lassign [gate_bar $inst] first last low high
    riser [lindex $device($inst) 6] [lindex $device($inst) 4] [expr {($low + $high) / 2.0}] $net
}

# one gate bar across neighbours of equal width, with a single riser in its middle if a net is given
proc shared_gate {first last {net ""}} {
    global device
    lassign [gate_bar $first] left
    lassign [gate_bar $last] - right low high
    rect m1 $left $low $right $high
    if {$net ne ""} {
        set x [expr {([lindex $device($first) 4] + [lindex $device($last) 4]) / 2.0}]
        riser [lindex $device($first) 6] $x [expr {($low + $high) / 2.0}] $net
    }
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

# Places a group side by side from x and wires it. Each entry names the net of every
# stripe and the gate net, or "diode" for a gate tied to stripe 1, "bar" for a gate bar
# shared with its neighbours, or "dummy". Stripes of the ring's own net are tapped where
# they cross it.
proc group {entries x row channel ring_y ring_net {gap 0.6}} {
    foreach {inst type w l nf stripes gate} $entries {
        set half [half_width $l $nf]
        set x [expr {$x + $half}]
        device $inst $type $w $l $nf $x $row $channel
        set x [expr {$x + $half + $gap}]
        if {$gate eq "dummy"} {
            to_ring $inst 0 $ring_y
            to_ring $inst 1 $ring_y
            diode $inst 1
            continue
        }
        set k 0
        foreach net $stripes {
            to_bus $inst $k $net
            if {$net eq $ring_net} {
                tap $inst $k $ring_y
            }
            incr k
        }
        if {$gate eq "diode"} {
            diode $inst 1
        } elseif {$gate eq "bar"} {
            gate_bar $inst
        } elseif {$gate ne ""} {
            gate_to_bus $inst $gate
        }
    }
    return [expr {$x - $gap}]
}

# BUS CHANNELS
# Channel A runs between the PMOS row and the NMOS row. Each row has its own tracks, so that
# stripes from above and below never meet, and a net used by both rows has a track on each
# side, joined by metal 3. Channel B serves the unit row.
set pitch 0.56
# The folding nets take the tracks next to their rows, so that their many stripes stay short
# and only one metal 3 join spans the channel.
set upper {FOLD_TOP_N FOLD_TOP_FB FOLD_TOP_P MIRROR DRIVE_N DRIVE_P FOLD_BOT_N FOLD_BOT_FB FOLD_BOT_P
    TAIL_P SWITCH VDD REF_INPUT SWITCH_REF CASC_N CASC_P CASC_P_STACK1 CASC_P_STACK2 FOLD_REF IN FB}
set lower {IN FB VDD SWITCH_REF CASC_N CASC_P FOLD_REF TAIL_N VSS DRIVE_N DRIVE_P MIRROR
    FOLD_BOT_N FOLD_BOT_FB FOLD_BOT_P FOLD_TOP_N FOLD_TOP_FB FOLD_TOP_P}
set units {SWITCH TAIL_N VSS}
set y 0.0
foreach net $upper {
    set bus(upper,$net) $y
    set y [expr {$y - $pitch}]
}
foreach net $lower {
    set bus(lower,$net) $y
    set y [expr {$y - $pitch}]
}
set risers {}

# PMOS ROW
# Switch and PMOS pair share the TAIL_P well. The pair is IN, FB, FB, IN with a dummy at each end.
set row_p 1.4
set ring_p [expr {$row_p - 0.6}]
set tail_well_left 0.0
set ring_tail [expr {$row_p - 1.1}]
set pair_p {
    MDP1 pfet_01v8 7 0.18 1 {} dummy
    M14 pfet_01v8 7 0.18 1 {TAIL_P FOLD_BOT_N} IN
    M12 pfet_01v8 7 0.18 1 {TAIL_P FOLD_BOT_FB} FB
    M13 pfet_01v8 7 0.18 1 {TAIL_P FOLD_BOT_FB} FB
    M15 pfet_01v8 7 0.18 1 {TAIL_P FOLD_BOT_P} IN
    MDP2 pfet_01v8 7 0.18 1 {} dummy
}

# The switch's fingers are too close for gate contacts on one side, so the generator contacts
# them alternately above and below, with the diffusion centred. Its sources and drains are
# strapped on metal 2 inside the diffusion and leave on metal 3; the two gate bars are joined
# at the left end. The TAIL_P ring sits lower to clear the lower gate contacts.
set x [expr {$tail_well_left + 1.2 + [half_width 0.18 8]}]
device M16 pfet_01v8 7 0.18 8 $x $row_p upper
set y [lindex $device(M16) 5]
set left [expr {[stripe_x M16 0] - 0.6}]
rect m1 [expr {$x - 1.825}] [expr {$y - 3.935}] [expr {$x + 1.345}] [expr {$y - 3.705}]
rect m1 [expr {$x - 1.345}] [expr {$y + 3.705}] [expr {$x + 1.825}] [expr {$y + 3.935}]
rect m1 [expr {$left - 0.115}] [expr {$y - 3.935}] [expr {$x - 1.345}] [expr {$y - 3.705}]
rect m1 [expr {$left - 0.115}] [expr {$y + 3.705}] [expr {$x - 1.345}] [expr {$y + 3.935}]
rect m1 [expr {$left - 0.115}] [expr {$y - 3.935}] [expr {$left + 0.115}] [expr {$y + 3.935}]
foreach {first last net strap column} {0 8 TAIL_P -1.5 2 1 7 SWITCH 1.5 6} {
    for {set k $first} {$k <= $last} {incr k 2} {
        via1 [stripe_x M16 $k] [expr {$y + $strap}]
    }
    rect m2 [expr {[stripe_x M16 $first] - 0.13}] [expr {$y + $strap - 0.18}] \
        [expr {[stripe_x M16 $last] + 0.13}] [expr {$y + $strap + 0.18}]
    riser upper [stripe_x M16 $column] [expr {$y + $strap}] $net m2
}
riser upper $x [expr {$y - 3.82}] SWITCH_REF

set x [expr {[stripe_x M16 8] + 0.115 + 0.6}]
set tail_well_right [expr {[group $pair_p $x $row_p upper $ring_tail TAIL_P] + 0.6}]
ring nwell $tail_well_left $ring_tail $tail_well_right [expr {$row_p + 8.2}]

# Top cascodes and folding sources follow the pair, FB units in the middle of each group.
set vdd_well_left [expr {$tail_well_right + 2.0}]
set top_devices {
    M36 pfet_01v8 4 0.35 1 {FOLD_TOP_N DRIVE_N} bar
    M34 pfet_01v8 4 0.35 1 {FOLD_TOP_FB MIRROR} bar
    M35 pfet_01v8 4 0.35 1 {FOLD_TOP_FB MIRROR} bar
    M37 pfet_01v8 4 0.35 1 {FOLD_TOP_P DRIVE_P} bar
    M32 pfet_01v8 6 2.4 2 {VDD FOLD_TOP_N VDD} bar
    M30 pfet_01v8 6 2.4 2 {VDD FOLD_TOP_FB VDD} bar
    M31 pfet_01v8 6 2.4 2 {VDD FOLD_TOP_FB VDD} bar
    M33 pfet_01v8 6 2.4 2 {VDD FOLD_TOP_P VDD} bar
    M17 pfet_01v8 6 2.4 2 {VDD FOLD_REF VDD} diode
    M6 pfet_01v8 5 0.35 1 {CASC_P_STACK1 CASC_P} diode
    M9 pfet_01v8 0.42 0.35 1 {CASC_P_STACK2 CASC_P_STACK1} CASC_P
    M11 pfet_01v8 0.42 0.47 1 {VDD CASC_P_STACK2} CASC_P
    M1 pfet_01v8 6 0.5 2 {VDD REF_INPUT VDD} diode
    M2 pfet_01v8 6 0.5 2 {VDD REF_INPUT VDD} diode
    M3 pfet_01v8 6 0.5 1 {VDD CASC_N} bar
    M7 pfet_01v8 6 0.5 1 {VDD SWITCH_REF} bar
    M10 pfet_01v8 8.6 0.5 1 {VDD TAIL_P} REF_INPUT
}
set vdd_well_right [expr {[group $top_devices [expr {$vdd_well_left + 0.6}] $row_p upper $ring_p VDD] + 0.6}]
ring nwell $vdd_well_left $ring_p $vdd_well_right [expr {$row_p + 9.8}]
shared_gate M36 M37 CASC_P
shared_gate M32 M17
shared_gate M1 M7

# NMOS ROW
# Mirror sinks and bottom cascodes under the PMOS pair and the top cascodes, then the NMOS
# pair in a p-well inside deep n-well under the folding sources, then the bias sinks.
# The rings above the NMOS row lie under the lowest tracks, which only metal 1 stripes cross.
set row_n [expr {$bus(lower,[lindex $lower end]) - 1.2}]
set ring_n [expr {$row_n + 0.6}]
set sink_left 0.0
set sink_bottom [expr {$row_n - 2.2}]
set sinks {
    M44 nfet_01v8 1 4 1 {VSS FOLD_BOT_N} bar
    M42 nfet_01v8 1 4 1 {VSS FOLD_BOT_FB} bar
    M43 nfet_01v8 1 4 1 {VSS FOLD_BOT_FB} bar
    M45 nfet_01v8 1 4 1 {VSS FOLD_BOT_P} bar
    M40 nfet_01v8 1 0.5 1 {FOLD_BOT_N DRIVE_N} bar
    M38 nfet_01v8 1 0.5 1 {FOLD_BOT_FB MIRROR} bar
    M39 nfet_01v8 1 0.5 1 {FOLD_BOT_FB MIRROR} bar
    M41 nfet_01v8 1 0.5 1 {FOLD_BOT_P DRIVE_P} bar
}
set sink_right [expr {[group $sinks [expr {$sink_left + 0.6}] $row_n lower $ring_n VSS 0.8] + 0.6}]
ring ptap $sink_left $sink_bottom $sink_right $ring_n
shared_gate M44 M45 MIRROR
shared_gate M40 M41 CASC_N

# The deep n-well's own n-well ring stays 1.3 um clear of the p-tap rings inside and beside it.
set deep_left [expr {$sink_right + 1.8}]
set pair_n_left [expr {$deep_left + 2.42}]
set pair_n_bottom [expr {$row_n - 3.7}]
set pair_n {
    MDN1 nfet_01v8_lvt 2.5 0.35 1 {} dummy
    M21 nfet_01v8_lvt 2.5 0.35 1 {TAIL_N FOLD_TOP_N} IN
    M19 nfet_01v8_lvt 2.5 0.35 1 {TAIL_N FOLD_TOP_FB} FB
    M20 nfet_01v8_lvt 2.5 0.35 1 {TAIL_N FOLD_TOP_FB} FB
    M22 nfet_01v8_lvt 2.5 0.35 1 {TAIL_N FOLD_TOP_P} IN
    MDN2 nfet_01v8_lvt 2.5 0.35 1 {} dummy
}
set pair_n_right [expr {[group $pair_n [expr {$pair_n_left + 0.6}] $row_n lower $ring_n TAIL_N 0.8] + 0.6}]
ring ptap $pair_n_left $pair_n_bottom $pair_n_right $ring_n
set deep_right [expr {$pair_n_right + 2.42}]
set deep_bottom [expr {$pair_n_bottom - 2.42}]
set deep_top [expr {$ring_n + 2.42}]
ring dnwell $deep_left $deep_bottom $deep_right $deep_top

set bias_left [expr {$deep_right + 1.8}]
set bias {
    M8 nfet_01v8 1 2 1 {VSS SWITCH_REF} diode
    M4 nfet_01v8 0.42 14 1 {VSS CASC_N} diode
    M5 nfet_01v8 0.42 14 1 {VSS CASC_P} bar
    M18 nfet_01v8 0.42 14 1 {VSS FOLD_REF} bar
}
set bias_right [expr {[group $bias [expr {$bias_left + 0.6}] $row_n lower $ring_n VSS 0.8] + 0.6}]
ring ptap $bias_left $sink_bottom $bias_right $ring_n
shared_gate M4 M18

# UNIT ROW
# Switch diode (13 units) and NMOS tail (8 units) interleaved about the row centre.
set y [expr {$deep_bottom - 0.4 - 0.8}]
foreach net $units {
    set bus(units,$net) $y
    set y [expr {$y - $pitch}]
}
set unit_ring [expr {$deep_bottom - 0.4 - 1.4 - 3 * $pitch}]
set row_u [expr {$unit_ring - 0.6}]
set entries {}
set diode_number 50
set tail_number 70
for {set k 0} {$k < 21} {incr k} {
    if {$k in {1 4 6 9 11 14 16 19}} {
        lappend entries M$tail_number nfet_01v8 1 4 1 {VSS TAIL_N} ""
        incr tail_number
    } else {
        lappend entries M$diode_number nfet_01v8 1 4 1 {VSS SWITCH} diode
        incr diode_number
    }
}
set unit_left -2.0
set unit_right [expr {[group $entries [expr {$unit_left + 0.6}] $row_u units $unit_ring VSS 0.4] + 0.6}]

# one gate bar for the whole row, fed by the diode units
lassign [pad_edges M50] low high
rect m1 [expr {$unit_left + 0.6}] $low [expr {$unit_right - 0.6}] $high
set unit_bottom [expr {$low - 0.8}]
ring ptap $unit_left $unit_bottom $unit_right $unit_ring

# TAPS TO RAILS
# deep n-well ring to VDD, strapped at its corner clear of the pair's stripes
set x [expr {$deep_left + 0.4}]
rect m1 [expr {$x - 0.115}] [expr {$deep_top + 0.03 - 0.145}] [expr {$x + 0.115}] [expr {$bus(lower,VDD) + 0.13}]
mcon $x [expr {$deep_top + 0.03}]
via1 $x $bus(lower,VDD)
reach lower,VDD $x

# JOINS BETWEEN TRACKS
# Each join is a metal 3 column as near the middle of its net as the gate risers allow.
proc free_column {low high} {
    global risers
    set middle [expr {($low + $high) / 2.0}]
    for {set step 0} 1 {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        set clear 1
        foreach other $risers {
            if {abs($other - $x) < 0.8} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lappend risers $x
            return $x
        }
    }
}

proc bridge {from to net} {
    global bus span
    set low [expr {max([tcl::mathfunc::min {*}$span($from,$net)], [tcl::mathfunc::min {*}$span($to,$net)])}]
    set high [expr {min([tcl::mathfunc::max {*}$span($from,$net)], [tcl::mathfunc::max {*}$span($to,$net)])}]
    set x [free_column [expr {min($low, $high)}] [expr {max($low, $high)}]]
    set y0 $bus($from,$net)
    set y1 $bus($to,$net)
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.165}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.165}]
    via2 $x $y0
    via2 $x $y1
    reach $from,$net $x
    reach $to,$net $x
}

foreach net $lower {
    if {$net in $upper} {
        bridge upper lower $net
    }
}
bridge units upper SWITCH
bridge units lower TAIL_N
bridge units lower VSS

# CELL GUARD RING
set cell_left -5.0
set cell_right [expr {max($unit_right, $bias_right, $vdd_well_right) + 2.0}]
set cell_bottom [expr {$unit_bottom - 1.2}]
set cell_top [expr {$row_p + 9.8 + 2.0}]
ring ptap $cell_left $cell_bottom $cell_right $cell_top

# substrate ring to VSS on the unit channel
set y $bus(units,VSS)
rect m1 [expr {$cell_left - 0.1}] [expr {$y - 0.15}] [expr {$cell_left + 1.2}] [expr {$y + 0.15}]
mcon $cell_left $y
via1 [expr {$cell_left + 0.9}] $y
reach units,VSS [expr {$cell_left + 0.9}]

# BUSES
foreach track [array names span] {
    set xs $span($track)
    set y $bus($track)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# PORTS
set number 1
foreach {net channel} {IN upper FB upper DRIVE_N upper DRIVE_P upper REF_INPUT upper VDD upper VSS units} {
    set x [tcl::mathfunc::min {*}$span($channel,$net)]
    set y $bus($channel,$net)
    box values [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c m2
    port make $number
    incr number
}

# Magic's start-up cell would otherwise be written too, and fails for want of a name.
cellname delete (UNNAMED)
writeall force
quit -noprompt
