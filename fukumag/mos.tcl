# ------------------------------------------------------------------------------
# mos.tcl  a row of MOS fingers on one diffusion
# ------------------------------------------------------------------------------

namespace eval fukumag::mos {
    # Device kinds: model, diffusion and contact layers, bounds in nm. The
    # widest finger keeps its middle within the latch-up tap distance of the
    # ring, which neither DRC deck checks; ring::reach checks it on the drawn
    # layout.
    variable kinds [dict create \
        nfet [dict create model sky130_fd_pr__nfet_01v8 diff ndiff contact ndc \
                          tap psub lmin 150 wmin 420 lmax 100000 wmax 20000] \
        pfet [dict create model sky130_fd_pr__pfet_01v8 diff pdiff contact pdc \
                          tap nsub lmin 150 wmin 420 lmax 100000 wmax 20000]]

    variable dummy dummy
}

# ==============================================================================
# Parameter checks
# ==============================================================================

proc fukumag::mos::kind {who type} {
    variable kinds
    if {![dict exists $kinds $type]} {
        error "$who: -type '$type' is not a known device type (one of [join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $type]
}

# A positive length in um, returned in nm. Bounds in nm are checked before
# the grid, so that a value just past a bound is reported as such.
proc fukumag::mos::length {who option value {minimum ""} {maximum ""} {bound ""}} {
    if {$value eq ""} {
        error "$who: $option has no value"
    }
    if {![string is double -strict $value]} {
        error "$who: $option '$value' is not a number"
    }
    if {$value <= 0} {
        error "$who: $option $value is not above 0 um"
    }
    if {$minimum ne "" && $value * 1000.0 < $minimum - 0.01} {
        error [format "%s: %s %s um is below %.3f um%s" $who $option $value [expr {$minimum / 1000.0}] \
            [string map {%word minimum} $bound]]
    }
    if {$maximum ne "" && $value * 1000.0 > $maximum + 0.01} {
        error [format "%s: %s %s um is above %.3f um%s" $who $option $value [expr {$maximum / 1000.0}] \
            [string map {%word maximum} $bound]]
    }
    if {[catch {fukumag::geom::nm $value} nanometres]} {
        error "$who: $option $value um is off the 5 nm grid"
    }
    return $nanometres
}

proc fukumag::mos::count {who option value minimum} {
    if {$value eq ""} {
        error "$who: $option has no value"
    }
    if {![string is integer -strict $value]} {
        error "$who: $option '$value' is not a whole number"
    }
    if {$value < $minimum} {
        error "$who: $option $value is below $minimum"
    }
    return $value
}

# Gate length and finger width against the model's bounds
proc fukumag::mos::size {who type w l} {
    set kind [kind $who $type]
    set model [dict get $kind model]
    length $who -w $w [dict get $kind wmin] "" ", the $model %word"
    set wnm [length $who -w $w "" [dict get $kind wmax] \
        ", so that the middle of a finger lies within 15 um of its guard ring (LU.2, LU.3)"]
    set lnm [length $who -l $l [dict get $kind lmin] [dict get $kind lmax] ", the $model %word"]
    return [list $wnm $lnm]
}

# ==============================================================================
# Orientation of the fingers
# ==============================================================================

# Each finger is a device name or the dummy name. Devices maps each name to a
# dict with nets d, g and s. Returns a list with one entry per finger: the
# device, its nets d g s, and the nets of its left and right diffusion.
proc fukumag::mos::orient {who fingers devices} {
    variable dummy
    if {[llength $fingers] == 0} {
        error "$who: -fingers is empty"
    }

    # Dummies only at the ends
    set first -1
    set last -1
    for {set index 0} {$index < [llength $fingers]} {incr index} {
        if {[lindex $fingers $index] ne $dummy} {
            if {$first < 0} {set first $index}
            set last $index
        }
    }
    if {$first < 0} {
        error "$who: -fingers '$fingers' names no device"
    }
    for {set index $first} {$index <= $last} {incr index} {
        set name [lindex $fingers $index]
        if {$name eq $dummy} {
            error "$who: -fingers '$fingers' has a dummy at finger $index between devices"
        }
        if {![dict exists $devices $name]} {
            error "$who: -fingers names device '$name', which has no nets"
        }
        foreach terminal {d g s} {
            if {![dict exists $devices $name $terminal] || [dict get $devices $name $terminal] eq ""} {
                error "$who: device '$name' has no net for terminal $terminal"
            }
        }
    }

    # Each device finger has its drain left or right; neighbours share nets
    set solutions {}
    foreach start {0 1} {
        set left ""
        set placed {}
        set ok 1
        for {set index $first} {$index <= $last} {incr index} {
            set name [lindex $fingers $index]
            set d [dict get $devices $name d]
            set s [dict get $devices $name s]
            if {$index == $first} {
                set flip $start
            } elseif {$d eq $left} {
                set flip 0
            } elseif {$s eq $left} {
                set flip 1
            } else {
                set ok 0
                break
            }
            set sides [expr {$flip ? [list $s $d] : [list $d $s]}]
            lappend placed [list $name $d [dict get $devices $name g] $s {*}$sides]
            set left [lindex $sides 1]
        }
        if {$ok} {
            lappend solutions $placed
        }
    }
    if {[llength $solutions] == 0} {
        error "$who: -fingers '$fingers' cannot share diffusion between neighbouring devices"
    }

    # Prefer a source at each end of the row, so that dummies sit on the source
    set best ""
    set bestscore -1
    foreach placed $solutions {
        set score 0
        set head [lindex $placed 0]
        set tail [lindex $placed end]
        if {[lindex $head 4] eq [lindex $head 3]} {incr score}
        if {[lindex $tail 5] eq [lindex $tail 3]} {incr score}
        if {$score > $bestscore} {
            set best $placed
            set bestscore $score
        }
    }

    # End dummies take the net of the diffusion that they share
    set row {}
    set leftnet [lindex $best 0 4]
    set rightnet [lindex $best end 5]
    for {set index 0} {$index < $first} {incr index} {
        lappend row [list $dummy $leftnet $leftnet $leftnet $leftnet $leftnet]
    }
    lappend row {*}$best
    for {set index [expr {$last + 1}]} {$index < [llength $fingers]} {incr index} {
        lappend row [list $dummy $rightnet $rightnet $rightnet $rightnet $rightnet]
    }
    return $row
}

# ==============================================================================
# A row from the primitives' options
# ==============================================================================

# Checks the options of a row and plans it at the origin. Arguments are the
# option words as given, to tell an explicit -dummies from its default.
# Returns a dict: plan, ports (device nets in order of first use) and devices
# (one per finger, with the body net left to the caller).
proc fukumag::mos::row {who type options arguments {routing {}}} {
    variable dummy
    set kind [kind $who $type]
    lassign [size $who $type [dict get $options w] [dict get $options l]] wnm lnm
    set contacts [count $who -contacts [dict get $options contacts] 1]
    if {$contacts > 4} {
        error "$who: -contacts $contacts is above 4 columns of cuts"
    }
    if {[dict get $options fingers] ne ""} {
        if {[dict get $options nf] ne ""} {
            error "$who: give -nf or -fingers, not both"
        }
        if {"-dummies" in $arguments} {
            error "$who: -dummies goes with -nf; with -fingers, dummies are named in the list"
        }
        set fingers [dict get $options fingers]
        set devices [dict get $options devices]
        if {$devices eq ""} {
            set devices [dict create M [dict create d D g G s S]]
        }
        if {[catch {dict size $devices}] || [llength $devices] % 2} {
            error "$who: -devices '$devices' is not a list of names and nets"
        }
    } else {
        set nf [count $who -nf [dict get $options nf] 1]
        set dummies [count $who -dummies [dict get $options dummies] 0]
        set devices [dict create M [dict create d D g G s S]]
        set fingers [concat [lrepeat $dummies $dummy] [lrepeat $nf M] [lrepeat $dummies $dummy]]
    }
    set row [orient $who $fingers $devices]

    # Device nets in order of first use
    set ports {}
    dict for {name nets} $devices {
        foreach terminal {d g s} {
            set net [dict get $nets $terminal]
            if {$net ni $ports} {lappend ports $net}
        }
    }

    # One device a finger
    set devicelist {}
    set counter 0
    set dummycounter 0
    foreach finger $row {
        lassign $finger name d g s
        if {$name eq $dummy} {
            set instance D[incr dummycounter]
        } else {
            set instance M[incr counter]
        }
        lappend devicelist [dict create name $instance role $name model [dict get $kind model] \
            d $d g $g s $s b "" w $wnm l $lnm]
    }

    set plan [plan $type $wnm $lnm $row $contacts $routing]
    return [dict create plan $plan ports $ports devices $devicelist]
}

# ==============================================================================
# Row geometry
# ==============================================================================

# Plans the row with its lower left diffusion corner at the origin. Routing
# may give the upper and lower track order (nets from the row outwards, a net
# may repeat) and groups of matched nets; by default each net has one track,
# in name order. Returns a dict: shapes, tracks (net -> first m2 rectangle),
# fingers, pitch and the positions that a caller joining rows needs.
proc fukumag::mos::plan {type wnm lnm row {columns_of_cuts 1} {routing {}}} {
    set diff [dict get $fukumag::mos::kinds $type diff]
    set count [llength $row]
    set spacing [pitch $lnm $count $columns_of_cuts]
    set wiring [wiring [dict get $spacing span]]
    set shapes [list [fukumag::geom::rect $diff 0 0 [dict get $spacing length] $wnm]]

    # Devices
    set stripes [stripes $wnm $lnm $count $spacing]
    set gates [dict get $stripes gates]
    set padcy [dict get $stripes padcy]
    lappend shapes {*}[dict get $stripes shapes]
    set strips [columns $type $wnm $lnm $count $spacing]
    set columns [dict get $strips columns]
    lappend shapes {*}[dict get $strips shapes]
    lappend shapes {*}[polycontacts $gates $padcy]

    # Wiring to the tracks
    set order [order $row $routing]
    set trackrows [trackrows [dict get $order upper] [dict get $order lower] $wnm $padcy $wiring]
    set reach [stubreach $trackrows [dict get $order groups]]
    lappend shapes {*}[stubs $columns [dict get $order columnnets] $gates [dict get $order gatenets] \
        $trackrows $reach $padcy $wiring]
    set links [links [dict get $order upper] [dict get $order lower] $trackrows $reach $columns $wiring]
    lappend shapes {*}[dict get $links shapes]
    set bars [trackbars $trackrows $columns $gates [dict get $links trackright] $wiring]
    lappend shapes {*}[dict get $bars shapes]

    return [dict create shapes $shapes tracks [dict get $bars tracks] fingers $row \
        pitch [dict get $spacing pitch] length [dict get $spacing length] sd [dict get $spacing sd] \
        ext [dict get $spacing ext] trackrows $trackrows reach $reach columns $columns gates $gates \
        links [dict get $links links] linkx [dict get $links linkx] trackright [dict get $links trackright] \
        trackheight [dict get $wiring trackheight] viahalfy [dict get $wiring viahalfy] \
        vianarrow [dict get $wiring vianarrow]]
}

# ==============================================================================
# Devices
# ==============================================================================

# Finger pitch and row length. The strip between two gates holds its contact
# columns or the poly pads beside it, whichever needs more, and is a multiple
# of 10 nm so that its middle is on the grid.
proc fukumag::mos::pitch {lnm count columns_of_cuts} {
    set cut     [fukumag::rules::get licon.1]
    set gatecut [fukumag::geom::ceilgrid [fukumag::rules::get licon.11]]

    set padgrow [expr {max(0, [fukumag::geom::ceilgrid [expr {($cut + 2 * [fukumag::rules::get licon.8] - $lnm) / 2.0}]])}]
    set padwidth [expr {$lnm + 2 * $padgrow}]
    set span [expr {$columns_of_cuts * $cut + ($columns_of_cuts - 1) * [fukumag::rules::get licon.2]}]
    set sd [expr {max(2 * $gatecut + $span, $padwidth + [fukumag::rules::get poly.2] - $lnm)}]
    if {$sd % 10} {incr sd 5}
    set pitch [expr {$lnm + $sd}]
    set ext [expr {max([fukumag::rules::get poly.7], $gatecut + $span + [fukumag::rules::get licon.5c])}]
    set length [expr {2 * $ext + $count * $lnm + ($count - 1) * $sd}]
    return [dict create gatecut $gatecut padgrow $padgrow span $span sd $sd pitch $pitch ext $ext length $length]
}

# Gate stripes, each with its poly pad below the diffusion. Returns the
# shapes, the x of each gate's contact and the y of the pads' middle. The
# contact of a gate of an odd multiple of 5 nm stands 2.5 nm left of its
# middle, inside the pad's licon.8 enclosure.
proc fukumag::mos::stripes {wnm lnm count spacing} {
    set cut     [fukumag::rules::get licon.1]
    set liext   [fukumag::rules::get li.5]
    set padrise [fukumag::rules::get licon.8a]
    set ext     [dict get $spacing ext]
    set pitch   [dict get $spacing pitch]
    set padgrow [dict get $spacing padgrow]

    set padtop [expr {[fukumag::rules::get licon.5c] - $liext - [fukumag::rules::get li.3]}]
    set licut [expr {$cut + 2 * $liext}]
    set padcy [expr {$padtop - $licut / 2}]
    set polybottom [expr {$padcy - $cut / 2 - $padrise}]
    set shapes {}
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        set gx1 [expr {$ext + $index * $pitch}]
        set gx2 [expr {$gx1 + $lnm}]
        lappend gates [expr {$gx1 + $lnm / 10 * 5}]
        lappend shapes [fukumag::geom::rect poly $gx1 $polybottom $gx2 [expr {$wnm + [fukumag::rules::get poly.8]}]]
        lappend shapes [fukumag::geom::rect poly [expr {$gx1 - $padgrow}] $polybottom \
            [expr {$gx2 + $padgrow}] [expr {$padcy + $cut / 2 + $padrise}]]
    }
    return [dict create shapes $shapes gates $gates padcy $padcy]
}

