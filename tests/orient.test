# ------------------------------------------------------------------------------
# orient.test  finger orientation and row geometry, without drawing
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

set single [dict create M [dict create d D g G s S]]
set pair   [dict create A [dict create d DA g GA s S] B [dict create d DB g GB s S]]

proc fingerrow {count dummies} {
    return [concat [lrepeat $dummies dummy] [lrepeat $count M] [lrepeat $dummies dummy]]
}

# Problems of an oriented row: neighbours on different nets, or a dummy with
# terminals on more than one net
proc rowproblems {row} {
    set problems {}
    for {set index 1} {$index < [llength $row]} {incr index} {
        set right [lindex $row $index-1 5]
        set left [lindex $row $index 4]
        if {$right ne $left} {
            lappend problems "fingers [expr {$index - 1}] and $index meet as $right and $left"
        }
    }
    for {set index 0} {$index < [llength $row]} {incr index} {
        set finger [lindex $row $index]
        if {[lindex $finger 0] ne "dummy"} continue
        if {[llength [lsort -unique [lrange $finger 1 end]]] != 1} {
            lappend problems "dummy $index is on [lrange $finger 1 end]"
        }
    }
    return $problems
}

# Nets of the two outer diffusions of the devices, dummies left out
proc rowends {row} {
    set devices [lsearch -all -inline -not -index 0 $row dummy]
    return [list [lindex $devices 0 4] [lindex $devices end 5]]
}

# ==============================================================================
# Orientation
# ==============================================================================

test orient-even {nf 2 with a dummy a side, sources at the ends} -body {
    fukumag::mos::orient test [fingerrow 2 1] $single
} -result {{dummy S S S S S} {M D G S S D} {M D G S D S} {dummy S S S S S}}

test orient-even-shared {nf 4 with two dummies a side shares every diffusion} -body {
    set row [fukumag::mos::orient test [fingerrow 4 2] $single]
    list [rowproblems $row] [rowends $row] [llength $row]
} -result {{} {S S} 8}

test orient-even-many {nf 8 without dummies has sources at both ends} -body {
    set row [fukumag::mos::orient test [fingerrow 8 0] $single]
    list [rowproblems $row] [rowends $row]
} -result {{} {S S}}

test orient-odd {nf 3 has a source at one end and the drain at the other} -body {
    set row [fukumag::mos::orient test [fingerrow 3 1] $single]
    list [rowproblems $row] [lsort [rowends $row]]
} -result {{} {D S}}

test orient-odd-dummies {nf 5: each dummy takes the net of its own end} -body {
    set row [fukumag::mos::orient test [fingerrow 5 2] $single]
    lassign [rowends $row] left right
    list [rowproblems $row] [lsort [list $left $right]] \
        [expr {[lindex $row 0 1] eq $left && [lindex $row 1 1] eq $left}] \
        [expr {[lindex $row end 1] eq $right && [lindex $row end-1 1] eq $right}]
} -result {{} {D S} 1 1}

test orient-single {nf 1 without dummies is one finger} -body {
    set row [fukumag::mos::orient test M $single]
    list [llength $row] [lrange [lindex $row 0] 0 3] [lsort [lrange [lindex $row 0] 4 5]]
} -result {1 {M D G S} {D S}}

test orient-common-source {ABBA with a common source shares S and DB} -body {
    fukumag::mos::orient test {dummy A B B A dummy} $pair
} -result {{dummy DA DA DA DA DA} {A DA GA S DA S} {B DB GB S S DB} {B DB GB S DB S} {A DA GA S S DA} {dummy DA DA DA DA DA}}

test orient-common-source-shared {ABBA: neighbours share, dummies on DA} -body {
    rowproblems [fukumag::mos::orient test {dummy dummy A B B A dummy dummy} $pair]
} -result {}

test orient-two-sources {AABB with a common source has sources at both ends} -body {
    set row [fukumag::mos::orient test {dummy A A B B dummy} $pair]
    list [rowproblems $row] [rowends $row] [lindex $row 0 1] [lindex $row end 1]
} -result {{} {S S} S S}

test orient-two-drains {AB with a common source has each drain at an end} -body {
    set row [fukumag::mos::orient test {dummy A B dummy} $pair]
    list [rowproblems $row] [rowends $row] [lindex $row 0 1] [lindex $row end 1]
} -result {{} {DA DB} DA DB}

# ==============================================================================
# Refused finger lists
# ==============================================================================

