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
    set cascode_rows 4
    set group_pitch 4.0
    set cs_y0 [expr {$ring_y0 + $ring_width + 2.2}]
    set cascode_y0 [expr {$cs_y0 + ($cs_rows - 1) * $row_pitch + $group_pitch}]
    set cs_top [expr {$cs_y0 + ($cs_rows - 1) * $row_pitch}]
    set cascode_top [expr {$cascode_y0 + ($cascode_rows - 1) * $row_pitch}]
    set ring_x1 [expr {$column_x0 + ($columns - 1) * $column_pitch + 2.8 + $ring_width}]
    set ring_y1 [expr {$cascode_top + 2.2 + $ring_width}]
    set column_x1 [expr {$column_x0 + ($columns - 1) * $column_pitch}]

    set bus_y0 [expr {$ring_y1 + 0.36}]
    set bus_y1 [expr {$bus_y0 + 5.5}]
    set pin_y0 38.0
    set pin_y1 43.0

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
            foreach offset $side_a {
                cs_stage_side via2 $x $side [expr {$offset - 0.1}] [expr {$y - 0.815}] [expr {$offset + 0.1}] [expr {$y - 0.615}]
            }
            cs_stage_side via3 $x $side -1.2 [expr {$y - 0.815}] -0.59 [expr {$y - 0.615}]
        }
        foreach y $cascode_rows_y {
            cs_stage_side metal3 $x $side -0.865 [expr {$y + 0.565}] 1.375 [expr {$y + 0.865}]
            foreach offset $side_b {
                cs_stage_side via2 $x $side [expr {$offset - 0.1}] [expr {$y + 0.615}] [expr {$offset + 0.1}] [expr {$y + 0.815}]
            }
            cs_stage_side via3 $x $side 0.59 [expr {$y + 0.615}] 1.2 [expr {$y + 0.815}]
        }
        cs_stage_side metal4 $x $side -1.25 [expr {$cs_y0 - 0.9}] -0.54 [expr {$cascode_top + 0.9}]
        cs_stage_side metal4 $x $side 0.54 [expr {$cascode_y0 - 0.9}] 1.25 $bus_y0
    }

    # vss straps of the CS rows. Neighbouring columns share their source
    # side, so each pair gets one strap, one Metal4 line 2.02 um wide and a
    # Metal2 bridge between the two edge strips. The strap runs from above the
    # mid strap to 0.24 um below the next row's, and its cuts are laid in rows
    # 0.29 um apart (0.22 um along a row), which keeps the large-array via
    # spacing satisfied in one direction only and fits a quarter more cuts.
    set pair_half [expr {$column_pitch / 2.0}]
    set vss_top [expr {$cs_top + 1.815}]
    set band_pitch 0.48
    foreach x $columns_x side $columns_side {
        foreach y $cs_rows_y {
            cs_stage_side metal3 $x $side -0.865 [expr {$y - 0.325}] $pair_half [expr {$y + 1.815}]
            cs_stage_side metal3 $x $side 1.075 [expr {$y - 0.865}] $pair_half [expr {$y - 0.325}]
            cs_stage_side metal2 $x $side 1.175 [expr {$y - 0.865}] $pair_half [expr {$y + 0.865}]
            foreach offset [lrange $side_b 0 1] {
                cs_stage_side via2 $x $side [expr {$offset - 0.1}] [expr {$y - 0.305}] [expr {$offset + 0.1}] [expr {$y + 0.815}]
            }
            cs_stage_side via2 $x $side 1.225 [expr {$y - 0.815}] $pair_half [expr {$y + 0.815}]
            for {set band 0} {$band < 5} {incr band} {
                set low [expr {$y - 0.32 + $band * $band_pitch}]
                cs_stage_side via3 $x $side 0.59 $low $pair_half [expr {$low + 0.2}]
            }
        }
        cs_stage_side metal4 $x $side 0.54 0.5 $pair_half $vss_top
    }

    # Mid comb between the CS and cascode rows, clear of the vss lines
    cs_stage_paint metal4 [expr {$column_x0 - 1.2}] [expr {$vss_top + 0.245}] \
        [expr {$column_x1 + 1.2}] [expr {$cascode_y0 - 1.11}]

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

    # Ground rail, with a Metal3 to TopMetal1 plate over it under the array,
    # reaching up to the substrate ring. Metal5 and TopMetal1 go on over the
    # CS rows, where TopVia1 and Via4 rows drop onto the vss lines.
    set plate_x0 [expr {$column_x0 - 1.2}]
    set plate_x1 [expr {$inner_x1 + 2.6}]
    set plate_top 10.4
    cs_stage_paint metal3 0 0 $rail_end $rail_top
    cs_stage_stack $plate_x0 0.5 $plate_x1 $plate_top 3 6
    cs_stage_paint metal5 $plate_x0 0.5 $plate_x1 $vss_top
    cs_stage_paint metal6 $plate_x0 0.5 $plate_x1 $vss_top
    set taps_y0 [expr {$plate_top + 0.42}]
    set taps_y1 [expr {$vss_top - 0.42}]
    cs_stage_paint via5 [expr {$plate_x0 + 0.42}] $taps_y0 [expr {$plate_x1 - 0.42}] $taps_y1
    set tap_bands 0
    for {set low [expr {$plate_top + 0.25}]} {$low + 0.25 <= $vss_top} {set low [expr {$low + $band_pitch}]} {
        foreach x [lrange $columns_x 0 end] side $columns_side {
            cs_stage_side via4 $x $side 0.59 $low $pair_half [expr {$low + 0.2}]
        }
        incr tap_bands
    }

    # vss return, fed from below the rail under the array
    set pairs [expr {$columns / 2}]
    set units [expr {$columns * $cs_rows}]
    set plate_width [expr {$plate_x1 - $plate_x0}]
    set plate_height [expr {$plate_top - 0.5}]
    set taps_height [expr {$vss_top - $plate_top}]
    set band_width [expr {2 * ($pair_half - 0.59)}]
    route::wire vss_cs m3 $plate_width [expr {$rail_top / 2.0}]
    route::cuts vss_cs via3 [route::fill via3 [expr {$plate_width - 0.12}] [expr {$plate_height - 0.12}]]
    route::wire vss_cs m4 $plate_width 0.5
    route::cuts vss_cs via4 [route::fill via4 [expr {$plate_width - 0.12}] [expr {$plate_height - 0.12}]]
    route::cuts vss_cs via5 [route::fill via5 [expr {$plate_width - 0.84}] [expr {$plate_height - 0.84}]]
    route::wire vss_cs m6 $plate_width [expr {$plate_top - 0.5 - $plate_height / 2.0 + $taps_height / 3.0}]
    route::cuts vss_cs via5 [route::fill via5 [expr {$plate_width - 0.84}] [expr {$taps_y1 - $taps_y0}]]
    route::wire vss_cs m5 [expr {2 * $pairs * $taps_height}] 1.0
    route::cuts vss_cs via4 [expr {$pairs * $tap_bands * [route::fill via4 $band_width 0.2]}]
    route::wire vss_cs m4 [expr {2 * $pair_half - 1.08}] 0.5 [expr {$pairs * $cs_rows}]
    route::cuts vss_cs via3 [expr {$pairs * $cs_rows * 5 * [route::fill via3 $band_width 0.2]}]
    route::wire vss_cs m3 2.2 1.5 $units
    set edge_cuts [route::fill via2 [expr {2 * ($pair_half - 1.225)}] 1.63]
    route::cuts vss_cs via2 [expr {$pairs * $cs_rows * (4 * [route::fill via2 0.2 1.12] + $edge_cuts)}]
    route::cuts vss_cs via1 [expr {12 * $units}]
    route::cuts vss_cs contact [expr {18 * $units}]

    # Output bus over the ring on Metal4, where the cs_out lines end, and
    # down the right edge to the pin
    set drop_x0 90.0
    cs_stage_paint metal4 [expr {$column_x0 - 1.2}] $bus_y0 $width $bus_y1
    cs_stage_paint metal4 $drop_x0 $pin_y0 $width $bus_y1
    cs_stage_route_unit cs_out_stage [expr {$columns * $cascode_rows}]
    route::wire cs_out_stage m4 0.71 [expr {$bus_y0 - [lindex $cascode_rows_y 1]}] $columns
    route::wire cs_out_stage m4 [expr {$bus_y1 - $bus_y0}] \
        [expr {$drop_x0 - $column_x1 + ($column_x1 - $column_x0) / 3.0}]
    route::wire cs_out_stage m4 [expr {$width - $drop_x0}] \
        [expr {($bus_y0 + $bus_y1 - $pin_y0 - $pin_y1) / 2.0}]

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

    # Cascode gate up from its spine to TopMetal1 above the output bus and
    # out to the right edge, where the decoupling capacitors of the level
    # above connect
    set tab_y0 [expr {$bus_y1 + 0.3}]
    set tab_y1 [expr {$tab_y0 + 4.4}]
    set tab_x0 [expr {$cas_spine_x0 - 0.65}]
    set tab_x1 [expr {$cas_spine_x1 + 0.6}]
    cs_stage_paint metal2 $cas_spine_x0 [expr {[lindex $cascode_rows_y 0] - 1.845}] $cas_spine_x1 $tab_y1
    cs_stage_stack $tab_x0 $tab_y0 $tab_x1 $tab_y1 2 6
    cs_stage_paint metal6 $tab_x0 $tab_y0 $width $tab_y1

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
    cs_stage_pin cs_out metal4 [expr {$width - 1.0}] $pin_y0 $width $pin_y1
    cs_stage_pin cas_gate metal6 [expr {$width - 1.0}] $tab_y0 $width $tab_y1
    cs_stage_pin mon_cs metal3 [expr {$r4_x - 0.3}] 0 [expr {$r4_x + 0.3}] [expr {$r4_bottom + 0.3}]
}
