# ------------------------------------------------------------------------------
# floorplan.test  the LDO's placement and routing plan
# ------------------------------------------------------------------------------

if {[info commands ::suite::fresh] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

namespace eval floorplan_test {
    source [file join $::suite::root blocks ldo sizes.tcl]
    source [file join $::suite::root blocks ldo floorplan.tcl]
}

# The LDO's cells as the primitives draw them, with the amplifier's ring
proc floorplan_test::cells {} {
    variable cells
    if {[info exists cells]} {
        return $cells
    }
    ::suite::fresh
    set entries {}
    foreach {primitive cell options} $::floorplan_test::sizes::cells {
        lappend entries [list [list $primitive $cell {*}$options] "floorplan.test"]
    }
    set cells [dict create]
    foreach result [fukumag::sets::build [fukumag::sets::entries $entries]] {
        dict set cells [dict get $result cell] [dict create bbox [dict get $result bbox] labels [dict get $result labels]]
    }
    set box [::floorplan_test::floorplan::ringbox $cells]
    set ring [fukumag::guardring $::floorplan_test::floorplan::ring -type ptap -box $box -width 0.41 -net VSS]
    dict set cells $::floorplan_test::floorplan::ring [dict create bbox [dict get $ring bbox] labels [dict get $ring labels]]
    ::suite::clear
    return $cells
}

# The cells with one label of one cell replaced
proc floorplan_test::relabel {cells cell port label} {
    set labels [lmap old [dict get $cells $cell labels] {
        expr {[lindex $old 0] eq $port ? $label : $old}
    }]
    dict set cells $cell labels $labels
    return $cells
}

proc floorplan_test::plan {cells {load 10e-3}} {
    return [::floorplan_test::floorplan::plan $cells $load]
}

# ==============================================================================
# Plan of the drawn cells
# ==============================================================================

test floorplan-pins {the block's pins are labelled in the schematic's order} -body {
    set plan [floorplan_test::plan [floorplan_test::cells]]
    lmap port [dict get $plan ports] {lindex $port 0}
} -result {VIN VSS VREF VOUT VSENSE PGATE VDROOP}

test floorplan-inner-labels {every inner net carries a label on its spine} -body {
    set plan [floorplan_test::plan [floorplan_test::cells]]
    lsort [lmap label [dict get $plan labels] {lindex $label 0}]
} -result [lsort {X VC VE N7 P8 A X1 TAIL VFB PB NB RS SU}]

# Placed cells keep the nwell spacing between them, and the ring holds the
# pair and the load with its clearance
test floorplan-apart {no two cells come closer than the nwell spacing} -body {
    set cells [floorplan_test::cells]
    set plan [floorplan_test::plan $cells]
    set boxes {}
    set ringbox {}
    foreach placement [dict get $plan placements] {
        lassign $placement instance cell dx dy
        lassign [dict get $cells $cell bbox] x1 y1 x2 y2
        set box [list $instance [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        if {$instance eq "xring"} {
            set ringbox $box
        } else {
            lappend boxes $box
        }
    }
    set spacing [fukumag::rules::get nwell.2a]
    set problems {}
    foreach one $boxes {
        foreach two $boxes {
            lassign $one name1 ax1 ay1 ax2 ay2
            lassign $two name2 bx1 by1 bx2 by2
            if {$name1 >= $name2} continue
            if {$ax2 + $spacing > $bx1 && $bx2 + $spacing > $ax1 && $ay2 + $spacing > $by1 && $by2 + $spacing > $ay1} {
                lappend problems "$name1 and $name2"
            }
        }
        lassign $one name x1 y1 x2 y2
        lassign $ringbox - rx1 ry1 rx2 ry2
        set inside [expr {$x1 > $rx1 && $y1 > $ry1 && $x2 < $rx2 && $y2 < $ry2}]
        if {$inside != ($name in {xpair xload})} {
            lappend problems "$name is [expr {$inside ? {inside} : {outside}}] the ring"
        }
    }
    set problems
} -result {}

# The divider stands next to the amplifier's ring and the ring far from the
# pass device, as boxes of the placed cells
proc floorplan_test::placed {cells plan instance} {
    set placement [lsearch -inline -index 0 [dict get $plan placements] $instance]
    lassign $placement - cell dx dy
    lassign [dict get $cells $cell bbox] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc floorplan_test::apart {one two} {
    lassign $one ax1 ay1 ax2 ay2
    lassign $two bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy) / 1000.0}]
}

test floorplan-near {the divider within 15 um of the ring, the ring over 150 um from the pass device} -body {
    set cells [floorplan_test::cells]
    set plan [floorplan_test::plan $cells]
    set ring [floorplan_test::placed $cells $plan xring]
    list [expr {[floorplan_test::apart [floorplan_test::placed $cells $plan xdivider] $ring] < 15}] \
        [expr {[floorplan_test::apart [floorplan_test::placed $cells $plan xpass] $ring] > 150}]
} -result {1 1}

test floorplan-apart-orders {the distance of two boxes is the same in either order} -body {
    list [floorplan_test::apart {0 0 1000 1000} {4000 5000 6000 7000}] \
        [floorplan_test::apart {4000 5000 6000 7000} {0 0 1000 1000}] \
        [floorplan_test::apart {0 0 1000 1000} {500 500 3000 3000}]
} -result {5.0 5.0 0.0}

# Hand figures: 10 mA at 1 mA/um is 10 um of strap and 100 cuts at 100 uA
test floorplan-straps {straps and via fields carry 10 mA} -body {
    set figures [dict get [floorplan_test::plan [floorplan_test::cells]] figures]
    list [dict get $figures strap_width_um] [dict get $figures via_needed] \
        [expr {[dict get $figures vin_strap_um] >= 10}] [expr {[dict get $figures vout_strap_um] >= 10}] \
        [expr {[dict get $figures vin_via2] >= 100}] [expr {[dict get $figures vout_via3] >= 100}]
} -result {10.0 100 1 1 1 1}

# A via2 field of 9.4 by 11.4 um holds 23 by 28 cuts of 0.2 um at 0.4 um
# pitch inside Magic's 0.04 um border, and a contact under 0.28 um holds none
test floorplan-cuts {a via field counts its cuts as Magic places them} -body {
    list [fukumag::route::cuts via2 9400 11400] [fukumag::route::cuts via3 9400 11400] \
        [fukumag::route::cuts via2 400 400] [fukumag::route::cuts via2 270 270]
} -result {644 644 1 0}

# A via2 cut of 0.2 um inside Magic's 0.04 um border needs 0.28 um of contact
test floorplan-field-least {a via field of one cut is drawn, one 10 nm narrower is refused} -body {
    list [dict get [fukumag::route::field via2 0 0 880 880 300] cuts] \
        [::suite::refusal {fukumag::route::field via2 0 0 870 880 300} {via2 {0 0 870 880} 300}]
} -result {1 {}}

test floorplan-strap-narrow {a pass strap just under 10 um is refused} -body {
    set cells [floorplan_test::cells]
    lassign [lsearch -inline -index 0 [dict get $cells ldo_pass labels] S] - layer x1 y1 x2 y2
    set narrow [floorplan_test::relabel $cells ldo_pass S [list S $layer $x1 $y1 [expr {$x1 + 9995}] $y2]]
    set exact [floorplan_test::relabel $cells ldo_pass S [list S $layer $x1 $y1 [expr {$x1 + 10000}] $y2]]
    list [::suite::refusal {floorplan_test::plan $narrow} {S 9995 10000}] [catch {floorplan_test::plan $exact}]
} -result {{} 0}

# ==============================================================================
# Pad lines
# ==============================================================================

test floorplan-levels {the pad further right gets the line nearer its cell, in either order} -body {
    set right {VSS B metal1 5000 900 5230 1270}
    set left  {RS A metal1 1000 900 1230 1270}
    set mid   {NB G metal2 0 0 6000 260}
    list [::floorplan_test::floorplan::levels [list $left $mid $right] 0] \
        [::floorplan_test::floorplan::levels [list $right $left] 0]
} -result {{B -600 A -1000} {B -600 A -1000}}

# ==============================================================================
# Inputs that cannot be planned
# ==============================================================================

test floorplan-missing-cell {a cell that was not drawn is named} -body {
    set cells [dict remove [floorplan_test::cells] ldo_pair]
    ::suite::refusal {floorplan_test::plan $cells} {ldo_pair}
} -result {}

test floorplan-garbled-bbox {a bbox of three numbers is refused} -body {
    set cells [floorplan_test::cells]
    dict set cells ldo_tail bbox {0 0 1000}
    ::suite::refusal {floorplan_test::plan $cells} {ldo_tail bbox}
} -result {}

test floorplan-unknown-port {a label without a net is refused} -body {
    set cells [floorplan_test::relabel [floorplan_test::cells] ldo_tail S {Q metal2 -15 2680 23505 2940}]
    ::suite::refusal {floorplan_test::plan $cells} {Q xtail}
} -result {}

test floorplan-unknown-layer {a label on a layer the plan cannot reach is refused} -body {
    set cells [floorplan_test::relabel [floorplan_test::cells] ldo_tail S {S metal5 -15 2680 23505 2940}]
    ::suite::refusal {floorplan_test::plan $cells} {S xtail metal5}
} -result {}

cleanupTests
