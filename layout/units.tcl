# Device units shared by the stages: each is generated once and placed as instances
proc core_unit {kind} {
    global core_units
    if {[info exists core_units($kind)]} {
        return $core_units($kind)
    }
    # "cellname list self" can name a stale cell after another generator has
    # run, so return to the cell in the window instead.
    set here [cellname list window]
    load core_unit_$kind
    box 0 0 0 0
    switch $kind {
        rf   { set name [magic::gencell sg13g2::sg13_lv_nmos rf_dev w 2 l 0.13 nf 5 guard 0 conn_gates 1] }
        tail { set name [magic::gencell sg13g2::sg13_lv_nmos tail_dev w 2 l 0.26 nf 10 guard 0 conn_gates 1] }
    }
    load $here
    set core_units($kind) [lindex [cellname list children core_unit_$kind] 0]
    return $core_units($kind)
}
