# ------------------------------------------------------------------------------
# route.tcl  vias, via fields and straps between cells
# ------------------------------------------------------------------------------

namespace eval fukumag::route {}

# ==============================================================================
# Single vias
# ==============================================================================

# Side of a square pad that holds both an enclosure and a least area
proc fukumag::route::padside {side area} {
    set least [fukumag::geom::ceilgrid [expr {int(ceil(sqrt(double($area))))}]]
    set side [expr {max($side, $least)}]
    return [expr {$side + $side % 10}]
}

# via2 with its met2 pad grown along x and a met3 pad of least area
proc fukumag::route::via2 {cx cy} {
    set drawn [expr {[fukumag::rules::get via2.1a] + 2 * [fukumag::rules::get via2.4]}]
    set long [expr {[fukumag::rules::get via2.1a] + 2 * [fukumag::rules::get via2.4a]}]
    set long [expr {$long + $long % 10}]
    set pad3 [padside [expr {[fukumag::rules::get via2.1a] + 2 * [fukumag::rules::get m3.4]}] \
        [fukumag::rules::get m3.6]]
    return [list \
        [fukumag::geom::centred via2   $cx $cy $drawn $drawn] \
        [fukumag::geom::centred metal2 $cx $cy $long $drawn] \
        [fukumag::geom::centred metal3 $cx $cy $pad3 $pad3]]
}

# via3 with met3 and met4 pads of least area
proc fukumag::route::via3 {cx cy} {
    set drawn [fukumag::rules::get via3.c]
    set pad3 [padside [expr {[fukumag::rules::get via3.1] + 2 * [fukumag::rules::get via3.5]}] \
        [fukumag::rules::get m3.6]]
    set pad4 [padside [expr {[fukumag::rules::get via3.1] + 2 * [fukumag::rules::get m4.3]}] \
        [fukumag::rules::get m4.4a]]
    return [list \
        [fukumag::geom::centred via3   $cx $cy $drawn $drawn] \
        [fukumag::geom::centred metal3 $cx $cy $pad3 $pad3] \
        [fukumag::geom::centred metal4 $cx $cy $pad4 $pad4]]
}

# ==============================================================================
# Via fields
# ==============================================================================

# Cut size, spacing and the enclosure that Magic keeps inside a drawn contact
proc fukumag::route::cutrule {cut} {
    switch -- $cut {
        via2 {return [list [fukumag::rules::get via2.1a] [fukumag::rules::get via2.2] [fukumag::rules::get via2.4]]}
        via3 {return [list [fukumag::rules::get via3.1] [fukumag::rules::get via3.2] [fukumag::rules::get via3.4]]}
    }
    error "route: no via field of $cut"
}

# Cuts that Magic places in a drawn contact of the given sides
proc fukumag::route::cuts {cut width height} {
    lassign [cutrule $cut] size spacing border
    set pitch [expr {$size + $spacing}]
    set across [expr {($width - 2 * $border + $spacing) / $pitch}]
    set along [expr {($height - 2 * $border + $spacing) / $pitch}]
    return [expr {max(0, $across) * max(0, $along)}]
}

# A contact of cut over the box, inset by margin from the metal that both
# layers draw over the whole box. Returns the shapes and the cut count.
proc fukumag::route::field {cut x1 y1 x2 y2 margin} {
    set layers [dict get {via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
    set inner [list [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]]
    lassign $inner cx1 cy1 cx2 cy2
    if {[cuts $cut [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}]] == 0} {
        error "route: a $cut field over {$x1 $y1 $x2 $y2} holds no cut inside a margin of $margin nm"
    }
    set shapes [list [fukumag::geom::rect $cut {*}$inner]]
    foreach layer $layers {
        lappend shapes [fukumag::geom::rect $layer $x1 $y1 $x2 $y2]
    }
    return [dict create shapes $shapes cuts [cuts $cut [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}]]]
}

# ==============================================================================
# Straps
# ==============================================================================

# Least strap width in nm for a current in A, and the cuts that a via field
# needs for it
proc fukumag::route::strapwidth {current} {
    set width [expr {$current * 1e6 / [fukumag::rules::get em.metal] * 1000.0}]
    return [fukumag::geom::ceilgrid [expr {int(ceil($width))}]]
}

proc fukumag::route::cutsneeded {cut current} {
    return [expr {int(ceil($current * 1e6 / [fukumag::rules::get em.$cut]))}]
}
