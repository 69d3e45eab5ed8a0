# ------------------------------------------------------------------------------
# ringnet.test  ring net check on drawn and broken rings
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

source [file join $::suite::root checks ringnet.tcl]

namespace eval ::ringnettest {
    variable cases [file join $::suite::cases ringnet]

    # Inner box of the drawn rings in nm, and the band cut across both sides
    variable box   {0 0 4000 3000}
    variable width 410
    variable band  {1400 1600}
}

# ==============================================================================
# Drawing
# ==============================================================================

proc ::ringnettest::plan {type net} {
    variable box
    variable width
    return [fukumag::ring::plan $type $box $width $net]
}

# Removes the band from every shape that crosses it, except the layers kept
proc ::ringnettest::cut {shapes {keep {}}} {
    variable band
    lassign $band low high
    set result {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in $keep || $y2 <= $low || $y1 >= $high} {
            lappend result $shape
            continue
        }
        if {$y1 < $low} {
            lappend result [list $layer $x1 $y1 $x2 $low]
        }
        if {$y2 > $high} {
            lappend result [list $layer $x1 $high $x2 $y2]
        }
    }
    return $result
}

# Draws a ring from its plan with the shapes changed, and a schematic with
# port B
proc ::ringnettest::broken {cell type shapes {net B}} {
    set ring [plan $type $net]
    fukumag::geom::write_views $cell $shapes [list [dict get $ring port]] \
        [fukumag::netlist::subckt $cell B {}] $::fukumag::output
}

proc ::ringnettest::judge {cell {schematic ""}} {
    set folder $::fukumag::output
    if {$schematic eq ""} {
        set schematic [file join $folder spice $cell.spice]
    }
    return [ringnet::check [file join $folder layout $cell.gds] $schematic $cell]
}

# Runs the check as its own Magic. Returns the exit status and the lines of
# the check.
proc ::ringnettest::command {arguments} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $::suite::root checks ringnet.tcl]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile $script {*}$arguments < /dev/null 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code {*}[lsearch -all -inline -glob [split $output \n] ringnet*]]
}

# ==============================================================================
# Good rings
# ==============================================================================

test ringnet-ptap-good {a ptap ring drawn by guardring passes} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    ::ringnettest::judge ring_p
} -result pass

test ringnet-ntap-good {an ntap ring drawn by guardring passes} -body {
    fukumag::guardring ring_n -type ntap -box {0 0 6 2} -width 0.29
    ::ringnettest::judge ring_n
} -result pass

test ringnet-named-net {a ring with net VSS in layout and schematic passes} -body {
    fukumag::guardring ring_vss -type ptap -box {0 0 3 3} -net VSS
    ::ringnettest::judge ring_vss
} -result pass

# ==============================================================================
# Broken rings
# ==============================================================================

# The substrate joins the two halves into one extracted node, so this case
# is caught only by the piece count without the wells.
test ringnet-ptap-cut {a ptap ring cut across both sides on every layer fails} -body {
    set shapes [::ringnettest::cut [dict get [::ringnettest::plan ptap B] shapes]]
    ::ringnettest::broken ring_cut ptap $shapes
    ::ringnettest::judge ring_cut
} -match glob -result {FAIL*paint not joined to a port except through a well*}

test ringnet-ntap-cut {an ntap ring cut across both sides on every layer gives two nodes} -body {
    set shapes [::ringnettest::cut [dict get [::ringnettest::plan ntap B] shapes]]
    ::ringnettest::broken ring_cut ntap $shapes
    ::ringnettest::judge ring_cut
} -match glob -result {FAIL*layout has 2 nodes for 1 schematic port*carries no port label*}

test ringnet-ntap-cut-well {an ntap ring cut across both sides but for the nwell fails} -body {
    set shapes [::ringnettest::cut [dict get [::ringnettest::plan ntap B] shapes] nwell]
    ::ringnettest::broken ring_cut ntap $shapes
    ::ringnettest::judge ring_cut
} -match glob -result {FAIL*paint not joined to a port except through a well*}

test ringnet-stray-metal {a ring with a loose met1 square inside fails} -body {
    set shapes [dict get [::ringnettest::plan ptap B] shapes]
    lappend shapes {metal1 1000 1000 1500 1500}
    ::ringnettest::broken ring_stray ptap $shapes
    ::ringnettest::judge ring_stray
} -match glob -result {FAIL*layout has 2 nodes for 1 schematic port*carries no port label*}

test ringnet-port-name {a ring labelled VSS against a schematic port B fails} -body {
    set shapes [dict get [::ringnettest::plan ptap VSS] shapes]
    ::ringnettest::broken ring_name ptap $shapes VSS
    ::ringnettest::judge ring_name
} -match glob -result {FAIL*layout ports (VSS) differ from schematic ports (B)*}

