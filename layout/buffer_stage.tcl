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

proc buffer_clear {layer x1 y1 x2 y2} {
    box values [buffer_um $x1] [buffer_um $y1] [buffer_um $x2] [buffer_um $y2]
    erase $layer
}

proc buffer_place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [buffer_um $x] [buffer_um $y]
    identify $name
}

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
    switch $kind {
        coupling { magic::gencell sg13g2::cap_cmim coupling_cap w 30 l 30 guard 0 }
        bias { magic::gencell sg13g2::rppd bias_res w 0.5 l 38 guard 0 bar 0 }
        half { magic::gencell sg13g2::rppd degeneration_half w 7.5 l 0.7 guard 0 bar 0 vias 0 }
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
        buffer_rect m1 [expr {$x1 + 0.1}] [expr {$yc - 0.2}] [expr {$x2 - 0.1}] [expr {$yc + 0.2}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        buffer_rect psc [expr {$xc - 0.08}] [expr {$y1 + 0.17}] [expr {$xc + 0.08}] [expr {$y2 - 0.17}]
        buffer_rect m1 [expr {$xc - 0.2}] [expr {$y1 + 0.1}] [expr {$xc + 0.2}] [expr {$y2 - 0.1}]
    }
}

# Via region with its cut count as the kit's GDS output fills it
proc buffer_via {layer x1 y1 x2 y2} {
    buffer_rect $layer $x1 $y1 $x2 $y2
    return [route::fill $layer [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
}

# Stacked pads and via regions from metal low to metal high
proc buffer_stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        buffer_rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        buffer_rect via$level $x1 $y1 $x2 $y2
    }
}

# Route book entries, each held to 80% of the kit's current limit at the
# current it carries (mA, through all its parallel pieces or cuts together)
# The route book takes each piece's share of its route's current: a side's
# follower current for an output route, both sides' for a supply return.
proc buffer_share {name current} {
    global buffer_side_current
    set full [expr {$name in {vdd_buffer vss_buffer} ? 2.0 * $buffer_side_current : $buffer_side_current}]
    return [expr {$current / $full}]
}

proc buffer_wire {name layer width length parallel current} {
    global buffer_density
    route::wire $name $layer $width $length $parallel [buffer_share $name $current]
    set limit [expr {0.8 * [lindex [dict get $route::sheet $layer] 2]}]
    set density [expr {$current / $parallel / $width}]
    lappend buffer_density [list $name $layer [format "%.2f um x %d" $width $parallel] [format %.2f $current] [format "%.2f mA/um" $density] [format %.2f $limit]]
    if {$density > $limit} {
        error "buffer route $name: $layer at $density mA/um, over $limit"
    }
}

proc buffer_cuts {name layer count current} {
    global buffer_density
    route::cuts $name $layer $count [buffer_share $name $current]
    set limit [expr {0.8 * [lindex [dict get $route::cut $layer] 2]}]
    set density [expr {$current / double($count)}]
    lappend buffer_density [list $name $layer "$count cuts" [format %.2f $current] [format "%.3f mA/cut" $density] [format %.2f $limit]]
    if {$density > $limit} {
        error "buffer route $name: $layer at $density mA a cut, over $limit"
    }
}


