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
proc cg_layout::cg_device {x0 y0} {
    set unit [core_unit rf]
    set ring_width 17.95
    set ring_height 14.14
    set first_column [expr {$x0 + 2.6}]

    # units
    foreach row_y {4.4 9.74} {
        for {set index 0} {$index < 5} {incr index} {
            set x [expr {$first_column + 1.275 + 2.55 * $index}]
            if {$index % 2} {
                place $unit $x [expr {$y0 + $row_y}] h
            } else {
                place $unit $x [expr {$y0 + $row_y}]
            }
        }
    }

    # gate strips out to the bars at both ends
    foreach row_y {4.4 9.74} {
        foreach side {1 -1} {
            set y1 [expr {$y0 + $row_y + $side * 1.12}]
            set y2 [expr {$y0 + $row_y + $side * 1.32}]
            rect m2 [expr {$x0 + 1.3}] $y1 [expr {$x0 + 16.65}] $y2
        }
    }
    rect m2 [expr {$x0 + 1.3}] [expr {$y0 + 3.08}] [expr {$x0 + 2.1}] [expr {$y0 + 11.06}]
    rect m2 [expr {$x0 + 15.85}] [expr {$y0 + 3.08}] [expr {$x0 + 16.65}] [expr {$y0 + 11.06}]

    # source and drain fingers on Metal3
    # Each column is tapped only on the half towards its own bus, drains
    # towards the bus between the rows and sources towards the outer buses,
    # so source and drain metal never run side by side above Metal1.  The
    # via rows sit where the generator's default vias would be.
    for {set column 0} {$column <= 25} {incr column} {
        set x [expr {$first_column + 0.51 * $column}]
        set drain [expr {$column % 2 == 0}]
        foreach {row_y toward_drain_bus bus_edge_drain bus_edge_source} {
            4.4  1 7.07 2.0
            9.74 -1 7.07 12.1
        } {
            set yc [expr {$y0 + $row_y}]
            if {$drain} {
                set side $toward_drain_bus
                set bus_edge [expr {$y0 + $bus_edge_drain}]
            } else {
                set side [expr {-$toward_drain_bus}]
                set bus_edge [expr {$y0 + $bus_edge_source}]
            }
            set via_low [expr {min($yc + $side * 0.105, $yc + $side * 0.715)}]
            set via_high [expr {max($yc + $side * 0.105, $yc + $side * 0.715)}]
            set pad_low [expr {min($yc + $side * 0.06, $yc + $side * 0.77)}]
            set pad_high [expr {max($yc + $side * 0.06, $yc + $side * 0.77)}]
            set start [expr {$yc + $side * 0.055}]
            rect m2 [expr {$x - 0.12}] $pad_low [expr {$x + 0.12}] $pad_high
            rect via1 [expr {$x - 0.1}] $via_low [expr {$x + 0.1}] $via_high
            rect via2 [expr {$x - 0.1}] $via_low [expr {$x + 0.1}] $via_high
            rect m3 [expr {$x - 0.11}] [expr {min($start, $bus_edge)}] [expr {$x + 0.11}] [expr {max($start, $bus_edge)}]
        }
    }

    # source buses and the spine that joins them
    rect m3 [expr {$x0 - 2.4}] [expr {$y0 + 1.0}] [expr {$x0 + 15.6}] [expr {$y0 + 3.0}]
    rect m3 [expr {$x0 - 2.4}] [expr {$y0 + 11.14}] [expr {$x0 + 15.6}] [expr {$y0 + 13.14}]
    rect m3 [expr {$x0 - 2.4}] [expr {$y0 + 1.0}] [expr {$x0 - 0.4}] [expr {$y0 + 13.14}]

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

    # ring tap down to the capacitor's bottom plate on Metal5
    rect m1 [expr {$x0 + 5.0}] [expr {$y0 - 2.0}] [expr {$x0 + 12.0}] [expr {$y0 + 0.5}]
    stack 1 5 [expr {$x0 + 5.3}] [expr {$y0 - 1.7}] [expr {$x0 + 11.7}] [expr {$y0 - 0.3}]
}

