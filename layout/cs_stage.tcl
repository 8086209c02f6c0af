# CS stage of the LNA core (lna_cs without R_CS, whose units sit in the shared load row)

proc cs_stage_box {x0 y0 x1 y1} {
    set values {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend values [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }
    box values {*}$values
}

proc cs_stage_paint {layer x0 y0 x1 y1} {
    cs_stage_box $x0 $y0 $x1 $y1
    paint $layer
}

# Rectangle given in the frame of a column centred at x, mirrored when side is -1
proc cs_stage_side {layer x side x0 y0 x1 y1} {
    set a [expr {$x + $side * $x0}]
    set b [expr {$x + $side * $x1}]
    cs_stage_paint $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

# Metals from level low to high over one rectangle, with the vias between them.
# Level 6 is TopMetal1, whose TopVia1 needs 0.42 um of TopMetal1 around it.
proc cs_stage_stack {x0 y0 x1 y1 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        cs_stage_paint metal$level $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.42 : 0.06}]
        cs_stage_paint via$level [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

proc cs_stage_place {cell orientation x y} {
    cs_stage_box $x $y $x $y
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# One passive device from the kit's generator, held in a cell of its own
proc cs_stage_part {name device args} {
    load cs_stage_part_$name
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    return [lindex [cellname list children cs_stage_part_$name] 0]
}

# Centre of an rppd (bar 0) to the middle of either end contact
proc cs_stage_rppd_reach {length} {
    return [expr {$length / 2.0 + 0.28}]
}

proc cs_stage_pin {name layer x0 y0 x1 y1} {
    cs_stage_paint $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# Cuts of the B side of each unit, from its strap down to the diffusion:
# two Via3, three Via2, and the unit's own Via1 and contacts (four and six a
# column), with the strap between
proc cs_stage_route_unit {name units} {
    route::cuts $name via3 [expr {2 * $units}]
    route::wire $name m3 0.3 1.5 $units
    route::cuts $name via2 [expr {3 * $units}]
    route::cuts $name via1 [expr {12 * $units}]
    route::cuts $name contact [expr {18 * $units}]
}

proc draw_cs_stage {} {
    # Devices come first, because the generators switch cells. Magic's
    # "cellname list self" can still name the last generated device after a
    # load, so we take the stage from the window and load it back ourselves.
    set stage [cellname list window]
    set unit [core_unit rf]
    set cin [cs_stage_part c1 cap_cmim w 27.5 l 27.5 nx 2 ny 2 guard 0]
    set cdec [cs_stage_part c2 cap_cmim w 20 l 20 guard 0]
    set rgate [cs_stage_part r1 rppd w 0.5 l 19 bar 0 guard 0]
    set rcas [cs_stage_part r2 rppd w 0.5 l 9 bar 0 guard 0]
    set rmon [cs_stage_part r4 rppd w 0.5 l 38 bar 0 guard 0]
    load $stage

    # Floor plan
    set width 96.0
    set rail_top 8.0
    set rail_end 91.6
    set cin_x 31.3
    set cin_y 38.0

    set ring_x0 61.0
    set ring_y0 10.6
    set ring_width 0.6
    set column_x0 [expr {$ring_x0 + $ring_width + 2.8}]
    set column_pitch 3.1
    set columns 8
    set row_pitch 2.92
    set cs_rows 5
    set cascode_rows 3
    set group_pitch 4.0
    set cs_y0 [expr {$ring_y0 + $ring_width + 2.2}]
    set cascode_y0 [expr {$cs_y0 + ($cs_rows - 1) * $row_pitch + $group_pitch}]
    set cs_top [expr {$cs_y0 + ($cs_rows - 1) * $row_pitch}]
    set cascode_top [expr {$cascode_y0 + ($cascode_rows - 1) * $row_pitch}]
    set ring_x1 [expr {$column_x0 + ($columns - 1) * $column_pitch + 2.8 + $ring_width}]
    set ring_y1 [expr {$cascode_top + 2.2 + $ring_width}]
    set column_x1 [expr {$column_x0 + ($columns - 1) * $column_pitch}]

    set bus_y0 38.0
    set bus_y1 43.0

    # Inner edges of the ring
    set inner_x0 [expr {$ring_x0 + $ring_width}]
    set inner_x1 [expr {$ring_x1 - $ring_width}]

    # Gate spines inside the ring, CS on the left and cascode on the right
    set gate_spine_x0 [expr {$inner_x0 + 0.3}]
    set gate_spine_x1 [expr {$inner_x0 + 1.05}]
    set cas_spine_x0 [expr {$inner_x1 - 1.05}]
    set cas_spine_x1 [expr {$inner_x1 - 0.3}]

    # Pad columns of a unit: drains of the CS (mid) on the A side, sources of
    # the CS and drains of the cascode on the B side
    set side_a {-1.275 -0.255 0.765}
    set side_b {-0.765 0.255 1.275}

    set cs_rows_y {}
    for {set row 0} {$row < $cs_rows} {incr row} {
        lappend cs_rows_y [expr {$cs_y0 + $row * $row_pitch}]
    }
    set cascode_rows_y {}
    for {set row 0} {$row < $cascode_rows} {incr row} {
        lappend cascode_rows_y [expr {$cascode_y0 + $row * $row_pitch}]
    }

    # Alternate columns are mirrored, so neighbouring columns face each other
    # with the same net (B to B, A to A) across the 0.25 um gap between units.
    # Each column is kept as its centre and its sign.
    set columns_x {}
    set columns_side {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend columns_x [expr {$column_x0 + $column * $column_pitch}]
        lappend columns_side [expr {$column % 2 ? -1 : 1}]
    }

    # Transistor units: five CS rows below three cascode rows in every column
    foreach x $columns_x side $columns_side {
        foreach y [concat $cs_rows_y $cascode_rows_y] {
            cs_stage_place $unit [expr {$side < 0 ? "h" : ""}] $x $y
        }
    }

    # Source and drain straps. Each unit gets two short Metal3 straps across
    # its pads, A below and B above, and each column two Metal4 lines, mid on
    # the A side and vss or cs_out on the B side. Full-height Metal3 lines on
    # every pad would put the two nets side by side at 0.23 um over the whole
    # column, which extracted as about 240 fF between mid and its neighbours.
    # Each strap sits at the far end of its pads and spans only its own
    # columns, so it crosses two Metal2 strips of the other net, not three.
    foreach x $columns_x side $columns_side {
        foreach y [concat $cs_rows_y $cascode_rows_y] {
            cs_stage_side metal3 $x $side -1.375 [expr {$y - 0.865}] 0.865 [expr {$y - 0.565}]
            cs_stage_side metal3 $x $side -0.865 [expr {$y + 0.565}] 1.375 [expr {$y + 0.865}]
            foreach offset $side_a {
                cs_stage_side via2 $x $side [expr {$offset - 0.1}] [expr {$y - 0.815}] [expr {$offset + 0.1}] [expr {$y - 0.615}]
            }
            foreach offset $side_b {
                cs_stage_side via2 $x $side [expr {$offset - 0.1}] [expr {$y + 0.615}] [expr {$offset + 0.1}] [expr {$y + 0.815}]
            }
            cs_stage_side via3 $x $side -1.2 [expr {$y - 0.815}] -0.59 [expr {$y - 0.615}]
            cs_stage_side via3 $x $side 0.59 [expr {$y + 0.615}] 1.2 [expr {$y + 0.815}]
        }
        cs_stage_side metal4 $x $side -1.25 [expr {$cs_y0 - 0.9}] -0.54 [expr {$cascode_top + 0.9}]
        cs_stage_side metal4 $x $side 0.54 0.5 1.25 [expr {$cs_top + 0.9}]
        cs_stage_side metal4 $x $side 0.54 [expr {$cascode_y0 - 0.9}] 1.25 $bus_y0
    }

    # Mid comb between the CS and cascode rows
    set mid_y [expr {$cs_top + $group_pitch / 2.0}]
    cs_stage_paint metal4 [expr {$column_x0 - 1.2}] [expr {$mid_y - 0.5}] \
        [expr {$column_x1 + 1.2}] [expr {$mid_y + 0.5}]

    # Gate lines: each runs along the gate contacts of one row boundary, so
    # every unit is strapped from above and below
    set gate_lines {}
    lappend gate_lines [list [expr {[lindex $cs_rows_y 0] - 1.845}] gate]
    foreach y $cs_rows_y {
        lappend gate_lines [list [expr {$y + 1.075}] gate]
    }
    lappend gate_lines [list [expr {[lindex $cascode_rows_y 0] - 1.845}] cas_gate]
    foreach y $cascode_rows_y {
        lappend gate_lines [list [expr {$y + 1.075}] cas_gate]
    }
    set unit_left [expr {$column_x0 - 1.275}]
    set unit_right [expr {$column_x1 + 1.275}]
    foreach line $gate_lines {
        lassign $line y net
        cs_stage_paint metal1 $unit_left [expr {$y + 0.04}] $unit_right [expr {$y + 0.73}]
        if {$net eq "gate"} {
            cs_stage_paint metal2 $gate_spine_x0 $y $unit_right [expr {$y + 0.77}]
        } else {
            cs_stage_paint metal2 $unit_left $y $cas_spine_x1 [expr {$y + 0.77}]
        }
    }

    # Substrate ring
    set ring [list \
        [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring_width}]] \
        [list $ring_x0 [expr {$ring_y1 - $ring_width}] $ring_x1 $ring_y1] \
        [list $ring_x0 $ring_y0 [expr {$ring_x0 + $ring_width}] $ring_y1] \
        [list [expr {$ring_x1 - $ring_width}] $ring_y0 $ring_x1 $ring_y1]]
    foreach side $ring {
        lassign $side x0 y0 x1 y1
        cs_stage_paint psubdiff $x0 $y0 $x1 $y1
        cs_stage_paint metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    }
    foreach side $ring {
        lassign $side x0 y0 x1 y1
        cs_stage_paint psubdiffcont [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    }

    # Ring to the source lines where they cross it
    foreach x $columns_x side $columns_side {
        set line [expr {$x + $side * 0.895}]
        cs_stage_stack [expr {$line - 0.355}] [expr {$ring_y0 + 0.05}] [expr {$line + 0.355}] [expr {$ring_y0 + 0.55}] 1 4
    }

    # Ground rail, with a Metal4 and Metal5 plate over it under the array.
    # The Metal5 plate reaches up over the CS rows, where it takes every
    # source line, and carries C2's bottom plate down the right side.
    set plate_x0 [expr {$column_x0 - 1.2}]
    set plate_x1 [expr {$inner_x1 + 2.6}]
    set strip_x0 [expr {$inner_x1 + 0.4}]
    set strip_x1 [expr {$strip_x0 + 0.8}]
    cs_stage_paint metal3 0 0 $rail_end $rail_top
    cs_stage_stack $plate_x0 0.5 $plate_x1 [expr {$rail_top - 0.5}] 3 5
    cs_stage_paint metal5 $plate_x0 0.5 $plate_x1 [expr {$cs_top + 0.9}]
    foreach x $columns_x side $columns_side {
        cs_stage_side via4 $x $side 0.59 $rail_top 1.2 [expr {$cs_top + 0.8}]
    }

    # vss return, fed from below the rail under the array. The plate is
    # tapped evenly from the rail up to the last CS row.
    set plate_width [expr {$plate_x1 - $plate_x0}]
    set plate_cuts [route::fill via3 [expr {$plate_width - 0.12}] [expr {$rail_top - 1.12}]]
    set taps_height [expr {$cs_top + 0.8 - $rail_top}]
    route::wire vss_cs m3 $plate_width [expr {$rail_top / 2.0}]
    route::cuts vss_cs via3 $plate_cuts
    route::wire vss_cs m4 $plate_width 0.5
    route::cuts vss_cs via4 $plate_cuts
    route::wire vss_cs m5 $plate_width [expr {$rail_top / 2.0 + $taps_height / 3.0}]
    route::cuts vss_cs via4 [expr {$columns * [route::fill via4 0.61 $taps_height]}]
    cs_stage_route_unit vss_cs [expr {$columns * $cs_rows}]

    # Output bus to the right edge on Metal4, where the cs_out lines end
    cs_stage_paint metal4 [expr {$column_x0 - 1.2}] $bus_y0 $width $bus_y1
    cs_stage_route_unit cs_out_stage [expr {$columns * $cascode_rows}]
    route::wire cs_out_stage m4 0.71 [expr {$bus_y0 - [lindex $cascode_rows_y 1]}] $columns
    route::wire cs_out_stage m4 [expr {$bus_y1 - $bus_y0}] \
        [expr {$width - $column_x1 - 0.8 + ($column_x1 - $column_x0) / 3.0}]

    # Input capacitor: 2 x 2 units, top plates to rfin at the left edge and
    # joined on TopMetal1 across the middle, bottom plates joined on Metal5
    cs_stage_place $cin "" $cin_x $cin_y
    set plate_reach 28.2
    set rfin_y0 [expr {$cin_y - 8.0}]
    set rfin_y1 [expr {$cin_y + 8.0}]
    set rfin_x1 [expr {$cin_x - $plate_reach + 0.3}]
    cs_stage_paint metal5 [expr {$cin_x - 0.3}] [expr {$cin_y + 2.0}] [expr {$cin_x + 0.3}] [expr {$cin_y + 4.0}]
    cs_stage_paint metal6 0 $rfin_y0 $rfin_x1 $rfin_y1
    foreach y [list [expr {$cin_y - 14.0}] [expr {$cin_y + 14.0}]] {
        cs_stage_paint metal6 [expr {$cin_x - 1.5}] [expr {$y - 2.0}] [expr {$cin_x + 1.5}] [expr {$y + 2.0}]
    }
    route::wire rfin_cs m6 [expr {$rfin_y1 - $rfin_y0}] [expr {$rfin_x1 - 0.3}]
    route::wire rfin_cs m6 8.0 2.2

    # Bottom plates to the CS gate spine, level with the middle CS row.
    # The stack is as tall as the CS rows allow, because its cuts are in
    # series with the CS gate.
    set tap_y [lindex $cs_rows_y 2]
    set tap_x0 [expr {$inner_x0 - 0.4}]
    cs_stage_paint metal5 [expr {$cin_x + 28.8}] [expr {$tap_y - 5.0}] $gate_spine_x1 [expr {$tap_y + 5.0}]
    cs_stage_stack $tap_x0 [expr {$tap_y - 5.0}] [expr {$gate_spine_x1 + 0.1}] [expr {$tap_y + 5.0}] 2 5

    # Gate bias resistor under the array, its gate end below the spine
    set r1_y 9.4
    set r1_reach [cs_stage_rppd_reach 19]
    set r1_x [expr {($gate_spine_x0 + $gate_spine_x1) / 2.0 + $r1_reach}]
    cs_stage_place $rgate 90 $r1_x $r1_y
    cs_stage_paint metal2 $gate_spine_x0 [expr {$r1_y - 0.2}] $gate_spine_x1 [expr {$cs_top + 1.845}]

    # vb_cs feed along the channel to the bottom edge
    set vb_cs_x0 92.2
    set vb_cs_x1 92.8
    cs_stage_paint metal2 [expr {$r1_x + $r1_reach - 0.18}] [expr {$r1_y - 0.2}] $vb_cs_x1 [expr {$r1_y + 0.2}]
    cs_stage_stack $vb_cs_x0 [expr {$r1_y - 0.3}] $vb_cs_x1 [expr {$r1_y + 0.3}] 2 3
    cs_stage_paint metal3 $vb_cs_x0 0 $vb_cs_x1 [expr {$r1_y + 0.3}]

    # Cascode gate decoupling above the output bus, top plate to the cascode spine
    set c2_x 75.0
    set c2_y 54.5
    cs_stage_place $cdec "" $c2_x $c2_y
    set tab_y0 [expr {$c2_y - 9.8}]
    set tab_y1 [expr {$tab_y0 + 2.0}]
    set tab_x1 [expr {$cas_spine_x1 + 0.6}]
    cs_stage_paint metal2 $cas_spine_x0 [expr {[lindex $cascode_rows_y 0] - 1.845}] $cas_spine_x1 $tab_y1
    cs_stage_stack [expr {$cas_spine_x0 - 0.25}] [expr {$tab_y0 + 0.1}] [expr {$cas_spine_x1 + 0.25}] \
        [expr {$tab_y1 - 0.1}] 2 5
    cs_stage_paint metal6 [expr {$c2_x + 9.0}] $tab_y0 $tab_x1 $tab_y1
    cs_stage_paint via5 [expr {$cas_spine_x0 - 0.23}] [expr {$tab_y0 + 0.42}] \
        [expr {$tab_x1 - 0.42}] [expr {$tab_y1 - 0.42}]

    # Bottom plate of C2 down the right side to the rail, narrow where it
    # crosses the output bus
    cs_stage_paint metal5 $strip_x0 0.5 $strip_x1 [expr {$c2_y + 9.2}]
    cs_stage_paint metal5 [expr {$c2_x + 10.0}] [expr {$c2_y + 6.7}] $strip_x1 [expr {$c2_y + 9.2}]

    # Cascode gate feed right of the ring
    set r2_x 90.7
    set r2_y 28.5
    cs_stage_place $rcas "" $r2_x $r2_y
    set r2_top [expr {$r2_y + [cs_stage_rppd_reach 9]}]
    set r2_bottom [expr {$r2_y - [cs_stage_rppd_reach 9]}]
    cs_stage_paint metal2 $cas_spine_x0 [expr {$r2_top - 0.2}] [expr {$r2_x + 0.18}] [expr {$r2_top + 0.2}]
    set vb_cas_x0 93.4
    set vb_cas_x1 94.0
    cs_stage_paint metal2 [expr {$r2_x - 0.18}] [expr {$r2_bottom - 0.2}] $vb_cas_x1 [expr {$r2_bottom + 0.2}]
    cs_stage_paint metal2 $vb_cas_x0 0.4 $vb_cas_x1 [expr {$r2_bottom + 0.2}]
    cs_stage_stack $vb_cas_x0 0.4 $vb_cas_x1 1.0 2 3

    # Monitor resistor from the output bus down to the bottom edge
    set r4_x 95.5
    set r4_y 20.5
    set r4_top [expr {$r4_y + [cs_stage_rppd_reach 38]}]
    set r4_bottom [expr {$r4_y - [cs_stage_rppd_reach 38]}]
    cs_stage_place $rmon "" $r4_x $r4_y
    cs_stage_stack [expr {$r4_x - 0.3}] [expr {$r4_top - 0.3}] [expr {$r4_x + 0.3}] [expr {$r4_top + 0.3}] 2 4
    cs_stage_stack [expr {$r4_x - 0.3}] [expr {$r4_bottom - 0.3}] [expr {$r4_x + 0.3}] [expr {$r4_bottom + 0.3}] 2 3

    # vss strip between the bias pins and mon_cs, bridged on Metal4 to the
    # plate over the rail
    set shield_x0 94.3
    set shield_x1 94.7
    cs_stage_paint metal3 $shield_x0 0 $shield_x1 3.1
    cs_stage_paint metal4 [expr {$plate_x1 - 0.5}] 1.9 $shield_x1 3.1
    cs_stage_paint via3 [expr {$shield_x0 + 0.1}] 2.0 [expr {$shield_x1 - 0.1}] 3.0

    # Ports, in the order of the schematic
    cs_stage_pin vss metal3 0 0 $rail_end $rail_top
    cs_stage_pin rfin metal6 0 $rfin_y0 1.0 $rfin_y1
    cs_stage_pin vb_cs metal3 $vb_cs_x0 0 $vb_cs_x1 1.0
    cs_stage_pin vb_cas metal3 $vb_cas_x0 0 $vb_cas_x1 1.0
    cs_stage_pin cs_out metal4 [expr {$width - 1.0}] $bus_y0 $width $bus_y1
    cs_stage_pin mon_cs metal3 [expr {$r4_x - 0.3}] 0 [expr {$r4_x + 0.3}] [expr {$r4_bottom + 0.3}]
}