# Diffusion contacts, one column per source or drain, with li and mcon over
# them. Returns the shapes and the x of each column's middle.
proc fukumag::mos::columns {type wnm lnm count spacing} {
    set contact [dict get $fukumag::mos::kinds $type contact]
    set enclose [fukumag::rules::get licon.5c]
    set liext   [fukumag::rules::get li.5]
    set gatecut [dict get $spacing gatecut]
    set span    [dict get $spacing span]
    set sd      [dict get $spacing sd]
    set pitch   [dict get $spacing pitch]
    set ext     [dict get $spacing ext]

    set shapes {}
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        if {$index == 0} {
            set cx [expr {$ext - $gatecut - $span / 2}]
        } elseif {$index == $count} {
            set cx [expr {$ext + ($count - 1) * $pitch + $lnm + $gatecut + $span / 2}]
        } else {
            set cx [expr {$ext + ($index - 1) * $pitch + $lnm + $sd / 2}]
        }
        lappend columns $cx
        set x1 [expr {$cx - $span / 2}]
        set x2 [expr {$cx + $span / 2}]
        lappend shapes [fukumag::geom::rect $contact $x1 $enclose $x2 [expr {$wnm - $enclose}]]
        lappend shapes [fukumag::geom::rect locali $x1 [expr {$enclose - $liext}] $x2 [expr {$wnm - $enclose + $liext}]]
        lappend shapes [fukumag::geom::rect viali $x1 $enclose $x2 [expr {$wnm - $enclose}]]
    }
    return [dict create shapes $shapes columns $columns]
}

