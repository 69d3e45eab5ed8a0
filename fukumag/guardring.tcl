# ------------------------------------------------------------------------------
# guardring.tcl  closed tap ring with li and met1
# ------------------------------------------------------------------------------

namespace eval fukumag::ring {
    variable kinds [dict create \
        ptap [dict create tap psd contact psc well ""] \
        ntap [dict create tap nsd contact nsc well nwell]]

    # Narrowest ring: a contact with the tap's enclosure on both sides
    variable minwidth 290

    # Gap from the ring's inner edge to anything that it guards
    variable clearance 400
}

proc fukumag::ring::kind {who option type} {
    variable kinds
    if {![dict exists $kinds $type]} {
        error "$who: $option '$type' is not a known tap type (one of [join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $type]
}

proc fukumag::ring::width {who option value} {
    variable minwidth
    set nanometres [fukumag::mos::length $who $option $value $minwidth "" \
        ", a contact with its tap enclosure"]
    if {$nanometres % 10} {
        error "$who: $option $value um is not a multiple of 10 nm, so the contact cannot be centred"
    }
    return $nanometres
}

# Four bars of one layer around the inner box, each of the given width,
# centred at the given offset outside the box
proc fukumag::ring::frame {layer box offset width} {
    lassign $box x1 y1 x2 y2
    set inner [expr {$offset - $width / 2}]
    set outer [expr {$offset + $width / 2}]
    set left   [expr {$x1 - $outer}]
    set right  [expr {$x2 + $outer}]
    set bottom [expr {$y1 - $outer}]
    set top    [expr {$y2 + $outer}]
    return [list \
        [fukumag::geom::rect $layer $left $bottom $right [expr {$y1 - $inner}]] \
        [fukumag::geom::rect $layer $left [expr {$y2 + $inner}] $right $top] \
        [fukumag::geom::rect $layer $left [expr {$y1 - $inner}] [expr {$x1 - $inner}] [expr {$y2 + $inner}]] \
        [fukumag::geom::rect $layer [expr {$x2 + $inner}] [expr {$y1 - $inner}] $right [expr {$y2 + $inner}]]]
}

# The same bars without the corner squares. Contacts stop short of the
# corners, so that the tap encloses each contact bar's ends by the whole ring
# width (licon.7) even in the narrowest ring.
proc fukumag::ring::bars {layer box offset width} {
    lassign $box x1 y1 x2 y2
    set inner [expr {$offset - $width / 2}]
    set outer [expr {$offset + $width / 2}]
    set short [expr {max(0, [fukumag::rules::get licon.2] - $inner)}]
    set left [expr {$x1 + $short}]
    set right [expr {$x2 - $short}]
    return [list \
        [fukumag::geom::rect $layer $left [expr {$y1 - $outer}] $right [expr {$y1 - $inner}]] \
        [fukumag::geom::rect $layer $left [expr {$y2 + $inner}] $right [expr {$y2 + $outer}]] \
        [fukumag::geom::rect $layer [expr {$x1 - $outer}] $y1 [expr {$x1 - $inner}] $y2] \
        [fukumag::geom::rect $layer [expr {$x2 + $inner}] $y1 [expr {$x2 + $outer}] $y2]]
}

# Plans a ring whose inner tap edge is the box. Returns a dict: shapes (wells
# first, so that the caller paints them before the devices), port, outer box.
proc fukumag::ring::plan {type box width net} {
    set kind [dict get $fukumag::ring::kinds $type]
    set half [expr {$width / 2}]
    set cut [fukumag::rules::get licon.1]
    set lispan [expr {$cut + 2 * [fukumag::rules::get li.5]}]
    set m1span [expr {[fukumag::rules::get ct.1] + 2 * [fukumag::rules::get m1.5]}]

    set shapes {}
    lassign $box x1 y1 x2 y2
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    if {[dict get $kind well] ne ""} {
        set grow [fukumag::rules::get difftap.10]
        lassign $outer ox1 oy1 ox2 oy2
        lappend shapes [fukumag::geom::rect [dict get $kind well] \
            [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]]
        set outer [list [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]]
    }
    lappend shapes {*}[frame [dict get $kind tap] $box $half $width]
    lappend shapes {*}[bars [dict get $kind contact] $box $half $cut]
    lappend shapes {*}[frame locali $box $half $lispan]
    lappend shapes {*}[frame viali $box $half [fukumag::rules::get ct.1]]
    set metal [frame metal1 $box $half $m1span]
    lappend shapes {*}$metal

    set port [list $net metal1 {*}[lrange [lindex $metal 0] 1 end]]
    return [dict create shapes $shapes port $port outer $outer]
}

# ==============================================================================
# The primitive
# ==============================================================================

proc fukumag::guardring {cell args} {
    set who guardring
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        type "" box "" width 0.41 net B] {type box}]
    set type [dict get $options type]
    fukumag::ring::kind $who -type $type
    set width [fukumag::ring::width $who -width [dict get $options width]]
    set box [dict get $options box]
    if {[llength $box] != 4} {
        error "$who: -box '$box' is not four numbers x1 y1 x2 y2 in um"
    }
    set corners {}
    foreach name {x1 y1 x2 y2} value $box {
        if {![string is double -strict $value]} {
            error "$who: -box $name '$value' is not a number"
        }
        if {[catch {fukumag::geom::nm $value} nanometres]} {
            error "$who: -box $name $value um is off the 5 nm grid"
        }
        lappend corners $nanometres
    }
    lassign $corners x1 y1 x2 y2
    set least [fukumag::rules::get [expr {$type eq "ntap" ? "nwell.1" : "difftap.3"}]]
    foreach {name size} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
        if {$size < $least} {
            error [format "%s: -box %s %.3f um is below %.3f um" $who $name \
                [expr {$size / 1000.0}] [expr {$least / 1000.0}]]
        }
    }
    set m1span [expr {[fukumag::rules::get ct.1] + 2 * [fukumag::rules::get m1.5]}]
    set hole [expr {($x2 - $x1 + $width - $m1span) * ($y2 - $y1 + $width - $m1span)}]
    if {$hole < [fukumag::rules::get m1.7]} {
        error [format "%s: -box %s with -width %s leaves a met1 hole of %.4f um2, below %.2f um2 (m1.7)" \
            $who $box [dict get $options width] [expr {$hole / 1e6}] [expr {[fukumag::rules::get m1.7] / 1e6}]]
    }
    set net [dict get $options net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "$who: -net '$net' is not a net name"
    }

    set ring [fukumag::ring::plan $type $corners $width $net]
    set folder [fukumag::options::folder]
    fukumag::geom::write_views $cell [dict get $ring shapes] [list [dict get $ring port]] \
        [fukumag::netlist::subckt $cell [list $net] {}] $folder
    return [dict create cell $cell bbox [dict get $ring outer] pins [list $net] devices {}]
}
