# ------------------------------------------------------------------------------
# rowid.tcl  finger row drain current, extracted against schematic
# ------------------------------------------------------------------------------
# Usage: tclsh benches/rowid.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_VDD set.

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval rowid {}

# ==============================================================================
# Deck
# ==============================================================================

# Both cells at |VGS| = |VDS| = VIN, drain current through a 0 V source each
proc rowid::deck {cell ports type header netlist schematic} {
    lassign [expr {$type eq "nfet" ? {supply 0} : {0 supply}}] gate source
    return [join [list \
        {*}[bench::preamble "rowid $cell" [list $header $netlist $schematic]] \
        "vsupply supply 0 {vdd}" \
        "vextracted $gate drain_extracted 0" \
        "vschematic $gate drain_schematic 0" \
        {*}[bench::instances $cell $ports [dict create D drain_@ G $gate S $source B $source]] \
        {*}[bench::control op "print abs(i(vextracted)) abs(i(vschematic))"]] \n]
}

# ==============================================================================
# Result
# ==============================================================================

# Currents through the named sources; each must be above 1 nA
proc rowid::currents {output {sources {vextracted vschematic}}} {
    set values [bench::readings $output [lmap name $sources {string cat "abs(i($name))"}]]
    foreach name $sources value $values {
        if {$value < 1e-9} {
            error "current of $name is $value A, so the row is not conducting"
        }
    }
    return $values
}

proc rowid::figures {extracted schematic} {
    return [list \
        id_extracted_ua [expr {$extracted * 1e6}] \
        id_schematic_ua [expr {$schematic * 1e6}] \
        id_error_pct    [expr {100.0 * ($extracted / $schematic - 1.0)}]]
}

# Deck, output and figures
proc rowid::measure {cell description header netlist folder} {
    set ports [bench::ports $cell $description {D G S B}]
    set type [bench::type $cell $description]
    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder rowid [deck $cell $ports $type $header $netlist $schematic]]
    return [figures {*}[currents $output]]
}

if {[bench::invoked]} {
    bench::main rowid {bench::command rowid::measure $argv "tclsh benches/rowid.tcl CELL"}
}
