# ------------------------------------------------------------------------------
# floorplan.tcl  placement and routing plan of the LDO
# ------------------------------------------------------------------------------
# Plain Tcl, so that the plan is tested without Magic. Lengths in nm. A cell
# is given as a dict of its bbox and labels ({name layer x1 y1 x2 y2}), as the
# primitives return them.

namespace eval floorplan {
    # Column from the bottom up: instance, cell and the net of each port.
    # The amplifier's pair and load stand inside their own ring, with the
    # divider just below its tail.
    variable column {
        xcd      ldo_cd          {TOP PGATE BOT VIN SUB VSS}
        xsource  ldo_drive_p     {DA P8 DB PGATE G P8 S VIN B VIN}
        xcasc    ldo_casc        {D PGATE G VC S X B VSS}
        xcm2     ldo_cm2         {TOP X BOT VOUT SUB VSS}
        xsink    ldo_pull        {DA N7 DB X G N7 S VSS B VSS}
        xenhance ldo_enhancer    {VE VE VIN VIN X X B VIN}
        xcve     ldo_cve         {TOP VE BOT VSS SUB VSS}
        xenhsink ldo_enh_sink    {D VE G NB S VSS B VSS}
        xfeed    ldo_casc_feed   {D VC G PB S VIN B VIN}
        xcdiode  ldo_casc_diode  {D VC G VC S VSS B VSS}
        xcvc     ldo_cvc         {TOP VC BOT VSS SUB VSS}
        xdbias   ldo_drive_bias  {D N7 G PB S VIN B VIN}
        xmirror  ldo_bias_p      {DA PB DB NB G PB S VIN B VIN}
        xdiode   ldo_bias_n1     {D NB G NB S VSS B VSS}
        xwide    ldo_bias_n2     {D PB G NB S RS B VSS}
        xres     ldo_bias_r      {A RS B VSS SUB VSS}
        xpull    ldo_start_pull  {D SU G VSS S VIN B VIN}
        xsense   ldo_start_sense {D SU G NB S VSS B VSS}
        xstart   ldo_start       {D PB G SU S VSS B VSS}
        xdivider ldo_divider     {A VSENSE VDROOP VDROOP VFB VFB B VSS SUB VSS}
        xtail    ldo_tail        {D TAIL G PB S VIN B VIN}
        xpair    ldo_pair        {DA X1 DB A GA VFB GB VREF S TAIL B TAIL}
        xload    ldo_load        {DA X1 DB A G X1 S VSS B VSS}
        xmn6     ldo_drive_n     {D P8 G A S VSS B VSS}
        xmn5     ldo_drive_n     {D N7 G A S VSS B VSS}
        xca      ldo_ca          {TOP A BOT VSS SUB VSS}
        xcm1     ldo_cm1         {TOP A BOT VOUT SUB VSS}
    }
    variable ringed {xpair xload}
    variable ring   ldo_amp_ring

    # Pass device and output capacitor, below and beside the column
    variable pass {xpass ldo_pass {D VOUT G PGATE S VIN B VIN}}
    variable cout {xcout ldo_cout {TOP VOUT BOT VSS SUB VSS}}

    # Channel order of the nets' vertical spines on met1, from the column out.
    # Each bias line runs beside its own rail and away from the other, because
    # at 1 MHz PB must follow VIN and NB must stay on VSS: 21 fF between them
    # and 21 fF from PB to VSS cost 10 dB of PSRR in the first extraction.
    # PB's spine also lies on an nwell of VIN inside an ntap ring, whose
    # outer bar joins the VIN spine beside it.
    variable nets {PB VIN VSENSE VOUT PGATE X VC VE N7 P8 A X1 TAIL VFB VREF VDROOP RS SU VSS NB}
    variable shield {PB VIN}

    # Block pins, in the schematic's order
    variable pins {VIN VSS VREF VOUT VSENSE PGATE VDROOP}