# Poly contacts with li pads and mcon
proc fukumag::mos::polycontacts {gates padcy} {
    set cut [fukumag::rules::get licon.1]
    set licut [expr {$cut + 2 * [fukumag::rules::get li.5]}]
    set shapes {}
    foreach gcx $gates {
        lappend shapes [fukumag::geom::centred pc $gcx $padcy $cut $cut]
        lappend shapes [fukumag::geom::centred locali $gcx $padcy $cut $licut]
        lappend shapes {*}[fukumag::geom::mcon $gcx $padcy]
    }
    return $shapes
}

# ==============================================================================
# Wiring
# ==============================================================================

# Widths of the met1 stubs and met2 tracks, in nm, for contact columns of the
# given span
proc fukumag::mos::wiring {span} {
    set via [fukumag::rules::get via.1a]
    set m14 [fukumag::rules::get m1.4]
    set m1half [expr {([fukumag::rules::get ct.1] + 2 * $m14) / 2}]
    set trackheight [expr {$via + 2 * [fukumag::rules::get m2.4]}]
    return [dict create \
        trackheight $trackheight \
        trackpitch  [expr {$trackheight + [fukumag::rules::get m2.2]}] \
        m1half      $m1half \
        m1column    [expr {max($m1half, $span / 2 + $m14)}] \
        m1pad       [expr {[fukumag::rules::get licon.1] / 2 + [fukumag::rules::get m1.5]}] \
        viahalfy    [expr {$via / 2 + [fukumag::rules::get via.5a]}] \
        vialong     [expr {$via + 2 * [fukumag::rules::get m2.5]}] \
        vianarrow   [expr {$via + 2 * [fukumag::rules::get via.4a]}]]
}

