# ------------------------------------------------------------------------------
# rowid_hand.tcl  hand check of the finger row current loss
# ------------------------------------------------------------------------------
# Usage: tclsh benches/rowid_hand.tcl [VALUES_CSV]

namespace eval rowid_hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    if {$root ni $::auto_path} {
        lappend ::auto_path $root
    }
    variable corner tt

    # Kit values: SkyWater SKY130 PDK documentation, Parasitic Layout
    # Extraction, Resistance Values, in ohms per cut and ohms per square
    variable licon_ohms [dict create nfet 185.0 pfet 585.0]
    variable mcon_ohms  9.3
    variable via_ohms   4.5
    variable sheet_ohms [dict create nfet 120.0 pfet 197.0]

    # Cut size and gap, nm, with which Magic's GDS output fills a contact area
    variable licon_grid {170 170}
    variable mcon_grid  {170 190}

    # Bounds on extracted / hand loss. The signed-off sets lie between 0.87
    # and 1.03 at tt, so a hand loss of half or of double the one computed
    # here puts every set past a bound by 0.23 or more.
    variable ratio_low  0.75
    variable ratio_high 1.33

    variable folder [file join build runs rowid_hand]
}

package require fukumag
source [file join $rowid_hand::root benches rowid.tcl]

# ==============================================================================
# Hand model of a row
# ==============================================================================

# Cuts that Magic's GDS output places along a contact area, at the minimum
# cut size and spacing
proc rowid_hand::cuts {length size gap} {
    return [expr {int(($length + $gap) / ($size + $gap))}]
}

# Finger row of a set, as mosrow draws it: type, W and L in nm, fingers
proc rowid_hand::layout {cell options} {
    set who "rowid_hand: $cell"
    set settings [fukumag::options::parse $who $options [dict create \
        type "" w "" l "" nf "" dummies 1 fingers "" devices "" contacts 1 ring_width 0.41] {type w l}]
    set type [dict get $settings type]
    fukumag::mos::kind $who $type
    if {[dict get $settings fingers] ne ""} {
        error "$who: rows given by -fingers are not covered by the hand check"
    }
    set row [fukumag::mos::row $who $type $settings $options]
    lassign [fukumag::mos::size $who $type [dict get $settings w] [dict get $settings l]] wnm lnm
    set plan [dict get $row plan]
    return [dict create type $type w $wnm l $lnm row [dict get $plan fingers] plan $plan]
}