test orient-empty {an empty finger list is refused} -body {
    ::suite::refusal {fukumag::mos::orient test {} $single} {-fingers empty}
} -result {}

test orient-no-device {a finger list of dummies is refused} -body {
    ::suite::refusal {fukumag::mos::orient test {dummy dummy dummy} $single} {-fingers "no device"}
} -result {}

test orient-inner-dummy {a dummy between devices is refused} -body {
    ::suite::refusal {fukumag::mos::orient test {A dummy B} $pair} {-fingers "A dummy B" between}
} -result {}

test orient-no-nets {a device without nets is refused} -body {
    ::suite::refusal {fukumag::mos::orient test {A C} $pair} {C nets}
} -result {}

test orient-no-terminal {a device without a gate net is refused} -body {
    ::suite::refusal {fukumag::mos::orient test {A} {A {d D s S}}} {A g}
} -result {}

test orient-no-share {neighbours without a common net are refused} -body {
    ::suite::refusal {fukumag::mos::orient test {A B} {A {d X g G s Y} B {d Z g G s W}}} \
        {-fingers "A B" share}
} -result {}

# ==============================================================================
# Row geometry
# ==============================================================================

proc layer {plan name} {
    return [lsearch -all -inline -index 0 [dict get $plan shapes] $name]
}

proc rowplan {type w l fingers {devices ""}} {
    if {$devices eq ""} {
        set devices $::single
    }
    set row [fukumag::mos::orient test $fingers $devices]
    return [fukumag::mos::plan $type $w $l $row]
}

# Gate stripes are the poly shapes that cross the whole diffusion
proc gatestripes {plan w} {
    set stripes {}
    foreach shape [layer $plan poly] {
        lassign $shape name x1 y1 x2 y2
        if {$y1 < 0 && $y2 > $w} {
            lappend stripes $shape
        }
    }
    return [lsort -integer -index 1 $stripes]
}

test plan-counts-even {nf 2 with two dummies a side: 6 gates and 7 contact columns} -body {
    set plan [rowplan nfet 1000 150 [fingerrow 2 2]]
    list [llength [gatestripes $plan 1000]] [llength [layer $plan ndc]] \
        [llength [layer $plan ndiff]] [llength [layer $plan pdiff]]
} -result {6 7 1 0}

test plan-counts-odd {pfet nf 3 with a dummy a side: 5 gates and 6 contact columns} -body {
    set plan [rowplan pfet 420 500 [fingerrow 3 1]]
    list [llength [gatestripes $plan 420]] [llength [layer $plan pdc]] \
        [llength [layer $plan pdiff]] [llength [layer $plan ndiff]]
} -result {5 6 1 0}

test plan-diffusion {the diffusion is one rectangle of the planned length} -body {
    set plan [rowplan nfet 1000 150 [fingerrow 4 1]]
    set count 6
    set expected [expr {2 * [dict get $plan ext] + $count * 150 + ($count - 1) * [dict get $plan sd]}]
    expr {[lrange [lindex [layer $plan ndiff] 0] 1 end] eq [list 0 0 $expected 1000]
        && [dict get $plan length] == $expected}
} -result 1

# Shapes off the grid or without area, over the given lengths and widths
proc gridproblems {lengths widths} {
    set problems {}
    foreach l $lengths {
        foreach w $widths {
            set plan [rowplan nfet $w $l [fingerrow 3 1]]
            foreach shape [dict get $plan shapes] {
                lassign $shape name x1 y1 x2 y2
                if {$x1 % 5 || $y1 % 5 || $x2 % 5 || $y2 % 5 || $x1 >= $x2 || $y1 >= $y2} {
                    lappend problems "l $l w $w: $shape"
                }
            }
        }
    }
    return [lrange $problems 0 4]
}

test plan-grid {every shape is on the 5 nm grid, even multiples of 5 nm} -body {
    gridproblems {150 160 500 1000} {420 425 1000 3000}
} -result {}

test plan-grid-odd {every shape is on the 5 nm grid, odd multiples of 5 nm} -body {
    gridproblems {155 165 505} {420 1000}
} -result {}

