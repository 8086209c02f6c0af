# CG stage (cg_stage) and load-resistor row (load_row) of the LNA core

namespace eval cg_layout {
    variable devices
}

# Coordinates are in um and rounded to the 5 nm grid
proc cg_layout::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc cg_layout::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cg_layout::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc cg_layout::place {cell x y {orient ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Pads on metal levels low to high over one via region, and the vias between
proc cg_layout::stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Metal3 to Metal5 plate over one rectangle, with full via arrays between the
# levels and up to TopMetal1, which the caller draws at least 0.32 um wider
# on every side (TopVia1 needs 0.42 um of it and 0.1 um of Metal5). Returns
# the cut counts of via3, via4 and via5.
proc cg_layout::plate {x1 y1 x2 y2} {
    foreach layer {m3 m4 m5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    set counts {}
    foreach {layer inset} {via3 0.06 via4 0.06 via5 0.0} {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        lappend counts [route::fill $layer [expr {$x2 - $x1 - 2 * $inset}] [expr {$y2 - $y1 - 2 * $inset}]]
    }
    return $counts
}

# Passive devices, each generated once and placed as instances
proc cg_layout::device {key generator args} {
    variable devices
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    # "cellname list self" can name a stale cell after the capacitor
    # generator has run, so take the cell in the window instead.
    set here [cellname list window]
    load cg_device_$key
    box 0 0 0 0
    magic::gencell $generator $key {*}$args
    load $here
    set devices($key) [lindex [cellname list children cg_device_$key] 0]
    return $devices($key)
}

# CG device: two rows of five units, with the tie ring around them.  The
# origin (x0, y0) is the lower-left corner of the ring.  Alternate units are
# mirrored and overlap by one source or drain column, so each row is one
# 25-finger device with shared diffusion, which keeps the drain junction small.
# The drains face the cg_out bus between the rows, and the sources face two
# rfin plates (Metal3 to TopMetal1) along the outer sides of the ring.
proc cg_layout::cg_device {x0 y0} {
    set unit [core_unit rf]
    set ring_width 17.95
    set ring_height 14.14
    set first_column [expr {$x0 + 2.6}]
    set rows {4.4 1 9.74 -1}
    set out_y [expr {$y0 + 7.07}]

    # units
    foreach {row_y toward_out} $rows {
        for {set index 0} {$index < 5} {incr index} {
            set x [expr {$first_column + 1.275 + 2.55 * $index}]
            if {$index % 2} {
                place $unit $x [expr {$y0 + $row_y}] h
            } else {
                place $unit $x [expr {$y0 + $row_y}]
            }
        }
    }

    # gate strips out to the bar at the right end, where the trunk comes up
    foreach {row_y toward_out} $rows {
        foreach side {1 -1} {
            set y1 [expr {$y0 + $row_y + $side * 1.12}]
            set y2 [expr {$y0 + $row_y + $side * 1.32}]
            rect m2 $first_column $y1 [expr {$x0 + 16.65}] $y2
        }
    }
    rect m2 [expr {$x0 + 15.85}] [expr {$y0 + 3.08}] [expr {$x0 + 16.65}] [expr {$y0 + 11.06}]

    # source and drain fingers on Metal3
    # A source column takes three Via2 cuts from its outer end, because the
    # rfin path is short of cuts at this level, and a drain column one cut at
    # the end next to the cg_out bus, so source and drain Metal3 never run
    # side by side.  A fourth source cut would save 0.03 ohm and add 2.3 fF
    # from rfin to cg_out.
    foreach {row_y toward_out} $rows {
        set yc [expr {$y0 + $row_y}]
        for {set column 0} {$column <= 25} {incr column} {
            set x [expr {$first_column + 0.51 * $column}]
            if {$column % 2 == 0} {
                set cut_a [expr {$yc + $toward_out * 0.615}]
                set cut_b [expr {$yc + $toward_out * 0.815}]
                set metal_a [expr {$yc + $toward_out * 0.565}]
                set metal_b $out_y
            } else {
                set cut_a [expr {$yc - $toward_out * 0.815}]
                set cut_b [expr {$yc + $toward_out * 0.215}]
                set metal_a [expr {$yc - $toward_out * 1.25}]
                set metal_b [expr {$yc + $toward_out * 0.265}]
            }
            rect via2 [expr {$x - 0.1}] [expr {min($cut_a, $cut_b)}] [expr {$x + 0.1}] [expr {max($cut_a, $cut_b)}]
            rect m3 [expr {$x - 0.11}] [expr {min($metal_a, $metal_b)}] [expr {$x + 0.11}] [expr {max($metal_a, $metal_b)}]
        }
    }

    # rfin plates over the source sides of both rows, inside the ring, under
    # TopMetal1 arms that reach out over the ring to the left
    set plate_x1 [expr {$x0 + 0.7}]
    set plate_x2 [expr {$x0 + 15.6}]
    set arm_x1 [expr {$x0 - 1.0}]
    set arm_x2 [expr {$plate_x2 + 0.32}]
    set plates [list [expr {$y0 + 0.7}] [expr {$y0 + 3.19}] [expr {$y0 + 0.38}] [expr {$y0 + 3.51}] \
                    [expr {$y0 + 10.95}] [expr {$y0 + 13.44}] [expr {$y0 + 10.63}] [expr {$y0 + 13.76}]]
    set arm_height 0.0
    foreach kind {via3 via4 via5} {
        set cuts($kind) 0
    }
    foreach {y1 y2 arm_y1 arm_y2} $plates {
        foreach kind {via3 via4 via5} count [plate $plate_x1 $y1 $plate_x2 $y2] {
            incr cuts($kind) $count
        }
        rect m6 $arm_x1 $arm_y1 $arm_x2 $arm_y2
        set arm_height [expr {$arm_height + $arm_y2 - $arm_y1}]
    }

    # rfin from the arms to the source diffusion, both rows in parallel.
    # The arms are fed from their left ends and tapped evenly along the
    # plates, so a third of the plate length is in series.  Metal3 to Metal5
    # only carry the current across, one cut pitch.
    set plate_length [expr {$plate_x2 - $plate_x1}]
    route::wire rfin_cg m6 $arm_height [expr {$plate_x1 - $arm_x1 + $plate_length / 3.0}]
    route::cuts rfin_cg via5 $cuts(via5)
    route::wire rfin_cg m5 $plate_length 0.5 2
    route::cuts rfin_cg via4 $cuts(via4)
    route::wire rfin_cg m4 $plate_length 0.5 2
    route::cuts rfin_cg via3 $cuts(via3)
    route::wire rfin_cg m3 $plate_length 0.5 2
    route::wire rfin_cg m3 0.22 0.9 26
    route::cuts rfin_cg via2 [expr {26 * [route::fill via2 0.2 1.03]}]
    # the unit's own Via1 and contacts, four and six a column
    route::cuts rfin_cg via1 [expr {26 * 4}]
    route::cuts rfin_cg contact [expr {26 * 6}]

    # cg_out from the drain diffusion to the bus, which the stage continues
    route::cuts cg_out_stage contact [expr {26 * 6}]
    route::cuts cg_out_stage via1 [expr {26 * 4}]
    route::cuts cg_out_stage via2 [expr {26 * [route::fill via2 0.2 0.2]}]
    route::wire cg_out_stage m3 0.22 [expr {2.67 - 0.565}] 26

    # tie ring
    set x1 $x0
    set y1 $y0
    set x2 [expr {$x0 + $ring_width}]
    set y2 [expr {$y0 + $ring_height}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
                           $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 \
                           [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect psc [expr {$a + 0.22}] [expr {$b + 0.22}] [expr {$c - 0.22}] [expr {$d - 0.22}]
    }

    # ring tap at the lower-right corner, down to the capacitor's bottom
    # plate on Metal5, clear of the rfin plate and of the gate trunk
    rect m1 [expr {$x0 + 16.95}] [expr {$y0 - 2.2}] [expr {$x0 + 17.85}] [expr {$y0 + 0.5}]
    stack 1 5 [expr {$x0 + 17.05}] [expr {$y0 - 2.0}] [expr {$x0 + 17.75}] [expr {$y0 - 0.4}]
    rect m5 [expr {$x0 + 10.85}] [expr {$y0 - 3.4}] [expr {$x0 + 17.81}] [expr {$y0 - 2.4}]
    rect m5 [expr {$x0 + 16.99}] [expr {$y0 - 3.4}] [expr {$x0 + 17.81}] [expr {$y0 - 0.34}]
}

# Cell cg_stage: CG device, gate feed R2, gate decoupling C1 (2 x 2 units of
# 20 um), DC sense R4 and monitor tap R3
proc cg_layout::stage {} {
    set feed [device feed sg13g2::rppd w 0.5 l 9 bar 0 guard 0]
    set tap [device tap sg13g2::rppd w 0.5 l 38 bar 0 guard 0]
    set decap [device decap sg13g2::cap_cmim w 20 l 20 guard 0]

    set width 52.0
    set height 68.15
    set device_x 29.15
    set device_y 54.0
    set out_y [expr {$device_y + 7.07}]
    set out_low [expr {$out_y - 0.8}]
    set out_high [expr {$out_y + 0.8}]

    cg_device $device_x $device_y

    # C1, bottom plates on vss and top plates on the gate
    # Magic names TopMetal1 m6 and TopVia1 via5 in this technology.
    foreach cx {11.6 33.6} {
        foreach cy {18.6 40.6} {
            place $decap $cx $cy
        }
    }
    foreach cy {18.6 40.6} {
        rect m5 22.2 [expr {$cy - 1.0}] 23.0 [expr {$cy + 1.0}]
        rect m6 21.0 [expr {$cy - 1.0}] 24.2 [expr {$cy + 1.0}]
    }
    foreach cx {11.6 33.6} {
        rect m5 [expr {$cx - 1.0}] 29.2 [expr {$cx + 1.0}] 30.0
        rect m6 [expr {$cx - 1.0}] 28.0 [expr {$cx + 1.0}] 31.2
        rect m5 [expr {$cx - 6.0}] 1.0 [expr {$cx + 6.0}] 8.0
        stack 3 5 [expr {$cx - 5.8}] 1.3 [expr {$cx + 5.8}] 5.5
    }

    # gate: trunk from the right gate bar down to R2, with a tap up to
    # the top plates through TopVia1
    set trunk_low 45.0
    set trunk_high 45.8
    rect m2 $trunk_low 18.555 $trunk_high [expr {$device_y + 3.5}]
    rect m5 45.0 47.1 47.6 49.7
    rect m6 43.0 47.1 47.6 49.7
    stack 2 5 45.2 47.3 47.4 49.5
    rect via5 45.55 47.65 47.05 49.15

    # R2 gate feed from vb_cg
    set feed_x 46.6
    place $feed $feed_x 14.0
    rect m2 $trunk_low 18.555 [expr {$feed_x + 0.18}] 18.925
    rect m2 [expr {$feed_x - 0.3}] 8.96 [expr {$feed_x + 0.3}] 9.56
    rect via2 [expr {$feed_x - 0.1}] 9.16 [expr {$feed_x + 0.1}] 9.36
    rect m3 [expr {$feed_x - 0.3}] 0 [expr {$feed_x + 0.3}] 9.5
    pin vb_cg m3 [expr {$feed_x - 0.3}] 0 [expr {$feed_x + 0.3}] 0.6

    # R4 DC sense beside the bias pin, and R3 monitor tap at the edge,
    # both hung from the cg_out bus
    set tap_y [expr {$out_y - 19.24}]
    set head_y [expr {$tap_y - 19.24}]
    foreach {name tap_x} {cg_dc 48.6 mon_cg 50.6} {
        place $tap $tap_x $tap_y
        foreach y [list $out_y $head_y] {
            rect m2 [expr {$tap_x - 0.3}] [expr {$y - 0.3}] [expr {$tap_x + 0.3}] [expr {$y + 0.3}]
            rect via2 [expr {$tap_x - 0.1}] [expr {$y - 0.1}] [expr {$tap_x + 0.1}] [expr {$y + 0.1}]
        }
        rect m3 [expr {$tap_x - 0.3}] 0 [expr {$tap_x + 0.3}] [expr {$head_y + 0.25}]
        pin $name m3 [expr {$tap_x - 0.3}] 0 [expr {$tap_x + 0.3}] 0.6
    }

    # vss strip between the bias pins and mon_cg, bridged to the rail on Metal4
    rect m3 49.4 0 49.8 [expr {$head_y + 0.25}]
    rect m4 44.6 2.8 49.8 3.8
    rect via3 44.7 2.9 45.4 3.7
    rect via3 49.5 2.9 49.7 3.7

    # cg_out from the drain bus to the right edge
    set first_drain [expr {$device_x + 2.6}]
    rect m3 [expr {$first_drain - 0.3}] $out_low $width $out_high
    pin cg_out m3 [expr {$width - 0.6}] $out_low $width $out_high
    set taps_end [expr {$first_drain + 0.51 * 24}]
    route::wire cg_out_stage m3 [expr {$out_high - $out_low}] \
        [expr {$width - $taps_end + ($taps_end - $first_drain) / 3.0}]

    # rfin on TopMetal1 from the left edge to the plates
    set rfin_low [expr {$device_y - 0.31}]
    rect m6 0 $rfin_low [expr {$device_x - 0.9}] $height
    pin rfin m6 0 $rfin_low 1.0 $height
    route::wire rfin_cg m6 [expr {$height - $rfin_low}] [expr {$device_x - 1.0}]

    # vss rail, clear of the pins at the bottom right
    rect m3 0 0 45.5 6.0
    pin vss m3 0 0 45.5 6.0
}

# Cell load_row: R_CG and the six units of R_CS interleaved, with a dummy
# at each end (D S S S G S S S D)
proc cg_layout::load_row {} {
    set load [device load sg13g2::rppd w 4 l 5.88 bar 0 guard 0]
    set width 45.2
    set row_y 12.0
    set order {dummy cs cs cs cg cs cs cs dummy}
    set last [expr {[llength $order] - 1}]
    set cs_count [llength [lsearch -all $order cs]]

    # A head's Metal2 bar holds nine Via1 cuts of the generator's. We add
    # Metal1 and Metal2 beyond the head with a further Via1 array, kept 0.29 um
    # clear of the generator's cuts, and one Via2 array over bar and pad.
    set pad_reach 5.6
    set via1_start 3.565
    set head_cuts(via1) [expr {9 + [route::fill via1 3.7 [expr {$pad_reach - 0.1 - $via1_start}]]}]
    set head_cuts(via2) [route::fill via2 3.7 [expr {$pad_reach - 0.1 - 3.08}]]

    for {set index 0} {$index <= $last} {incr index} {
        set x [expr {2.6 + 5.0 * $index}]
        place $load $x $row_y
        set kind [lindex $order $index]

        # top heads to the vdd rail, and the R_CS bottom heads to cs_out
        set ends {1}
        if {$kind eq "cs"} {
            lappend ends -1
        }
        foreach end $ends {
            set head [expr {$row_y + $end * 3.035}]
            set edge [expr {$row_y + $end * $pad_reach}]
            rect m1 [expr {$x - 1.98}] [expr {min($head, $edge)}] [expr {$x + 1.98}] [expr {max($head, $edge)}]
            rect m2 [expr {$x - 1.93}] [expr {min($head, $edge)}] [expr {$x + 1.93}] [expr {max($head, $edge)}]
            set a [expr {$row_y + $end * $via1_start}]
            set b [expr {$row_y + $end * ($pad_reach - 0.1)}]
            rect via1 [expr {$x - 1.85}] [expr {min($a, $b)}] [expr {$x + 1.85}] [expr {max($a, $b)}]
            set a [expr {$row_y + $end * 3.08}]
            rect via2 [expr {$x - 1.85}] [expr {min($a, $b)}] [expr {$x + 1.85}] [expr {max($a, $b)}]
        }
        switch $kind {
            cg {
                set cg_x $x
            }
            dummy {
                # both ends on vdd, strapped on the outer side
                if {$index == 0} {
                    set strap_x [expr {$x - 1.93}]
                } else {
                    set strap_x [expr {$x + 1.13}]
                }
                rect m2 $strap_x [expr {$row_y - 3.365}] [expr {$strap_x + 0.8}] [expr {$row_y + 3.365}]
            }
        }
    }

    # vdd rail over the top heads, fed along the top edge
    set rail_low [expr {$row_y + 2.9}]
    set rail_high [expr {$row_y + 10.9}]
    rect m3 0 $rail_low $width $rail_high
    pin vdd m3 0 $rail_low $width $rail_high
    route::wire vdd_load m3 $width [expr {$rail_high - $row_y - ($pad_reach + 3.08) / 2.0}]
    set heads [expr {$cs_count + 1}]
    route::cuts vdd_load via2 [expr {$heads * $head_cuts(via2)}]
    route::wire vdd_load m2 [expr {$heads * 3.86}] 0.5
    route::cuts vdd_load via1 [expr {$heads * $head_cuts(via1)}]

    # cs_out: a Metal3 pad under each R_CS head, all joined by one Metal4
    # band across the row, which passes over the cg_out drop. The pin comes
    # down from the band left of R_CG, clear of the cg_out rise.
    set band_low [expr {$row_y - 7.0}]
    set band_high [expr {$row_y - 2.9}]
    set far_x [expr {2.6 + 5.0 * ($last - 1)}]
    rect m4 5.6 $band_low [expr {$far_x + 2.0}] $band_high
    foreach index [lsearch -all $order cs] {
        set x [expr {2.6 + 5.0 * $index}]
        rect m3 [expr {$x - 1.93}] $band_low [expr {$x + 1.93}] $band_high
        rect via3 [expr {$x - 1.85}] [expr {$band_low + 0.1}] [expr {$x + 1.85}] [expr {$band_high - 0.1}]
    }
    set pad_cuts [route::fill via3 3.7 [expr {$band_high - $band_low - 0.2}]]
    set pin_x0 13.0
    set pin_x1 19.0
    rect m4 $pin_x0 0 $pin_x1 $band_low
    pin cs_out m4 $pin_x0 0 $pin_x1 0.6

    # cs_out from the pin to the R_CS heads, along the band to the far
    # units, which is the longest way
    route::wire cs_out_stage m4 [expr {$pin_x1 - $pin_x0}] $band_low
    # the band right of the pin feeds the three R_CS units beyond R_CG
    route::wire cs_out_stage m4 [expr {$band_high - $band_low}] [expr {$far_x - $pin_x1}] 1 0.5
    route::cuts cs_out_stage via3 [expr {$cs_count * $pad_cuts}]
    route::cuts cs_out_stage via2 [expr {$cs_count * $head_cuts(via2)}]
    route::wire cs_out_stage m2 [expr {$cs_count * 3.86}] 0.5
    route::cuts cs_out_stage via1 [expr {$cs_count * $head_cuts(via1)}]

    # cg_out drops on Metal2 under the Metal4 band
    set drop_top [expr {$row_y - 2.995}]
    rect m2 [expr {$cg_x - 0.8}] 1.0 [expr {$cg_x + 0.8}] $drop_top
    rect via2 [expr {$cg_x - 0.7}] 1.2 [expr {$cg_x + 0.7}] 2.8
    rect m3 [expr {$cg_x - 1.25}] 0 [expr {$cg_x + 1.25}] 3.0
    pin cg_out m3 [expr {$cg_x - 1.25}] 0 [expr {$cg_x + 1.25}] 0.6
    route::wire cg_out_stage m3 2.5 2.0
    route::cuts cg_out_stage via2 [route::fill via2 1.4 1.6]
    route::wire cg_out_stage m2 1.6 [expr {$drop_top - 2.0}]
    route::cuts cg_out_stage via1 9
}

proc draw_cg_stage {} {
    cg_layout::stage
}

proc draw_load_row {} {
    cg_layout::load_row
}