# Strips and fingers with hand resistance. A strip carries its contacts,
# mcons and via1 from its net to its middle; a finger side carries the
# diffusion from the middle of its strip to the gate edge, as Magic measures it.
proc rowid_hand::model {cell options} {
    variable licon_ohms
    variable mcon_ohms
    variable via_ohms
    variable sheet_ohms
    variable licon_grid
    variable mcon_grid
    set layout [layout $cell $options]
    dict with layout {}
    set contact [dict get $fukumag::mos::kinds $type contact]
    set shapes [dict get $plan shapes]

    # Contact areas and stub vias, left to right
    set areas {}
    set mcons {}
    set vias {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        switch -- $layer {
            viali   {if {$y1 >= 0 && $y2 <= $w} {lappend mcons $shape}}
            via1    {if {$y1 >= $w} {lappend vias [expr {($x1 + $x2) / 2}]}}
            default {if {$layer eq $contact} {lappend areas $shape}}
        }
    }
    set areas [lsort -integer -index 1 $areas]
    set mcons [lsort -integer -index 1 $mcons]
    set count [llength $row]
    if {[llength $areas] != $count + 1 || [llength $mcons] != $count + 1} {
        error "$cell plans [llength $areas] contact columns for $count fingers"
    }

    # Strips
    set strips {}
    set nets [list [lindex $row 0 4]]
    foreach finger $row {
        lappend nets [lindex $finger 5]
    }
    foreach area $areas cut $mcons net $nets {
        lassign $area layer x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        set licon [expr {[cuts [expr {$x2 - $x1}] {*}$licon_grid] * [cuts [expr {$y2 - $y1}] {*}$licon_grid]}]
        lassign $cut layer x1 y1 x2 y2
        set mcon [expr {[cuts [expr {$x2 - $x1}] {*}$mcon_grid] * [cuts [expr {$y2 - $y1}] {*}$mcon_grid]}]
        set via [llength [lsearch -all -exact $vias $middle]]
        if {$licon < 1 || $mcon < 1 || $via < 1} {
            error "the strip of $cell at x = $middle nm holds $licon licon, $mcon mcon, $via via1"
        }
        set ohms [expr {[dict get $licon_ohms $type] / $licon + $mcon_ohms / $mcon + $via_ohms / $via}]
        lappend strips [dict create net $net middle $middle licon $licon mcon $mcon via $via ohms $ohms]
    }

    # Fingers
    set ext [dict get $plan ext]
    set pitch [dict get $plan pitch]
    set sheet [dict get $sheet_ohms $type]
    set fingers {}
    for {set index 0} {$index < $count} {incr index} {
        set gate [expr {$ext + $index * $pitch}]
        set left [expr {$gate - [dict get [lindex $strips $index] middle]}]
        set right [expr {[dict get [lindex $strips $index+1] middle] - $gate - $l}]
        lappend fingers [dict create finger [lindex $row $index] \
            left [expr {$sheet * $left / $w}] right [expr {$sheet * $right / $w}]]
    }
    return [dict create type $type w $w l $l strips $strips fingers $fingers]
}

# ==============================================================================
# Second simulation
# ==============================================================================

# The row twice at |VGS| = |VDS| = 1.8 V: plain as the schematic, and wired
# with the hand resistance between each net and each finger
proc rowid_hand::deck {cell model} {
    set type [dict get $model type]
    set kind [dict get $fukumag::mos::kinds $type]
    set size [format "W=%g L=%g" [expr {[dict get $model w] / 1000.0}] [expr {[dict get $model l] / 1000.0}]]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {$type eq "nfet"} {
        set far supply
        set nodes [dict create G supply S 0 B 0]
    } else {
        set far 0
        set nodes [dict create G 0 S supply B supply]
    }
    set lines [list "* rowid_hand $cell: fingers with and without hand resistance" \
        ".lib \"$library\" tt" ".temp 27" "vsupply supply 0 1.8"]

    # Plain
    lappend lines "vplain $far drain_plain 0"
    set plain [dict replace $nodes D drain_plain]
    set index 0
    foreach finger [dict get $model fingers] {
        lassign [dict get $finger finger] name d g s
        foreach net [list $d $g $s] {
            if {![dict exists $plain $net]} {
                error "$cell has net $net, not D, G or S"
            }
        }
        lappend lines "xplain[incr index] [dict get $plain $d] [dict get $plain $g] [dict get $plain $s] [dict get $plain B] [dict get $kind model] $size"
    }

    # Wired
    lappend lines "vwired $far drain_wired 0"
    set wired [dict replace $nodes D drain_wired]
    set index 0
    foreach strip [dict get $model strips] {
        lappend lines [format "rstrip%d %s strip%d %.6g" $index [dict get $wired [dict get $strip net]] $index [dict get $strip ohms]]
        incr index
    }
    set index 0
    foreach finger [dict get $model fingers] {
        lassign [dict get $finger finger] name d g s leftnet
        lappend lines [format "rleft%d strip%d left%d %.6g" $index $index $index [dict get $finger left]]
        lappend lines [format "rright%d strip%d right%d %.6g" $index [expr {$index + 1}] $index [dict get $finger right]]
        set sides [expr {$leftnet eq $d ? "left$index right$index" : "right$index left$index"}]
        lappend lines "xwired$index [lindex $sides 0] [dict get $wired $g] [lindex $sides 1] [dict get $wired B] [dict get $kind model] $size"
        incr index
    }

    lappend lines {*}[bench::control op "print abs(i(vplain)) abs(i(vwired))"]
    return [join $lines \n]
}