proc draw_buffer_stage {} {
    global buffer_density
    set buffer_density {}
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
    set half [buffer_device half]

    # Follower current a side in mA, from the degeneration drops at the
    # operating point of the extracted core. The larger of fast_cold (3.84)
    # and ff, 1.08 V, 85 C with bcs passives (4.34) sizes the wires, and
    # slow_hot (3.30) gives the drops.
    set side 4.34
    set ::buffer_side_current $side
    set side_slow_hot 3.30

    # Floor plan: capacitors across the top left, resistors R1, R2 and R5
    # under them, followers over the tails on the right about x = xc
    set width 110.0
    set height 57.0
    set xc 84.83
    set rail 2.0

    # Coupling capacitors, top plates on TopMetal1, bottom plates on the gates
    set cap_y [expr {$height - 15.8}]
    buffer_place $coupling C1 15.8 $cap_y
    buffer_place $coupling C2 50.0 $cap_y
    set cap_bottom [expr {$cap_y - 15.6}]
    set plate_bottom [expr {$cap_y - 14.8}]

    # inp: Metal3 pin, stack to TopMetal1 and into the top plate of C1
    set y1 23.7
    set y2 [expr {$y1 + 1.46}]
    buffer_rect m3 0 $y1 1.86 $y2
    set n3 [buffer_via via3 0.4 $y1 1.86 $y2]
    set n4 [buffer_via via4 0.4 $y1 1.86 $y2]
    set n5 [buffer_via via5 0.4 $y1 1.86 $y2]
    buffer_rect m6 0.08 [expr {$y1 - 0.32}] 2.18 [expr {$plate_bottom + 1.7}]
    buffer_wire cg_out_stage m3 1.46 1.86 1 0
    buffer_cuts cg_out_stage via3 $n3 0
    buffer_cuts cg_out_stage via4 $n4 0
    buffer_cuts cg_out_stage via5 $n5 0
    buffer_wire cg_out_stage m6 2.1 [expr {$plate_bottom - $y1}] 1 0

    # inn: the same stack low on the left edge, then TopMetal1 under C1 and
    # up into C2, well clear of C1 and of inp
    set y1 8.0
    set y2 [expr {$y1 + 1.46}]
    set sx 4.3
    set inn_x 36.0
    buffer_rect m3 0 $y1 [expr {$sx + 1.46}] $y2
    set n3 [buffer_via via3 $sx $y1 [expr {$sx + 1.46}] $y2]
    set n4 [buffer_via via4 $sx $y1 [expr {$sx + 1.46}] $y2]
    set n5 [buffer_via via5 $sx $y1 [expr {$sx + 1.46}] $y2]
    set run1 [expr {$y1 - 0.32}]
    set run2 [expr {$run1 + 1.64}]
    buffer_rect m6 [expr {$sx - 0.32}] $run1 [expr {$sx + 1.78}] [expr {$y2 + 0.32}]
    buffer_rect m6 [expr {$sx - 0.32}] $run1 [expr {$inn_x + 1.64}] $run2
    buffer_rect m6 $inn_x $run1 [expr {$inn_x + 1.64}] [expr {$plate_bottom + 0.2}]
    buffer_wire cs_out_stage m3 1.46 [expr {$sx + 1.46}] 1 0
    buffer_cuts cs_out_stage via3 $n3 0
    buffer_cuts cs_out_stage via4 $n4 0
    buffer_cuts cs_out_stage via5 $n5 0
    buffer_wire cs_out_stage m6 1.64 [expr {$inn_x - $sx + $plate_bottom - $run1}] 1 0

    # R1, R2 and R5 along x under the capacitors, the gate and output heads
    # to the right
    set head 19.24
    set r1_y 15.0
    set r2_y 17.3
    set r5_y 19.55
    set r1_head 55.0
    set r2_head 53.5
    set r5_head 56.74
    buffer_place $bias R1 [expr {$r1_head - $head}] $r1_y 90
    buffer_place $bias R2 [expr {$r2_head - $head}] $r2_y 90
    buffer_place $bias R5 [expr {$r5_head - $head}] $r5_y 90
    set r1_far [expr {$r1_head - 2 * $head}]
    set r2_far [expr {$r2_head - 2 * $head}]
    set r5_far [expr {$r5_head - 2 * $head}]

    # gate_p: Metal5 from the bottom of C1 under C2 to the followers, with R1
    set gp_y1 21.6
    set gp_y2 22.0
    buffer_rect m5 29.0 $gp_y1 31.0 [expr {$cap_bottom + 0.1}]
    buffer_rect m5 29.0 $gp_y1 64.0 $gp_y2
    buffer_stack 2 4 [expr {$r1_head - 0.2}] [expr {$r1_y - 0.2}] [expr {$r1_head + 0.2}] [expr {$r1_y + 0.2}]
    buffer_rect m4 [expr {$r1_head - 0.2}] $r1_y [expr {$r1_head + 0.2}] $gp_y2
    buffer_rect via4 [expr {$r1_head - 0.2}] $gp_y1 [expr {$r1_head + 0.2}] $gp_y2

    # gate_n: R2 up to the bottom rim of C2
    buffer_stack 2 4 [expr {$r2_head - 0.2}] [expr {$r2_y - 0.2}] [expr {$r2_head + 0.2}] [expr {$r2_y + 0.2}]
    buffer_rect m4 [expr {$r2_head - 0.2}] $r2_y [expr {$r2_head + 0.2}] [expr {$cap_bottom + 0.45}]
    buffer_rect via4 [expr {$r2_head - 0.2}] [expr {$cap_bottom + 0.05}] [expr {$r2_head + 0.2}] [expr {$cap_bottom + 0.45}]

    # vb_fol to the far heads of R1 and R2
    set fol_x 15.0
    buffer_rect m2 [expr {$fol_x - 0.3}] 0 [expr {$fol_x + 0.3}] [expr {$r2_y + 0.2}]
    buffer_rect m2 [expr {$fol_x - 0.3}] [expr {$r2_y - 0.2}] [expr {$r2_far + 0.2}] [expr {$r2_y + 0.2}]
    buffer_rect m2 [expr {$fol_x - 0.3}] [expr {$r1_y - 0.2}] [expr {$r1_far + 0.2}] [expr {$r1_y + 0.2}]

    # mon_buf from the far head of R5 to the lower left corner
    buffer_rect m2 0.7 [expr {$r5_y - 0.2}] [expr {$r5_far + 0.2}] [expr {$r5_y + 0.2}]
    buffer_rect m2 0.7 0 1.3 [expr {$r5_y + 0.2}]

    draw_buffer_followers $rf_unit $xc $side
    draw_buffer_tails $tail_unit $half $xc $side $r5_head $r5_y

    # Bottom rail, clear of mon_buf, with vb_fol and vb_tail under it
    buffer_rect m3 3.0 0 $width $rail

    # Ports
    buffer_pin inp m3 0 23.7 0.6 25.16
    buffer_pin inn m3 0 8.0 0.6 9.46
    buffer_pin vb_tail m2 17.5 0 18.1 0.6
    buffer_pin vb_fol m2 [expr {$fol_x - 0.3}] 0 [expr {$fol_x + 0.3}] 0.6
    buffer_pin mon_buf m2 0.7 0 1.3 0.6
    buffer_pin vdd m3 [expr {$xc - 19.03}] [expr {$height - 0.6}] [expr {$xc + 4.115}] $height
    buffer_pin vss m3 3.0 0 $width 0.6

    # Supply return drops at slow_hot, with the kit's maximum sheet and cut
    # resistances. Each route is booked as its worst path.
    set slow_hot [expr {2.0 * $side_slow_hot}]
    foreach name {vdd_buffer vss_buffer} {
        set drop [expr {[route::ohm $name 1] * $slow_hot}]
        puts [format "buffer route %s: %.3f ohm, %.2f mV at %.2f mA" $name [route::ohm $name 1] $drop $slow_hot]
        if {$drop > 5.0} {
            error "buffer route $name drops $drop mV, over 5 mV"
        }
    }
    foreach row $buffer_density {
        puts "buffer density [join $row { | }]"
    }
}

