# LNA core: CS stage, CG stage, load row and buffer, with the substrate ring
# and the wiring between them. Run by make layout from build/layout/.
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
# CS stage, the load row beside the CG output, and the buffer's inp pin level
# with cg_out, so the high-impedance cg_out runs straight.
core::place cs_stage 0 0
core::place cg_stage 44 71
core::place load_row 100 136
core::place buffer_stage 146 66

# core outline and substrate ring (ptap, 1 um wide, on vss)
set left -14.0
set bottom -8.0
set right 256.0
set top 166.0
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 1.0}] \
                           $left [expr {$top - 1.0}] $right $top \
                           $left $bottom [expr {$left + 1.0}] $top \
                           [expr {$right - 1.0}] $bottom $right $top] {
    core::rect psd $x1 $y1 $x2 $y2
    core::rect m1 $x1 $y1 $x2 $y2
    core::rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# vss: straps on Metal3 over the ring at the left, bottom and right, joined
# to the stage rails, with via arrays down to the ring
core::rect m3 $left $bottom [expr {$left + 4.0}] 77.0
core::rect m3 $left $bottom $right [expr {$bottom + 4.0}]
core::rect m3 [expr {$right - 4.0}] $bottom $right 74.0
core::rect m3 $left 0 0 8.0
core::rect m3 $left 71.0 44.0 77.0
core::rect m3 247.0 66.0 $right 74.0
core::vias 1 3 [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$left + 0.8}] 76.0
# the bottom side's vias stop short of the pins that cross it on Metal2
foreach {x1 x2} [list [expr {$left + 0.2}] 91.0 105.0 145.0 155.0 [expr {$right - 0.2}]] {
    core::vias 1 3 $x1 [expr {$bottom + 0.2}] $x2 [expr {$bottom + 0.8}]
}
core::vias 1 3 [expr {$right - 0.8}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] 73.0
core::pin vss m3 0 $bottom 10.0 [expr {$bottom + 4.0}]

# rfin: the port on Metal4 at the left edge, a trunk to both stages
core::rect m4 -5.0 40.0 -2.0 133.5
core::rect m4 $left 85.0 -2.0 88.0
core::rect m3 -5.0 40.0 1.64 42.0
core::rect m3 -5.0 130.5 44.6 133.5
core::vias 3 4 -4.8 40.0 -2.2 42.0
core::vias 3 4 -4.8 130.7 -2.2 133.3
core::pin rfin m4 $left 85.0 [expr {$left + 1.0}] 88.0

# cg_out: CG drain to the buffer's inp, with a rise into R_CG in the load row
core::rect m3 95.4 131.07 147.0 133.07
core::rect m3 121.35 131.07 123.85 137.0

# cs_out: right from the CS stage, up on Metal4 to R_CS, across to the
# buffer's inn
core::rect m3 95.0 38.3 112.6 41.3
core::rect m4 109.6 38.3 112.6 141.0
core::vias 3 4 109.8 38.5 112.4 41.1
core::vias 3 4 109.8 137.5 112.4 140.8
core::rect m4 109.6 93.5 145.8 95.5
core::rect m3 143.0 93.5 147.0 95.5
core::vias 3 4 143.2 93.5 145.8 95.5

# vdd: the load row's rail to the buffer's, and a tab to the top edge
core::rect m3 140.0 150.9 146.5 156.5
core::rect m3 110.0 156.0 130.0 $top
core::pin vdd m3 110.0 [expr {$top - 1.0}] 130.0 $top

# outputs to the right edge
core::rect m3 247.0 114.1 $right 117.3
core::rect m3 247.0 109.3 $right 112.5
core::pin outp m3 [expr {$right - 1.0}] 114.1 $right 117.3
core::pin outn m3 [expr {$right - 1.0}] 109.3 $right 112.5

# bias and monitor pins to the bottom edge on Metal2, under the vss strap.
# The CS stage's pins drop straight down and change layer below the stage.
foreach {name x1 x2} {vb_cs 92.2 92.8 vb_cas 93.4 94.0 mon_cs 94.7 95.3} {
    core::rect m3 $x1 -2.6 $x2 0.5
    core::vias 2 3 $x1 -2.6 $x2 -1.8
    core::rect m2 $x1 $bottom $x2 -1.8
    core::pin $name m2 $x1 $bottom $x2 [expr {$bottom + 0.6}]
}

# The CG stage's pins leave under the stage on Metal3 and turn down on
# Metal2 beside the CS stage.
foreach {name x1 x2 level down_x} {cg_dc 94.3 94.9 69.4 102.6 mon_cg 92.3 92.9 68.6 101.2 vb_cg 90.3 90.9 67.8 99.8} {
    core::rect m3 $x1 $level $x2 71.3
    core::rect m3 $x1 $level [expr {$down_x + 0.6}] [expr {$level + 0.4}]
    core::vias 2 3 $down_x $level [expr {$down_x + 0.6}] [expr {$level + 0.4}]
    core::rect m2 $down_x $bottom [expr {$down_x + 0.6}] [expr {$level + 0.4}]
    core::pin $name m2 $down_x $bottom [expr {$down_x + 0.6}] [expr {$bottom + 0.6}]
}

# The buffer's pins drop from its lower-left corner.
foreach {name x1 x2} {mon_buf 146.5 147.5 vb_fol 148.56 149.56 vb_tail 152.0 153.0} {
    core::vias 2 3 $x1 66.0 $x2 66.8
    core::rect m2 $x1 $bottom $x2 66.8
    core::pin $name m2 $x1 $bottom $x2 [expr {$bottom + 0.6}]
}

save lna_core
gds write lna_core_magic.gds
quit -noprompt
