# ------------------------------------------------------------------------------
# guardring.tcl  closed tap ring with li and met1
# ------------------------------------------------------------------------------

namespace eval fukumag::ring {
    variable kinds [dict create \
        ptap [dict create tap psd contact psc well ""     device nfet] \
        ntap [dict create tap nsd contact nsc well nwell  device pfet]]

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
    return [fukumag::mos::length $who $option $value $minwidth "" \
        ", a contact with its tap enclosure"]
}

# Offset of the contact line from the box. The middle of a ring of an odd
# multiple of 5 nm is off the grid, so its contacts, li and met1 stand 2.5 nm
# nearer the box. The tap's enclosure across the ring is then no less than in
# a 0.29 um ring, and licon.7 holds along it.
proc fukumag::ring::centre {width} {
    return [fukumag::geom::floorgrid [expr {$width / 2.0}]]
}

# Four bars of one layer around the inner box, from the inner to the outer
# offset outside the box
proc fukumag::ring::frame {layer box inner outer} {
    lassign $box x1 y1 x2 y2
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

# Contact bars along the four sides. The bars of the shorter sides run into
# the corners as far as the tap's enclosure (licon.7) and the bar's own width
# allow, and the other two stop a contact space short of them (licon.2), so
# that every side carries contacts where the box allows it.
proc fukumag::ring::bars {layer box width} {
    lassign $box x1 y1 x2 y2
    set cut [fukumag::rules::get licon.1]
    set inner [expr {[centre $width] - $cut / 2}]
    set outer [expr {$inner + $cut}]
    set corner [expr {min($width - [fukumag::rules::get licon.7], $outer)}]
    set short [expr {[fukumag::rules::get licon.2] - $inner}]
    if {$x2 - $x1 <= $y2 - $y1} {
        lassign [list [expr {$x1 - $corner}] [expr {$x2 + $corner}] \
            [expr {$y1 + $short}] [expr {$y2 - $short}]] left right bottom top
    } else {
        lassign [list [expr {$x1 + $short}] [expr {$x2 - $short}] \
            [expr {$y1 - $corner}] [expr {$y2 + $corner}]] left right bottom top
    }
    return [list \
        [fukumag::geom::rect $layer $left [expr {$y1 - $outer}] $right [expr {$y1 - $inner}]] \
        [fukumag::geom::rect $layer $left [expr {$y2 + $inner}] $right [expr {$y2 + $outer}]] \
        [fukumag::geom::rect $layer [expr {$x1 - $outer}] $bottom [expr {$x1 - $inner}] $top] \
        [fukumag::geom::rect $layer [expr {$x2 + $inner}] $bottom [expr {$x2 + $outer}] $top]]
}

# Refuses a box that the ring cannot be drawn around: below the tap or well
# width, with a met1 hole below m1.7, or with a side too short for a contact
proc fukumag::ring::fits {who type box width} {
    lassign $box x1 y1 x2 y2
    set boxtext [format "%.3f x %.3f um" [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
    set widthtext [format %.3f [expr {$width / 1000.0}]]
    set least [fukumag::rules::get [expr {$type eq "ntap" ? "nwell.1" : "difftap.3"}]]
    foreach {name size} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
        if {$size < $least} {
            error [format "%s: -box %s %.3f um is below %.3f um" $who $name \
                [expr {$size / 1000.0}] [expr {$least / 1000.0}]]
        }
    }

    set m1span [expr {[fukumag::rules::get ct.1] + 2 * [fukumag::rules::get m1.5]}]
    set centre [centre $width]
    set hole [expr {($x2 - $x1 + 2 * $centre - $m1span) * ($y2 - $y1 + 2 * $centre - $m1span)}]
    if {$hole < [fukumag::rules::get m1.7]} {
        error [format "%s: -box %s with -width %s um leaves a met1 hole of %.4f um2, below %.2f um2 (m1.7)" \
            $who $boxtext $widthtext [expr {$hole / 1e6}] [expr {[fukumag::rules::get m1.7] / 1e6}]]
    }

    set cut [fukumag::rules::get licon.1]
    foreach bar [bars contact $box $width] {
        lassign $bar layer bx1 by1 bx2 by2
        set length [expr {min($bx2 - $bx1, $by2 - $by1)}]
        if {$length < $cut} {
            set short [expr {[fukumag::rules::get licon.2] - ($centre - $cut / 2)}]
            error [format "%s: -box %s with -width %s um leaves contact bars of %.3f um on its longer sides, below one %.3f um contact (licon.1); the longer side must be %.3f um or more" \
                $who $boxtext $widthtext [expr {$length / 1000.0}] [expr {$cut / 1000.0}] \
                [expr {($cut + 2 * $short) / 1000.0}]]
        }
    }
}

# Plans a ring whose inner tap edge is the box. Returns a dict: shapes (wells
# first, so that the caller paints them before the devices), port, outer box.
proc fukumag::ring::plan {type box width net} {
    set kind [dict get $fukumag::ring::kinds $type]
    set centre [centre $width]
    set cut [fukumag::rules::get licon.1]
    set lispan [expr {$cut + 2 * [fukumag::rules::get li.5]}]
    set mcon [fukumag::rules::get ct.1]
    set m1span [expr {$mcon + 2 * [fukumag::rules::get m1.5]}]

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
    lappend shapes {*}[frame [dict get $kind tap] $box 0 $width]
    lappend shapes {*}[bars [dict get $kind contact] $box $width]
    lappend shapes {*}[frame locali $box [expr {$centre - $lispan / 2}] [expr {$centre + $lispan / 2}]]
    lappend shapes {*}[frame viali $box [expr {$centre - $mcon / 2}] [expr {$centre + $mcon / 2}]]
    set metal [frame metal1 $box [expr {$centre - $m1span / 2}] [expr {$centre + $m1span / 2}]]
    lappend shapes {*}$metal

    set port [list $net metal1 {*}[lrange [lindex $metal 0] 1 end]]
    return [dict create shapes $shapes port $port outer $outer]
}

# Centres a planned device row in the box and plans the ring around both, as
# the row's body. Extra shapes (tap bars inside the ring) move with the row. Returns a dict: shapes, labels, ports, devices, outer box.
proc fukumag::ring::around {who type box width net row {extra {}}} {
    variable clearance
    set plan [dict get $row plan]
    lassign [fukumag::geom::bbox [dict get $plan shapes]] x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    set needx [expr {$x2 - $x1 + 2 * $clearance}]
    set needy [expr {$y2 - $y1 + 2 * $clearance}]
    if {$bx2 - $bx1 < $needx || $by2 - $by1 < $needy} {
        error [format "%s: -box %.3f x %.3f um cannot hold the device row of %.3f x %.3f um with %.3f um clearance; the box must be %.3f x %.3f um or more" \
            $who [expr {($bx2 - $bx1) / 1000.0}] [expr {($by2 - $by1) / 1000.0}] \
            [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}] [expr {$clearance / 1000.0}] \
            [expr {$needx / 1000.0}] [expr {$needy / 1000.0}]]
    }
    set ports [dict get $row ports]
    if {$net in $ports} {
        error "$who: net $net is the body and cannot be a device terminal"
    }

    # Row centred on the box
    set dx [fukumag::geom::floorgrid [expr {($bx1 + $bx2 - $x1 - $x2) / 2.0}]]
    set dy [fukumag::geom::floorgrid [expr {($by1 + $by2 - $y1 - $y2) / 2.0}]]
    set labels {}
    foreach port $ports {
        lappend labels [list $port {*}[dict get $plan tracks $port]]
    }
    set ring [plan $type $box $width $net]
    set shapes [concat [dict get $ring shapes] [fukumag::geom::shift [dict get $plan shapes] $dx $dy] \
        [fukumag::geom::shift $extra $dx $dy]]
    set labels [concat [fukumag::geom::shift $labels $dx $dy] [list [dict get $ring port]]]
    reach $who $type $shapes

    set devices {}
    foreach device [dict get $row devices] {
        dict set device b $net
        lappend devices $device
    }
    return [dict create shapes $shapes labels $labels ports [concat $ports [list $net]] \
        devices $devices outer [dict get $ring outer]]
}

# ==============================================================================
# The primitive
# ==============================================================================

proc fukumag::guardring {cell args} {
    set who guardring
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        type "" box "" width 0.41 net B device ""] {type box}]
    set type [dict get $options type]
    set kind [fukumag::ring::kind $who -type $type]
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
    fukumag::ring::fits $who $type $corners $width
    set net [dict get $options net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "$who: -net '$net' is not a net name"
    }

    # Bare ring, or a ring around a device row as its body
    if {[dict get $options device] eq ""} {
        set ring [fukumag::ring::plan $type $corners $width $net]
        set drawn [dict create shapes [dict get $ring shapes] labels [list [dict get $ring port]] \
            ports [list $net] devices {} outer [dict get $ring outer]]
    } else {
        set device [dict get $options device]
        if {![string is list $device]} {
            error "$who: -device '$device' is not a list of options and values"
        }
        set inner "$who -device"
        set deviceoptions [fukumag::options::parse $inner $device [dict create \
            w "" l "" nf "" dummies 1 fingers "" devices "" contacts 1] {w l}]
        set row [fukumag::mos::row $inner [dict get $kind device] $deviceoptions $device]
        set drawn [fukumag::ring::around $who $type $corners $width $net $row]
    }

    return [fukumag::netlist::write guardring $cell [dict get $kind device] $drawn]
}