# Nets of each column and gate, and the track order on met2: diffusion nets
# above the row and gate nets below it, each list from the row outwards
proc fukumag::mos::order {row routing} {
    set columnnets [list [lindex $row 0 4]]
    foreach finger $row {
        lappend columnnets [lindex $finger 5]
    }
    set gatenets {}
    foreach finger $row {
        lappend gatenets [lindex $finger 2]
    }

    set upper [lsort -unique $columnnets]
    set lower [lsort -unique $gatenets]
    set groups {}
    if {[dict exists $routing upper]} {
        set upper [dict get $routing upper]
    }
    if {[dict exists $routing lower]} {
        set lower [dict get $routing lower]
    }
    if {[dict exists $routing groups]} {
        set groups [dict get $routing groups]
    }
    foreach {side nets needed} [list upper $upper $columnnets lower $lower $gatenets] {
        foreach net $needed {
            if {$net ni $nets} {
                error "mos: net $net has no $side track (tracks: $nets)"
            }
        }
        foreach net $nets {
            if {$net ni $needed} {
                error "mos: $side track $net serves no [expr {$side eq "upper" ? "diffusion" : "gate"}] of the row"
            }
        }
    }
    return [dict create columnnets $columnnets gatenets $gatenets upper $upper lower $lower groups $groups]
}

