# ------------------------------------------------------------------------------
# rowid.tcl  finger row drain current, extracted against schematic
# ------------------------------------------------------------------------------
# Usage: tclsh benches/rowid.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_VDD set.

namespace eval rowid {}

# ==============================================================================
# Schematic
# ==============================================================================

# The subcircuit's ports and device type, from the schematic text
proc rowid::describe {cell text} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "rowid: the schematic has no .subckt $cell"
    }
    set ports [string trim $ports]
    foreach port {D G S B} {
        if {$port ni $ports} {
            error "rowid: the schematic of $cell has no port $port (ports: $ports)"
        }
    }
    set types {}
    foreach model [regexp -all -inline -nocase {sky130_fd_pr__[np]fet_01v8\M} $text] {
        lappend types [expr {[string match -nocase *pfet* $model] ? "pfet" : "nfet"}]
    }
    set types [lsort -unique $types]
    if {[llength $types] != 1} {
        error "rowid: the schematic of $cell holds [expr {[llength $types] ? {both nfet and pfet} : {no nfet_01v8 or pfet_01v8}}]"
    }
    return [list $ports [lindex $types 0]]
}

# The schematic under another name, so that it stands beside the extracted cell
proc rowid::rename {cell text} {
    set renamed [regsub -all -line -nocase "^(\\.subckt|\\.ends)(\\s+)$cell\\M" $text "\\1\\2${cell}_schematic"]
    if {$renamed eq $text} {
        error "rowid: cannot rename .subckt $cell"
    }
    return $renamed
}

# ==============================================================================
# Deck
# ==============================================================================

# Both cells at |VGS| = |VDS| = VIN, drain current through a 0 V source each
proc rowid::deck {cell ports type header netlist schematic} {
    set nodes {}
    foreach {suffix} {extracted schematic} {
        set connect {}
        foreach port $ports {
            switch -- $port {
                D {lappend connect drain_$suffix}
                G {lappend connect [expr {$type eq "nfet" ? "supply" : "0"}]}
                S {lappend connect [expr {$type eq "nfet" ? "0" : "supply"}]}
                B {lappend connect [expr {$type eq "nfet" ? "0" : "supply"}]}
                default {error "rowid: port $port of $cell is not D, G, S or B"}
            }
        }
        dict set nodes $suffix $connect
    }
    set far [expr {$type eq "nfet" ? "supply" : "0"}]
    return [join [list \
        "* rowid $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$schematic\"" \
        "vsupply supply 0 {vdd}" \
        "vextracted $far drain_extracted 0" \
        "vschematic $far drain_schematic 0" \
        "xextracted [dict get $nodes extracted] $cell" \
        "xschematic [dict get $nodes schematic] ${cell}_schematic" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print abs(i(vextracted)) abs(i(vschematic))" \
        ".endc" \
        ".end" ""] \n]
}

# ==============================================================================
# Result
# ==============================================================================

# Reads the currents through the named sources from ngspice's output; each
# must be there once, finite and above 1 nA
proc rowid::currents {output {sources {vextracted vschematic}}} {
    set errors [regexp -all -inline -line -nocase {^.*(?:\merror\M|simulation\(s\) aborted|timestep too small).*$} $output]
    if {[llength $errors]} {
        error "rowid: ngspice reported: [lindex $errors 0]"
    }
    set values {}
    foreach name $sources {
        set found [regexp -all -inline -line -nocase "^\\s*abs\\(i\\($name\\)\\)\\s*=\\s*(\\S+)\\s*\$" $output]
        if {[llength $found] != 2} {
            error "rowid: ngspice printed [expr {[llength $found] / 2}] currents of $name, not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "rowid: current of $name '$value' is not a number"
        }
        if {$value < 1e-9} {
            error "rowid: current of $name is $value A, so the row is not conducting"
        }
        lappend values $value
    }
    return $values
}

proc rowid::figures {extracted schematic} {
    return [list \
        id_extracted_ua [expr {$extracted * 1e6}] \
        id_schematic_ua [expr {$schematic * 1e6}] \
        id_error_pct    [expr {100.0 * ($extracted / $schematic - 1.0)}]]
}

# ==============================================================================
# Main
# ==============================================================================

proc rowid::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/rowid.tcl CELL"
    }
    set cell [lindex $arguments 0]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "rowid: $name is not set; run this bench through signoff"
        }
    }
    set path [file join build spice $cell.spice]
    if {![file readable $path]} {
        error "rowid: no schematic $path; run make first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lassign [describe $cell $text] ports type

    set folder $::env(SIGNOFF_DIR)
    set schematic [file join $folder schematic.spice]
    set channel [open $schematic w]
    puts -nonewline $channel [rename $cell $text]
    close $channel
    set deckpath [file join $folder rowid.spice]
    set channel [open $deckpath w]
    puts -nonewline $channel [deck $cell $ports $type $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $schematic]
    close $channel

    if {[catch {exec ngspice -b $deckpath 2>@1} output]} {
        error "rowid: ngspice failed: [string range $output end-600 end]"
    }
    set channel [open [file join $folder rowid.out] w]
    puts -nonewline $channel $output
    close $channel
    foreach {name value} [figures {*}[currents $output]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "rowid.tcl"} {
    if {[catch {rowid::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