test ringnet-layout-mos {a ring with an nfet inside fails} -body {
    set shapes [dict get [::ringnettest::plan ptap B] shapes]
    lappend shapes {ndiff 1500 1000 2500 2000} {poly 1925 800 2075 2200}
    ::ringnettest::broken ring_mos ptap $shapes
    ::ringnettest::judge ring_mos
} -match glob -result {FAIL*layout holds 1 device (sky130_fd_pr__nfet_01v8)*}

# The cut ring is written first, then a good ring of the same name is drawn
# elsewhere, so that Magic holds the good one when the cut GDS is judged.
test ringnet-gds-not-memory {the GDS is judged, not a drawing of the same name in memory} -body {
    set shapes [::ringnettest::cut [dict get [::ringnettest::plan ptap B] shapes]]
    ::ringnettest::broken ring_p ptap $shapes
    set folder $::fukumag::output
    set ::fukumag::output [file join $folder elsewhere]
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    set ::fukumag::output $folder
    list [expr {[::magic::cellname list exists ring_p] ne "0"}] [::ringnettest::judge ring_p]
} -match glob -result {1 {FAIL*paint not joined to a port except through a well*}}

# ==============================================================================
# Schematics
# ==============================================================================

test ringnet-schematic-device {a good ring against a schematic with a transistor fails} -body {
    fukumag::guardring ring_device -type ptap -box {0 0 4 3}
    ::ringnettest::judge ring_device [file join $::ringnettest::cases device.spice]
} -match glob -result {FAIL*schematic holds 1 device line (XM1)*}

test ringnet-schematic-missing {a good ring without its schematic fails} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    file delete [file join $::fukumag::output spice ring_p.spice]
    ::ringnettest::judge ring_p
} -match glob -result {FAIL*no schematic*ring_p.spice*}

test ringnet-schematic-other-cell {a schematic without a .subckt of the cell fails} -body {
    fukumag::guardring ring_other -type ptap -box {0 0 4 3}
    ::ringnettest::judge ring_other [file join $::ringnettest::cases other.spice]
} -match glob -result {FAIL*schematic has no .subckt line for ring_other*}

# ==============================================================================
# Missing and garbled input
# ==============================================================================

test ringnet-gds-missing {a ring without its GDS fails} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    file delete [file join $::fukumag::output layout ring_p.gds]
    ::ringnettest::judge ring_p
} -match glob -result {FAIL*no GDS*ring_p.gds*}

test ringnet-gds-garbled {a GDS of random bytes fails} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    expr {srand(20)}
    set bytes {}
    for {set index 0} {$index < 4096} {incr index} {
        lappend bytes [expr {int(rand() * 256)}]
    }
    set channel [open [file join $::fukumag::output layout ring_p.gds] wb]
    puts -nonewline $channel [binary format c* $bytes]
    close $channel
    ::ringnettest::judge ring_p
} -match glob -result {FAIL*GDS*}

test ringnet-gds-truncated {a GDS cut to half its length fails} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    set path [file join $::fukumag::output layout ring_p.gds]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    ::ringnettest::judge ring_p
} -match glob -result {FAIL*GDS*}

test ringnet-gds-other-cell {a GDS that holds another cell fails} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    set folder [file join $::fukumag::output layout]
    file rename [file join $folder ring_p.gds] [file join $folder ring_q.gds]
    ringnet::check [file join $folder ring_q.gds] [file join $::fukumag::output spice ring_p.spice] ring_q
} -match glob -result {FAIL*GDS holds no structure ring_q*}

test ringnet-ext-unparsed {an extraction line of unknown kind is a problem} -body {
    dict get [ringnet::extraction [file join $::ringnettest::cases unparsed.ext]] problems
} -match glob -result {*line 8 is not understood: rnode*}

test ringnet-ext-garbled-node {a node line without its fields is a problem} -body {
    dict get [ringnet::extraction [file join $::ringnettest::cases garbled_node.ext]] problems
} -match glob -result {*line 7 is not understood: node B*}

test ringnet-ext-missing {a missing extraction is a problem} -body {
    join [dict get [ringnet::extraction [file join $::fukumag::output none.ext]] problems] \n
} -match glob -result {no extraction*none.ext}

# ==============================================================================
# Command line
# ==============================================================================

test ringnet-command-none {the command without a cell fails} -body {
    ::ringnettest::command {}
} -result {1 {ringnet: FAIL, no cell given}}

test ringnet-command-pass {the command on a good ring passes} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    ::ringnettest::command [list -build $::fukumag::output ring_p]
} -result {0 {ringnet ring_p: pass} {ringnet: pass, 1 of 1 cells}}

test ringnet-command-mixed {the command on a good and a missing ring fails} -body {
    fukumag::guardring ring_p -type ptap -box {0 0 4 3}
    set lines [::ringnettest::command [list -build $::fukumag::output ring_p ring_none]]
    list [lindex $lines 0] [lindex $lines 1] [string match "ringnet ring_none: FAIL *" [lindex $lines 2]] \
        [lindex $lines 3]
} -result {1 {ringnet ring_p: pass} 1 {ringnet: FAIL, 1 of 2 cells fail}}
