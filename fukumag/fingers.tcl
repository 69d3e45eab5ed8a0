# ------------------------------------------------------------------------------
# fingers.tcl  finger array for a pass device, strapped for its current
# ------------------------------------------------------------------------------

namespace eval fukumag::fingers {
    # Widest finger that the option allows; the tap distance of the drawn
    # layout is the bound that binds
    variable wmax 100000
}

# ==============================================================================
# Straps
# ==============================================================================

# Straps of one row for its current: pairs of source and drain straps across
# the fingers, one pair for each 4 um of finger width, each strap wide enough
# for the row's current at the metal figure. Returns a dict: pairs, width
# and pitch in nm, vias across each strap.
proc fukumag::fingers::straps {who wnm current rows} {
    set density [fukumag::rules::get em.metal]
    set spacing [fukumag::rules::get m2.3b]
    set via [fukumag::rules::get via.1a]
    set viapitch [expr {$via + [fukumag::rules::get via.2]}]
    set least [expr {$via + 2 * [fukumag::rules::get m2.4]}]

    set pairs [expr {max(1, $wnm / 4000)}]
    set pitch [expr {$wnm / (2 * $pairs)}]
    set need [expr {1000.0 * $current / $rows / $pairs / $density * 1000.0}]
    set width [expr {max($least, 10 * int(ceil($need / 10.0)))}]
    if {$width + $spacing > $pitch} {
        error [format "%s: -current %s mA needs %d straps of %.2f um in each of %d rows of %.2f um fingers, which leaves less than %.2f um between them; add rows or widen the fingers" \
            $who $current [expr {2 * $pairs}] [expr {$width / 1000.0}] $rows [expr {$wnm / 1000.0}] [expr {$spacing / 1000.0}]]
    }
    set vias [expr {($width - 2 * [fukumag::rules::get m2.4] + [fukumag::rules::get via.2]) / $viapitch}]
    return [dict create pairs $pairs width $width pitch $pitch vias $vias]
}

# ==============================================================================
# One row
# ==============================================================================

# Devices, gates contacted at both ends, m1 over every strip and m1 gate bars
# above and below, with the row's diffusion from y = 0 to the finger width.
# Returns a dict: shapes, columns (x and net of each strip), gates, the
# bottom and top of the gate bars, and the m1 half width of a strip.
proc fukumag::fingers::row {type wnm lnm nf contacts} {
    set fingers [lrepeat $nf M]
    set row [fukumag::mos::orient fingers $fingers [dict create M [dict create d D g G s S]]]
    set plan [fukumag::mos::plan $type $wnm $lnm $row $contacts]

    # Devices from the plan, without its stubs and tracks; poly and the gate
    # pads below the row are mirrored above it
    set shapes {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in {metal1 via1 metal2}} continue
        if {$layer eq "poly" && $y2 > $wnm} {
            lappend shapes [fukumag::geom::rect poly $x1 $y1 $x2 [expr {$wnm - $y1}]]
            continue
        }
        lappend shapes $shape
        if {$y2 <= 0} {
            lappend shapes [fukumag::geom::rect $layer $x1 [expr {$wnm - $y2}] $x2 [expr {$wnm - $y1}]]
        }
    }

    # Strips on m1 over the contacts, as wide as a via1's pad
    set cut [fukumag::rules::get licon.1]
    set span [expr {$contacts * $cut + ($contacts - 1) * [fukumag::rules::get licon.2]}]
    set m1half [expr {([fukumag::rules::get ct.1] + 2 * [fukumag::rules::get m1.4]) / 2}]
    set viahalf [expr {[fukumag::rules::get via.1a] / 2 + [fukumag::rules::get via.4a]}]
    set m1column [expr {max($m1half, $span / 2 + [fukumag::rules::get m1.4], $viahalf)}]
    set enclose [fukumag::rules::get licon.5c]
    set m15 [fukumag::rules::get m1.5]
    set nets [list [lindex $row 0 4]]
    foreach finger $row {
        lappend nets [lindex $finger 5]
    }
    set columns {}
    foreach cx [dict get $plan columns] net $nets {
        lappend shapes [fukumag::geom::rect metal1 [expr {$cx - $m1column}] [expr {$enclose - $m15}] \
            [expr {$cx + $m1column}] [expr {$wnm - $enclose + $m15}]]
        lappend columns [list $cx $net]
    }

    # Gate bars over the pads, below and above the row
    set pads [lsearch -all -inline -index 0 -exact [dict get $plan shapes] pc]
    lassign [lindex $pads 0] layer px1 py1 px2 py2
    set padcy [expr {($py1 + $py2) / 2}]
    set m1pad [expr {$cut / 2 + $m15}]
    set gates [dict get $plan gates]
    set bottom [expr {$padcy - $m1pad}]
    set top [expr {$padcy + $m1pad}]
    return [dict create shapes $shapes columns $columns gates $gates \
        barbottom $bottom bartop $top m1half $m1half m1column $m1column \
        low [lindex [fukumag::geom::bbox $shapes] 1]]
}

