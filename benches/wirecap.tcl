# ------------------------------------------------------------------------------
# wirecap.tcl  extracted wiring capacitance between two nets
# ------------------------------------------------------------------------------
# Usage: tclsh benches/wirecap.tcl CELL NET OTHER PLAN
# Run by signoff as a command bench, with SIGNOFF_NETLIST set. Sums the
# capacitors between NET and OTHER in the extracted netlist, and sets the sum
# beside the hand figure of NET's wires that the floorplan wrote into PLAN.

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval wirecap {
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
}

# A SPICE value with an optional scale letter, in F
proc wirecap::value {text line} {
    variable scales
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk])f?$} $text -> number scale]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales $scale]}]
    }
    error "line $line holds the capacitance '$text', which is not a number"
}

# Sum of the capacitors between the two nets of the subcircuit cell, in F.
# A net that no element of the cell names fails, as does a capacitor line
# that cannot be read.
proc wirecap::between {path cell net other} {
    set text [fukumag::geom::read_text $path "no netlist $path"]
    set inside 0
    set found 0
    set seen [dict create]
    set total 0.0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            incr found $inside
            foreach node [lrange $fields 2 end] {
                dict set seen $node 1
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $head eq "" || [string index $head 0] in {* +}} continue
        if {[string index $head 0] eq "c"} {
            if {[llength $fields] < 4} {
                error "line $number of $path is a capacitor without two nets and a value: '$line'"
            }
            lassign $fields name one two amount
            set farads [value $amount $number]
            if {[lsort [list $one $two]] eq [lsort [list $net $other]]} {
                set total [expr {$total + $farads}]
            }
            dict set seen $one 1
            dict set seen $two 1
        } else {
            foreach node [lrange $fields 1 end] {
                dict set seen $node 1
            }
        }
    }
    if {$found != 1} {
        error "$path holds $found subcircuits named $cell, not one"
    }
    foreach name [list $net $other] {
        if {![dict exists $seen $name]} {
            error "no element of $cell in $path is on net $name"
        }
    }
    return $total
}

# The hand figure of a net's wires, in fF, from the plan's figures
proc wirecap::hand {path net} {
    set text [fukumag::geom::read_text $path "no plan figures $path; run make ldo first"]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*(#|$)}]
    set figures [join $lines " "]
    if {![string is list $figures] || [llength $figures] % 2} {
        error "$path is not a list of names and values"
    }
    set key wire_[string tolower $net]_ff
    if {![dict exists $figures $key]} {
        error "$path has no figure $key"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$path gives $key = '$value', not a capacitance"
    }
    return $value
}

proc wirecap::measure {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh benches/wirecap.tcl CELL NET OTHER PLAN"
    }
    lassign $arguments cell net other plan
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set; run this bench through signoff"
    }
    set extracted [expr {[between $::env(SIGNOFF_NETLIST) $cell $net $other] * 1e15}]
    set drawn [hand $plan $net]
    return [list c_ff $extracted hand_ff $drawn hand_ratio [expr {$extracted / $drawn}]]
}

if {[bench::invoked]} {
    bench::main wirecap {wirecap::measure $argv}
}