# The y of each net's tracks, as a dict of net, side and list
proc fukumag::mos::trackrows {upper lower wnm padcy wiring} {
    set m1space [fukumag::rules::get m1.2]
    set trackheight [dict get $wiring trackheight]
    set trackpitch [dict get $wiring trackpitch]
    set upperbase [expr {$wnm + 2 * $m1space + $trackheight / 2}]
    set lowerbase [expr {$padcy - [dict get $wiring m1pad] - 2 * $m1space - $trackheight / 2}]

    set trackrows [dict create]
    foreach side {upper lower} nets [list $upper $lower] base [list $upperbase $lowerbase] \
            step [list $trackpitch [expr {-$trackpitch}]] {
        set index 0
        foreach net $nets {
            set ys {}
            if {[dict exists $trackrows $net $side]} {
                set ys [dict get $trackrows $net $side]
            }
            dict set trackrows $net $side [concat $ys [expr {$base + $index * $step}]]
            incr index
        }
    }
    return $trackrows
}

# Reach of each net's stubs: its outermost track, or its group's, so that
# matched nets get stubs of one length crossing the same tracks
proc fukumag::mos::stubreach {trackrows groups} {
    set reach [dict create]
    dict for {net sides} $trackrows {
        foreach side {upper lower} pick {max min} {
            if {![dict exists $sides $side]} continue
            set ys [dict get $sides $side]
            foreach group $groups {
                if {$net ni $group} continue
                foreach other $group {
                    if {[dict exists $trackrows $other $side]} {
                        lappend ys {*}[dict get $trackrows $other $side]
                    }
                }
            }
            dict set reach $net $side [tcl::mathfunc::$pick {*}$ys]
        }
    }
    return $reach
}