# Cell cg_stage: CG device, gate feed R2, gate decoupling C1 (2 x 2 units of
# 20 um), monitor tap R3 and DC sense R4
proc cg_layout::stage {} {
    set feed [device feed sg13g2::rppd w 0.5 l 9 bar 0 guard 0]
    set tap [device tap sg13g2::rppd w 0.5 l 38 bar 0 guard 0]
    set decap [device decap sg13g2::cap_cmim w 20 l 20 guard 0]

    set width 52.0
    set device_x 29.15
    set device_y 54.0
    set out_low [expr {$device_y + 6.07}]
    set out_high [expr {$device_y + 8.07}]
    set out_y [expr {($out_low + $out_high) / 2.0}]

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
    rect m5 [expr {$device_x + 5.0}] 51.0 [expr {$device_x + 12.0}] [expr {$device_y - 0.24}]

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

    # R3 monitor tap and R4 DC sense, hung from the cg_out wire
    set tap_y [expr {$out_y - 19.24}]
    foreach {name tap_x} {mon_cg 48.6 cg_dc 50.6} {
        place $tap $tap_x $tap_y
        set head_y [expr {$tap_y - 19.24}]
        foreach y [list $out_y $head_y] {
            rect m2 [expr {$tap_x - 0.3}] [expr {$y - 0.3}] [expr {$tap_x + 0.3}] [expr {$y + 0.3}]
            rect via2 [expr {$tap_x - 0.1}] [expr {$y - 0.1}] [expr {$tap_x + 0.1}] [expr {$y + 0.1}]
        }
        rect m3 [expr {$tap_x - 0.3}] 0 [expr {$tap_x + 0.3}] [expr {$head_y + 0.25}]
        pin $name m3 [expr {$tap_x - 0.3}] 0 [expr {$tap_x + 0.3}] 0.6
    }

    # cg_out from the drain bus to the right edge
    rect m3 [expr {$device_x + 2.3}] $out_low $width $out_high
    pin cg_out m3 [expr {$width - 0.6}] $out_low $width $out_high

    # rfin from the left edge to the source spine
    rect m3 0 59.5 [expr {$device_x - 1.0}] 62.5
    pin rfin m3 0 59.5 0.6 62.5

    # vss rail, clear of the pins at the bottom right
    rect m3 0 0 45.5 6.0
    pin vss m3 0 0 45.5 6.0
}

# Cell load_row: R_CG and the five units of R_CS interleaved, with a dummy
# at each end (D S S S G S S D)
proc cg_layout::load_row {} {
    set load [device load sg13g2::rppd w 4 l 5.88 bar 0 guard 0]
    set width 40.2
    set row_y 12.0
    set order {dummy cs cs cs cg cs cs dummy}

    for {set index 0} {$index < 8} {incr index} {
        set x [expr {2.6 + 5.0 * $index}]
        place $load $x $row_y
        set kind [lindex $order $index]

        # top heads to the vdd rail
        rect via2 [expr {$x - 1.85}] [expr {$row_y + 3.08}] [expr {$x + 1.85}] [expr {$row_y + 3.28}]
        switch $kind {
            cs {
                rect via2 [expr {$x - 1.85}] [expr {$row_y - 3.28}] [expr {$x + 1.85}] [expr {$row_y - 3.08}]
            }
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

    # vdd rail over the top heads
    rect m3 0 [expr {$row_y + 2.9}] $width [expr {$row_y + 10.9}]
    pin vdd m3 0 [expr {$row_y + 2.9}] $width [expr {$row_y + 10.9}]

    # cs_out: a band on each side of R_CG, joined on Metal4 across it
    set band_low [expr {$row_y - 7.0}]
    set band_high [expr {$row_y - 2.9}]
    rect m3 5.6 $band_low [expr {$cg_x - 3.0}] $band_high
    rect m3 [expr {$cg_x + 3.0}] $band_low 34.6 $band_high
    rect m4 [expr {$cg_x - 5.0}] $band_low [expr {$cg_x + 5.0}] [expr {$band_low + 2.5}]
    rect via3 [expr {$cg_x - 4.8}] [expr {$band_low + 0.2}] [expr {$cg_x - 3.2}] [expr {$band_low + 2.3}]
    rect via3 [expr {$cg_x + 3.2}] [expr {$band_low + 0.2}] [expr {$cg_x + 4.8}] [expr {$band_low + 2.3}]
    rect m3 9.6 0 15.6 [expr {$band_low + 0.5}]
    pin cs_out m3 9.6 0 15.6 0.6

    # cg_out drops on Metal2 under the Metal4 bridge
    rect m2 [expr {$cg_x - 0.8}] 1.0 [expr {$cg_x + 0.8}] [expr {$row_y - 2.995}]
    rect via2 [expr {$cg_x - 0.7}] 1.2 [expr {$cg_x + 0.7}] 2.8
    rect m3 [expr {$cg_x - 1.25}] 0 [expr {$cg_x + 1.25}] 3.0
    pin cg_out m3 [expr {$cg_x - 1.25}] 0 [expr {$cg_x + 1.25}] 0.6
}

proc draw_cg_stage {} {
    cg_layout::stage
}

proc draw_load_row {} {
    cg_layout::load_row
}
