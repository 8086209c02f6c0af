# LNA core: CS stage, CG stage, load row and buffer, with the substrate ring,
# the NWell guard, the pin frame and the wiring between them. Run by make
# layout from build/layout/.
set here [file dirname [file normalize [info script]]]
source $here/units.tcl
source $here/routes.tcl
source $here/cg_stage.tcl
source $here/cs_stage.tcl
source $here/buffer_stage.tcl

namespace eval core {}

proc core::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc core::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc core::place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# A via array between two metal levels over a rectangle, with the metal pads
proc core::vias {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Metals low to high over one rectangle and the via arrays between them. The
# cut region keeps each via's enclosure: 0.06 um for Via1 to Via4, 0.42 um of
# TopMetal1 around TopVia1 and 0.5 um around TopVia2. With a route name the
# cuts are entered in the route book.
proc core::stack {low high x1 y1 x2 y2 {route ""}} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.42 : ($level == 6 ? 0.5 : 0.06)}]
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        rect via$level $a $b $c $d
        if {$route ne ""} {
            route::cuts $route via$level [route::fill via$level [expr {$c - $a}] [expr {$d - $b}]]
        }
    }
}

# Each stage is drawn into a cell of its own before the top is opened.
proc core::stage {cell proc} {
    load $cell
    $proc
    save $cell
}

core::stage cs_stage draw_cs_stage
core::stage cg_stage draw_cg_stage
core::stage load_row draw_load_row
core::stage buffer_stage draw_buffer_stage

load lna_core

# Floor plan: lower-left corners of the cells (um). The CG stage sits over the
# CS stage, the load row beside the CG output, and the buffer under the load
# row at the right edge, as high as the load row leaves it, so that cg_out
# drops only 30 um to the buffer's inp.
set buffer_x 140.0
set buffer_y 78.0
core::place cs_stage 0 0
core::place cg_stage 44 71
core::place load_row 100 136
core::place buffer_stage $buffer_x $buffer_y

set left -14.0
set bottom -8.0
set right 256.0
set top 166.0

# substrate ring (ptap, 1 um wide, on vss)
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 1.0}] \
                           $left [expr {$top - 1.0}] $right $top \
                           $left $bottom [expr {$left + 1.0}] $top \
                           [expr {$right - 1.0}] $bottom $right $top] {
    core::rect psd $x1 $y1 $x2 $y2
    core::rect m1 $x1 $y1 $x2 $y2
    core::rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# NWell guard on vdd inside the ring, around every device of the core
set gx1 [expr {$left + 2.5}]
set gy1 [expr {$bottom + 2.5}]
set gx2 [expr {$right - 2.5}]
set gy2 [expr {$top - 2.5}]
foreach {x1 y1 x2 y2} [list $gx1 $gy1 $gx2 [expr {$gy1 + 2.5}] \
                           $gx1 [expr {$gy2 - 2.5}] $gx2 $gy2 \
                           $gx1 $gy1 [expr {$gx1 + 2.5}] $gy2 \
                           [expr {$gx2 - 2.5}] $gy1 $gx2 $gy2] {
    core::rect nwell $x1 $y1 $x2 $y2
    core::rect nsd [expr {$x1 + 0.75}] [expr {$y1 + 0.75}] [expr {$x2 - 0.75}] [expr {$y2 - 0.75}]
    core::rect m1 [expr {$x1 + 0.75}] [expr {$y1 + 0.75}] [expr {$x2 - 0.75}] [expr {$y2 - 0.75}]
    core::rect nsc [expr {$x1 + 1.0}] [expr {$y1 + 1.0}] [expr {$x2 - 1.0}] [expr {$y2 - 1.0}]
}

# vss: Metal3 straps over the ring at the left, bottom and right, joined to
# the stage rails, with via arrays down to the ring
core::rect m3 $left $bottom [expr {$left + 4.0}] $top
core::rect m3 $left $bottom $right [expr {$bottom + 4.0}]
core::rect m3 [expr {$right - 4.0}] $bottom $right 112.0
core::rect m3 $left 0 0 8.0
core::rect m3 $left 71.0 44.0 77.0
core::vias 1 3 [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$left + 0.8}] [expr {$top - 0.2}]
foreach {x1 x2} [list [expr {$left + 0.2}] 91.0 115.0 [expr {$right - 0.2}]] {
    core::vias 1 3 $x1 [expr {$bottom + 0.2}] $x2 [expr {$bottom + 0.8}]
}
core::vias 1 3 [expr {$right - 0.8}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] 111.8

