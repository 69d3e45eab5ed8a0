# ------------------------------------------------------------------------------
# resistor.tcl  xhigh_po serpentine with end dummies and taps
# ------------------------------------------------------------------------------

namespace eval fukumag::resistor {
    # Kit widths in nm, each with its fixed-width model
    variable models [dict create \
        350   sky130_fd_pr__res_xhigh_po_0p35 \
        690   sky130_fd_pr__res_xhigh_po_0p69 \
        1410  sky130_fd_pr__res_xhigh_po_1p41 \
        2850  sky130_fd_pr__res_xhigh_po_2p85 \
        5730  sky130_fd_pr__res_xhigh_po_5p73]

    variable body SUB
}

# ==============================================================================
# Parameter checks
# ==============================================================================

proc fukumag::resistor::width {who value} {
    variable models
    if {![string is double -strict $value]} {
        error "$who: -width '$value' is not a number"
    }
    set kit {}
    foreach nanometres [dict keys $models] {
        lappend kit [fukumag::netlist::microns $nanometres]
    }
    set nanometres [expr {round($value * 1000.0)}]
    if {abs($nanometres - $value * 1000.0) > 0.01 || ![dict exists $models $nanometres]} {
        error "$who: -width $value um is not a width of the kit's xhigh_po (one of [join $kit {, }] um)"
    }
    return $nanometres
}

# Magic checks the body of the resistor against the narrowest kit width in
# both directions, so the least length is that square plus the slot insets
# at both ends (see plan)
proc fukumag::resistor::least {} {
    variable models
    set narrowest [lindex [lsort -integer [dict keys $models]] 0]
    return [expr {$narrowest + 2 * [fukumag::rules::get li.5]}]
}

# Taps are pairs of a port name and a position, the number of segments
# between A and the tap, or "half" for the middle. Returns a dict of
# position to name.
proc fukumag::resistor::taps {who value segments} {
    variable body
    if {![string is list $value] || [llength $value] % 2} {
        error "$who: -taps '$value' is not a list of names and positions"
    }
    set taps [dict create]
    foreach {name position} $value {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "$who: -taps name '$name' is not an upper case net name"
        }
        if {$name in [list A B $body] || [regexp {^J[0-9]+$} $name]} {
            error "$who: -taps name $name is taken (A, B, $body and J1, J2 ... are the cell's own nets)"
        }
        if {$name in [dict values $taps]} {
            error "$who: -taps names $name twice"
        }
        if {$position eq "half"} {
            if {$segments % 2} {
                error "$who: -segments $segments is odd, so -taps $name half cannot split it into two equal halves; give an even count"
            }
            set position [expr {$segments / 2}]
        } elseif {![string is integer -strict $position]} {
            error "$who: -taps position '$position' of $name is neither a whole number nor half"
        }
        if {$position < 1 || $position > $segments - 1} {
            error "$who: -taps position $position of $name is outside 1 to [expr {$segments - 1}], the joins of -segments $segments"
        }
        if {[dict exists $taps $position]} {
            error "$who: -taps puts $name and [dict get $taps $position] on the same join $position"
        }
        dict set taps $position $name
    }
    return [dict create {*}[lsort -integer -stride 2 -index 0 $taps]]
}

# ==============================================================================
# Layout
# ==============================================================================

# mcon with a met1 pad of the least met1 area
proc fukumag::resistor::pad {cx cy} {
    set cut [fukumag::rules::get ct.1]
    set width [expr {$cut + 2 * [fukumag::rules::get m1.4]}]
    set height [expr {max($cut + 2 * [fukumag::rules::get m1.5], \
        10 * int(ceil([fukumag::rules::get m1.6] / 10.0 / $width)))}]
    return [list \
        [fukumag::geom::centred viali  $cx $cy $cut $cut] \
        [fukumag::geom::centred metal1 $cx $cy $width $height]]
}

