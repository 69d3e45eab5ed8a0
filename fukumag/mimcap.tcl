# ------------------------------------------------------------------------------
# mimcap.tcl  array of cap_mim_m3_1 units with joined plates
# ------------------------------------------------------------------------------

namespace eval fukumag::mimcap {
    # Unit bounds of the kit's cap_mim_m3_1, nm
    variable wmin 2000
    variable wmax 30000

    # Gap between units, which holds the via3 of a dummy's top plate
    variable gap 1400

    # Bottom plate beyond the outermost units
    variable margin 1500
}

# ==============================================================================
# Plan
# ==============================================================================

# Units in rows and columns, with an optional ring of dummy units whose top
# plates are tied to the bottom plate. Returns a dict: shapes, tracks and
# devices, in nm.
proc fukumag::mimcap::plan {wnm lnm rows cols dummies} {
    variable gap
    variable margin
    set ring [expr {$dummies ? 1 : 0}]
    set allrows [expr {$rows + 2 * $ring}]
    set allcols [expr {$cols + 2 * $ring}]
    set pitchx [expr {$wnm + $gap}]
    set pitchy [expr {$lnm + $gap}]
    set inset [fukumag::rules::get capm.4]
    set contact [expr {$inset + 120}]
    set via [fukumag::rules::get via3.c]

    set shapes {}
    set devices {}
    set active {}
    set counter 0
    set dummycount 0
    for {set row 0} {$row < $allrows} {incr row} {
        for {set col 0} {$col < $allcols} {incr col} {
            set x1 [expr {$col * $pitchx}]
            set y1 [expr {$row * $pitchy}]
            set x2 [expr {$x1 + $wnm}]
            set y2 [expr {$y1 + $lnm}]
            lappend shapes [fukumag::geom::rect mimcap $x1 $y1 $x2 $y2]
            lappend shapes [fukumag::geom::rect mimcc [expr {$x1 + $contact}] [expr {$y1 + $contact}] \
                [expr {$x2 - $contact}] [expr {$y2 - $contact}]]
            set edge [expr {$row < $ring || $row >= $allrows - $ring || $col < $ring || $col >= $allcols - $ring}]
            if {!$edge} {
                lappend active [list $x1 $y1 $x2 $y2]
                lappend devices [dict create name C[incr counter] role unit model sky130_fd_pr__cap_mim_m3_1 \
                    pins {TOP BOT} w $wnm l $lnm]
                continue
            }

            # Dummy: its top plate drops to the bottom plate through a via3 in
            # the gap on its outer side. The middle of a unit of an odd
            # multiple of 5 nm is off the grid, so the via is set 2.5 nm below
            # or left of it.
            set cx [fukumag::geom::floorgrid [expr {($x1 + $x2) / 2.0}]]
            set cy [fukumag::geom::floorgrid [expr {($y1 + $y2) / 2.0}]]
            if {$col == 0} {
                set vx [expr {$x1 - $gap / 2}]
                set vy $cy
            } elseif {$col == $allcols - 1} {
                set vx [expr {$x2 + $gap / 2}]
                set vy $cy
            } elseif {$row == 0} {
                set vx $cx
                set vy [expr {$y1 - $gap / 2}]
            } else {
                set vx $cx
                set vy [expr {$y2 + $gap / 2}]
            }
            set half [expr {$via / 2 + 60}]
            lappend shapes [fukumag::geom::rect metal4 [expr {min($x1, $vx - $half)}] [expr {min($y1, $vy - $half)}] \
                [expr {max($x2, $vx + $half)}] [expr {max($y2, $vy + $half)}]]
            lappend shapes [fukumag::geom::centred via3 $vx $vy $via $via]
            lappend devices [dict create name CD[incr dummycount] role dummy model sky130_fd_pr__cap_mim_m3_1 \
                pins {BOT BOT} w $wnm l $lnm]
        }
    }

    # Top plates joined on one met4 sheet over the active units
    lassign [fukumag::geom::bbox [lmap box $active {list metal4 {*}$box}]] ax1 ay1 ax2 ay2
    set top [fukumag::geom::rect metal4 $ax1 $ay1 $ax2 $ay2]
    lappend shapes $top

    # Bottom plate under every unit and dummy via
    set bottom [fukumag::geom::rect metal3 -$margin -$margin \
        [expr {($allcols - 1) * $pitchx + $wnm + $margin}] [expr {($allrows - 1) * $pitchy + $lnm + $margin}]]
    lappend shapes $bottom
    return [dict create shapes $shapes tracks [dict create TOP $top BOT $bottom] devices $devices]
}

# ==============================================================================
# The primitive
# ==============================================================================

proc fukumag::mimcap {cell args} {
    set who mimcap
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        w "" l "" rows 1 cols 1 dummies 0 ring_width 0.41] {w l}]
    set bound ", the sky130_fd_pr__cap_mim_m3_1 %word"
    set wnm [fukumag::mos::length $who -w [dict get $options w] $fukumag::mimcap::wmin $fukumag::mimcap::wmax $bound]
    set lnm [fukumag::mos::length $who -l [dict get $options l] $fukumag::mimcap::wmin $fukumag::mimcap::wmax $bound]
    set rows [fukumag::mos::count $who -rows [dict get $options rows] 1]
    set cols [fukumag::mos::count $who -cols [dict get $options cols] 1]
    set dummies [dict get $options dummies]
    if {$dummies ni {0 1}} {
        error "$who: -dummies '$dummies' is not 0 or 1 (a ring of dummy units)"
    }
    set ringwidth [fukumag::ring::width $who -ring_width [dict get $options ring_width]]

    set plan [fukumag::mimcap::plan $wnm $lnm $rows $cols $dummies]
    set row [dict create plan [dict create shapes [dict get $plan shapes] tracks [dict get $plan tracks]] \
        ports {TOP BOT} devices [dict get $plan devices]]
    set drawn [fukumag::ring::enclose $who nfet $row $ringwidth SUB]

    return [fukumag::netlist::write mimcap $cell "" $drawn]
}