# CS return: straight down from the stage's rail to its pin on the strap
core::rect m3 63.0 [expr {$bottom + 4.0}] 91.6 0.0
route::wire vss_top_cs m3 28.6 4.0
core::pin vss m3 63.0 $bottom 91.6 [expr {$bottom + 1.0}]

# buffer return: its right-hand spine (cell y 0 to 22.45) across the guard to
# the strap and a pin at the right edge
set spine_high [expr {$buffer_y + 22.45}]
core::rect m3 [expr {$buffer_x + 109.0}] $buffer_y $right $spine_high
route::wire vss_top_buffer m3 22.45 [expr {$right - $buffer_x - 110.0}]
core::pin vss m3 [expr {$right - 1.0}] $buffer_y $right $spine_high

# rfin: ground-signal-ground on TopMetal2 at the left edge, level with the CG
# stage. The feed runs over the CG stage's TopMetal1 input and drops onto it
# through TopVia2; a narrow branch takes it down to the CS stage's coupling
# capacitor, which carries only its displacement current.
set rfin_low 125.0
set rfin_high 139.0
core::rect m7 $left $rfin_low 72.0 $rfin_high
route::wire rfin_feed m7 [expr {$rfin_high - $rfin_low}] [expr {-2.0 - $left}]
route::wire rfin_top_cg m7 [expr {$rfin_high - $rfin_low}] [expr {44.0 + 2.0}]
core::rect via6 44.5 125.2 71.75 138.65
route::cuts rfin_top_cg via6 [route::fill via6 [expr {71.75 - 44.5}] [expr {138.65 - 125.2}]]
core::rect m7 -4.0 30.0 0.0 $rfin_low
core::rect m7 -4.0 30.0 3.4 46.0
core::rect via6 0.5 30.5 2.9 45.5
route::wire rfin_top_cs m7 4.0 [expr {$rfin_low - 46.0}]
route::wire rfin_top_cs m7 16.0 7.4
route::cuts rfin_top_cs via6 [route::fill via6 2.4 15.0]
core::pin rfin m7 $left $rfin_low [expr {$left + 1.0}] $rfin_high
foreach {low high} {113.0 119.0 145.0 151.0} {
    core::stack 3 7 $left $low [expr {$left + 4.0}] $high
    core::pin vss m7 $left $low [expr {$left + 1.0}] $high
}

# cg_out: CG drain to R_CG in the load row, and down to the buffer's inp
set inp_low [expr {$buffer_y + 23.7}]
set inp_high [expr {$buffer_y + 25.16}]
core::rect m3 95.4 131.07 128.0 133.07
core::rect m3 121.35 131.07 123.85 136.6
core::rect m3 126.0 $inp_low 128.0 133.07
core::rect m3 126.0 $inp_low [expr {$buffer_x + 0.6}] $inp_high
route::wire cg_out_top m3 2.0 [expr {122.6 - 96.0}]
route::wire cg_out_top m3 2.5 [expr {136.0 - 133.07}]

# cs_out: right from the CS stage, up a Metal4 and Metal5 trunk to the R_CS
# band of the load row, with the buffer's inn tapped off the trunk
core::rect m4 95.0 38.0 119.0 43.0
core::rect m4 96.0 37.0 119.0 43.0
core::rect m4 112.0 38.0 119.0 136.6
core::rect m5 112.0 38.0 119.0 133.6
core::rect via4 112.06 38.06 118.94 42.94
core::rect via4 112.06 128.7 118.94 133.54
route::wire cs_out_top m4 6.0 [expr {112.0 - 96.0}]
route::wire cs_out_top m4 7.0 [expr {136.0 - 40.5}] 2
route::cuts cs_out_top via4 [route::fill via4 6.88 4.84]
set inn_low [expr {$buffer_y + 8.0}]
set inn_high [expr {$buffer_y + 9.46}]
core::rect m4 119.0 $inn_low 139.4 $inn_high
core::vias 3 4 137.4 $inn_low 139.4 $inn_high
core::rect m3 137.4 $inn_low [expr {$buffer_x + 0.6}] $inn_high