# ==============================================================================
# The primitive
# ==============================================================================

proc fukumag::fingers {cell args} {
    set who fingers
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        type "" w "" l "" nf "" rows 1 contacts 1 current 1 ring_width 0.41] {type w l nf}]
    set type [dict get $options type]
    set kind [fukumag::mos::kind $who $type]
    set model [dict get $kind model]
    fukumag::mos::length $who -w [dict get $options w] [dict get $kind wmin] "" ", the $model %word"
    set wnm [fukumag::mos::length $who -w [dict get $options w] "" $fukumag::fingers::wmax ", the option's %word"]
    set lnm [fukumag::mos::length $who -l [dict get $options l] [dict get $kind lmin] [dict get $kind lmax] ", the $model %word"]
    set nf [fukumag::mos::count $who -nf [dict get $options nf] 1]
    set rows [fukumag::mos::count $who -rows [dict get $options rows] 1]
    set contacts [fukumag::mos::count $who -contacts [dict get $options contacts] 1]
    if {$contacts > 4} {
        error "$who: -contacts $contacts is above 4 columns of cuts"
    }
    set current [dict get $options current]
    if {![string is double -strict $current] || $current <= 0} {
        error "$who: -current '$current' is not a current above 0 mA"
    }
    set ringwidth [fukumag::ring::width $who -ring_width [dict get $options ring_width]]
    set straps [fukumag::fingers::straps $who $wnm $current $rows]
    set layout [fukumag::fingers::plan $who $type $wnm $lnm $nf $rows $contacts $current $straps $ringwidth]

    set result [fukumag::netlist::write fingers $cell $type $layout]
    return [dict merge $result [dict create straps $straps reach [dict get $layout reach]]]
}