# Followers: two rows of two five-unit quarters, cross-coupled (bottom left
# and top right drive outp from gate_p), with dummies at the row ends and
# at the middle, where the outputs cross. Sources face the channel between
# the rows; the drains go to the vdd plate above and the strap below. The
# source cuts sit at the far end of each finger, so that the output bands
# keep 0.7 um from the vdd metal.
proc draw_buffer_followers {unit xc side} {
    set pitch 3.2
    set bottom 23.6
    set top 29.6
    set quarter [expr {$side / 2.0}]
    set sources {-0.765 0.255 1.275}
    set drains {-1.275 -0.255 0.765}
    for {set j -6} {$j <= 6} {incr j} {
        set x [expr {$xc + $j * $pitch}]
        buffer_place $unit follower_bottom_[expr {$j + 6}] $x $bottom
        buffer_place $unit follower_top_[expr {$j + 6}] $x $top
        if {$j % 6 == 0} {
            foreach y [list $bottom $top] {
                buffer_rect m1 [expr {$x - 1.405}] [expr {$y - 1.325}] [expr {$x + 1.405}] [expr {$y + 1.325}]
            }
            continue
        }
        foreach xs $sources {
            buffer_rect via2 [expr {$x + $xs - 0.1}] [expr {$bottom + 0.605}] [expr {$x + $xs + 0.1}] [expr {$bottom + 0.815}]
            buffer_rect via2 [expr {$x + $xs - 0.1}] [expr {$top - 0.815}] [expr {$x + $xs + 0.1}] [expr {$top - 0.605}]
        }
        foreach xs $drains {
            buffer_rect via2 [expr {$x + $xs - 0.1}] [expr {$bottom - 0.815}] [expr {$x + $xs + 0.1}] [expr {$bottom - 0.205}]
            buffer_rect via2 [expr {$x + $xs - 0.1}] [expr {$top + 0.205}] [expr {$x + $xs + 0.1}] [expr {$top + 0.815}]
        }
    }
    set source_cuts [route::fill via2 0.2 0.21]
    set drain_cuts [route::fill via2 0.2 0.61]

    # Gate lines: the outer bars of each quarter joined on Metal1, which
    # couples less to the vdd metal above than Metal2 would
    foreach y [list [expr {$bottom - 1.22}] [expr {$top + 1.22}]] {
        foreach j {-5 -4 -3 -2 1 2 3 4} {
            set x1 [expr {$xc + $j * $pitch + 1.275}]
            buffer_rect m1 $x1 [expr {$y - 0.105}] [expr {$x1 + 0.65}] [expr {$y + 0.105}]
        }
    }
    foreach {j y} [list -5 [expr {$bottom - 1.22}] -5 [expr {$top + 1.22}] 1 [expr {$top + 1.22}] 2 [expr {$bottom - 1.22}]] {
        set x1 [expr {$xc + $j * $pitch + 1.275}]
        buffer_rect m2 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.65}] [expr {$y + 0.1}]
    }

    # Channel: bottom-row sources in the lower band, top-row sources in the
    # upper band, a vss shield midway
    set band 1.45
    set low1 [expr {$bottom + 0.555}]
    set low2 [expr {$low1 + $band}]
    set up2 [expr {$top - 0.555}]
    set up1 [expr {$up2 - $band}]
    set strap1 [expr {$xc - 5 * $pitch - 0.765 - 0.15}]
    set strap2 [expr {$xc + 5 * $pitch + 1.275 + 0.15}]
    buffer_rect m3 $strap1 $low1 [expr {$xc + 0.85}] $low2
    buffer_rect m3 [expr {$xc + 1.1}] $low1 $strap2 $low2
    buffer_rect m3 $strap1 $up1 [expr {$xc - 1.1}] $up2
    buffer_rect m3 [expr {$xc - 0.85}] $up1 $strap2 $up2
    set middle [expr {($low2 + $up1) / 2.0}]
    set shield1 [expr {$middle - 0.15}]
    set shield2 [expr {$middle + 0.15}]
    buffer_rect m3 $strap1 $shield1 $strap2 $shield2

    # Crossing at the middle dummy: outp joins its upper and lower quarters
    # on Metal4, outn climbs to Metal5 over it
    set trunk_p1 [expr {$xc - 4.0}]
    set trunk_p2 [expr {$xc - 1.1}]
    set trunk_n1 [expr {$xc + 1.1}]
    set trunk_n2 [expr {$xc + 4.0}]
    buffer_rect m4 [expr {$xc - 0.8}] $low1 [expr {$xc + 0.8}] $up2
    buffer_rect m4 $trunk_p2 $low1 [expr {$xc - 0.8}] $low2
    set link_low [buffer_via via3 [expr {$xc - 0.7}] [expr {$low1 + 0.05}] [expr {$xc + 0.7}] [expr {$low2 - 0.05}]]
    set link_up [buffer_via via3 [expr {$xc - 0.7}] [expr {$up1 + 0.05}] [expr {$xc + 0.7}] [expr {$up2 - 0.05}]]
    buffer_rect m4 [expr {$xc - 2.63}] $up1 $trunk_p2 $up2
    set cross3 [buffer_via via3 [expr {$xc - 2.53}] [expr {$up1 + 0.05}] [expr {$trunk_p2 - 0.1}] [expr {$up2 - 0.05}]]
    set cross4 [buffer_via via4 [expr {$xc - 2.53}] [expr {$up1 + 0.05}] [expr {$trunk_p2 - 0.1}] [expr {$up2 - 0.05}]]
    buffer_rect m5 [expr {$xc - 2.63}] $up1 [expr {$xc + 3.07}] $up2
    buffer_rect m5 [expr {$xc + 1.47}] $low1 [expr {$xc + 3.07}] $up2
    set cross_down [buffer_via via4 [expr {$xc + 1.57}] [expr {$low1 + 0.05}] [expr {$xc + 2.97}] [expr {$low2 - 0.05}]]

    # Trunks from the lower band down to the tails
    set trunk_bottom_p [buffer_via via3 [expr {$trunk_p1 + 0.1}] [expr {$low1 + 0.05}] [expr {$trunk_p2 - 0.1}] [expr {$low2 - 0.05}]]
    set trunk_bottom_n [buffer_via via3 [expr {$trunk_n1 + 0.1}] [expr {$low1 + 0.05}] [expr {$trunk_n2 - 0.1}] [expr {$low2 - 0.05}]]
    buffer_rect m4 $trunk_p1 11.3 $trunk_p2 $low2
    buffer_rect m4 $trunk_n1 13.05 $trunk_n2 $low2

    # Outputs leave the right end on Metal4, over the right vdd riser, with
    # vss between and beside them
    set exit1 98.5
    set exit2 [expr {$strap2 - 0.1}]
    buffer_rect m4 $exit1 $up1 110.0 $up2
    buffer_rect m4 $exit1 $low1 110.0 $low2
    buffer_rect m4 $exit1 $shield1 110.0 $shield2
    set exit_cuts [buffer_via via3 [expr {$exit1 + 0.1}] [expr {$up1 + 0.05}] $exit2 [expr {$up2 - 0.05}]]
    buffer_via via3 [expr {$exit1 + 0.1}] [expr {$low1 + 0.05}] $exit2 [expr {$low2 - 0.05}]
    buffer_via via3 [expr {$exit1 + 0.1}] [expr {$shield1 + 0.05}] $exit2 [expr {$shield2 - 0.05}]

    # Output routes: pin, exit, channel quarters and the sources (outp_stage,
    # outn_stage); then the crossing and the trunk towards the tails, which
    # carries the follower current a side (outp_tail, outn_tail)
    set strap_length [expr {5 * $pitch}]
    foreach name {outp_stage outn_stage} {
        buffer_wire $name m4 $band [expr {110.0 - $exit1}] 1 0
        buffer_cuts $name via3 $exit_cuts 0
        buffer_wire $name m3 $band $strap_length 2 $side
        buffer_cuts $name via2 [expr {10 * 3 * $source_cuts}] $side
    }
    buffer_cuts outp_tail via3 $link_up $quarter
    buffer_wire outp_tail m4 1.6 [expr {$up2 - $low1}] 1 $quarter
    buffer_cuts outp_tail via3 [expr {$trunk_bottom_p + $link_low}] $side
    buffer_cuts outn_tail via3 $cross3 $quarter
    buffer_cuts outn_tail via4 $cross4 $quarter
    buffer_wire outn_tail m5 1.6 [expr {5.7 + $up2 - $low1}] 1 $quarter
    buffer_cuts outn_tail via4 $cross_down $quarter
    buffer_cuts outn_tail via3 $trunk_bottom_n $quarter

    # vdd: plate over the top row up to the top edge, split where gate_p
    # drops to the top right quarter, and a strap under the bottom row fed by
    # risers over the end dummies
    set strap_low 21.1
    set strap_high [expr {$bottom - 0.155}]
    set plate_low [expr {$top + 0.155}]
    set riser_left1 [expr {$xc - 6 * $pitch + 0.17}]
    set riser_left2 [expr {$xc - 6 * $pitch + 1.97}]
    set riser_right1 [expr {$xc + 6 * $pitch - 1.4}]
    set riser_right2 [expr {$xc + 6 * $pitch + 1.4}]
    set slit1 [expr {$xc + $pitch + 0.765 + 0.15}]
    set slit2 [expr {$xc + 2 * $pitch - 1.275 - 0.15}]
    buffer_rect m3 $riser_left1 $strap_low $riser_right2 $strap_high
    buffer_rect m3 $riser_left1 $strap_low $riser_left2 $plate_low
    buffer_rect m3 $riser_right1 $strap_low $riser_right2 $plate_low
    buffer_rect m3 $riser_left1 $plate_low $slit1 57.0
    buffer_rect m3 $slit2 $plate_low $riser_right2 57.0

    # Slots in the vdd metal over the gate bars of the active units, bridged
    # between units, to keep the gates light
    foreach j {-5 -4 -3 -2 -1 1 2 3 4 5} {
        set x [expr {$xc + $j * $pitch}]
        buffer_clear m3 [expr {$x - 1.43}] [expr {$top + 0.95}] [expr {$x + 1.43}] [expr {$top + 1.55}]
        buffer_clear m3 [expr {$x - 1.43}] [expr {$bottom - 1.55}] [expr {$x + 1.43}] [expr {$bottom - 0.95}]
    }

    # Gate feeds. Each quarter's line takes its gate between two units, in a
    # notch of the vdd metal: near quarters from the left on Metal4, the far
    # ones on Metal4 along the top and Metal5 along the bottom.
    set slot1 [expr {$xc - 5 * $pitch + 0.765 + 0.15}]
    set slot2 [expr {$xc - 4 * $pitch - 1.275 - 0.15}]
    set feed_x [expr {($slot1 + $slot2) / 2.0}]
    set top_bar [expr {$top + 1.22}]
    set bottom_bar [expr {$bottom - 1.22}]
    buffer_clear m3 $slot1 $plate_low $slot2 [expr {$top_bar + 0.44}]
    buffer_clear m3 $slot1 [expr {$bottom_bar - 0.44}] $slot2 [expr {$bottom_bar + 0.44}]
    foreach y [list $top_bar $bottom_bar] {
        buffer_rect m3 [expr {$feed_x - 0.19}] [expr {$y - 0.2}] [expr {$feed_x + 0.19}] [expr {$y + 0.2}]
        buffer_rect m4 [expr {$feed_x - 0.19}] [expr {$y - 0.2}] [expr {$feed_x + 0.19}] [expr {$y + 0.2}]
        buffer_rect via2 [expr {$feed_x - 0.1}] [expr {$y - 0.1}] [expr {$feed_x + 0.1}] [expr {$y + 0.1}]
        buffer_rect via3 [expr {$feed_x - 0.1}] [expr {$y - 0.1}] [expr {$feed_x + 0.1}] [expr {$y + 0.1}]
    }

    # gate_n: a Metal5 riser under the right rim of C2, the top left quarter
    # on Metal4, and a Metal5 run along the bottom to the bottom right
    set gn_x1 65.0
    set gn_x2 65.4
    buffer_rect m4 $gn_x1 [expr {$top_bar - 0.2}] [expr {$feed_x + 0.19}] [expr {$top_bar + 0.2}]
    buffer_rect via4 $gn_x1 [expr {$top_bar - 0.2}] $gn_x2 [expr {$top_bar + 0.2}]
    set run_y [expr {$bottom_bar - 0.8}]
    set notch1 [expr {$xc + 2 * $pitch + 0.765 + 0.15}]
    set notch2 [expr {$xc + 3 * $pitch - 1.275 - 0.15}]
    set drop_x [expr {($notch1 + $notch2) / 2.0}]
    buffer_rect m5 $gn_x1 [expr {$run_y - 0.2}] $gn_x2 [expr {$top_bar + 0.2}]
    buffer_rect m5 $gn_x1 [expr {$run_y - 0.15}] [expr {$drop_x + 0.19}] [expr {$run_y + 0.15}]
    buffer_clear m3 $notch1 $strap_low $notch2 [expr {$bottom - 0.95}]
    set stub [expr {$xc + 2.5 * $pitch}]
    buffer_rect m2 [expr {$drop_x - 0.1}] [expr {$run_y - 0.2}] [expr {$stub + 0.1}] [expr {$run_y + 0.1}]
    buffer_rect m2 [expr {$stub - 0.1}] [expr {$run_y - 0.2}] [expr {$stub + 0.1}] [expr {$bottom_bar + 0.1}]
    buffer_stack 3 5 [expr {$drop_x - 0.19}] [expr {$run_y - 0.2}] [expr {$drop_x + 0.19}] [expr {$run_y + 0.2}]
    buffer_rect via2 [expr {$drop_x - 0.1}] [expr {$run_y - 0.15}] [expr {$drop_x + 0.1}] [expr {$run_y + 0.05}]

    # gate_p: from the Metal5 run to the bottom left quarter on Metal4, and
    # up across the channel and along the top to the top right. The riser
    # stays clear of C2, whose bottom plate is gate_n.
    set gp_x1 63.6
    set gp_x2 64.0
    set far_y [expr {$top_bar + 0.68}]
    set tr_x [expr {($slit1 + $slit2) / 2.0}]
    set up_x [expr {$xc - 3.5 * $pitch}]
    buffer_rect m4 $gp_x1 21.6 $gp_x2 [expr {$bottom_bar + 0.2}]
    buffer_rect via4 $gp_x1 21.6 $gp_x2 22.0
    buffer_rect m4 $gp_x1 [expr {$bottom_bar - 0.2}] [expr {$up_x + 0.15}] [expr {$bottom_bar + 0.2}]
    buffer_rect m4 [expr {$up_x - 0.15}] [expr {$bottom_bar - 0.2}] [expr {$up_x + 0.15}] [expr {$far_y + 0.15}]
    buffer_rect m4 [expr {$up_x - 0.15}] [expr {$far_y - 0.15}] [expr {$tr_x + 0.19}] [expr {$far_y + 0.15}]
    buffer_rect m4 [expr {$tr_x - 0.19}] [expr {$top_bar - 0.2}] [expr {$tr_x + 0.19}] [expr {$far_y + 0.2}]
    buffer_rect m3 [expr {$tr_x - 0.19}] [expr {$top_bar - 0.2}] [expr {$tr_x + 0.19}] [expr {$top_bar + 0.2}]
    buffer_rect via2 [expr {$tr_x - 0.1}] [expr {$top_bar - 0.1}] [expr {$tr_x + 0.1}] [expr {$top_bar + 0.1}]
    buffer_rect via3 [expr {$tr_x - 0.1}] [expr {$top_bar - 0.1}] [expr {$tr_x + 0.1}] [expr {$top_bar + 0.1}]

    # vdd route: plate to the top edge, then for the bottom row the risers
    # and the strap out to the middle (two paths, each for half the current)
    set plate_width [expr {$riser_right2 - $slit2}]
    buffer_wire vdd_buffer m3 $plate_width [expr {57.0 - $plate_low}] 2 [expr {2 * $side}]
    # the risers and the strap under the bottom row feed that row alone, half
    # of the followers' fingers
    buffer_wire vdd_buffer m3 [expr {$riser_left2 - $riser_left1}] [expr {$plate_low - $strap_low}] 4 $side
    buffer_wire vdd_buffer m3 [expr {$strap_high - $strap_low - 0.6}] [expr {$xc - $riser_left2}] 4 $side
    buffer_cuts vdd_buffer via2 [expr {2 * 10 * 3 * $drain_cuts}] [expr {2 * $side}]

    # Substrate ring and the dummies on it
    buffer_tie 63.33 [expr {$top + 1.9}] 106.33 [expr {$top + 2.5}]
    buffer_tie 63.33 20.5 63.93 [expr {$top + 2.5}]
    buffer_tie 105.73 20.5 106.33 [expr {$top + 2.5}]
    foreach y [list $bottom $top] {
        buffer_rect m1 63.73 [expr {$y - 0.4}] 64.3 [expr {$y + 0.4}]
        buffer_rect m1 105.36 [expr {$y - 0.4}] 105.93 [expr {$y + 0.4}]
    }
    buffer_rect m1 [expr {$xc - 0.3}] 20.6 [expr {$xc + 0.3}] [expr {$bottom - 1.2}]
    buffer_rect m1 [expr {$xc - 0.3}] [expr {$top + 1.2}] [expr {$xc + 0.3}] [expr {$top + 2.1}]

    # Channel shield to the ring at the right, and vss beside the outputs
    buffer_stack 1 4 105.83 [expr {$shield1 - 0.05}] 106.23 [expr {$shield2 + 0.05}]
    buffer_rect m4 105.83 $shield1 110.0 $shield2
    set below [expr {$low1 - 0.8}]
    set above [expr {$up2 + 0.8}]
    buffer_rect m3 105.8 21.2 110.0 $below
    buffer_rect m4 106.6 21.2 110.0 $below
    buffer_via via3 106.7 21.25 109.9 [expr {$below - 0.05}]
    buffer_rect m3 105.8 $above 110.0 [expr {$top + 2.5}]
    buffer_rect m4 106.6 $above 110.0 [expr {$top + 2.5}]
    buffer_via via3 106.7 [expr {$above + 0.05}] 109.9 [expr {$top + 2.45}]
    buffer_stack 1 3 105.83 [expr {$above + 0.1}] 106.23 [expr {$top + 2.4}]
    buffer_stack 1 3 105.83 21.3 106.23 [expr {$below - 0.1}]

    buffer_pin outp m4 109.4 $up1 110.0 $up2
    buffer_pin outn m4 109.4 $low1 110.0 $low2
    box values [buffer_um 109.4] [buffer_um 21.2] [buffer_um 110.0] [buffer_um $below]
    label vss c m4
    box values [buffer_um 109.4] [buffer_um $above] [buffer_um 110.0] [buffer_um [expr {$top + 2.5}]]
    label vss c m4
}

