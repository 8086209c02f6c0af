# Route book of the core: each script that draws a wire carrying RF or DC
# current on rfin, cg_out, cs_out, the outputs or a supply return enters its
# pieces here, as it draws them, and lna_core.tcl writes the sums.
#
# Sheet and cut resistances are the targets of the kit's process
# specification (sections 2.13 and 2.14, at 27 C); the maxima are kept for
# the drop at slow_hot. Current limits are its section 2.15 (11 years at
# 105 C): mA per um of width for wires, mA per cut for contacts and vias.

namespace eval route {
    variable pieces {}
    variable branches {}

    # layer: ohm per square target, maximum; mA/um limit
    variable sheet [dict create \
        m1 {0.110 0.135 1.0} m2 {0.088 0.103 2.0} m3 {0.088 0.103 2.0} \
        m4 {0.088 0.103 2.0} m5 {0.088 0.103 2.0} m6 {0.018 0.021 15.0} \
        m7 {0.011 0.0145 16.0}]

    # cut: ohm target, maximum; mA per cut limit
    variable cut [dict create \
        contact {17.0 22.0 0.3} via1 {9.0 20.0 0.4} via2 {9.0 20.0 0.4} \
        via3 {9.0 20.0 0.4} via4 {9.0 20.0 0.4} via5 {2.2 4.0 1.4} \
        via6 {1.1 2.2 10.0}]
}

# A wire piece of a route: layer (m1 to m7, m6 and m7 being TopMetal1 and 2),
# width and length along the current in um; count of equal pieces in parallel;
# the share of the route's current that the piece (all its parallel copies
# together) carries, for the density and drop tables
proc route::wire {name layer width length {parallel 1} {share 1.0}} {
    variable pieces
    lappend pieces [list $name wire $layer $width $length $parallel $share]
}

# The cuts of one via array in a route's path
proc route::cuts {name layer count {share 1.0}} {
    variable pieces
    if {$count < 1} {
        error "route $name: a via array of $layer with no cut"
    }
    lappend pieces [list $name cuts $layer $count 0 1 $share]
}

# Cut count of a via region as the kit's GDS output fills it (squares-grid of
# its cifout rules): Via1 to Via4 0.19 um cuts at 0.22 um, or at 0.29 um in a
# region of 1.43 um or more each way, TopVia1 0.42 at 0.42 from a 0.1 um
# border, TopVia2 0.9 at 1.06 from 0.5 um
proc route::fill {layer width height} {
    switch $layer {
        via5 { lassign {0.1 0.42 0.42} border size space }
        via6 { lassign {0.5 0.9 1.06} border size space }
        contact { lassign {0.0 0.16 0.18} border size space }
        default {
            set space [expr {min($width, $height) >= 1.43 ? 0.29 : 0.22}]
            lassign [list 0.005 0.19 $space] border size space
        }
    }
    set pitch [expr {$size + $space}]
    set across [expr {int(floor(($width - 2 * $border + $space) / $pitch + 1e-6))}]
    set along [expr {int(floor(($height - 2 * $border + $space) / $pitch + 1e-6))}]
    return [expr {max($across, 0) * max($along, 0)}]
}

# Resistance of one piece (ohm) at the target or maximum column
proc route::piece_ohm {piece column} {
    variable sheet
    variable cut
    lassign $piece name kind layer a b parallel share
    if {$kind eq "wire"} {
        set rho [lindex [dict get $sheet $layer] $column]
        return [expr {$rho * $b / $a / $parallel}]
    }
    return [expr {[lindex [dict get $cut $layer] $column] / double($a)}]
}

# Series resistance of a named route
proc route::ohm {name {column 0}} {
    variable pieces
    set total 0.0
    set found 0
    foreach piece $pieces {
        if {[lindex $piece 0] eq $name} {
            set total [expr {$total + [piece_ohm $piece $column]}]
            incr found
        }
    }
    if {!$found} {
        error "route $name has no piece"
    }
    return $total
}

proc route::parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# The lumped route resistances that the level above the core puts at the
# core's pins. The input's signal and the CG current pass the feed and the CG
# branch, so rfin takes those in series, the worse of its two branches. A
# supply takes the worse of its two stage returns for the whole current.
proc route::branches {column} {
    set feed [ohm rfin_feed $column]
    set cg [expr {[ohm rfin_top_cg $column] + [ohm rfin_cg $column]}]
    set cs [expr {[ohm rfin_top_cs $column] + [ohm rfin_cs $column]}]
    return [list $feed $cg $cs]
}

proc route::lumped {{column 0}} {
    lassign [branches $column] feed cg cs
    set rfin [expr {$feed + max($cg, $cs)}]
    set outp [expr {[ohm outp_top $column] + [ohm outp_stage $column]}]
    set outn [expr {[ohm outn_top $column] + [ohm outn_stage $column]}]
    set vdd [expr {max([ohm vdd_top_load $column] + [ohm vdd_load $column], \
        [ohm vdd_top_buffer $column] + [ohm vdd_buffer $column])}]
    set vss [expr {max([ohm vss_top_cs $column] + [ohm vss_cs $column], \
        [ohm vss_top_buffer $column] + [ohm vss_buffer $column])}]
    return [list rfin $rfin outp $outp outn $outn vdd $vdd vss $vss]
}

# The level above includes the SPICE file; the piece list feeds the
# current-density table of the design notes
proc route::write {spice pieces_file} {
    variable pieces
    set lumped [lumped 0]
    set out [open $spice w]
    puts $out "* Route resistances of the drawn core at the kit's target sheet and cut"
    puts $out "* resistances, written by layout/lna_core.tcl (make layout)"
    foreach {net ohm} $lumped {
        puts $out [format ".param r_route_%s = %.5f" $net $ohm]
    }
    close $out

    set out [open $pieces_file w]
    puts $out "# route kind layer width_or_cuts length parallel ohm_target ohm_max share"
    foreach piece $pieces {
        lassign $piece name kind layer a b parallel share
        puts $out [format "%s %s %s %g %g %d %.5f %.5f %.4f" $name $kind $layer $a $b $parallel \
            [piece_ohm $piece 0] [piece_ohm $piece 1] $share]
    }
    foreach column {0 1} label {target max} {
        foreach {net ohm} [lumped $column] {
            puts $out [format "# lumped %s %s %.5f" $label $net $ohm]
        }
        # from the pin to every rfin terminal shorted together, and to the CG
        # sources alone, as a resistance extraction reads them
        lassign [branches $column] feed cg cs
        puts $out [format "# lumped %s rfin_to_all_terminals %.5f" $label [expr {$feed + [parallel $cg $cs]}]]
        puts $out [format "# lumped %s rfin_to_cg_sources %.5f" $label [expr {$feed + $cg}]]
    }
    close $out
}
