# ------------------------------------------------------------------------------
# grid.test  lengths of odd multiples of 5 nm in every primitive
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

namespace eval grid_test {}

# The first shapes with a coordinate off the 5 nm grid or without area
proc grid_test::offgrid {label shapes} {
    set problems {}
    foreach shape $shapes {
        lassign [lrange $shape end-3 end] x1 y1 x2 y2
        if {$x1 % 5 || $y1 % 5 || $x2 % 5 || $y2 % 5 || $x1 >= $x2 || $y1 >= $y2} {
            lappend problems "$label: $shape"
        }
    }
    return [lrange $problems 0 2]
}

# Every boundary of a written GDS on the 5 nm grid
proc grid_test::gdsgrid {cell} {
    set path [file join $::fukumag::output layout $cell.gds]
    return [offgrid $cell [::gds::boundaries $path]]
}

proc grid_test::layer {shapes name} {
    return [lsearch -all -inline -index 0 -exact $shapes $name]
}

# ==============================================================================
# MiM array
# ==============================================================================

test grid-mimcap-issue {the MiM set of 2.895 x 2.39 um units with a dummy ring is drawn} -body {
    ::suite::views {fukumag::mimcap c -w 2.895 -l 2.39 -rows 1 -cols 1 -dummies 1} c
} -result {}

# The dummies' vias stand in the gaps, at the middle of their unit's side or
# 2.5 nm below or left of it
test grid-mimcap-plan {odd unit sizes and ring widths: every shape of the array in its ring is on the grid} -body {
    set problems {}
    foreach {w l} {2005 2005 2895 2390 2390 2895 29995 7495} {
        foreach {rows cols} {1 1 2 3} {
            set plan [fukumag::mimcap::plan $w $l $rows $cols 1]
            set row [dict create plan $plan ports {TOP BOT} devices [dict get $plan devices]]
            foreach ringwidth {295 415} {
                set drawn [fukumag::ring::enclose test nfet $row $ringwidth SUB]
                lappend problems {*}[grid_test::offgrid "$w x $l, $rows x $cols, ring $ringwidth" \
                    [dict get $drawn shapes]]
            }
            set plates [grid_test::layer [dict get $plan shapes] mimcap]
            foreach via [grid_test::layer [dict get $plan shapes] via3] {
                lassign $via layer x1 y1 x2 y2
                set cx [expr {($x1 + $x2) / 2.0}]
                set cy [expr {($y1 + $y2) / 2.0}]
                set beside 0
                foreach plate $plates {
                    lassign $plate layer px1 py1 px2 py2
                    set mx [expr {($px1 + $px2) / 2.0}]
                    set my [expr {($py1 + $py2) / 2.0}]
                    if {($cx >= $mx - 2.5 && $cx <= $mx && ($y2 < $py1 || $y1 > $py2))
                            || ($cy >= $my - 2.5 && $cy <= $my && ($x2 < $px1 || $x1 > $px2))} {
                        set beside 1
                    }
                }
                if {!$beside} {
                    lappend problems "$w x $l: via3 $via is beside no unit's middle"
                }
            }
        }
    }
    set problems
} -result {}

# ==============================================================================
# Finger row
# ==============================================================================

test grid-mos-plan {odd finger widths and gate lengths, 1 to 4 contact columns: every shape of the row is on the grid} -body {
    set problems {}
    set devices [dict create M [dict create d D g G s S]]
    set row [fukumag::mos::orient test {dummy M M M dummy} $devices]
    foreach type {nfet pfet} {
        foreach w {425 1005 19995} {
            foreach l {155 265 505 99995} {
                foreach contacts {1 2 3 4} {
                    set plan [fukumag::mos::plan $type $w $l $row $contacts]
                    lappend problems {*}[grid_test::offgrid "$type $w/$l, $contacts columns" [dict get $plan shapes]]
                }
            }
        }
    }
    lrange $problems 0 4
} -result {}

# ==============================================================================
# Guard ring
# ==============================================================================

# Tap enclosure of the contact bar below the box, towards the box and away
# from it
proc grid_test::enclosure {shapes contact box width} {
    lassign $box bx1 by1 bx2 by2
    foreach shape [layer $shapes $contact] {
        lassign $shape layer x1 y1 x2 y2
        if {$y2 <= $by1 && $x2 - $x1 > $y2 - $y1} {
            return [list [expr {$by1 - $y2}] [expr {$y1 - ($by1 - $width)}]]
        }
    }
    return {}
}

test grid-ring-plan {odd box corners and ring widths: every shape of the ring is on the grid} -body {
    set problems {}
    set box {5 -5 3005 4005}
    foreach type {ptap ntap} {
        foreach width {295 305 415 995} {
            fukumag::ring::fits test $type $box $width
            set ring [fukumag::ring::plan $type $box $width B]
            lappend problems {*}[grid_test::offgrid "$type $width" [dict get $ring shapes]]
        }
    }
    set problems
} -result {}

