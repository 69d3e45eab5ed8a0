# ------------------------------------------------------------------------------
# rowid_hand.tcl  hand check of the finger row current loss
# ------------------------------------------------------------------------------
# Usage: tclsh benches/rowid_hand.tcl [VALUES_CSV]
# Compares the extracted loss of mosrow_n_2x_w2l1 at tt, from sign-off's
# values.csv, with a schematic that carries hand-counted contact resistance.

source [file join [file dirname [file normalize [info script]]] rowid.tcl]

namespace eval rowid_hand {
    variable cell mosrow_n_2x_w2l1
    variable corner tt

    # Magic's extraction values for sky130A, in ohms per cut
    variable ndiff_cut 185.0
    variable mcon_cut  9.3

    # Layout of the set: W = 2 um, one column of cuts, grid pitches in nm
    variable width     2000
    variable enclosure 60
    variable licon     170
    variable licon_gap 170
    variable mcon      170
    variable mcon_gap  190

    # Agreement bound: catches a factor of 2 either way
    variable ratio_low  0.67
    variable ratio_high 1.5
}

# ==============================================================================
# Hand resistance
# ==============================================================================

# Cuts that Magic's squares-grid places along a strip
proc rowid_hand::cuts {length size gap} {
    return [expr {int(($length + $gap) / ($size + $gap))}]
}

# One source or drain column: its diffusion cuts and mcons in parallel
proc rowid_hand::column_ohms {} {
    variable width
    variable enclosure
    variable licon
    variable licon_gap
    variable mcon
    variable mcon_gap
    variable ndiff_cut
    variable mcon_cut
    set strip [expr {$width - 2 * $enclosure}]
    set diffusion [cuts $strip $licon $licon_gap]
    set metal [cuts $strip $mcon $mcon_gap]
    if {$diffusion < 1 || $metal < 1} {
        error "rowid_hand: a column of $strip nm holds no cut"
    }
    return [expr {$ndiff_cut / $diffusion + $mcon_cut / $metal}]
}

# ==============================================================================
# Second simulation
# ==============================================================================

# Two fingers, each with its own source column; the drain column is shared
proc rowid_hand::deck {ohms} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [join [list \
        "* rowid_hand: two W=2 L=1 fingers with and without contact resistance" \
        ".lib \"$library\" tt" \
        ".temp 27" \
        "vsupply supply 0 1.8" \
        "vplain supply drain_plain 0" \
        "xplain1 drain_plain supply 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1" \
        "xplain2 drain_plain supply 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1" \
        "vwired supply drain_top 0" \
        "rdrain drain_top drain_wired $ohms" \
        "xwired1 drain_wired supply source1 0 sky130_fd_pr__nfet_01v8 W=2 L=1" \
        "xwired2 drain_wired supply source2 0 sky130_fd_pr__nfet_01v8 W=2 L=1" \
        "rsource1 source1 0 $ohms" \
        "rsource2 source2 0 $ohms" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print abs(i(vplain)) abs(i(vwired))" \
        ".endc" \
        ".end" ""] \n]
}

proc rowid_hand::simulate {ohms folder} {
    set path [file join $folder rowid_hand.spice]
    set channel [open $path w]
    puts -nonewline $channel [deck $ohms]
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "rowid_hand: ngspice failed: [string range $output end-400 end]"
    }
    lassign [rowid::currents $output {vplain vwired}] plain wired
    return [expr {100.0 * ($wired / $plain - 1.0)}]
}

# ==============================================================================
# Extracted figure
# ==============================================================================

# The row's value at the corner from sign-off's values.csv
proc rowid_hand::extracted {path} {
    variable cell
    variable corner
    if {![file readable $path]} {
        error "rowid_hand: no $path; run signoff first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "rowid_hand: $path does not start with sign-off's header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "rowid_hand: cannot parse '$line' in $path"
        }
        lassign $fields row where value
        if {$row eq "rowid_$cell" && $where eq $corner} {
            if {![string is double -strict $value]} {
                error "rowid_hand: value '$value' of rowid_$cell at $corner is not a number"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "rowid_hand: $path holds [llength $found] values of rowid_$cell at $corner, not one"
    }
    return [lindex $found 0]
}

# ==============================================================================
# Comparison
# ==============================================================================

# Both losses must have one sign and lie within the ratio bounds
proc rowid_hand::compare {extracted hand} {
    variable ratio_low
    variable ratio_high
    if {$hand == 0.0} {
        error "rowid_hand: the hand loss is zero, so nothing can be compared"
    }
    set ratio [expr {$extracted / $hand}]
    set pass [expr {$ratio >= $ratio_low && $ratio <= $ratio_high}]
    return [list $pass $ratio]
}

proc rowid_hand::main {arguments} {
    set csv [expr {[llength $arguments] ? [lindex $arguments 0] : "build/signoff/primitives/spec/values.csv"}]
    set extracted [extracted $csv]
    set ohms [column_ohms]
    set folder [file join build runs rowid_hand]
    file mkdir $folder
    set hand [simulate $ohms $folder]
    lassign [compare $extracted $hand] pass ratio
    puts [format "rowid_hand: column %.1f ohm, hand loss %.3f %%, extracted %.3f %%, ratio %.2f (%.2f to %.2f)" \
        $ohms $hand $extracted $ratio $rowid_hand::ratio_low $rowid_hand::ratio_high]
    if {!$pass} {
        error "rowid_hand: extracted and hand losses disagree"
    }
    puts "rowid_hand: pass"
}

if {[info exists argv0] && [file tail $argv0] eq "rowid_hand.tcl"} {
    if {[catch {rowid_hand::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