# Nearest gap between x spans of the poly of neighbouring gates, and between
# each contact column and the gate stripes beside it
proc spacings {plan w} {
    set groups [dict create]
    foreach shape [layer $plan poly] {
        lassign $shape name x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        if {[dict exists $groups $centre]} {
            lassign [dict get $groups $centre] left right
            set x1 [expr {min($x1, $left)}]
            set x2 [expr {max($x2, $right)}]
        }
        dict set groups $centre [list $x1 $x2]
    }
    set spans [lsort -integer -index 0 [dict values $groups]]
    set poly ""
    for {set index 1} {$index < [llength $spans]} {incr index} {
        set gap [expr {[lindex $spans $index 0] - [lindex $spans $index-1 1]}]
        if {$poly eq "" || $gap < $poly} {set poly $gap}
    }
    set contact ""
    foreach cut [layer $plan ndc] {
        lassign $cut name cx1 cy1 cx2 cy2
        foreach stripe [gatestripes $plan $w] {
            lassign $stripe name gx1 gy1 gx2 gy2
            set gap [expr {max($gx1 - $cx2, $cx1 - $gx2)}]
            if {$contact eq "" || $gap < $contact} {set contact $gap}
        }
    }
    return [list $poly $contact]
}

test plan-spacing-short {l 0.15: poly spacing >= 210 nm, contact to gate >= 55 nm} -body {
    lassign [spacings [rowplan nfet 1000 150 [fingerrow 4 1]] 1000] poly contact
    list [expr {$poly >= [fukumag::rules::get poly.2]}] [expr {$contact >= [fukumag::rules::get licon.11]}]
} -result {1 1}

test plan-spacing-long {l 1: poly spacing >= 210 nm, contact to gate >= 55 nm} -body {
    lassign [spacings [rowplan nfet 2000 1000 [fingerrow 2 1]] 2000] poly contact
    list [expr {$poly >= [fukumag::rules::get poly.2]}] [expr {$contact >= [fukumag::rules::get licon.11]}]
} -result {1 1}

test plan-extensions {diffusion past the outer gates and poly past the diffusion} -body {
    set plan [rowplan nfet 1000 150 [fingerrow 2 1]]
    set stripes [gatestripes $plan 1000]
    lassign [lrange [lindex [layer $plan ndiff] 0] 1 end] dx1 dy1 dx2 dy2
    set left [expr {[lindex $stripes 0 1] - $dx1}]
    set right [expr {$dx2 - [lindex $stripes end 3]}]
    set endcap [expr {[lindex $stripes 0 4] - $dy2}]
    list [expr {min($left, $right) >= [fukumag::rules::get poly.7]}] \
        [expr {$endcap >= [fukumag::rules::get poly.8]}]
} -result {1 1}

test plan-tracks {one met2 track for every net of the row} -body {
    set plan [rowplan nfet 1000 150 {dummy A B B A dummy} $pair]
    lsort [dict keys [dict get $plan tracks]]
} -result {DA DB GA GB S}

# Track bars are the met2 shapes of the full track length
proc trackbars {plan} {
    set bars {}
    set longest 0
    foreach shape [layer $plan metal2] {
        set longest [expr {max($longest, [lindex $shape 3] - [lindex $shape 1])}]
    }
    foreach shape [layer $plan metal2] {
        if {[lindex $shape 3] - [lindex $shape 1] == $longest} {
            lappend bars $shape
        }
    }
    return [lsort -integer -index 2 $bars]
}

test plan-track-count {ABBA: a bar for each diffusion net above and each gate net below} -body {
    set plan [rowplan nfet 1000 150 {dummy A B B A dummy} $pair]
    llength [trackbars $plan]
} -result 6

test plan-track-spacing {track bars are at least 140 nm apart} -body {
    set bars [trackbars [rowplan nfet 1000 150 {dummy A B B A dummy} $pair]]
    set problems {}
    for {set index 1} {$index < [llength $bars]} {incr index} {
        set gap [expr {[lindex $bars $index 2] - [lindex $bars $index-1 4]}]
        if {$gap < [fukumag::rules::get m2.2]} {
            lappend problems "bars [expr {$index - 1}] and $index are $gap nm apart"
        }
    }
    set problems
} -result {}

test plan-vias {every via1 lands on exactly one track bar} -body {
    set plan [rowplan nfet 1000 150 {dummy A B B A dummy} $pair]
    set bars [trackbars $plan]
    set problems {}
    foreach via [layer $plan via1] {
        lassign $via name x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        set hits 0
        foreach bar $bars {
            lassign $bar name bx1 by1 bx2 by2
            if {$x > $bx1 && $x < $bx2 && $y > $by1 && $y < $by2} {incr hits}
        }
        if {$hits != 1} {
            lappend problems "via at $x $y on $hits bars"
        }
    }
    set problems
} -result {}

cleanupTests
