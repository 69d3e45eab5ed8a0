# ------------------------------------------------------------------------------
# wirecap.test  wiring capacitance between two extracted nets
# ------------------------------------------------------------------------------

if {[info commands ::suite::fresh] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

source [file join $::suite::root benches wirecap.tcl]

namespace eval wirecap_test {
    # An extracted cell and a cell beside it that holds the same nets
    variable netlist {
* ldo, extracted by Magic
.subckt ldo VIN VSS VREF VOUT VSENSE PGATE VDROOP
X0 VIN PGATE VOUT VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15
Cw0 PGATE VIN 5.75533e-14
Cw1 PGATE VSS 4e-15
Cw2 VSS PGATE 2.5f
Cw3 VOUT VSS 2.73138e-12
.ends
.subckt other PGATE VSS
C9 PGATE VSS 1e-12
.ends
}
}

proc wirecap_test::file {name text} {
    set path [::file join $::fukumag::output $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc wirecap_test::sum {text {net PGATE} {other VSS}} {
    ::suite::fresh
    set path [file netlist.spice $text]
    set value [wirecap::between $path ldo $net $other]
    ::suite::clear
    return [format %.3f [expr {$value * 1e15}]]
}

# ==============================================================================
# Sums
# ==============================================================================

test wirecap-both-orders {capacitors between the nets are summed in either node order, and no other cell counts} -body {
    list [wirecap_test::sum $wirecap_test::netlist] [wirecap_test::sum $wirecap_test::netlist VSS PGATE]
} -result {6.500 6.500}

test wirecap-none {nets that share no capacitor give zero} -body {
    wirecap_test::sum $wirecap_test::netlist VREF VSS
} -result {0.000}

test wirecap-scales {scale letters are read} -body {
    lmap text {2.5f 1P 3e-15 0.1pF} {format %.3g [wirecap::value $text 1]}
} -result {2.5e-15 1e-12 3e-15 1e-13}

# ==============================================================================
# Inputs that cannot be read
# ==============================================================================

test wirecap-garbled-value {a capacitance that is not a number fails} -body {
    ::suite::fresh
    set path [wirecap_test::file netlist.spice [string map {2.5f 2.5q} $wirecap_test::netlist]]
    set problems [::suite::refusal {wirecap::between $path ldo PGATE VSS} {2.5q}]
    ::suite::clear
    set problems
} -result {}

test wirecap-short-line {a capacitor without a value fails} -body {
    ::suite::fresh
    set path [wirecap_test::file netlist.spice [string map {{Cw1 PGATE VSS 4e-15} {Cw1 PGATE VSS}} $wirecap_test::netlist]]
    set problems [::suite::refusal {wirecap::between $path ldo PGATE VSS} {Cw1}]
    ::suite::clear
    set problems
} -result {}

test wirecap-missing-net {a net that the cell does not hold fails} -body {
    ::suite::fresh
    set path [wirecap_test::file netlist.spice $wirecap_test::netlist]
    set problems [::suite::refusal {wirecap::between $path ldo PGATE VDD} {VDD}]
    ::suite::clear
    set problems
} -result {}

test wirecap-missing-cell {a netlist without the cell fails} -body {
    ::suite::fresh
    set path [wirecap_test::file netlist.spice [string map {{.subckt ldo } {.subckt ldx }} $wirecap_test::netlist]]
    set problems [::suite::refusal {wirecap::between $path ldo PGATE VSS} {0 ldo}]
    ::suite::clear
    set problems
} -result {}

test wirecap-missing-file {a missing netlist fails} -body {
    ::suite::fresh
    set problems [::suite::refusal {wirecap::between [::file join $::fukumag::output none.spice] ldo PGATE VSS} {{no netlist}}]
    ::suite::clear
    set problems
} -result {}

# ==============================================================================
# Hand figure
# ==============================================================================

test wirecap-hand {the plan's figure of the net is read} -body {
    ::suite::fresh
    set path [wirecap_test::file plan.dict "# generated\nstrap_width_um 10.0 wire_pgate_ff 12.5\n"]
    set value [wirecap::hand $path PGATE]
    ::suite::clear
    set value
} -result {12.5}

test wirecap-hand-missing {a plan without the net's figure, or with a zero, fails} -body {
    ::suite::fresh
    set none [wirecap_test::file none.dict "strap_width_um 10.0\n"]
    set zero [wirecap_test::file zero.dict "wire_pgate_ff 0\n"]
    set odd [wirecap_test::file odd.dict "wire_pgate_ff\n"]
    set problems [concat [::suite::refusal {wirecap::hand $none PGATE} {wire_pgate_ff}] \
        [::suite::refusal {wirecap::hand $zero PGATE} {wire_pgate_ff}] \
        [::suite::refusal {wirecap::hand $odd PGATE} {{not a list}}]]
    ::suite::clear
    set problems
} -result {}

test wirecap-measure {the measure gives the sum, the hand figure and their ratio} -body {
    ::suite::fresh
    set netlist [wirecap_test::file netlist.spice $wirecap_test::netlist]
    set plan [wirecap_test::file plan.dict "wire_pgate_ff 13\n"]
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) $netlist
    set figures [wirecap::measure [list ldo PGATE VSS $plan]]
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    ::suite::clear
    lmap value $figures {
        if {[string is double -strict $value]} {format %.3f $value} else {set value}
    }
} -result {c_ff 6.500 hand_ff 13.000 hand_ratio 0.500}

cleanupTests
