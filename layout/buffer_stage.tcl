# Output buffer stage (lna_buffer) of the LNA core, drawn as cell buffer_stage

# Coordinates in microns, on the 5 nm grid
proc buffer_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]um
}

proc buffer_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [buffer_um $x1] [buffer_um $y1] [buffer_um $x2] [buffer_um $y2]
    paint $layer
}

# Rectangle in the frame of a unit centred at (x, y), mirrored in y when flip is -1
proc buffer_local {layer x y flip x1 y1 x2 y2} {
    buffer_rect $layer [expr {$x + $x1}] [expr {$y + $flip * $y1}] \
        [expr {$x + $x2}] [expr {$y + $flip * $y2}]
}

proc buffer_place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [buffer_um $x] [buffer_um $y]
    identify $name
}

# Degeneration resistor length (um); its head bars sit 0.28 um beyond the body
set buffer_degeneration_l 0.7

# Kit devices besides the shared units, generated once into holder cells
proc buffer_device {kind} {
    global buffer_devices
    if {[info exists buffer_devices($kind)]} {
        return $buffer_devices($kind)
    }
    set here [cellname list window]
    select clear
    load buffer_device_$kind
    box 0 0 0 0
    global buffer_degeneration_l
    switch $kind {
        coupling { magic::gencell sg13g2::cap_cmim coupling_cap w 30 l 30 guard 0 }
        bias { magic::gencell sg13g2::rppd bias_res w 0.5 l 38 bar 0 }
        degeneration { magic::gencell sg13g2::rppd degeneration_res w 15 l $buffer_degeneration_l bar 0 }
    }
    select clear
    load $here
    set buffer_devices($kind) [lindex [cellname list children buffer_device_$kind] 0]
    return $buffer_devices($kind)
}