# The ring of a device type around a row, at its clearance, as the body (B
# unless named)
proc fukumag::ring::enclose {who type row width {net B}} {
    variable clearance
    lassign [fukumag::geom::bbox [dict get $row plan shapes]] x1 y1 x2 y2
    set box [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    set ringtype [expr {$type eq "nfet" ? "ptap" : "ntap"}]
    return [around $who $ringtype $box $width $net $row]
}

# ==============================================================================
# Latch-up
# ==============================================================================

# Greatest distance in nm from a point of device diffusion to the nearest tap
# contact area, sampled on a grid of the given step
proc fukumag::ring::farthest {diffs contacts step} {
    set worst 0.0
    foreach diff $diffs {
        lassign $diff layer x1 y1 x2 y2
        for {set x $x1} {$x <= $x2} {incr x $step} {
            for {set y $y1} {$y <= $y2} {incr y $step} {
                set nearest Inf
                foreach contact $contacts {
                    lassign $contact clayer cx1 cy1 cx2 cy2
                    set dx [expr {max($cx1 - $x, 0, $x - $cx2)}]
                    set dy [expr {max($cy1 - $y, 0, $y - $cy2)}]
                    set nearest [expr {min($nearest, hypot($dx, $dy))}]
                }
                set worst [expr {max($worst, $nearest)}]
            }
        }
    }
    return $worst
}

# Refuses a layout in which device diffusion stands beyond the latch-up tap
# distance of the ring's type. The grid step and the centring of the cuts in
# the contact area are taken off the bound, so a sampled pass is a pass.
proc fukumag::ring::reach {who type shapes} {
    set kind [dict get $fukumag::ring::kinds $type]
    set diff [dict get $fukumag::mos::kinds [dict get $kind device] diff]
    set step 500
    set diffs [lsearch -all -inline -index 0 -exact $shapes $diff]
    set contacts [lsearch -all -inline -index 0 -exact $shapes [dict get $kind contact]]
    if {[llength $diffs] == 0} {
        return 0.0
    }
    if {[llength $contacts] == 0} {
        error "$who: the ring holds no tap contact"
    }
    set bound [expr {[fukumag::rules::get lu.2] - $step / sqrt(2) - [fukumag::rules::get licon.1]}]
    set worst [farthest $diffs $contacts $step]
    if {$worst > $bound} {
        error [format "%s: device diffusion stands %.2f um from the nearest tap contact, beyond %.2f um (the 15 um of LU.2 and LU.3 less the sampling step and contact centring); narrow the fingers" \
            $who [expr {$worst / 1000.0}] [expr {$bound / 1000.0}]]
    }
    return $worst
}