# vdd: a TopMetal1 strap along the top edge over the load row's rail, and a
# TopMetal1 drop onto the buffer's two vdd straps (cell x 65.8 to 105.43 at
# its top edge). The guard is tied to the load row's rail on Metal3.
core::rect m6 100.0 151.0 247.5 $top
core::stack 3 6 100.2 151.1 145.0 158.7 vdd_top_load
set rail_low [expr {$buffer_y + 50.0}]
set rail_high [expr {$buffer_y + 56.9}]
# the two stacks sit side by side, so their cuts are booked as one array
core::stack 3 6 [expr {$buffer_x + 66.5}] $rail_low [expr {$buffer_x + 88.2}] $rail_high
core::stack 3 6 [expr {$buffer_x + 90.5}] $rail_low [expr {$buffer_x + 104.7}] $rail_high
foreach level {3 4 5} {
    set inset [expr {$level == 5 ? 0.42 : 0.06}]
    set height [expr {$rail_high - $rail_low - 2 * $inset}]
    route::cuts vdd_top_buffer via$level [expr {[route::fill via$level [expr {88.2 - 66.5 - 2 * $inset}] $height] \
        + [route::fill via$level [expr {104.7 - 90.5 - 2 * $inset}] $height]}]
}
# two drops with a slit between, because TopMetal1 wider than 30 um needs one
core::rect m6 [expr {$buffer_x + 66.5}] $rail_low [expr {$buffer_x + 84.5}] 151.0
core::rect m6 [expr {$buffer_x + 86.5}] $rail_low [expr {$buffer_x + 104.7}] 151.0
route::wire vdd_top_buffer m6 18.0 [expr {151.0 - $rail_high}] 2
core::pin vdd m6 100.0 [expr {$top - 1.0}] 247.5 $top
core::rect m3 100.2 158.9 145.0 [expr {$gy2 - 0.75}]
core::stack 1 3 100.2 [expr {$gy2 - 1.75}] 145.0 [expr {$gy2 - 0.75}]

# outputs to the right edge on Metal4 as a pair between vss pieces, with the
# buffer's thin shield between them carried along; the vss pieces drop onto
# the strap
foreach {name low high} {outn 24.155 25.605 outp 27.595 29.045} {
    set y1 [expr {$buffer_y + $low}]
    set y2 [expr {$buffer_y + $high}]
    core::rect m4 [expr {$buffer_x + 109.4}] $y1 $right $y2
    route::wire ${name}_top m4 [expr {$high - $low}] [expr {$right - $buffer_x - 110.0}]
    core::pin $name m4 [expr {$right - 1.0}] $y1 $right $y2
}
core::rect m4 [expr {$buffer_x + 109.4}] [expr {$buffer_y + 26.45}] $right [expr {$buffer_y + 26.75}]
foreach {low high} {21.2 23.355 29.845 32.1} {
    set y1 [expr {$buffer_y + $low}]
    set y2 [expr {$buffer_y + $high}]
    core::rect m4 [expr {$buffer_x + 109.4}] $y1 $right $y2
    core::vias 3 4 [expr {$right - 3.8}] $y1 [expr {$right - 0.2}] $y2
    core::pin vss m4 [expr {$right - 1.0}] $y1 $right $y2
}

# Bias and monitor pins on the bottom edge, on Metal2 under the vss strap:
# the six bias pins together, a vss pin, then the three monitor pins.
# Horizontal runs are on Metal4 below the stages, the monitors' apart from
# the bias lines.
proc core::drop {x top_y} {
    core::rect m2 $x -8.0 [expr {$x + 0.6}] $top_y
}

proc core::corner {x y} {
    core::vias 2 4 $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
}

foreach {name x1 x2} {vb_cs 92.2 92.8 vb_cas 93.4 94.0} {
    core::rect m3 $x1 -2.6 $x2 0.5
    core::vias 2 3 $x1 -2.6 $x2 -2.0
    core::drop $x1 -2.0
    core::pin $name m2 $x1 $bottom $x2 [expr {$bottom + 0.6}]
}