proc buffer_pin {name layer x1 y1 x2 y2} {
    buffer_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Substrate tie strip
proc buffer_tie {x1 y1 x2 y2} {
    buffer_rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        buffer_rect psc [expr {$x1 + 0.17}] [expr {$yc - 0.08}] [expr {$x2 - 0.17}] [expr {$yc + 0.08}]
        buffer_rect m1 [expr {$x1 + 0.1}] [expr {$yc - 0.15}] [expr {$x2 - 0.1}] [expr {$yc + 0.15}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        buffer_rect psc [expr {$xc - 0.08}] [expr {$y1 + 0.17}] [expr {$xc + 0.08}] [expr {$y2 - 0.17}]
        buffer_rect m1 [expr {$xc - 0.15}] [expr {$y1 + 0.1}] [expr {$xc + 0.15}] [expr {$y2 - 0.1}]
    }
}

# Via stack, one cut per level
proc buffer_stack {x y from to} {
    set vias {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set first [lsearch $vias $from]
    set last [lsearch $vias $to]
    for {set i $first} {$i <= $last} {incr i} {
        set layer [lindex $vias $i]
        if {[string match via* $layer]} {
            buffer_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            buffer_rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# Follower source to its output bus, in the unit's own frame (drains above,
# sources below, fingers 0.51 apart). The near bus lies over the source pad.
# The far bus lies past the channel centre and is reached by a metal3 tongue,
# narrow under the near bus, on the left of the unit for the row above the
# channel and on the right for the row below, so that the two units of a
# column never meet.
proc buffer_follower_source {x y flip row reach side} {
    foreach xs {-0.765 0.255 1.275} {
        buffer_local via2 $x $y $flip [expr {$xs - 0.1}] -0.5 [expr {$xs + 0.1}] -0.715
    }
    buffer_local m3 $x $y $flip -0.915 -0.45 1.425 -0.865
    if {$reach eq "near"} {
        buffer_local via3 $x $y $flip -0.865 -0.545 1.375 -0.76
        return
    }
    set tx [expr {$side eq "left" ? -0.875 : 0.875}]
    buffer_local m3 $x $y $flip [expr {$tx - 0.225}] -0.45 [expr {$tx + 0.225}] [expr {-$row - 1.05}]
    buffer_local m3 $x $y $flip [expr {$tx - 0.4}] [expr {-$row - 1.05}] [expr {$tx + 0.4}] [expr {-$row - 1.75}]
    buffer_local via3 $x $y $flip [expr {$tx - 0.35}] [expr {-$row - 1.1}] [expr {$tx + 0.35}] [expr {-$row - 1.7}]
}

proc buffer_follower_drain {x y flip} {
    foreach xs {-1.275 -0.255 0.765} {
        buffer_local via2 $x $y $flip [expr {$xs - 0.1}] 0.105 [expr {$xs + 0.1}] 0.715
    }
}

# Follower gate: metal2 to the near gate bus, metal1 under it to the far one
proc buffer_follower_gate {x y flip row reach side} {
    if {$reach eq "near"} {
        buffer_local m2 $x $y $flip -0.6 -1.2 0.6 [expr {-$row + 0.65}]
        return
    }
    set jx [expr {$side eq "left" ? -1.0 : 0.62}]
    buffer_local m1 $x $y $flip $jx -1.2 [expr {$jx + 0.38}] [expr {-$row - 0.94}]
    buffer_local via1 $x $y $flip [expr {$jx + 0.09}] [expr {-$row - 0.67}] [expr {$jx + 0.29}] [expr {-$row - 0.87}]
}

# Tail finger vias to the row straps
proc buffer_tail_vias {x y flip} {
    for {set k 0} {$k <= 10} {incr k} {
        set xs [expr {-3.2 + 0.64 * $k}]
        set s [expr {$k % 2 == 0 ? 1 : -1}]
        buffer_local via2 $x $y $flip [expr {$xs - 0.1}] [expr {$s * 0.5}] [expr {$xs + 0.1}] [expr {$s * 0.715}]
    }
}

# Dummy with every terminal on the ring beside it
proc buffer_dummy {x y half_width ring_x} {
    set hw [expr {$half_width - 0.02}]
    buffer_rect m1 [expr {$x - $hw}] [expr {$y - 1.325}] [expr {$x + $hw}] [expr {$y + 1.325}]
    buffer_rect m1 $ring_x [expr {$y - 0.4}] $x [expr {$y + 0.4}]
}

# Substrate ties down to the vss rail
proc buffer_rail_tie {x top} {
    buffer_rect m1 [expr {$x - 0.4}] 6.8 [expr {$x + 0.4}] $top
    buffer_rect m2 [expr {$x - 0.4}] 6.8 [expr {$x + 0.4}] 7.8
    buffer_rect via1 [expr {$x - 0.3}] 6.9 [expr {$x + 0.3}] 7.7
    buffer_rect via2 [expr {$x - 0.3}] 6.9 [expr {$x + 0.3}] 7.7
}

proc draw_buffer_stage {} {
    set here [cellname list window]

    # Device cells. core_unit finds its caller's cell with 'cellname list
    # self', which names the selected cell while anything is selected, so the
    # selection is cleared around each call and the cell reloaded after.
    select clear
    set rf_unit [core_unit rf]
    select clear
    set tail_unit [core_unit tail]
    select clear
    load $here
    set coupling [buffer_device coupling]
    set bias [buffer_device bias]
    set degeneration [buffer_device degeneration]

    # Floorplan
    set width 101.5
    set height 90.5
    set rail 8.0
    set vdd_bottom [expr {$height - $rail}]
    set channel 47.3
    set left 43.0
    set cap_x 23.6
    set cap_low [expr {$channel - 18.8}]
    set cap_high [expr {$channel + 18.8}]
    set cap_edge [expr {$cap_x + 15.6}]
    set res_y 11.0

    set rf_row 3.0
    set rf_pitch 3.2
    set rf_x0 [expr {$left + 2.425}]
    set rf_last [expr {$rf_x0 + 11 * $rf_pitch}]
    set rf_right [expr {$rf_last + 2.425}]
    set top_row [expr {$channel + $rf_row}]
    set bottom_row [expr {$channel - $rf_row}]

    set tail_row 2.6
    set tail_pitch 7.05
    set tail_x0 [expr {$left + 4.35}]
    set tail_x1 [expr {$tail_x0 + $tail_pitch}]
    set tail_x6 [expr {$tail_x0 + 6 * $tail_pitch}]
    set tail_last [expr {$tail_x0 + 7 * $tail_pitch}]
    set tail_right [expr {$tail_last + 4.35}]
    set s4 15.2
    set d34 [expr {$s4 + 2 * $tail_row}]
    set s23 [expr {$d34 + 2 * $tail_row}]
    set d12 [expr {$s23 + 2 * $tail_row}]
    set s0 [expr {$d12 + 2 * $tail_row}]

    set spine_p {93.4 95.4}
    set spine_n {98.0 100.0}

    # Coupling capacitors, bottom plates on the gates
    buffer_place $coupling C1 $cap_x $cap_high
    buffer_place $coupling C2 $cap_x $cap_low

    # Gate bias resistors
    set bias_x 22.3
    buffer_place $bias R1 $bias_x [expr {$channel + 1.6}] 90
    buffer_place $bias R2 $bias_x [expr {$channel - 1.6}] 90
    set bias_outer [expr {$bias_x - 19.24}]
    set bias_inner [expr {$bias_x + 19.24}]

    # Monitor and degeneration resistors
    set monitor_x 22.2
    buffer_place $bias R5 $monitor_x $res_y 90
    set monitor_left [expr {$monitor_x - 19.24}]
    set monitor_right [expr {$monitor_x + 19.24}]
    set r3_x 52.32
    set r4_x [expr {$left + $tail_right - $r3_x}]
    buffer_place $degeneration R3 $r3_x $res_y
    buffer_place $degeneration R4 $r4_x $res_y

    # Followers, two rows cross-coupled (A for outp, B for outn), the bottom
    # row mirrored so that both face the channel with sources and gates
    set follower_top {A B B A A B B A A B}
    set follower_bottom {B A A B B A A B B A}
    for {set col 0} {$col < 12} {incr col} {
        set x [expr {$rf_x0 + $col * $rf_pitch}]
        buffer_place $rf_unit follower_top_$col $x $top_row
        buffer_place $rf_unit follower_bottom_$col $x $bottom_row v
    }
    for {set col 1} {$col <= 10} {incr col} {
        set x [expr {$rf_x0 + $col * $rf_pitch}]
        set top [expr {[lindex $follower_top [expr {$col - 1}]] eq "A" ? "near" : "far"}]
        set bottom [expr {[lindex $follower_bottom [expr {$col - 1}]] eq "B" ? "near" : "far"}]
        buffer_follower_source $x $top_row 1 $rf_row $top left
        buffer_follower_source $x $bottom_row -1 $rf_row $bottom right
        buffer_follower_gate $x $top_row 1 $rf_row $top left
        buffer_follower_gate $x $bottom_row -1 $rf_row $bottom right
        buffer_follower_drain $x $top_row 1
        buffer_follower_drain $x $bottom_row -1
    }
    foreach col {0 11} ring [list $left [expr {$rf_right - 0.25}]] {
        set x [expr {$rf_x0 + $col * $rf_pitch}]
        buffer_dummy $x $top_row 1.425 $ring
        buffer_dummy $x $bottom_row 1.425 $ring
    }

    # Follower gate and output buses
    set gate_left 39.6
    set gate_right [expr {$rf_x0 + 10 * $rf_pitch + 1.275}]
    set bus_left [expr {$rf_x0 + $rf_pitch - 1.5}]
    foreach sign {1 -1} {
        buffer_rect m2 $gate_left [expr {$channel + $sign * 0.65}] $gate_right [expr {$channel + $sign * 0.89}]
        buffer_rect m4 $bus_left [expr {$channel + $sign * 0.8}] [expr {$width - 2.0}] [expr {$channel + $sign * ($rf_row - 0.45)}]
        buffer_rect m4 [expr {$width - 2.0}] [expr {$channel + $sign * 0.8}] $width [expr {$channel + $sign * 4.0}]
    }

    # Follower drains to vdd, the bottom row through risers over the dummies.
    # The plate is split in two because metal3 wider than 30 um needs slits.
    set strap_left [expr {$rf_x0 - 1.4}]
    set strap_right [expr {$rf_last + 1.4}]
    set plate_gap [expr {($strap_left + $strap_right) / 2.0}]
    buffer_rect m3 $strap_left [expr {$top_row + 0.1}] $strap_right [expr {$top_row + 1.5}]
    buffer_rect m3 $strap_left [expr {$top_row + 1.5}] [expr {$plate_gap - 1.0}] $vdd_bottom
    buffer_rect m3 [expr {$plate_gap + 1.0}] [expr {$top_row + 1.5}] $strap_right $vdd_bottom
    buffer_rect m3 $strap_left [expr {$bottom_row - 0.1}] $strap_right [expr {$bottom_row - 2.3}]
    foreach x [list $rf_x0 $rf_last] {
        buffer_rect m3 [expr {$x - 1.4}] [expr {$bottom_row - 2.3}] [expr {$x + 1.4}] [expr {$top_row + 0.2}]
    }

    # Follower substrate ring
    set ring_top [expr {$top_row + 1.87}]
    set ring_bottom [expr {$bottom_row - 2.37}]
    buffer_tie $left $ring_top $rf_right [expr {$ring_top + 0.5}]
    buffer_tie $left $ring_bottom $rf_right [expr {$ring_bottom + 0.5}]
    buffer_tie $left $ring_bottom [expr {$left + 0.5}] [expr {$ring_top + 0.5}]
    buffer_tie [expr {$rf_right - 0.5}] $ring_bottom $rf_right [expr {$ring_top + 0.5}]

    # Tails as rows A B B A, rows 1 and 3 mirrored so that drains face drains
    # and sources face sources
    set tail_rows [list \
        [list 1 [expr {$s0 - $tail_row}] -1 A] \
        [list 2 [expr {$d12 - $tail_row}] 1 B] \
        [list 3 [expr {$s23 - $tail_row}] -1 B] \
        [list 4 [expr {$d34 - $tail_row}] 1 A]]
    foreach tail $tail_rows {
        lassign $tail index y flip side
        set orient [expr {$flip == 1 ? 0 : "v"}]
        for {set col 0} {$col < 8} {incr col} {
            set x [expr {$tail_x0 + $col * $tail_pitch}]
            buffer_place $tail_unit tail_${index}_$col $x $y $orient
            if {$col >= 1 && $col <= 6} {
                buffer_tail_vias $x $y $flip
            }
        }
        buffer_dummy $tail_x0 $y 3.35 $left
        buffer_dummy $tail_last $y 3.35 [expr {$tail_right - 0.25}]

        # Drain strap to its output spine, 2 um clear of the facing strap
        set spine [expr {$side eq "A" ? [lindex $spine_p 1] : [lindex $spine_n 1]}]
        buffer_local m3 0 $y $flip [expr {$tail_x1 - 3.35}] 0.45 $spine [expr {$tail_row - 1.0}]

        # Source strap, merged across the middle channel for tail_n
        if {$side eq "A"} {
            buffer_local m3 0 $y $flip [expr {$tail_x0 - 3.0}] -0.45 [expr {$tail_x6 + 3.35}] [expr {0.5 - $tail_row}]
        } else {
            buffer_local m3 0 $y $flip [expr {$tail_x1 - 3.35}] -0.45 [expr {$tail_x6 + 3.35}] [expr {-$tail_row}]
        }
    }

    # tail_p over the left dummy column to R3
    global buffer_degeneration_l
    set head [expr {$buffer_degeneration_l / 2.0 + 0.28}]
    set feed_left [expr {$tail_x0 - 3.0}]
    set feed_right [expr {$tail_x0 + 3.0}]
    set bar_top [expr {$res_y + $head}]
    buffer_rect m3 $feed_left [expr {$bar_top - 0.18}] $feed_right [expr {$s0 - 0.5}]
    buffer_rect via2 [expr {$feed_left + 0.6}] [expr {$bar_top - 0.1}] [expr {$feed_right - 0.1}] [expr {$bar_top + 0.1}]

    # tail_n on metal4 to R4
    set n_left [expr {$tail_x6 - 1.3}]
    set n_right [expr {$tail_x6 + 1.3}]
    buffer_rect m4 $n_left [expr {$res_y + 0.8}] $n_right [expr {$s23 + 1.6}]
    buffer_rect via3 [expr {$n_left + 0.1}] [expr {$s23 - 1.5}] [expr {$n_right - 0.1}] [expr {$s23 + 1.5}]
    buffer_rect m3 [expr {$r4_x - 6.5}] [expr {$bar_top - 0.18}] $n_right [expr {$res_y + 2.2}]
    buffer_rect via3 [expr {$n_left + 0.1}] [expr {$res_y + 1.9}] [expr {$n_right - 0.1}] [expr {$res_y + 2.1}]
    buffer_rect via3 [expr {$n_left + 0.1}] [expr {$res_y + 1.45}] [expr {$n_right - 0.1}] [expr {$res_y + 1.65}]
    buffer_rect via2 [expr {$r4_x - 6.4}] [expr {$bar_top - 0.1}] [expr {$n_right - 0.1}] [expr {$bar_top + 0.1}]

    # R3 and R4 to the vss rail
    set bar_bottom [expr {$res_y - $head}]
    foreach x [list $r3_x $r4_x] {
        buffer_rect m3 [expr {$x - 7.43}] $rail [expr {$x + 7.43}] [expr {$bar_bottom + 0.3}]
        buffer_rect via2 [expr {$x - 7.3}] [expr {$bar_bottom - 0.1}] [expr {$x + 7.3}] [expr {$bar_bottom + 0.1}]
    }

    # Tail gates: plates over the gate bars of the source channels, joined at
    # the left edge. Drain-side bars connect through the gate fingers, which
    # keeps vb_tail metal out from under the outputs.
    set plate_left [expr {$tail_x1 - 3.2}]
    set plate_right [expr {$tail_x6 + 3.2}]
    set bars [expr {$tail_row - 1.1}]
    buffer_rect m2 $plate_left [expr {$s0 - $bars}] $plate_right [expr {$s0 + 0.2}]
    buffer_rect m2 $plate_left [expr {$s23 - $bars}] $plate_right [expr {$s23 + $bars}]
    buffer_rect m2 $plate_left [expr {$s4 - 0.2}] $plate_right [expr {$s4 + $bars}]
    set spine_x [expr {$left + 0.1}]
    foreach yc [list $s0 $s23 $s4] {
        buffer_rect m2 $spine_x [expr {$yc - 0.2}] $plate_left [expr {$yc + 0.2}]
    }
    buffer_rect m2 $spine_x 2.0 [expr {$spine_x + 0.4}] [expr {$s0 + 0.2}]

    # Tail substrate ring, joined to the other rings
    set tail_ring_bottom [expr {$s4 - 1.25}]
    set tail_ring_top [expr {$s0 + 0.75}]
    buffer_tie $left $tail_ring_bottom $tail_right [expr {$tail_ring_bottom + 0.5}]
    buffer_tie $left $tail_ring_top $tail_right [expr {$tail_ring_top + 0.5}]
    buffer_tie $left 9.6 [expr {$left + 0.5}] $ring_bottom
    buffer_tie [expr {$tail_right - 0.5}] $tail_ring_bottom $tail_right [expr {$tail_ring_top + 0.5}]
    buffer_rect m1 [expr {$rf_right - 0.4}] [expr {$tail_ring_top + 0.35}] [expr {$rf_right - 0.1}] [expr {$ring_bottom + 0.35}]
    foreach x [list [expr {$r3_x - 6.0}] [expr {$r3_x + 6.0}] [expr {$r4_x - 7.0}] [expr {$r4_x + 6.0}]] {
        buffer_rect m1 [expr {$x - 0.3}] [expr {$res_y + $head + 0.67}] [expr {$x + 0.3}] [expr {$tail_ring_bottom + 0.35}]
    }
    foreach x [list $bias_x $bias_x $monitor_x] y [list [expr {$channel + 1.6}] [expr {$channel - 1.6}] $res_y] {
        buffer_rect m1 [expr {$x + 19.95}] [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
    }

    # Rings to the vss rail
    buffer_rail_tie [expr {$r3_x + 10.0}] [expr {$tail_ring_bottom + 0.35}]
    buffer_rail_tie [expr {$r4_x - 10.0}] [expr {$tail_ring_bottom + 0.35}]
    buffer_rail_tie 20.0 [expr {$res_y - 0.75}]

    # Output spines from the tail drain straps to the follower outputs
    lassign $spine_p px1 px2
    lassign $spine_n nx1 nx2
    set t1 [expr {$s0 - $tail_row}]
    set t2 [expr {$d12 - $tail_row}]
    set t3 [expr {$s23 - $tail_row}]
    set t4 [expr {$d34 - $tail_row}]
    buffer_rect m5 $px1 [expr {$t4 + 0.45}] $px2 [expr {$channel + $rf_row - 0.45}]
    buffer_rect m5 $nx1 [expr {$t3 - $tail_row + 1.0}] $nx2 [expr {$channel - 0.8}]
    foreach {x1 x2 y1 y2} [list $px1 $px2 [expr {$t1 - $tail_row + 1.0}] [expr {$t1 - 0.45}] \
                               $px1 $px2 [expr {$t4 + 0.45}] [expr {$t4 + $tail_row - 1.0}] \
                               $nx1 $nx2 [expr {$t2 + 0.45}] [expr {$t2 + $tail_row - 1.0}] \
                               $nx1 $nx2 [expr {$t3 - $tail_row + 1.0}] [expr {$t3 - 0.45}]] {
        buffer_rect m4 $x1 $y1 $x2 $y2
        buffer_rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        buffer_rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    buffer_rect via4 [expr {$px1 + 0.1}] [expr {$channel + 0.9}] [expr {$px2 - 0.1}] [expr {$channel + $rf_row - 0.55}]
    buffer_rect via4 [expr {$nx1 + 0.1}] [expr {$channel - $rf_row + 0.55}] [expr {$nx2 - 0.1}] [expr {$channel - 0.9}]

    # Monitor tap from the lowest outp strap to R5
    set tap_y1 [expr {$t4 + 0.45}]
    set tap_y2 [expr {$t4 + $tail_row - 1.0}]
    buffer_rect m4 41.0 $tap_y1 [expr {$tail_x1 - 2.5}] $tap_y2
    buffer_rect via3 [expr {$tail_x1 - 3.25}] [expr {$tap_y1 + 0.1}] [expr {$tail_x1 - 2.6}] [expr {$tap_y2 - 0.1}]
    buffer_rect m4 41.0 [expr {$res_y - 0.5}] 42.0 $tap_y2
    buffer_rect m3 41.0 [expr {$res_y - 0.5}] 42.0 [expr {$res_y + 0.5}]
    buffer_rect via3 41.2 [expr {$res_y - 0.3}] 41.8 [expr {$res_y + 0.3}]
    buffer_rect m2 [expr {$monitor_right - 0.3}] [expr {$res_y - 0.3}] [expr {$monitor_right + 0.3}] [expr {$res_y + 0.3}]
    buffer_rect via2 [expr {$monitor_right - 0.1}] [expr {$res_y - 0.1}] [expr {$monitor_right + 0.1}] [expr {$res_y + 0.1}]

    # Gate feeds
    foreach sign {1 -1} {
        set plate [expr {$channel + $sign * 3.2}]
        set tap [expr {$plate + $sign * 0.8}]
        buffer_rect m5 [expr {$cap_edge - 0.2}] $plate 41.0 [expr {$plate + $sign * 1.6}]
        buffer_stack 40.1 $tap m2 m5
        buffer_rect m2 39.6 [expr {$tap + $sign * 0.3}] 40.6 [expr {$channel + $sign * 0.65}]
        buffer_rect m2 40.6 [expr {$channel + $sign * 0.65}] [expr {$bias_inner + 0.19}] [expr {$channel + $sign * 0.89}]
        buffer_rect m2 [expr {$bias_inner - 0.19}] [expr {$channel + $sign * 0.65}] [expr {$bias_inner + 0.19}] [expr {$channel + $sign * 1.79}]
    }

    # vb_fol down the left side
    buffer_rect m2 [expr {$bias_outer - 0.19}] 13.4 [expr {$bias_outer + 0.19}] [expr {$channel + 1.79}]
    buffer_rect m3 [expr {$bias_outer - 0.5}] 0 [expr {$bias_outer + 0.5}] 14.0
    buffer_rect via2 [expr {$bias_outer - 0.1}] 13.5 [expr {$bias_outer + 0.1}] 13.9

    # mon_buf
    buffer_rect m2 0.6 [expr {$res_y - 0.19}] [expr {$monitor_left + 0.19}] [expr {$res_y + 0.19}]
    buffer_rect m3 0.5 0 1.5 [expr {$res_y + 0.5}]
    buffer_rect via2 0.9 [expr {$res_y - 0.1}] 1.1 [expr {$res_y + 0.1}]

    # vb_tail along the bottom, under the vss rail
    buffer_rect m2 6.0 2.0 [expr {$spine_x + 0.4}] 2.6
    buffer_rect m3 6.0 0 7.0 3.0
    buffer_rect via2 6.2 2.1 6.8 2.5

    # Inputs to the top plates on TopMetal1
    foreach y [list $cap_high $cap_low] {
        buffer_rect m3 0 [expr {$y - 1.0}] 5.7 [expr {$y + 1.0}]
        buffer_stack 5.0 $y m3 m5
        buffer_rect m5 4.3 [expr {$y - 0.7}] 5.7 [expr {$y + 0.7}]
        buffer_rect via5 4.69 [expr {$y - 0.31}] 5.31 [expr {$y + 0.31}]
        buffer_rect m6 4.0 [expr {$y - 1.0}] [expr {$cap_x - 13.6}] [expr {$y + 1.0}]
    }

    # Output pins
    foreach sign {1 -1} {
        buffer_rect m3 [expr {$width - 2.0}] [expr {$channel + $sign * 0.8}] $width [expr {$channel + $sign * 4.0}]
        buffer_rect via3 [expr {$width - 1.9}] [expr {$channel + $sign * 0.9}] [expr {$width - 0.1}] [expr {$channel + $sign * 3.9}]
    }

    # Supply rails
    buffer_rect m3 0 $vdd_bottom $width $height
    buffer_rect m3 8.5 0 $width $rail

    # Ports
    buffer_pin inp m3 0 [expr {$cap_high - 1.0}] 1.0 [expr {$cap_high + 1.0}]
    buffer_pin inn m3 0 [expr {$cap_low - 1.0}] 1.0 [expr {$cap_low + 1.0}]
    buffer_pin outp m3 [expr {$width - 1.0}] [expr {$channel + 0.8}] $width [expr {$channel + 4.0}]
    buffer_pin outn m3 [expr {$width - 1.0}] [expr {$channel - 4.0}] $width [expr {$channel - 0.8}]
    buffer_pin vb_tail m3 6.0 0 7.0 1.0
    buffer_pin vb_fol m3 [expr {$bias_outer - 0.5}] 0 [expr {$bias_outer + 0.5}] 1.0
    buffer_pin mon_buf m3 0.5 0 1.5 1.0
    buffer_pin vdd m3 0 $vdd_bottom $width $height
    buffer_pin vss m3 8.5 0 $width $rail
}
