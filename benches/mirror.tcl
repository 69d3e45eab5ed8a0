# ------------------------------------------------------------------------------
# mirror.tcl  current mirror ratio error, extracted against schematic
# ------------------------------------------------------------------------------
# Usage: tclsh benches/mirror.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

source [file join [file dirname [file normalize [info script]]] rowid.tcl]

namespace eval mirror {}

# ==============================================================================
# The cell
# ==============================================================================

# Ports, type, finger counts of branches A and B, and the squares of A
proc mirror::describe {cell description} {
    set ports [bench::ports $cell $description {DA DB G S B}]
    set type [bench::type $cell $description]
    bench::roles $cell $description {A B dummy}
    set squares 0.0
    foreach device [bench::devices $description A] {
        set squares [expr {$squares + double([dict get $device w]) / [dict get $device l]}]
    }
    set counts {}
    foreach branch {A B} {
        set count [llength [bench::devices $description $branch]]
        if {$count == 0} {
            error "$cell has no finger of branch $branch"
        }
        lappend counts $count
    }
    lassign $counts fingers_a fingers_b
    return [dict create ports $ports type $type fingers_a $fingers_a fingers_b $fingers_b squares $squares]
}

# About 10 uA a square for nfet and 3 uA for pfet keep both in moderate
# inversion (gm/Id near 6.5 /V at tt and L = 1 um).
proc mirror::bias {type squares} {
    expr {($type eq "nfet" ? 10e-6 : 3e-6) * $squares}
}

# ==============================================================================
# Deck
# ==============================================================================

# Diode on DA, DB held at V(G)
proc mirror::deck {cell ports type input header netlist schematic} {
    set rail [expr {$type eq "nfet" ? "0" : "supply"}]
    set lines [bench::preamble "mirror $cell" [list $header $netlist $schematic]]
    lappend lines "vsupply supply 0 {vdd}"
    foreach copy {extracted schematic} {
        if {$type eq "nfet"} {
            lappend lines "i$copy 0 gate_$copy [format %.6g $input]"
        } else {
            lappend lines "i$copy gate_$copy 0 [format %.6g $input]"
        }
        lappend lines "e$copy hold_$copy 0 gate_$copy 0 1" "v$copy hold_$copy drain_$copy 0"
    }
    set nodes [dict create DA gate_@ G gate_@ DB drain_@ S $rail B $rail]
    lappend lines {*}[bench::instances $cell $ports $nodes] \
        {*}[bench::control op "print abs(i(vextracted)) abs(i(vschematic))"]
    return [join $lines \n]
}

# ==============================================================================
# Result
# ==============================================================================

proc mirror::figures {input ratio extracted schematic} {
    set ideal [expr {$ratio * $input}]
    return [list \
        iin_ua              [expr {$input * 1e6}] \
        iout_ua             [expr {$extracted * 1e6}] \
        ratio               $ratio \
        error_pct           [expr {100.0 * ($extracted / $ideal - 1.0)}] \
        error_schematic_pct [expr {100.0 * ($schematic / $ideal - 1.0)}]]
}

# Deck, output and figures
proc mirror::measure {cell description header netlist folder} {
    set found [describe $cell $description]
    dict with found {}
    set ratio [expr {double($fingers_b) / $fingers_a}]
    set input [bias $type $squares]
    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder mirror [deck $cell $ports $type $input $header $netlist $schematic]]
    return [figures $input $ratio {*}[rowid::currents $output]]
}

if {[bench::invoked]} {
    bench::main mirror {bench::command mirror::measure $argv "tclsh benches/mirror.tcl CELL"}
}