# Stubs on met1 from each column up to its tracks and from each gate down to
# its tracks, with a via1 on every track of the net
proc fukumag::mos::stubs {columns columnnets gates gatenets trackrows reach padcy wiring} {
    set columnbottom [expr {[fukumag::rules::get licon.5c] - [fukumag::rules::get m1.5]}]
    set m1column [dict get $wiring m1column]
    set m1half [dict get $wiring m1half]
    set viahalfy [dict get $wiring viahalfy]

    set shapes {}
    foreach cx $columns net $columnnets {
        set top [dict get $reach $net upper]
        lappend shapes [fukumag::geom::rect metal1 [expr {$cx - $m1column}] $columnbottom \
            [expr {$cx + $m1column}] [expr {$top + $viahalfy}]]
        foreach ty [dict get $trackrows $net upper] {
            lappend shapes {*}[fukumag::geom::via1 $cx $ty]
        }
    }
    foreach gcx $gates net $gatenets {
        set bottom [dict get $reach $net lower]
        lappend shapes [fukumag::geom::rect metal1 [expr {$gcx - $m1half}] [expr {$bottom - $viahalfy}] \
            [expr {$gcx + $m1half}] [expr {$padcy + [dict get $wiring m1pad]}]]
        foreach ty [dict get $trackrows $net lower] {
            lappend shapes {*}[fukumag::geom::via1 $gcx $ty]
        }
    }
    return $shapes
}

# Links on met1 beyond the row end for nets on both sides, between the
# tracks that the net's stubs reach. Returns the shapes, each linked net with
# its x, the x of the next link and the right end of the tracks.
proc fukumag::mos::links {upper lower trackrows reach columns wiring} {
    set m1space [fukumag::rules::get m1.2]
    set viahalfy [dict get $wiring viahalfy]
    set vialong [dict get $wiring vialong]
    set vianarrow [dict get $wiring vianarrow]

    set linkx [expr {[lindex $columns end] + max([dict get $wiring m1column], $vianarrow / 2) + $m1space + $vianarrow / 2}]
    set linkx [fukumag::geom::ceilgrid $linkx]
    set trackright [expr {[lindex $columns end] + $vialong / 2}]
    set shapes {}
    set links {}
    foreach net [lsort -unique [concat $upper $lower]] {
        if {[dict exists $trackrows $net upper] && [dict exists $trackrows $net lower]} {
            set top [dict get $reach $net upper]
            set bottom [dict get $reach $net lower]
            lappend shapes [fukumag::geom::rect metal1 [expr {$linkx - $vianarrow / 2}] [expr {$bottom - $viahalfy}] \
                [expr {$linkx + $vianarrow / 2}] [expr {$top + $viahalfy}]]
            foreach ty [concat [dict get $trackrows $net upper] [dict get $trackrows $net lower]] {
                lappend shapes {*}[fukumag::geom::via1 $linkx $ty]
            }
            lappend links $net $linkx
            set trackright [expr {max($trackright, $linkx + $vialong / 2)}]
            incr linkx [expr {$vianarrow + $m1space}]
            set linkx [fukumag::geom::ceilgrid $linkx]
        }
    }
    return [dict create shapes $shapes links $links linkx $linkx trackright $trackright]
}

# Track bars on met2 from the first column or gate to the right end. Returns
# the shapes and the first bar of each net.
proc fukumag::mos::trackbars {trackrows columns gates trackright wiring} {
    set half [expr {[dict get $wiring trackheight] / 2}]
    set trackleft [expr {min([lindex $columns 0], [lindex $gates 0]) - [dict get $wiring vialong] / 2}]
    set shapes {}
    set tracks [dict create]
    dict for {net sides} $trackrows {
        dict for {side ys} $sides {
            foreach ty $ys {
                set bar [fukumag::geom::rect metal2 $trackleft [expr {$ty - $half}] $trackright [expr {$ty + $half}]]
                lappend shapes $bar
                if {![dict exists $tracks $net]} {
                    dict set tracks $net $bar
                }
            }
        }
    }
    return [dict create shapes $shapes tracks $tracks]
}
