# ------------------------------------------------------------------------------
# gate.test  finger array gate resistance and capacitance bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches gate.tcl]

namespace eval gate_test {
    variable cases [file join $::root tests cases gate]
    variable bench [file join $::root benches gate.tcl]

    # Descriptions and schematics are read from the case folder, and the
    # default is put back at the end of the file
    variable cells $bench::cells
    set bench::cells [list $cases]
}

proc gate_test::text {name} {
    variable cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A root folder for a script run, with the named case files in build/spice
proc gate_test::root {folder names} {
    variable cases
    file mkdir [file join $folder build spice] [file join $folder run]
    foreach name $names {
        file copy [file join $cases $name] [file join $folder build spice]
    }
    return $folder
}

# Figures of the bench on the case description and schematic of cell with
# the named extracted netlist
proc gate_test::measure {cell extracted} {
    variable cases
    set folder $::fukumag::output
    gate::measure $cell [bench::description $cell] [::suite::header $folder] [file join $cases $extracted] $folder
}

# The description of cell with from replaced by to, which must change it
proc gate_test::edit {cell from to} {
    set description [bench::description $cell]
    set edited [string map [list $from $to] $description]
    if {$edited eq $description} {
        error "'$from' is not in the description of $cell"
    }
    return $edited
}

# W, L and count of the fingers, as the bench sizes the array
proc gate_test::size {cell description} {
    bench::size "fingers of $cell" [bench::devices $description M]
}

# Real and imaginary current of the G source in front of R in series with C
proc gate_test::currents {resistance capacitance} {
    set reactance [expr {-1.0 / (2.0 * acos(-1) * $gate::frequency * $capacitance)}]
    set squared [expr {$resistance * $resistance + $reactance * $reactance}]
    return [list [expr {-$resistance / $squared}] [expr {$reactance / $squared}]]
}

proc gate_test::rounded {values} {
    set rounded {}
    foreach value $values {
        lappend rounded [format %.6g $value]
    }
    return $rounded
}

# ==============================================================================
# The cell
# ==============================================================================

test gate-size-pfet {four pfet fingers of W=20 L=0.15} -body {
    gate_test::size fingers_p [bench::description fingers_p]
} -result {20 0.15 4}

test gate-size-dummies {dummies of another size are not counted} -body {
    gate_test::size fingers_n [gate_test::edit fingers_n "XD1 role dummy model sky130_fd_pr__nfet_01v8 nets {S S S B} w 20 l 0.15" \
        "XD1 role dummy model sky130_fd_pr__nfet_01v8 nets {S S S B} w 10 l 0.5"]
} -result {20 0.15 4}

foreach {name from to} {
    width   "XM3 role M model sky130_fd_pr__pfet_01v8 nets {D G S B} w 20"  "XM3 role M model sky130_fd_pr__pfet_01v8 nets {D G S B} w 19.5"
    length  "XM4 role M model sky130_fd_pr__pfet_01v8 nets {S G D B} w 20 l 0.15"  "XM4 role M model sky130_fd_pr__pfet_01v8 nets {S G D B} w 20 l 0.18"
} {
    test gate-size-$name "a finger of another $name fails" -body {
        gate_test::size fingers_p [gate_test::edit fingers_p $from $to]
    } -returnCodes error -match glob -result {*fingers of fingers_p differ in W or L*}
}

# ==============================================================================
# Hand figures
# ==============================================================================

# 48.2 ohm/sq x 20 / 0.15 = 6426.67 ohm of poly, / 12 = 535.56 ohm, plus
# 152 ohm / 2 for the two end contacts, is 611.56 ohm a finger
test gate-hand-finger {one finger of 20 um by 0.15 um: 611.556 ohm} -body {
    format %.3f [gate::resistance 20 0.15 1]
} -result 611.556

test gate-hand-fingers {four such fingers in parallel: 152.889 ohm} -body {
    format %.3f [gate::resistance 20 0.15 4]
} -result 152.889

test gate-hand-short {a 1 um finger is mostly its contacts: 26.78 + 76 ohm} -body {
    format %.3f [gate::resistance 1 0.15 1]
} -result 102.778

# ==============================================================================
# Deck
# ==============================================================================

test gate-deck-pfet {pfet: 1 V AC on G over 0 V, S and B at the supply, D 50 mV below it} -body {
    set deck [gate::deck fingers_p {D G S B} pfet h.spice n.spice s.spice]
    list [regexp -line {^vdrain drain 0 \{vdd-0.05\}$} $deck] \
         [regexp -line {^vextracted gate_extracted 0 dc 0 ac 1$} $deck] \
         [regexp -line {^xextracted drain gate_extracted supply supply fingers_p$} $deck] \
         [regexp -line {^vschematic gate_schematic 0 dc 0 ac 1$} $deck] \
         [regexp -line {^xschematic drain gate_schematic supply supply fingers_p_schematic$} $deck] \
         [regexp -line {^ac lin 1 1e6 1e6$} $deck] \
         [regexp -line {^let imag_schematic = imag\(i\(vschematic\)\)$} $deck] \
         [regexp -line {^print real_extracted imag_extracted real_schematic imag_schematic$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1 1 1 1 1}

test gate-deck-nfet {nfet: 1 V AC on G over the supply, S and B at 0, D at 50 mV} -body {
    set deck [gate::deck fingers_n {D G S B} nfet h.spice n.spice s.spice]
    list [regexp -line {^vdrain drain 0 0.05$} $deck] \
         [regexp -line {^vextracted gate_extracted supply dc 0 ac 1$} $deck] \
         [regexp -line {^xextracted drain gate_extracted 0 0 fingers_n$} $deck]
} -result {1 1 1}

test gate-deck-order {ports follow the schematic's order} -body {
    regexp -line {^xextracted supply supply gate_extracted drain fingers_p$} \
        [gate::deck fingers_p {B S G D} pfet h.spice n.spice s.spice]
} -result 1

test gate-deck-badport {a port other than D, G, S, B fails} -body {
    gate::deck fingers_p {D G S B X} pfet h.spice n.spice s.spice
} -returnCodes error -match glob -result {*port X of fingers_p*}

test gate-deck-finger {one finger of the array's size at the same bias} -body {
    set deck [gate::finger pfet 20 0.15 h.spice]
    list [regexp -line {^vdrain drain 0 \{vdd-0.05\}$} $deck] \
         [regexp -line {^vfinger gate_finger 0 dc 0 ac 1$} $deck] \
         [regexp -line {^xfinger drain gate_finger supply supply sky130_fd_pr__pfet_01v8 W=20 L=0.15$} $deck] \
         [regexp -line {^print real_finger imag_finger$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1}

# ==============================================================================
# Impedance and figures
# ==============================================================================

test gate-impedances-good {R and C of both cells from the currents at 1 MHz} -body {
    lmap pair [gate::impedances [gate_test::text good.out] {extracted schematic}] {gate_test::rounded $pair}
} -result {{1.28062 1.08413e-13} {1.08302 1.08378e-13}}

foreach {name pattern} {
    missing   {*printed real_extracted 0 times*}
    twice     {*printed real_extracted 2 times*}
    nan       {*real_extracted 'nan' is not a number*}
    garbled   {*imag_extracted '-6.81#77e-07' is not a number*}
    error     {*ngspice reported: Error: unknown subckt*}
    open      {*extracted: no current flows into G*}
    reversed  {*extracted: the current into G * gives no positive capacitance*}
    negative  {*extracted: the current into G * gives a negative resistance*}
    zero      {*schematic: the current into G * gives no positive capacitance*}
} {
    test gate-impedances-$name "output case $name fails" -body {
        gate::impedances [gate_test::text $name.out] {extracted schematic}
    } -returnCodes error -match glob -result $pattern
}

test gate-impedances-empty {empty output fails} -body {
    gate::impedances "" {extracted schematic}
} -returnCodes error -match glob -result {*printed real_extracted 0 times*}

test gate-impedance-series {100 ohm in series with 1 pF is read back} -body {
    gate_test::rounded [gate::impedance extracted {*}[gate_test::currents 100 1e-12]]
} -result {100 1e-12}

# omega R C = 0.01 at 1591.55 ohm and 1 pF
foreach {name resistance pass} {
    below  1575.6  1
    above  1607.5  0
} {
    test gate-impedance-product-$name "omega R C with $resistance ohm and 1 pF [expr {$pass ? {passes} : {fails}}]" -body {
        set status [catch {gate::impedance extracted {*}[gate_test::currents $resistance 1e-12]} message]
        list [expr {!$status}] [string match {*omega R C at G is 0.0101, above 0.01*} $message]
    } -result [list $pass [expr {!$pass}]]
}

foreach {name resistance pass} {
    negative  -0.001  0
    positive   0.001  1
} {
    test gate-impedance-$name "a series resistance of $resistance ohm [expr {$pass ? {passes} : {fails}}]" -body {
        set status [catch {gate::impedance extracted {*}[gate_test::currents $resistance 1e-12]} message]
        list [expr {!$status}] [string match {*negative resistance of -0.001 ohm*} $message]
    } -result [list $pass [expr {!$pass}]]
}

test gate-figures {R in ohms, C in pF, ratios against the hand figures} -body {
    dict map {key value} [gate::figures 150.0 1.1e-12 1.05e-12 100.0 1.0e-12] {format %.6g $value}
} -result {gate_r_ohm 150 gate_c_pf 1.1 gate_c_schematic_pf 1.05 gate_r_hand_ohm 100 gate_c_hand_pf 1 gate_r_ratio 1.5 gate_c_ratio 1.1}

test gate-figures-lumped {with the lumped figure, its ratio is printed too} -body {
    dict map {key value} [lrange [gate::figures 150.0 1.1e-12 1.05e-12 100.0 1.0e-12 300.0] end-3 end] {format %.6g $value}
} -result {gate_r_lumped_ohm 300 gate_r_lumped_ratio 0.5}

# 48.2 ohm/sq over 20 / 0.15 squares is 6427 ohm; a quarter of it and half of
# 152 ohm give 1682.7 ohm a finger, three times and a little less the
# distributed figure
test gate-lumped {a 20 by 0.15 um finger fed from both ends to one node: 1682.667 ohm} -body {
    list [format %.3f [gate::resistance 20 0.15 1 4.0]] [format %.3f [gate::resistance 20 0.15 4 4.0]]
} -result {1682.667 420.667}

foreach {name factor} {half 0.5 double 2} {
    test gate-figures-$name "R and C at $factor times the hand figures give ratios of $factor" -body {
        set hand_resistance [gate::resistance 20 0.15 4]
        set figures [gate::figures [expr {$factor * $hand_resistance}] [expr {$factor * 1.08e-13}] 1.08e-13 \
            $hand_resistance 1.08e-13]
        list [format %.6g [dict get $figures gate_r_ratio]] [format %.6g [dict get $figures gate_c_ratio]]
    } -result [list $factor $factor]
}

# ==============================================================================
# Hand checks in ngspice
# ==============================================================================

test gate-run-series {100 ohm in series with 1 pF as extracted netlist: 100 ohm and 1 pF within 1 %} -body {
    set figures [gate_test::measure fingers_p rc.spice]
    list [expr {abs([dict get $figures gate_r_ohm] / 100.0 - 1.0) < 0.01}] \
         [expr {abs([dict get $figures gate_c_pf] / 1.0 - 1.0) < 0.01}] \
         [format %.3f [dict get $figures gate_r_hand_ohm]]
} -result {1 1 152.889}

# The schematic's real part comes from the model's source and drain
# resistance, about 4.3 ohm a finger, and must stay small against the hand R.
test gate-run-schematic {the schematic as extracted netlist, as signoff runs the bench} -setup {
    set here [pwd]
    set folder [gate_test::root $::fukumag::output {fingers_p.spice fingers_p.dict}]
    cd $folder
} -body {
    set output [exec env SIGNOFF_HEADER=[::suite::header $folder] \
        SIGNOFF_NETLIST=[file join $gate_test::cases fingers_p.spice] SIGNOFF_DIR=[file join $folder run] \
        tclsh $gate_test::bench fingers_p]
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        lappend figures $name $value
    }
    set files {}
    foreach name {gate.spice gate.out gate_finger.spice gate_finger.out} {
        lappend files [file exists [file join $folder run $name]]
    }
    list [dict keys $figures] \
         [expr {[dict get $figures gate_c_pf] == [dict get $figures gate_c_schematic_pf]}] \
         [expr {abs([dict get $figures gate_c_ratio] - 1.0) < 0.001}] \
         [expr {[dict get $figures gate_r_ratio] > 0 && [dict get $figures gate_r_ratio] < 0.01}] \
         $files
} -cleanup {
    cd $here
} -result {{gate_r_ohm gate_c_pf gate_c_schematic_pf gate_r_hand_ohm gate_c_hand_pf gate_r_ratio gate_c_ratio gate_r_lumped_ohm gate_r_lumped_ratio} 1 1 1 {1 1 1 1}}

test gate-run-nfet {nfet array with dummies: the single finger scales to the array's C} -body {
    set figures [gate_test::measure fingers_n fingers_n.spice]
    list [expr {[dict get $figures gate_c_pf] > 0.05}] \
         [expr {abs([dict get $figures gate_c_ratio] - 1.0) < 0.001}]
} -result {1 1}

test gate-run-open {an extracted netlist whose G reaches nothing fails} -body {
    gate_test::measure fingers_p open.spice
} -returnCodes error -match glob -result {*extracted: no current flows into G*}

test gate-run-sizes {fingers of unequal W are refused before any run} -body {
    set folder $::fukumag::output
    set description [gate_test::edit fingers_p "XM2 role M model sky130_fd_pr__pfet_01v8 nets {S G D B} w 20" \
        "XM2 role M model sky130_fd_pr__pfet_01v8 nets {S G D B} w 10"]
    set status [catch {gate::measure fingers_p $description h.spice n.spice $folder} message]
    list $status [string match {*differ in W or L*} $message] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test gate-run-nonetlist {a missing extracted netlist fails, and the output is kept} -body {
    set folder $::fukumag::output
    set status [catch {gate::measure fingers_p [bench::description fingers_p] \
        [::suite::header $folder] [file join $folder absent.spice] $folder} message]
    list $status [string match {ngspice failed on gate.spice*} $message] \
        [file exists [file join $folder gate.out]] [file exists [file join $folder gate_finger.out]]
} -result {1 1 1 0}

# ==============================================================================
# Main
# ==============================================================================

test gate-main-noenvironment {the bench outside signoff exits non-zero} -body {
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
        tclsh $gate_test::bench fingers_p} message]
    list $status [string match {gate: SIGNOFF_HEADER is not set*} $message]
} -result {1 1}

test gate-main-usage {a call without a cell exits non-zero} -body {
    set status [catch {exec tclsh $gate_test::bench} message]
    list $status [string match {gate: usage: tclsh benches/gate.tcl CELL} $message]
} -result {1 1}

test gate-main-nodescription {a cell without a description fails} -setup {
    set here [pwd]
    cd [gate_test::root $::fukumag::output {}]
} -body {
    set status [catch {exec env SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=run \
        tclsh $gate_test::bench fingers_absent} message]
    list $status [string match {gate: no description build/spice/fingers_absent.dict*} $message]
} -cleanup {
    cd $here
} -result {1 1}

test gate-main-noschematic {a cell with a description and without a schematic fails} -setup {
    set here [pwd]
    cd [gate_test::root $::fukumag::output {fingers_p.dict}]
} -body {
    set status [catch {exec env SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=run \
        tclsh $gate_test::bench fingers_p} message]
    list $status [string match {gate: no schematic build/spice/fingers_p.spice*} $message] \
        [glob -nocomplain -directory run *]
} -cleanup {
    cd $here
} -result {1 1 {}}

set bench::cells $gate_test::cells