proc rowid_hand::simulate {cell model folder} {
    file mkdir $folder
    set output [bench::simulate $folder rowid_hand [deck $cell $model]]
    lassign [rowid::currents $output {vplain vwired}] plain wired
    return [expr {100.0 * ($wired / $plain - 1.0)}]
}

# ==============================================================================
# Extracted figures
# ==============================================================================

# Sign-off's values.csv as a dict of row and corner to value; every row and
# corner must appear once
proc rowid_hand::values {path} {
    set values [dict create]
    foreach record [bench::values $path] {
        lassign $record row where value
        if {[dict exists $values $row $where]} {
            error "$path holds $row at $where twice"
        }
        dict set values $row $where $value
    }
    return $values
}

# The row's value at the corner
proc rowid_hand::extracted {values cell} {
    variable corner
    if {![dict exists $values rowid_$cell $corner]} {
        error "values.csv holds no rowid_$cell at $corner"
    }
    set value [dict get $values rowid_$cell $corner]
    if {![string is double -strict $value]} {
        error "value '$value' of rowid_$cell at $corner is not a number"
    }
    return $value
}

# ==============================================================================
# Comparison
# ==============================================================================

# Both losses must have one sign and lie within the ratio bounds
proc rowid_hand::compare {extracted hand} {
    variable ratio_low
    variable ratio_high
    if {$hand == 0.0} {
        error "the hand loss is zero, so nothing can be compared"
    }
    set ratio [expr {$extracted / $hand}]
    set pass [expr {$ratio >= $ratio_low && $ratio <= $ratio_high}]
    return [list $pass $ratio]
}

# Cells whose losses disagree, from a list of cell, extracted and hand loss
proc rowid_hand::outside {losses} {
    set failed {}
    foreach {cell extracted hand} $losses {
        if {![lindex [compare $extracted $hand] 0]} {
            lappend failed $cell
        }
    }
    return $failed
}

# Finger rows of the signed-off sets
proc rowid_hand::rows {path} {
    set rows {}
    foreach set [fukumag::sets::read $path] {
        if {[dict get $set primitive] eq "mosrow"} {
            lappend rows [dict get $set cell] [dict get $set options]
        }
    }
    if {[llength $rows] == 0} {
        error "$path holds no finger row"
    }
    return $rows
}

proc rowid_hand::main {arguments} {
    variable root
    variable folder
    variable ratio_low
    variable ratio_high
    set csv [expr {[llength $arguments] ? [lindex $arguments 0] : "build/signoff/primitives/spec/values.csv"}]
    set values [values $csv]
    set losses {}
    foreach {cell options} [rows [file join $root primitives sets.tcl]] {
        set extracted [extracted $values $cell]
        set model [model $cell $options]
        set hand [simulate $cell $model [file join $folder $cell]]
        set ratio [lindex [compare $extracted $hand] 1]
        set strip [lindex [dict get $model strips] 1]
        set finger [lindex [dict get $model fingers] 0]
        puts [format "rowid_hand: %-22s strip %.1f ohm (%d licon, %d mcon, %d via1), diffusion %.1f ohm, hand %.3f %%, extracted %.3f %%, ratio %.2f" \
            $cell [dict get $strip ohms] [dict get $strip licon] [dict get $strip mcon] [dict get $strip via] \
            [dict get $finger right] $hand $extracted $ratio]
        lappend losses $cell $extracted $hand
    }
    set failed [outside $losses]
    if {[llength $failed]} {
        error [format "extracted and hand losses disagree for %s (ratio bounds %.2f to %.2f)" \
            [join $failed {, }] $ratio_low $ratio_high]
    }
    puts [format "rowid_hand: pass (ratio bounds %.2f to %.2f)" $ratio_low $ratio_high]
    return {}
}

if {[bench::invoked]} {
    bench::main rowid_hand {rowid_hand::main $argv}
}