    # Spacing in nm
    variable gap       2500   ;# between cells of the column
    variable bottom    9500   ;# lowest cell of the column
    variable channel   4000   ;# column edge to the first spine
    variable pitch      800   ;# spine pitch
    variable spine      400   ;# spine width
    variable line       260   ;# met2 line height, as the cells' tracks
    variable level      400   ;# pitch of a pad's lines below its cell
    variable ringspace  700   ;# ring's inner box beyond its cells
    variable ringwidth  410
    variable capreach  1000   ;# a capacitor's via stacks beyond its cell
}

# ==============================================================================
# Cells
# ==============================================================================

proc floorplan::cell {cells name} {
    if {![dict exists $cells $name]} {
        error "floorplan: no cell $name"
    }
    set cell [dict get $cells $name]
    foreach key {bbox labels} {
        if {![dict exists $cell $key]} {
            error "floorplan: cell $name has no $key"
        }
    }
    if {[llength [dict get $cell bbox]] != 4} {
        error "floorplan: cell $name has the bbox '[dict get $cell bbox]'"
    }
    return $cell
}

# The net of each label of an instance, with the label moved into place
proc floorplan::pinsof {instance cell nets dx dy} {
    set pins {}
    foreach label [dict get $cell labels] {
        lassign $label name layer x1 y1 x2 y2
        if {![dict exists $nets $name]} {
            error "floorplan: port $name of $instance has no net"
        }
        lappend pins [list [dict get $nets $name] $name $layer \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    if {[llength $pins] != [dict size $nets]} {
        error "floorplan: $instance has [llength $pins] labels for [dict size $nets] nets"
    }
    return $pins
}

# The placed box of each port, by port name
proc floorplan::portboxes {instance cell nets dx dy} {
    set boxes [dict create]
    foreach pin [pinsof $instance $cell $nets $dx $dy] {
        dict set boxes [lindex $pin 1] [lrange $pin 3 6]
    }
    return $boxes
}

# A small met1 pad, as a resistor's end or tap, needs its own line below the
# cell; every other label is a track, a ring or a plate
proc floorplan::ispad {layer x1 y1 x2 y2} {
    return [expr {$layer eq "metal1" && $x2 - $x1 < 2000}]
}

proc floorplan::iscapacitor {cell} {
    return [expr {[lsearch -index 1 [dict get $cell labels] metal4] >= 0}]
}

# The y of each pad's line below a cell whose bbox starts at bottom. Pads
# further right get lines nearer the cell, so that no line to the channel
# crosses another pad's drop.
proc floorplan::levels {pins bottom} {
    variable level
    set pads [lmap pin $pins {
        if {![ispad {*}[lrange $pin 2 end]]} continue
        set pin
    }]
    set result [dict create]
    set index 0
    foreach pin [lsort -integer -decreasing -index 3 $pads] {
        dict set result [lindex $pin 1] [expr {$bottom - 600 - $level * $index}]
        incr index
    }
    return $result
}

# ==============================================================================
# Column
# ==============================================================================

# Places the column with every reach on x = 0. Returns the placements
# (instance cell x y), the ring's inner box and the column's top.
proc floorplan::place {cells} {
    variable column
    variable ringed
    variable gap
    variable bottom
    variable level
    variable ringspace
    variable ringwidth
    variable capreach

    set placements {}
    set cursor [expr {$bottom - $gap}]
    set group {}
    foreach {instance name nets} $column {
        set cell [cell $cells $name]
        lassign [dict get $cell bbox] x1 y1 x2 y2
        set reach [expr {[iscapacitor $cell] ? $x2 + $capreach : $x2}]
        set pads [llength [lmap label [dict get $cell labels] {
            if {![ispad {*}[lrange $label 1 end]]} continue
            set label
        }]]
        set below $gap
        if {$pads} {
            set below [expr {$gap + 600 + $level * $pads}]
        }
        set inring [expr {$instance in $ringed}]
        if {$inring && ![llength $group]} {
            set below [expr {$below + $ringspace + $ringwidth}]
        }
        set dx [expr {-$reach}]
        set dy [expr {$cursor + $below - $y1}]
        lappend placements [list $instance $name $dx $dy]
        set cursor [expr {$dy + $y2}]
        if {$inring} {
            lappend group [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            if {[llength $group] == [llength $ringed]} {
                set cursor [expr {$cursor + $ringspace + $ringwidth}]
            }
        } elseif {[llength $group] && [llength $group] < [llength $ringed]} {
            error "floorplan: the ringed cells $ringed must follow one another"
        }
    }
    if {[llength $group] != [llength $ringed]} {
        error "floorplan: the ringed cells $ringed are not all in the column"
    }

    set left [tcl::mathfunc::min {*}[lmap box $group {lindex $box 0}]]
    set low [tcl::mathfunc::min {*}[lmap box $group {lindex $box 1}]]
    set right [tcl::mathfunc::max {*}[lmap box $group {lindex $box 2}]]
    set high [tcl::mathfunc::max {*}[lmap box $group {lindex $box 3}]]
    set ringbox [list [expr {$left - $ringspace}] [expr {$low - $ringspace}] \
        [expr {$right + $ringspace}] [expr {$high + $ringspace}]]
    return [dict create placements $placements ringbox $ringbox top $cursor]
}

# The ring's inner box in um, for the guard ring primitive
proc floorplan::ringbox {cells} {
    return [lmap value [dict get [place $cells] ringbox] {expr {$value / 1000.0}}]
}

# ==============================================================================
# Plan
# ==============================================================================

# Spine x of each net
proc floorplan::spines {} {
    variable nets
    variable channel
    variable pitch
    set x [dict create]
    set index 0
    foreach net $nets {
        dict set x $net [expr {$channel + $pitch * $index}]
        incr index
    }
    return $x
}

# Whole plan for the block's load current in A: placements, shapes, ports,
# inner labels, each net's wires and the figures that the datasheet gives
proc floorplan::plan {cells load} {
    variable column
    variable ring
    variable pass
    variable cout
    variable line
    variable level
    variable capreach
    variable spine
    variable pitch
    variable nets
    variable pins
    variable shield
    variable ringwidth

    set placed [place $cells]
    set spinex [spines]
    set shapes {}
    set taps [dict create]
    set wires [dict create]
    set half [expr {$line / 2}]

    # A met2 line ends over the met2 pad of the via1 at its spine or port
    set padhalf [expr {([fukumag::rules::get via.1a] + 2 * [fukumag::rules::get m2.5]) / 2}]

    # Column: tracks, rings, pads and plates, each by a met2 line to its spine
    set instances [dict create]
    foreach {instance name netmap} $column {
        dict set instances $instance [list $name $netmap]
    }
    set ringnets [dict create [lindex [dict get [cell $cells $ring] labels] 0 0] VSS]
    dict set instances xring [list $ring $ringnets]
    set placements [concat [dict get $placed placements] [list [list xring $ring 0 0]]]
    foreach placement $placements {
        lassign $placement instance name dx dy
        lassign [dict get $instances $instance] name netmap
        set cell [cell $cells $name]
        lassign [dict get $cell bbox] bx1 by1 bx2 by2
        set bx2 [expr {$bx2 + $dx}]
        set by1 [expr {$by1 + $dy}]
        set padlevel [levels [pinsof $instance $cell $netmap $dx $dy] $by1]
        foreach pin [pinsof $instance $cell $netmap $dx $dy] {
            lassign $pin net port layer x1 y1 x2 y2
            if {![dict exists $spinex $net]} {
                error "floorplan: net $net of $instance has no spine"
            }
            set sx [dict get $spinex $net]
            set cy [expr {($y1 + $y2) / 2}]
            if {[ispad $layer $x1 $y1 $x2 $y2]} {
                set cx [expr {($x1 + $x2) / 2}]
                set cy [expr {$cy - $cy % 5}]
                set y [dict get $padlevel $port]
                lappend shapes {*}[fukumag::geom::via1 $cx $cy] \
                    [fukumag::geom::rect metal2 [expr {$cx - $half}] [expr {$y - $half}] [expr {$cx + $half}] $cy] \
                    [fukumag::geom::rect metal2 [expr {$cx - $half}] [expr {$y - $half}] [expr {$sx + $padhalf}] [expr {$y + $half}]]
            } elseif {$layer eq "metal1"} {
                set y $cy
                set vx [expr {$x2 - 300}]
                lappend shapes {*}[fukumag::geom::via1 $vx $y] \
                    [fukumag::geom::rect metal2 [expr {$vx - $padhalf}] [expr {$y - $half}] [expr {$sx + $padhalf}] [expr {$y + $half}]]
            } elseif {$layer eq "metal2"} {
                set y $cy
                lappend shapes [fukumag::geom::rect metal2 [expr {$x2 - 100}] $y1 [expr {$sx + $padhalf}] $y2]
            } elseif {$layer eq "metal3"} {
                set vx [expr {$bx2 + 700}]
                set y [expr {$y1 + 2500}]
                lappend shapes {*}[fukumag::route::via2 $vx $y] \
                    [fukumag::geom::rect metal3 [expr {$x2 - 200}] [expr {$y - 300}] [expr {$vx + 250}] [expr {$y + 300}]] \
                    [fukumag::geom::rect metal2 $vx [expr {$y - $half}] [expr {$sx + $padhalf}] [expr {$y + $half}]]
            } elseif {$layer eq "metal4"} {
                set vx [expr {$bx2 + 700}]
                set y [expr {$y2 - 1000}]
                lappend shapes {*}[fukumag::route::via3 $vx $y] {*}[fukumag::route::via2 $vx $y] \
                    [fukumag::geom::rect metal4 [expr {$x2 - 200}] [expr {$y - 400}] [expr {$vx + 250}] [expr {$y + 400}]] \
                    [fukumag::geom::rect metal2 $vx [expr {$y - $half}] [expr {$sx + $padhalf}] [expr {$y + $half}]]
            } else {
                error "floorplan: port $port of $instance is on $layer"
            }
            dict lappend taps $net $y
            dict lappend wires $net [lindex $shapes end]
        }
    }

    # Pass device beside the channel, its gate line at the column's foot
    set channelright [expr {[dict get $spinex [lindex $nets end]] + $spine / 2}]
    lassign $pass passinstance passname passnets
    set passcell [cell $cells $passname]
    lassign [dict get $passcell bbox] px1 py1 px2 py2
    set pdx [expr {$channelright + 3000 - $px1}]
    set pdy [expr {2000 - $py1}]
    set passpins [portboxes $passinstance $passcell $passnets $pdx $pdy]
    lassign [dict get $passpins G] gx1 gy1 gx2 gy2
    lassign [dict get $passpins S] sx1 sy1 sx2 sy2
    lassign [dict get $passpins D] dx1 dy1 dx2 dy2
    lassign [dict get $passpins B] rx1 ry1 rx2 ry2

    set gatey [expr {($gy1 + $gy2) / 2}]
    set gatex [expr {($sx2 + $dx1) / 2}]
    set gatex [expr {$gatex - $gatex % 10}]
    set gateline [fukumag::geom::rect metal2 [expr {[dict get $spinex PGATE] - $padhalf}] [expr {$gatey - $half}] \
        [expr {$gatex + $padhalf}] [expr {$gatey + $half}]]
    lappend shapes {*}[fukumag::geom::via1 $gatex $gatey] $gateline
    dict lappend taps PGATE $gatey
    dict lappend wires PGATE $gateline

    set bodyy [expr {($ry1 + $ry2) / 2}]
    set bodyx [expr {$rx1 + 300}]
    lappend shapes {*}[fukumag::geom::via1 $bodyx $bodyy] \
        [fukumag::geom::rect metal2 [expr {[dict get $spinex VIN] - $padhalf}] [expr {$bodyy - $half}] [expr {$bodyx + $padhalf}] [expr {$bodyy + $half}]]
    dict lappend taps VIN $bodyy

    set viny [expr {$sy1 + 1500}]
    lappend shapes [fukumag::geom::rect metal2 [expr {[dict get $spinex VIN] - $padhalf}] [expr {$viny - $half}] \
        [expr {$sx1 + 500}] [expr {$viny + $half}]]
    dict lappend taps VIN $viny

    # VOUT's small-signal line rises to met3 before the pass and crosses VIN's strap
    set vouty [expr {$sy1 + 3500}]
    set voutx [expr {$px1 + $pdx - 1000}]
    lappend shapes [fukumag::geom::rect metal2 [expr {[dict get $spinex VOUT] - $padhalf}] [expr {$vouty - $half}] \
        $voutx [expr {$vouty + $half}]] {*}[fukumag::route::via2 $voutx $vouty] \
        [fukumag::geom::rect metal3 [expr {$voutx - 250}] [expr {$vouty - 300}] [expr {($dx1 + $dx2) / 2}] [expr {$vouty + 300}]]
    dict lappend taps VOUT $vouty

    # Straps: VIN and VOUT fields over the pass's met2, VOUT on met4 to the
    # output capacitor
    set width [fukumag::route::strapwidth $load]
    foreach {name x1 x2} [list S $sx1 $sx2 D $dx1 $dx2] {
        if {$x2 - $x1 < $width} {
            error "floorplan: the pass's $name strap is [expr {$x2 - $x1}] nm wide, under $width nm for [expr {$load * 1e3}] mA"
        }
    }
    set vinfield [fukumag::route::field via2 $sx1 [expr {$sy2 - 12000}] $sx2 $sy2 300]
    set voutfield2 [fukumag::route::field via2 $dx1 $dy1 $dx2 $dy2 300]
    set voutfield3 [fukumag::route::field via3 $dx1 $dy1 $dx2 $dy2 300]
    lappend shapes {*}[dict get $vinfield shapes] {*}[dict get $voutfield2 shapes] {*}[dict get $voutfield3 shapes]

    lassign $cout coutinstance coutname coutnets
    set coutcell [cell $cells $coutname]
    lassign [dict get $coutcell bbox] cx1 cy1 cx2 cy2
    set coutlabels [dict create]
    foreach label [dict get $coutcell labels] {
        dict set coutlabels [lindex $label 0] [lrange $label 2 5]
    }
    set cdy [expr {-1500 - $cy2}]
    set cdx [expr {$dx2 - [lindex [dict get $coutlabels TOP] 2]}]
    set coutpins [portboxes $coutinstance $coutcell $coutnets $cdx $cdy]
    lassign [dict get $coutpins TOP] tx1 ty1 tx2 ty2
    lassign [dict get $coutpins BOT] ox1 oy1 ox2 oy2
    lassign [dict get $coutpins SUB] ux1 uy1 ux2 uy2
    set voutstrap [fukumag::geom::rect metal4 $dx1 [expr {$ty2 - 2000}] $dx2 $dy2]
    lappend shapes $voutstrap

    # VSENSE from beside the VOUT pin, below the pass, to its spine
    set sensey 1000
    set sensex [expr {$px2 + $pdx + 1750}]
    lappend shapes [fukumag::geom::rect metal2 [expr {[dict get $spinex VSENSE] - $padhalf}] [expr {$sensey - $half}] \
        [expr {$sensex + 250}] [expr {$sensey + $half}]] \
        [fukumag::geom::rect metal2 [expr {$sensex - 250}] [expr {$sensey - $half}] [expr {$sensex + 250}] 4500]
    dict lappend taps VSENSE $sensey

    # VSS: the spine drops onto the capacitor's bottom plate, and the pin
    # strap on its far side joins plate and ring
    set vssx [dict get $spinex VSS]
    set vssy -300
    lappend shapes {*}[fukumag::geom::via1 $vssx $vssy] {*}[fukumag::route::via2 $vssx $vssy] \
        [fukumag::geom::rect metal3 [expr {$vssx - 300}] [expr {$oy2 - 1500}] [expr {$vssx + 300}] [expr {$vssy + 250}]]
    dict lappend taps VSS $vssy
    set vssstrap [fukumag::geom::rect metal3 [expr {$ux1 - $width}] $uy1 [expr {$ox1 + 500}] [expr {$uy1 + 20000}]]
    set subx [expr {$ux1 + 250}]
    set suby [expr {($uy1 + $uy2) / 2}]
    lappend shapes $vssstrap {*}[fukumag::geom::via1 $subx $suby] {*}[fukumag::route::via2 $subx $suby]

    # Spines
    set spineshapes {}
    set labels {}
    set ports {}
    foreach net $nets {
        if {![dict exists $taps $net]} {
            error "floorplan: net $net reaches no spine"
        }
        set x [dict get $spinex $net]
        set low [tcl::mathfunc::min {*}[dict get $taps $net]]
        set high [tcl::mathfunc::max {*}[dict get $taps $net]]
        set box [fukumag::geom::rect metal1 [expr {$x - $spine / 2}] [expr {$low - 300}] [expr {$x + $spine / 2}] [expr {$high + 300}]]
        lappend spineshapes $box
        dict lappend wires $net $box
        foreach y [dict get $taps $net] {
            lappend spineshapes {*}[fukumag::geom::via1 $x $y]
        }
        set top [list metal1 [expr {$x - $spine / 2}] $high [expr {$x + $spine / 2}] [expr {$high + 300}]]
        if {$net in $pins} {
            if {$net in {VREF VDROOP}} {
                lappend ports [list $net {*}$top]
            }
        } else {
            lappend labels [list $net {*}$top]
        }
    }
    lappend shapes {*}$spineshapes

    # Shield of the bias line: the ring's inner box keeps its bars clear of
    # the spine by the met1 spacing
    lassign $shield shielded rail
    set x [dict get $spinex $shielded]
    set low [tcl::mathfunc::min {*}[dict get $taps $shielded]]
    set high [tcl::mathfunc::max {*}[dict get $taps $shielded]]
    set inner [expr {$spine / 2 + [fukumag::rules::get m1.2] + 60}]
    set ringplan [fukumag::ring::plan ntap [list [expr {$x - $inner}] [expr {$low - 1000}] \
        [expr {$x + $inner}] [expr {$high + 1000}]] $ringwidth $rail]
    lappend shapes {*}[dict get $ringplan shapes]

    # Pins
    lappend ports \
        [list VIN metal3 $sx1 [expr {$sy2 - 12000}] $sx2 $sy2] \
        [list VSS {*}$vssstrap] \
        [list VOUT metal4 $dx1 [expr {$dy1 - 1000}] $dx2 $dy1] \
        [list VSENSE metal2 [expr {$sensex - 250}] 3500 [expr {$sensex + 250}] 4500] \
        [list PGATE {*}$gateline]
    set ports [lmap pin $pins {
        set index [lsearch -index 0 $ports $pin]
        if {$index < 0} {
            error "floorplan: pin $pin has no label"
        }
        lindex $ports $index
    }]

    set placements [concat $placements [list [list $passinstance $passname $pdx $pdy] \
        [list $coutinstance $coutname $cdx $cdy]]]
    set figures [dict create \
        strap_width_um [expr {$width / 1000.0}] \
        vin_strap_um [expr {($sx2 - $sx1) / 1000.0}] \
        vout_strap_um [expr {($dx2 - $dx1) / 1000.0}] \
        vss_strap_um [expr {([lindex $vssstrap 3] - [lindex $vssstrap 1]) / 1000.0}] \
        vin_via2 [dict get $vinfield cuts] \
        vout_via2 [dict get $voutfield2 cuts] \
        vout_via3 [dict get $voutfield3 cuts] \
        via_needed [fukumag::route::cutsneeded via2 $load] \
        wire_pgate_ff [expr {[wirecap $wires PGATE] * 1e15}]]
    return [dict create placements $placements shapes $shapes ports $ports labels $labels \
        wires $wires figures $figures]
}

# Hand figure of a net's capacitance to the substrate in F: the area and
# fringe of its routed lines and spine, as Magic's extraction rules give them
# for metal over field. Overlaps of a line with its spine count twice, and
# the cells' own wires are left out.
proc floorplan::wirecap {wires net} {
    if {![dict exists $wires $net]} {
        error "floorplan: no wires of net $net"
    }
    set total 0.0
    foreach shape [dict get $wires $net] {
        lassign $shape layer x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]
        set perimeter [expr {2.0 * (($x2 - $x1) + ($y2 - $y1)) / 1e3}]
        set total [expr {$total + $area * [fukumag::rules::get cap.$layer.area] \
            + $perimeter * [fukumag::rules::get cap.$layer.fringe]}]
    }
    return [expr {$total * 1e-18}]
}