test grid-ring-centre {a 0.295 um ring has its contacts 2.5 nm nearer the box: tap enclosures of 60 and 65 nm} -body {
    set box {0 0 3000 4000}
    set ring [fukumag::ring::plan ptap $box 295 B]
    grid_test::enclosure [dict get $ring shapes] psc $box 295
} -result {60 65}

test grid-ring-centre-even {a 0.29 um ring has its contacts in the middle: 60 nm either side} -body {
    set box {0 0 3000 4000}
    set ring [fukumag::ring::plan ptap $box 290 B]
    grid_test::enclosure [dict get $ring shapes] psc $box 290
} -result {60 60}

test grid-ring-device {a device row of odd sizes in an odd box and ring: every shape is on the grid} -body {
    set problems {}
    foreach {type box width w l} {
        ptap {0 0 3.505 3.695} 0.295 0.425 0.155
        ntap {0.005 0 5.005 4.505} 0.315 1.005 0.505
    } {
        set kind [fukumag::ring::kind test -type $type]
        set options [dict create w $w l $l nf 2 dummies 1 fingers "" devices "" contacts 1]
        set row [fukumag::mos::row test [dict get $kind device] $options {}]
        set corners [lmap value $box {fukumag::geom::nm $value}]
        set widthnm [fukumag::ring::width test -width $width]
        fukumag::ring::fits test $type $corners $widthnm
        set drawn [fukumag::ring::around test $type $corners $widthnm B $row]
        lappend problems {*}[grid_test::offgrid "$type $box" [dict get $drawn shapes]]
    }
    set problems
} -result {}

test grid-guardring-width {a 0.295 um ring is drawn, on the grid, with contacts on all four sides} -body {
    fukumag::guardring ring -type ptap -box {0 0 3.505 3.695} -width 0.295 -device {-w 0.425 -l 0.155 -nf 2}
    set shapes [::gds::boundaries [file join $::fukumag::output layout ring.gds]]
    set bare {}
    dict for {side count} [::gds::sides $shapes 66 44 {0 0 3505 3695}] {
        if {$count < 1} {
            lappend bare $side
        }
    }
    list [grid_test::gdsgrid ring] $bare
} -result {{} {}}

# ==============================================================================
# Finger array and resistor
# ==============================================================================

test grid-fingers-plan {odd finger widths, gate lengths and ring widths, two rows: every shape is on the grid} -body {
    set problems {}
    foreach {type w l rows ringwidth} {
        pfet 4005 155 2 295
        nfet 8005 505 3 305
        pfet 2005 165 1 415
    } {
        set straps [fukumag::fingers::straps test $w 0.1 $rows]
        set drawn [fukumag::fingers::plan test $type $w $l 3 $rows 2 0.1 $straps $ringwidth]
        lappend problems {*}[grid_test::offgrid "$type $w/$l, $rows rows, ring $ringwidth" [dict get $drawn shapes]]
    }
    set problems
} -result {}

test grid-resistor-plan {odd lengths and ring widths at every kit width: every shape is on the grid} -body {
    set problems {}
    foreach width [dict keys $fukumag::resistor::models] {
        foreach {length ringwidth} {515 295 4005 415} {
            set taps [fukumag::resistor::taps test {M half} 4]
            set drawn [fukumag::resistor::plan test $width $length 4 1 $taps $ringwidth]
            lappend problems {*}[grid_test::offgrid "$width x $length, ring $ringwidth" [dict get $drawn shapes]]
        }
    }
    set problems
} -result {}

# ==============================================================================
# Matched arrays
# ==============================================================================

# These have no plan of their own, so they are drawn and their GDS is read
foreach {name call} {
    mirror          {fukumag::mirror c -type nfet -w 1.005 -l 0.505 -nf 2 -ratio {1 2} -ring_width 0.295}
    mirror-rows     {fukumag::mirror c -type pfet -w 0.425 -l 0.155 -nf 4 -rows 2 -ring_width 0.305}
    diffpair        {fukumag::diffpair c -type pfet -w 1.005 -l 0.155 -nf 4 -rows 2 -ring_width 0.305}
    latch           {fukumag::latch c -type nfet -w 0.505 -l 0.155 -nf 8 -ring_width 0.295}
    latch-rows      {fukumag::latch c -type pfet -w 0.425 -l 0.165 -nf 4 -rows 2 -ring_width 0.295}
    mosrow          {fukumag::mosrow c -type nfet -w 1.005 -l 0.155 -nf 3 -contacts 2 -ring_width 0.295}
} {
    test grid-$name "$call is drawn on the grid" -body {
        list [::suite::views $call c] [grid_test::gdsgrid c]
    } -result {{} {}}
}

cleanupTests