# The whole array in its ring, drawn in memory
proc fukumag::fingers::plan {who type wnm lnm nf rows contacts current straps ringwidth} {
    set one [row $type $wnm $lnm $nf $contacts]
    set kind [dict get $fukumag::mos::kinds $type]
    set clearance $fukumag::ring::clearance
    set lowest [expr {min([dict get $one low], [dict get $one barbottom])}]
    set height [expr {$wnm - 2 * $lowest}]
    set rowpitch [expr {$height + 2 * $clearance + $ringwidth}]

    # Rows, each with its straps
    set shapes {}
    set bars {}
    set xs {}
    foreach column [dict get $one columns] {
        dict lappend xs [lindex $column 1] [lindex $column 0]
    }
    set spines [spines $xs [dict get $straps width] $current]
    set crossbars {}
    set strapys {}
    for {set index 0} {$index < $rows} {incr index} {
        set base [expr {$index * $rowpitch - $lowest}]
        lappend shapes {*}[fukumag::geom::shift [dict get $one shapes] 0 $base]
        lappend bars [expr {$base + [dict get $one barbottom]}] [expr {$base + $wnm - [dict get $one barbottom]}]
        set rowstraps [rowstraps $base $straps $xs $spines]
        lappend shapes {*}[dict get $rowstraps shapes]
        lappend strapys {*}[dict get $rowstraps ys]
        if {$index > 0} {
            lappend crossbars [expr {$base + $lowest - $clearance - $ringwidth}]
        }
    }

    # Spines joining the straps of each net
    set bottom [tcl::mathfunc::min {*}$strapys]
    set top [tcl::mathfunc::max {*}$strapys]
    set tracks [dict create]
    foreach net {S D} {
        lassign [dict get $spines $net] x1 x2
        set spine [fukumag::geom::rect metal2 $x1 $bottom $x2 $top]
        lappend shapes $spine
        dict set tracks $net $spine
    }

    set gatebars [gatebars $one $bars]
    lappend shapes {*}$gatebars
    dict set tracks G [lindex $gatebars 0]

    # Devices, one a finger
    set devices {}
    set counter 0
    for {set index 0} {$index < $rows} {incr index} {
        for {set finger 0} {$finger < $nf} {incr finger} {
            lappend devices [dict create name M[incr counter] role M model [dict get $kind model] \
                d D g G s S b "" w $wnm l $lnm]
        }
    }

    # Ring, with a tap bar between each two rows
    lassign [fukumag::geom::bbox $shapes] x1 y1 x2 y2
    set box [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    set ringtype [expr {$type eq "nfet" ? "ptap" : "ntap"}]
    set extra [tapbars $ringtype $box $crossbars $ringwidth]
    set row [dict create plan [dict create shapes $shapes tracks $tracks] ports {D G S} devices $devices]
    set drawn [fukumag::ring::around $who $ringtype $box $ringwidth B $row $extra]
    set reach [fukumag::ring::reach $who $ringtype [dict get $drawn shapes]]
    dict set drawn reach $reach
    return $drawn
}

# Spines of S beyond the left end and of D beyond the right end, each as wide
# as the whole current at the metal figure. Xs holds the strips' x by net.
# Returns a dict of net and x span.
proc fukumag::fingers::spines {xs strapwidth current} {
    set spacing [fukumag::rules::get m2.3b]
    set padhalf [expr {([fukumag::rules::get via.1a] + 2 * [fukumag::rules::get m2.5]) / 2}]
    set spinewidth [expr {max($strapwidth, 10 * int(ceil(1000.0 * $current / [fukumag::rules::get em.metal] * 100.0)))}]
    set sright [expr {[tcl::mathfunc::min {*}[dict get $xs D]] - $padhalf - $spacing}]
    set dleft [expr {[tcl::mathfunc::max {*}[dict get $xs S]] + $padhalf + $spacing}]
    return [dict create S [list [expr {$sright - $spinewidth}] $sright] D [list $dleft [expr {$dleft + $spinewidth}]]]
}

# Straps of one row whose diffusion starts at base, source and drain in turn,
# each with a column of via1 at every strip of its net. Returns the shapes and
# the bottom and top of each strap.
proc fukumag::fingers::rowstraps {base straps xs spines} {
    set padhalf [expr {([fukumag::rules::get via.1a] + 2 * [fukumag::rules::get m2.5]) / 2}]
    set viapitch [expr {[fukumag::rules::get via.1a] + [fukumag::rules::get via.2]}]
    set strapwidth [dict get $straps width]
    set vias [dict get $straps vias]
    set first [dict create S [tcl::mathfunc::min {*}[dict get $xs S]] D [tcl::mathfunc::min {*}[dict get $xs D]]]
    set last [dict create S [tcl::mathfunc::max {*}[dict get $xs S]] D [tcl::mathfunc::max {*}[dict get $xs D]]]

    set shapes {}
    set ys {}
    for {set strap 0} {$strap < 2 * [dict get $straps pairs]} {incr strap} {
        set net [expr {$strap % 2 ? "D" : "S"}]
        set cy [fukumag::geom::floorgrid [expr {$base + ($strap + 0.5) * [dict get $straps pitch]}]]
        set y1 [expr {$cy - $strapwidth / 2}]
        set y2 [expr {$cy + $strapwidth / 2}]
        lappend ys $y1 $y2

        # Each strap covers every via of its net and runs into its spine
        if {$net eq "S"} {
            set x1 [expr {min([lindex [dict get $spines S] 0], [dict get $first S] - $padhalf)}]
            set x2 [expr {[dict get $last S] + $padhalf}]
        } else {
            set x1 [expr {[dict get $first D] - $padhalf}]
            set x2 [expr {max([lindex [dict get $spines D] 1], [dict get $last D] + $padhalf)}]
        }
        lappend shapes [fukumag::geom::rect metal2 $x1 $y1 $x2 $y2]
        foreach x [dict get $xs $net] {
            for {set via 0} {$via < $vias} {incr via} {
                set vy [expr {$cy + ($via - ($vias - 1) / 2.0) * $viapitch}]
                lappend shapes {*}[fukumag::geom::via1 $x [fukumag::geom::floorgrid $vy]]
            }
        }
    }
    return [dict create shapes $shapes ys $ys]
}

# Gate bars on met1 below and above each row, joined by a link beyond each
# end. Bars holds the bottom of the lower bar and the top of the upper bar of
# each row. Returns the shapes, the first bar first.
proc fukumag::fingers::gatebars {one bars} {
    set m1space [fukumag::rules::get m1.2]
    set columns [dict get $one columns]
    set link 290
    set leftlink [expr {[lindex $columns 0 0] - [dict get $one m1column] - $m1space - $link / 2}]
    set rightlink [expr {[lindex $columns end 0] + [dict get $one m1column] + $m1space + $link / 2}]
    set barheight [expr {[dict get $one bartop] - [dict get $one barbottom]}]

    set shapes {}
    foreach {low high} $bars {
        foreach y1 [list $low [expr {$high - $barheight}]] {
            lappend shapes [fukumag::geom::rect metal1 [expr {$leftlink - $link / 2}] $y1 \
                [expr {$rightlink + $link / 2}] [expr {$y1 + $barheight}]]
        }
    }
    foreach x [list $leftlink $rightlink] {
        lappend shapes [fukumag::geom::rect metal1 [expr {$x - $link / 2}] [lindex $bars 0] \
            [expr {$x + $link / 2}] [lindex $bars end]]
    }
    return $shapes
}

# Tap bars across the box between rows, each with its contacts and li, and
# running into the ring's sides to the ring's contact line
proc fukumag::fingers::tapbars {ringtype box crossbars ringwidth} {
    set ringkind [dict get $fukumag::ring::kinds $ringtype]
    set cut [fukumag::rules::get licon.1]
    set liext [fukumag::rules::get li.5]
    set centre [fukumag::ring::centre $ringwidth]
    lassign $box left bottom right top

    set shapes {}
    foreach y $crossbars {
        set bx1 [expr {$left - $centre}]
        set bx2 [expr {$right + $centre}]
        set cy [expr {$y + $centre}]
        lappend shapes [fukumag::geom::rect [dict get $ringkind tap] $bx1 $y $bx2 [expr {$y + $ringwidth}]]
        lappend shapes [fukumag::geom::rect [dict get $ringkind contact] [expr {$left + $cut}] [expr {$cy - $cut / 2}] \
            [expr {$right - $cut}] [expr {$cy + $cut / 2}]]
        lappend shapes [fukumag::geom::rect locali $bx1 [expr {$cy - $cut / 2 - $liext}] \
            $bx2 [expr {$cy + $cut / 2 + $liext}]]
    }
    return $shapes
}