# The CG stage's pins leave under the stage on Metal3, one level each, and
# turn down on Metal2 beside the CS stage.
foreach {name x1 level down_x} {vb_cg 90.3 67.7 99.8 cg_dc 92.3 68.6 101.2 mon_cg 94.3 69.7 110.0} {
    set x2 [expr {$x1 + 0.6}]
    core::rect m3 $x1 $level $x2 71.3
    core::rect m3 $x1 $level [expr {$down_x + 0.6}] [expr {$level + 0.4}]
    core::vias 2 3 $down_x $level [expr {$down_x + 0.6}] [expr {$level + 0.6}]
    core::drop $down_x [expr {$level + 0.6}]
    core::pin $name m2 $down_x $bottom [expr {$down_x + 0.6}] [expr {$bottom + 0.6}]
}

# The buffer's bias pins turn left on Metal4 to join the group.
foreach {name cell_x1 level down_x} {vb_fol 14.7 -2.4 102.6 vb_tail 17.5 -1.2 104.0} {
    set pin_x1 [expr {$buffer_x + $cell_x1}]
    set pin_x2 [expr {$pin_x1 + 0.6}]
    core::rect m2 $pin_x1 $level $pin_x2 [expr {$buffer_y + 0.6}]
    core::vias 2 4 $pin_x1 $level $pin_x2 [expr {$level + 0.6}]
    core::rect m4 $down_x $level $pin_x2 [expr {$level + 0.6}]
    core::corner $down_x $level
    core::drop $down_x $level
    core::pin $name m2 $down_x $bottom [expr {$down_x + 0.6}] [expr {$bottom + 0.6}]
}

core::vias 2 3 106.0 [expr {$bottom + 0.2}] 107.0 [expr {$bottom + 3.8}]
core::pin vss m2 106.0 $bottom 107.0 [expr {$bottom + 0.6}]

# mon_cs runs on Metal4 below the bias runs, mon_buf above them
core::rect m3 95.2 -3.5 95.8 0.5
core::vias 3 4 95.2 -3.5 95.8 -2.9
core::rect m4 95.2 -3.5 109.0 -2.9
core::corner 108.4 -3.5
core::drop 108.4 -3.5
core::pin mon_cs m2 108.4 $bottom 109.0 [expr {$bottom + 0.6}]

set mon_x1 [expr {$buffer_x + 0.7}]
core::rect m2 $mon_x1 4.0 [expr {$mon_x1 + 0.6}] [expr {$buffer_y + 0.6}]
core::vias 2 4 $mon_x1 4.0 [expr {$mon_x1 + 0.6}] 4.6
core::rect m4 111.6 4.0 [expr {$mon_x1 + 0.6}] 4.6
core::corner 111.6 4.0
core::drop 111.6 4.0
core::pin mon_buf m2 111.6 $bottom 112.2 [expr {$bottom + 0.6}]

# Cascode gate decoupling C2 of the CS stage: four 27.5 um units below the
# buffer, top plates on TopMetal1 from the stage's cas_gate pin, bottom plates
# down to the vss strap
load core_c2
box 0 0 0 0
magic::gencell sg13g2::cap_cmim c2 w 27.5 l 27.5 nx 2 ny 2 guard 0
load lna_core
set c2_cell [lindex [cellname list children core_c2] 0]
set c2_x 195.0
set c2_y 31.0
core::place $c2_cell $c2_x $c2_y
core::rect m6 96.0 46.8 [expr {$c2_x - 27.0}] 51.2
foreach y [list [expr {$c2_y - 14.0}] [expr {$c2_y + 14.0}]] {
    core::rect m6 [expr {$c2_x - 1.5}] [expr {$y - 2.0}] [expr {$c2_x + 1.5}] [expr {$y + 2.0}]
}
core::rect m5 [expr {$c2_x - 0.3}] [expr {$c2_y + 2.0}] [expr {$c2_x + 0.3}] [expr {$c2_y + 4.0}]
core::rect m5 [expr {$c2_x - 25.0}] [expr {$bottom + 0.2}] [expr {$c2_x - 5.0}] [expr {$c2_y - 28.0}]
core::stack 3 5 [expr {$c2_x - 25.0}] [expr {$bottom + 0.2}] [expr {$c2_x - 5.0}] [expr {$bottom + 3.8}]

route::write lna_core_routes.spice lna_core_routes.txt

save lna_core
gds write lna_core_magic.gds
quit -noprompt
