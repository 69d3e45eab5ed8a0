# ------------------------------------------------------------------------------
# mimcap.tcl  MiM array capacitance against its units' nominal value
# ------------------------------------------------------------------------------
# Usage: tclsh benches/mimcap.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

namespace eval mimcap {
    variable frequency 1e6

    # Nominal unit: the kit's sw_cap_mim_ca and sw_cap_mim_dw of
    # parameters_cap_nom.spice (combined continuous models), used by the
    # sky130_fd_pr__cap_mim_m3_1 subcircuit as ca (W + dw) (L + dw)
    variable area_farads 2e-15
    variable grow_microns 0.15
}

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# ==============================================================================
# The cell
# ==============================================================================

# Ports, and W, L and count of the units between TOP and BOT, and the count
# of dummy units, whose plates are both on BOT
proc mimcap::describe {cell description} {
    set ports [bench::ports $cell $description {TOP BOT SUB}]
    set plates {unit {TOP BOT} dummy {BOT BOT}}
    foreach device [dict get $description devices] {
        set role [dict get $device role]
        set nets [lrange [dict get $device nets] 0 end]
        if {![dict exists $plates $role] || $nets ne [dict get $plates $role]} {
            error "device [dict get $device instance] of $cell ($role on $nets) is neither a unit between TOP and BOT nor a dummy on BOT"
        }
    }
    lassign [bench::size "units of $cell" [bench::devices $description unit]] w l units
    set dummies [llength [bench::devices $description dummy]]
    return [dict create ports $ports units $units dummies $dummies w $w l $l]
}

# The units' nominal capacitance in F
proc mimcap::nominal {description} {
    variable area_farads
    variable grow_microns
    dict with description {}
    return [expr {$units * $area_farads * ($w + $grow_microns) * ($l + $grow_microns)}]
}

# ==============================================================================
# Deck
# ==============================================================================

# Three copies at 0 V: the extracted cell with TOP driven, the extracted cell
# with BOT driven, and the schematic with TOP driven. The held ports' sources
# read the current that each capacitance carries.
proc mimcap::deck {cell ports header netlist schematic} {
    variable frequency
    set lines [bench::preamble "mimcap $cell" [list $header $netlist $schematic]]
    foreach {copy subckt driven} [list top $cell TOP bottom $cell BOT schematic ${cell}_schematic TOP] {
        set connect {}
        foreach port $ports {
            set node ${copy}_[string tolower $port]
            lappend connect $node
            if {$port eq $driven} {
                lappend lines "v${copy}_[string tolower $port] $node 0 dc 0 ac 1"
            } else {
                lappend lines "v${copy}_[string tolower $port] $node 0 dc 0"
            }
        }
        lappend lines "x$copy [join $connect] $subckt"
    }
    set prints {imag(i(vtop_bot)) imag(i(vtop_sub)) imag(i(vbottom_sub)) imag(i(vschematic_bot))}
    lappend lines {*}[bench::control "ac lin 1 $frequency $frequency" "print $prints"]
    return [join $lines \n]
}

# ==============================================================================
# Result
# ==============================================================================

# Capacitances in F from the currents in the held ports' sources, each
# printed once, finite and positive
proc mimcap::capacitances {output} {
    variable frequency
    set sources {vtop_bot vtop_sub vbottom_sub vschematic_bot}
    set values {}
    foreach name $sources value [bench::readings $output [lmap name $sources {string cat "imag(i($name))"}]] {
        # A source that holds a node takes the displacement current in
        # through its plus terminal, so its reading is positive
        set capacitance [expr {$value / (2.0 * acos(-1) * $frequency)}]
        if {$capacitance <= 0} {
            error "current of $name '$value' gives no positive capacitance"
        }
        lappend values $capacitance
    }
    return $values
}

proc mimcap::figures {capacitance top bottom schematic nominal} {
    lassign [lmap value [list $capacitance $schematic $nominal $top $bottom] {expr {$value * 1e12}}] \
        picofarads schematic_pf nominal_pf top_pf bottom_pf
    return [list c_pf $picofarads c_schematic_pf $schematic_pf c_nominal_pf $nominal_pf \
        c_ratio [expr {$capacitance / $nominal}] c_top_sub_pf $top_pf c_bottom_sub_pf $bottom_pf]
}

# Deck, output and figures
proc mimcap::measure {cell description header netlist folder} {
    set found [describe $cell $description]
    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder mimcap [deck $cell [dict get $found ports] $header $netlist $schematic]]
    return [figures {*}[capacitances $output] [nominal $found]]
}

if {[bench::invoked]} {
    bench::main mimcap {bench::command mimcap::measure $argv "tclsh benches/mimcap.tcl CELL"}
}
