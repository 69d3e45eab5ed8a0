# ------------------------------------------------------------------------------
# ron.tcl  finger array on-resistance, extracted against schematic
# ------------------------------------------------------------------------------
# Usage: tclsh benches/ron.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

source [file join [file dirname [file normalize [info script]]] rowid.tcl]

namespace eval ron {
    # |VDS| in V
    variable drop 0.05
}

# ==============================================================================
# The cell
# ==============================================================================

# Ports, type and the W and L of each finger
proc ron::describe {cell description} {
    set ports [bench::ports $cell $description {D G S B}]
    set type [bench::type $cell $description]
    bench::roles $cell $description {M dummy}
    set sizes [lmap device [bench::devices $description M] {list [dict get $device w] [dict get $device l]}]
    if {![llength $sizes]} {
        error "$cell has no finger between D and S"
    }
    return [dict create ports $ports type $type sizes $sizes]
}

# Source and body rail, gate rail and drain level of the on state
proc ron::rails {type} {
    variable drop
    if {$type eq "nfet"} {
        return [list 0 supply [format %.6g $drop]]
    }
    return [list supply 0 [format "{vdd-%.6g}" $drop]]
}

# Supply and drain sources of the on state
proc ron::supplies {type} {
    lassign [rails $type] source gate level
    return [list "vsupply supply 0 {vdd}" "vdrain drain 0 $level"]
}

# ==============================================================================
# Deck
# ==============================================================================

# Both cells at |VGS| = VIN and |VDS| = drop, drain current through a 0 V
# source each
proc ron::deck {cell ports type header netlist schematic} {
    lassign [rails $type] source gate
    set nodes [dict create D drain_@ G $gate S $source B $source]
    return [join [list \
        {*}[bench::preamble "ron $cell" [list $header $netlist $schematic]] \
        {*}[supplies $type] \
        "vextracted drain drain_extracted 0" \
        "vschematic drain drain_schematic 0" \
        {*}[bench::instances $cell $ports $nodes] \
        {*}[bench::control op "print abs(i(vextracted)) abs(i(vschematic))"]] \n]
}

# ==============================================================================
# Result
# ==============================================================================

proc ron::figures {extracted schematic} {
    variable drop
    set resistance [expr {$drop / $extracted}]
    set reference  [expr {$drop / $schematic}]
    return [list \
        ron_ohm           $resistance \
        ron_schematic_ohm $reference \
        ron_penalty_pct   [expr {100.0 * ($resistance / $reference - 1.0)}]]
}

# Deck, output and figures
proc ron::measure {cell description header netlist folder} {
    set found [describe $cell $description]
    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder ron \
        [deck $cell [dict get $found ports] [dict get $found type] $header $netlist $schematic]]
    return [figures {*}[rowid::currents $output]]
}

if {[bench::invoked]} {
    bench::main ron {bench::command ron::measure $argv "tclsh benches/ron.tcl CELL"}
}