# Tails: six rows of four units, cross-coupled by quarters of two columns
# and three rows (bottom left and top right on outn), with a dummy at each
# row end. Neighbouring rows share their drain or source channels. R3 and R4
# are each drawn as two 7.5 um halves in parallel beside the quarters they
# serve, so that the source current has a short way to its resistor.
proc draw_buffer_tails {unit half xc side r5_head r5_y} {
    set pitch 6.91
    set rows {4.0 6.96 9.92 12.88 15.84 18.80}
    set roles {{S D} {D S} {S D} {S D} {D S} {S D}}
    set quarter [expr {$side / 2.0}]
    set both [expr {2.0 * $side}]
    for {set k 0} {$k < 6} {incr k} {
        lappend columns [expr {$xc + ($k - 2.5) * $pitch}]
    }
    lassign $rows r1 r2 r3 r4 r5 r6
    set c1 [lindex $columns 1]
    set c4 [lindex $columns 4]

    # Units, dummies shorted to the ring, and the cuts to the straps
    foreach x $columns k {0 1 2 3 4 5} {
        foreach y $rows role $roles i {0 1 2 3 4 5} {
            buffer_place $unit tail_${i}_$k $x $y
            if {$k == 0 || $k == 5} {
                continue
            }
            for {set c 0} {$c <= 10} {incr c} {
                set xs [expr {$x - 3.2 + 0.64 * $c}]
                set kind [expr {$c % 2 ? "D" : "S"}]
                set near [expr {$kind eq "D" ? 0.605 : 0.205}]
                if {[lindex $role 0] eq $kind} {
                    buffer_rect via2 [expr {$xs - 0.1}] [expr {$y - 0.815}] [expr {$xs + 0.1}] [expr {$y - $near}]
                } else {
                    buffer_rect via2 [expr {$xs - 0.1}] [expr {$y + $near}] [expr {$xs + 0.1}] [expr {$y + 0.815}]
                }
            }
        }
    }
    foreach k {0 5} {
        set x [lindex $columns $k]
        buffer_rect m1 [expr {$x - 3.33}] 1.7 [expr {$x + 3.33}] 21.0
    }
    set finger [route::fill via2 0.2 0.61]
    set drain_cuts [route::fill via2 0.2 0.21]

    # Gates: the bars of neighbouring rows merged into bands across the four
    # active columns
    set g1 [expr {$c1 - 3.2}]
    set g2 [expr {$c4 + 3.2}]
    buffer_rect m2 $g1 [expr {$r1 - 1.32}] $g2 [expr {$r1 - 1.12}]
    buffer_rect m1 $g1 [expr {$r1 - 1.325}] $g2 [expr {$r1 - 1.115}]
    buffer_rect m2 $g1 [expr {$r6 + 1.12}] $g2 [expr {$r6 + 1.32}]
    buffer_rect m1 $g1 [expr {$r6 + 1.115}] $g2 [expr {$r6 + 1.325}]
    foreach y [lrange $rows 0 4] y_next [lrange $rows 1 5] {
        buffer_rect m2 $g1 [expr {$y + 1.12}] $g2 [expr {$y_next - 1.12}]
        buffer_rect m1 $g1 [expr {$y + 1.115}] $g2 [expr {$y_next - 1.115}]
    }

    # vb_tail from its pin under the rail to the lowest band
    buffer_rect m2 17.5 0 18.1 1.0
    buffer_rect m2 17.5 0.6 [expr {$c1 + 0.5}] 1.0
    buffer_rect m2 [expr {$c1 - 0.5}] 0.6 [expr {$c1 + 0.5}] [expr {$r1 - 1.12}]

    # Straps: sources out to the resistor halves, drains in to the trunks
    set pad_left1 [expr {$xc - 23.27 + 0.55}]
    set pad_left2 [expr {[lindex $columns 0] - 3.33 - 0.25}]
    set pad_right1 [expr {[lindex $columns 5] + 3.33 + 0.25}]
    set pad_right2 [expr {$xc + 23.27 - 0.55}]
    set split [expr {$r3 + 1.255}]
    set gap 0.75
    set source_channels [list 2.6 [expr {$r1 - 0.155}] [expr {$r2 + 0.155}] [expr {$r3 - 0.155}] \
                             [expr {$split + $gap}] [expr {$r4 - 0.155}] [expr {$r5 + 0.155}] [expr {$r6 - 0.155}]]
    set drain_channels {}
    foreach y $rows sign {1 -1 1 1 -1 1} {
        set near [expr {$y + $sign * 0.555}]
        lappend drain_channels [expr {min($near, $near + $sign * 0.7)}] [expr {max($near, $near + $sign * 0.7)}]
    }
    foreach {y1 y2} $source_channels {
        buffer_rect m3 $pad_left1 $y1 [expr {$xc - 0.155}] $y2
        buffer_rect m3 [expr {$xc + 0.155}] $y1 $pad_right2 $y2
    }
    set drain1 [expr {$c1 - 2.71}]
    set drain2 [expr {$c4 + 2.71}]
    foreach {y1 y2} $drain_channels {
        buffer_rect m3 $drain1 $y1 [expr {$xc - 0.745}] $y2
        buffer_rect m3 [expr {$xc + 0.745}] $y1 $drain2 $y2
    }

    # Trunks. The top quarters meet the follower trunks (outp left, outn
    # right); the bottom ones are the other way round, so outp jogs right on
    # Metal4 between them and outn jogs left on Metal5.
    set p1 [expr {$xc - 4.0}]
    set p2 [expr {$xc - 1.1}]
    set n1 [expr {$xc + 1.1}]
    set n2 [expr {$xc + 4.0}]
    set bp1 [expr {$xc + 5.0}]
    set bp2 [expr {$xc + 6.6}]
    set bn1 [expr {$xc - 6.6}]
    set bn2 [expr {$xc - 5.0}]
    set low [expr {$r1 + 0.155}]
    buffer_rect m4 $p1 11.3 $bp2 12.8
    buffer_rect m4 $bp1 $low $bp2 12.8
    buffer_rect m4 $bn1 $low $bn2 12.6
    buffer_rect m5 $bn1 13.05 $n2 14.65
    buffer_rect m5 $bn1 11.0 $bn2 14.65
    set jog_top [buffer_via via4 [expr {$n1 + 0.1}] 13.1 [expr {$n2 - 0.1}] 14.6]
    set jog_bottom [buffer_via via4 [expr {$bn1 + 0.1}] 11.1 [expr {$bn2 - 0.1}] 12.5]
    set top_left 0
    set top_right 0
    set bottom_left 0
    set bottom_right 0
    foreach {y1 y2} [lrange $drain_channels 6 end] {
        set y1 [expr {$y1 + 0.05}]
        set y2 [expr {$y2 - 0.05}]
        incr top_left [buffer_via via3 [expr {$p1 + 0.1}] $y1 [expr {$p2 - 0.1}] $y2]
        incr top_right [buffer_via via3 [expr {$n1 + 0.1}] [expr {max($y1, 13.1)}] [expr {$n2 - 0.1}] $y2]
    }
    foreach {y1 y2} [lrange $drain_channels 0 5] {
        set y1 [expr {$y1 + 0.05}]
        set y2 [expr {$y2 - 0.05}]
        incr bottom_right [buffer_via via3 [expr {$bp1 + 0.1}] $y1 [expr {$bp2 - 0.1}] $y2]
        incr bottom_left [buffer_via via3 [expr {$bn1 + 0.1}] $y1 [expr {$bn2 - 0.1}] $y2]
    }

    # vss between the two trunks, tied to the ring through a notch in the
    # follower drain strap
    buffer_rect m4 [expr {$xc - 0.1}] 13.05 [expr {$xc + 0.1}] 23.9
    buffer_clear m3 [expr {$xc - 0.5}] 20.45 [expr {$xc + 0.5}] 21.24
    buffer_stack 1 4 [expr {$xc - 0.2}] 20.6 [expr {$xc + 0.2}] 21.0

    # Resistor halves: R4 beside the bottom left and top right quarters, R3
    # beside the others. The inner head sits on a pad of Metal1 and Metal2
    # under the source collector, the outer one on the vss spine.
    set left_x [expr {$xc - 23.27}]
    set right_x [expr {$xc + 23.27}]
    buffer_place $half R4a $left_x $r2 90
    buffer_place $half R3a $left_x $r5 90
    buffer_place $half R3b $right_x $r2 90
    buffer_place $half R4b $right_x $r5 90
    set pads [list 2.4 11.3 11.6 20.3]
    set collectors [list 2.6 [expr {$r3 - 0.155}] [expr {$split + $gap}] [expr {$r6 - 0.155}]]
    set inner {}
    set outer_left {}
    set outer_right {}
    foreach {y1 y2} $pads {c1y c2y} $collectors {
        foreach {x1 x2} [list $pad_left1 $pad_left2 $pad_right1 $pad_right2] {
            buffer_rect m1 $x1 $y1 $x2 $y2
            buffer_rect m3 $x1 $c1y $x2 $c2y
            set n1cut [buffer_via via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]]
            set n2cut [buffer_via via2 [expr {$x1 + 0.05}] [expr {max($y1, $c1y) + 0.05}] [expr {$x2 - 0.05}] [expr {min($y2, $c2y) - 0.05}]]
            lappend inner [list $n1cut $n2cut]
        }
        set top_cut [expr {min($y2, 19.1)}]
        lappend outer_left [buffer_via via1 57.35 [expr {$y1 + 0.05}] [expr {$left_x - 0.6}] $top_cut]
        buffer_via via2 57.35 [expr {$y1 + 0.05}] [expr {$left_x - 0.6}] $top_cut
        lappend outer_right [buffer_via via1 [expr {$right_x + 0.6}] [expr {$y1 + 0.05}] 109.95 $top_cut]
        buffer_via via2 [expr {$right_x + 0.6}] [expr {$y1 + 0.05}] 109.95 $top_cut
    }

    # Each resistor's two halves share their tail node through a thin link
    # under the tails, which carries only the mismatch between the quarters
    # (tail_p on Metal4, tail_n on Metal5)
    set link_y 0.3
    buffer_rect m4 62.2 $link_y 62.6 12.5
    buffer_rect via3 62.2 12.0 62.6 12.5
    buffer_rect m4 62.2 $link_y 106.5 [expr {$link_y + 0.4}]
    buffer_rect m4 106.1 $link_y 106.5 3.5
    buffer_rect via3 106.1 3.0 106.5 3.5
    buffer_stack 3 5 63.2 3.0 63.6 3.5
    buffer_rect m5 63.2 0.9 63.6 3.5
    buffer_rect m5 63.2 0.9 107.3 1.3
    buffer_rect m5 106.9 0.9 107.3 12.5
    buffer_stack 3 5 106.9 12.0 107.3 12.5

    # vss spines: the left one down to the rail, the right one on the edge
    buffer_rect m1 57.3 1.7 [expr {$left_x - 0.55}] 21.0
    buffer_rect m2 57.3 1.3 [expr {$left_x - 0.55}] 19.1
    buffer_rect m3 57.3 0 [expr {$left_x - 0.55}] 19.1
    buffer_rect m1 [expr {$right_x + 0.55}] 1.7 110.0 21.0
    buffer_rect m2 [expr {$right_x + 0.55}] 0 110.0 22.45
    buffer_rect m3 [expr {$right_x + 0.55}] 0 110.0 22.45

    # Substrate ring, its top side shared with the followers
    buffer_tie 59.66 1.6 109.95 2.2
    buffer_tie 59.66 20.5 109.95 21.1
    buffer_tie 59.66 1.6 60.26 21.1
    buffer_tie 109.35 1.6 109.95 21.1

    # outp to R5 over the left dummy and spine
    buffer_rect m3 [expr {$r5_head - 0.2}] [expr {$r5_y - 0.2}] [expr {$drain1 + 0.2}] [expr {$r5_y + 0.2}]
    buffer_rect m2 [expr {$r5_head - 0.2}] [expr {$r5_y - 0.2}] [expr {$r5_head + 0.2}] [expr {$r5_y + 0.2}]
    buffer_rect via2 [expr {$r5_head - 0.1}] [expr {$r5_y - 0.1}] [expr {$r5_head + 0.1}] [expr {$r5_y + 0.1}]

    # vss route, booked as the worse left path. Four equal quarter paths
    # (tail cuts, a quarter's two source straps side by side, pad cuts and
    # heads) feed the spine, which carries the top quarter alone down to the
    # bottom half and both quarters below it.
    set min_inner1 [tcl::mathfunc::min {*}[lmap pair $inner {lindex $pair 0}]]
    set min_inner2 [tcl::mathfunc::min {*}[lmap pair $inner {lindex $pair 1}]]
    set min_left [tcl::mathfunc::min {*}$outer_left]
    set min_right [tcl::mathfunc::min {*}$outer_right]
    set strap_width [expr {($r4 - 0.155 - $split - $gap) + ($r6 - 0.155) - ($r5 + 0.155)}]
    set strap_length [expr {$xc - 0.155 - $pad_left1}]
    buffer_cuts vss_buffer via2 [expr {24 * 6 * $finger}] $both
    buffer_wire vss_buffer m3 $strap_width $strap_length 4 $both
    buffer_cuts vss_buffer via2 [expr {4 * $min_inner2}] $both
    buffer_cuts vss_buffer via1 [expr {4 * $min_inner1}] $both
    buffer_wire vss_buffer m1 7.46 [expr {$pad_left2 - $pad_left1}] 4 $both
    buffer_cuts vss_buffer via1 [expr {4 * $min_left}] $both
    buffer_cuts vss_buffer via2 [expr {4 * $min_left}] $both
    set spine_width [expr {$left_x - 0.55 - 57.3}]
    buffer_wire vss_buffer m3 $spine_width [expr {$r5 - $r2}] 4 $both
    buffer_wire vss_buffer m3 $spine_width [expr {$r2 - 2.0}] 2 $both

    # Output routes on the tail side, drawn alike for both outputs
    buffer_wire outp_tail m4 2.9 [expr {25.6 - 11.3}] 1 $side
    buffer_wire outn_tail m4 2.9 [expr {25.6 - 13.05}] 1 $side
    buffer_cuts outp_tail via3 $top_left $quarter
    buffer_cuts outn_tail via3 $top_right $quarter
    buffer_wire outp_tail m4 1.5 [expr {$bp2 - $p1}] 1 $quarter
    buffer_wire outp_tail m4 1.6 [expr {12.8 - $low}] 1 $quarter
    buffer_cuts outn_tail via4 $jog_top $quarter
    buffer_wire outn_tail m5 1.6 [expr {$n2 - $bn1}] 1 $quarter
    buffer_cuts outn_tail via4 $jog_bottom $quarter
    buffer_wire outn_tail m4 1.6 [expr {12.6 - $low}] 1 $quarter
    buffer_cuts outp_tail via3 $bottom_right $quarter
    buffer_cuts outn_tail via3 $bottom_left $quarter
    foreach name {outp_tail outn_tail} {
        buffer_wire $name m3 0.7 [expr {$xc - $drain1}] 3 $quarter
        buffer_cuts $name via2 [expr {12 * 5 * $drain_cuts}] $side
    }

    # The right quarters' path has fewer outer cuts but no spine; it must
    # stay the better one for the booking above to hold
    set right 0.0
    foreach piece [list [list right cuts via2 [expr {24 * 6 * $finger}] 0 1] \
                       [list right wire m3 $strap_width $strap_length 4] \
                       [list right cuts via2 [expr {4 * $min_inner2}] 0 1] \
                       [list right cuts via1 [expr {4 * $min_inner1}] 0 1] \
                       [list right wire m1 7.46 [expr {$pad_right2 - $pad_right1}] 4] \
                       [list right cuts via1 [expr {4 * $min_right}] 0 1] \
                       [list right cuts via2 [expr {4 * $min_right}] 0 1]] {
        set right [expr {$right + [route::piece_ohm $piece 1]}]
    }
    puts [format "buffer route vss_buffer, right side: %.3f ohm" $right]
    if {$right > [route::ohm vss_buffer 1]} {
        error "buffer route vss_buffer: the right side ($right ohm) is worse than the booked left side"
    }
}