# Plans the segments side by side from x = 0, each from y = 0 with a contact
# area at either end, joined on li and inside a ptap ring. Returns a dict:
# shapes, labels, ports, devices, outer box.
proc fukumag::resistor::plan {who wnm lnm segments dummies taps ringwidth} {
    variable models
    variable body
    set model [dict get $models $wnm]

    # Magic cuts the slot contacts li.5 inside the contact area, and the
    # model's length runs between their front ends. The body is drawn that
    # much shorter at each end; Magic adds the 0.16 um back when it reports l.
    set inset   [fukumag::rules::get li.5]
    set contact [expr {[fukumag::rules::get licon.1c] + 2 * $inset}]
    set space   [fukumag::rules::get poly.9]
    set drawn   [expr {$lnm - 2 * $inset}]
    set pitch   [expr {$wnm + $space}]
    set height  [expr {2 * $contact + $drawn}]
    set count   [expr {$segments + 2 * $dummies}]

    # Nets from A to B
    set nets [list A]
    for {set position 1} {$position < $segments} {incr position} {
        lappend nets [expr {[dict exists $taps $position] ? [dict get $taps $position] : "J$position"}]
    }
    lappend nets B

    # Segments
    set shapes {}
    for {set index 0} {$index < $count} {incr index} {
        set x1 [expr {$index * $pitch}]
        set x2 [expr {$x1 + $wnm}]
        lappend shapes \
            [fukumag::geom::rect xpc   $x1 0 $x2 $contact] \
            [fukumag::geom::rect xpres $x1 $contact $x2 [expr {$contact + $drawn}]] \
            [fukumag::geom::rect xpc   $x1 [expr {$contact + $drawn}] $x2 $height]
    }

    # Joins, odd ones at the top
    set labels {}
    set x [expr {$dummies * $pitch + $wnm / 2}]
    set pad [pad $x [expr {$contact / 2}]]
    lappend shapes {*}$pad
    lappend labels [list A {*}[lindex $pad 1]]
    for {set position 1} {$position < $segments} {incr position} {
        set x1 [expr {($dummies + $position) * $pitch - $space}]
        set y1 [expr {$position % 2 ? $height - $contact : 0}]
        lappend shapes [fukumag::geom::rect locali $x1 $y1 [expr {$x1 + $space}] [expr {$y1 + $contact}]]
        if {[dict exists $taps $position]} {
            set pad [pad [expr {$x1 + $space / 2}] [expr {$y1 + $contact / 2}]]
            lappend shapes {*}$pad
            lappend labels [list [dict get $taps $position] {*}[lindex $pad 1]]
        }
    }
    set x [expr {($dummies + $segments - 1) * $pitch + $wnm / 2}]
    set y [expr {$segments % 2 ? $height - $contact / 2 : $contact / 2}]
    set pad [pad $x $y]
    lappend shapes {*}$pad
    lappend labels [list B {*}[lindex $pad 1]]

    # Ring at the poly resistor's spacing to tap
    set box [list [expr {-$space}] [expr {-$space}] [expr {$count * $pitch}] [expr {$height + $space}]]
    fukumag::ring::fits $who ptap $box $ringwidth
    set ring [fukumag::ring::plan ptap $box $ringwidth $body]
    lappend labels [dict get $ring port]

    # Dummies tied to the ring on li at both ends
    set centre [fukumag::ring::centre $ringwidth]
    set bottom [expr {-$space - $centre}]
    set top [expr {$height + $space + $centre}]
    set devices {}
    set dummycount 0
    for {set index 0} {$index < $count} {incr index} {
        set segment [expr {$index - $dummies}]
        if {$segment >= 0 && $segment < $segments} {
            lappend devices [dict create name R[expr {$segment + 1}] role segment model $model \
                r0 [lindex $nets $segment] r1 [lindex $nets [expr {$segment + 1}]] sub $body w $wnm l $lnm]
            continue
        }
        set x1 [expr {$index * $pitch}]
        lappend shapes \
            [fukumag::geom::rect locali $x1 $bottom [expr {$x1 + $wnm}] 0] \
            [fukumag::geom::rect locali $x1 $height [expr {$x1 + $wnm}] $top]
        lappend devices [dict create name D[incr dummycount] role dummy model $model \
            r0 $body r1 $body sub $body w $wnm l $lnm]
    }

    set ports [concat A [dict values $taps] B $body]
    return [dict create shapes [concat [dict get $ring shapes] $shapes] labels $labels ports $ports \
        devices $devices outer [dict get $ring outer]]
}

# ==============================================================================
# Netlist
# ==============================================================================

# One line a segment, ends r0 r1 and the substrate. The fixed-width models
# take no W, and Magic reports none.
proc fukumag::resistor::subckt {cell ports devices} {
    set lines [list \
        "* $cell: generated by fukumag::resistor from the primitive's parameters; do not edit" \
        ".subckt $cell [join $ports]"]
    foreach device $devices {
        dict with device {
            lappend lines [format "X%s %s %s %s %s L=%s" $name $r0 $r1 $sub $model \
                [fukumag::netlist::microns $l]]
        }
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

# ==============================================================================
# The primitive
# ==============================================================================

proc fukumag::resistor {cell args} {
    set who resistor
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        width "" length "" segments "" taps "" dummies 1 ring_width 0.41] {width length segments}]
    set wnm [fukumag::resistor::width $who [dict get $options width]]
    set lnm [fukumag::mos::length $who -length [dict get $options length] [fukumag::resistor::least] "" \
        ", a square body of the narrowest kit width between the slot contacts"]
    set segments [fukumag::mos::count $who -segments [dict get $options segments] 1]
    set dummies [fukumag::mos::count $who -dummies [dict get $options dummies] 0]
    set taps [fukumag::resistor::taps $who [dict get $options taps] $segments]
    set ringwidth [fukumag::ring::width $who -ring_width [dict get $options ring_width]]

    set drawn [fukumag::resistor::plan $who $wnm $lnm $segments $dummies $taps $ringwidth]

    return [fukumag::netlist::write resistor $cell "" $drawn fukumag::resistor::subckt]
}
