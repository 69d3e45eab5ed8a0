# ------------------------------------------------------------------------------
# ron.test  finger array on-resistance bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ron.tcl]

namespace eval ron_test {
    variable cases [file join $::root tests cases ron]
    variable bench [file join $::root benches ron.tcl]

    # Hand check
    variable series    1.0
    variable step      0.001
    variable tolerance 0.02

    # Results of the runs that several cases read
    variable runs [dict create]

    # Descriptions and schematics are read from the case folder, and the
    # default is put back at the end of the file
    variable cells $bench::cells
    set bench::cells [list $cases]

    variable fingers_p {cell fingers_p primitive fingers type pfet ports {D G S B} devices {
        {instance XM1 role M model sky130_fd_pr__pfet_01v8 nets {D G S B} w 20 l 0.15}
        {instance XM2 role M model sky130_fd_pr__pfet_01v8 nets {S G D B} w 20 l 0.15}
        {instance XM3 role M model sky130_fd_pr__pfet_01v8 nets {D G S B} w 20 l 0.15}
        {instance XM4 role M model sky130_fd_pr__pfet_01v8 nets {S G D B} w 20 l 0.15}
    }}
}

proc ron_test::text {name} {
    variable cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A root folder for a script run, with the named case files in build/spice
proc ron_test::root {folder names} {
    variable cases
    file mkdir [file join $folder build spice] [file join $folder run]
    foreach name $names {
        file copy [file join $cases $name] [file join $folder build spice]
    }
    return $folder
}

# Figures of the bench on the case description and schematic of cell with
# the named extracted netlist, simulated once for all the cases that read them
proc ron_test::measure {cell extracted} {
    variable cases
    variable runs
    if {![dict exists $runs $cell $extracted]} {
        set folder $::fukumag::output
        dict set runs $cell $extracted [ron::measure $cell [bench::description $cell] \
            [::suite::header $folder] [file join $cases $extracted] $folder]
    }
    return [dict get $runs $cell $extracted]
}

# Small-signal conductances of fingers_p at the bench's bias, in S, from
# steps of 1 mV in |VDS|, |VGS| and the body's reverse bias, simulated once
proc ron_test::conductances {} {
    variable cases
    variable step
    variable runs
    if {[dict exists $runs conductances]} {
        return [dict get $runs conductances]
    }
    set folder $::fukumag::output
    set output [bench::simulate $folder conductances [join [list \
        {*}[bench::preamble "conductances fingers_p" [list [::suite::header $folder] [file join $cases fingers_p.spice]]] \
        "vsupply supply 0 {vdd}" \
        "vbody body 0 {vdd+$step}" \
        "vgate gate 0 -$step" \
        "vdrain drain 0 {vdd-$ron::drop}" \
        "vstep stepped 0 {vdd-$ron::drop-$step}" \
        "vbase drain drain_base 0" \
        "vdrainstep stepped drain_drain 0" \
        "vgatestep drain drain_gate 0" \
        "vbodystep drain drain_body 0" \
        "xbase drain_base 0 supply supply fingers_p" \
        "xdrain drain_drain 0 supply supply fingers_p" \
        "xgate drain_gate gate supply supply fingers_p" \
        "xbody drain_body 0 supply body fingers_p" \
        {*}[bench::control op "print abs(i(vbase)) abs(i(vdrainstep)) abs(i(vgatestep)) abs(i(vbodystep))"]] \n]]
    lassign [rowid::currents $output {vbase vdrainstep vgatestep vbodystep}] base drain gate body
    dict set runs conductances [dict create \
        drain [expr {($drain - $base) / $step}] \
        gate  [expr {($gate - $base) / $step}] \
        body  [expr {($base - $body) / $step}]]
    return [dict get $runs conductances]
}

proc ron_test::within {value expected} {
    variable tolerance
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# The description with from replaced by to, which must change it
proc ron_test::edit {description from to} {
    set edited [string map [list $from $to] $description]
    if {$edited eq $description} {
        error "'$from' is not in the description"
    }
    return $edited
}

# ==============================================================================
# The cell
# ==============================================================================

test ron-describe-pfet {pfet array: ports, type and four fingers, drains on either side} -body {
    ron::describe fingers_p $ron_test::fingers_p
} -result {ports {D G S B} type pfet sizes {{20 0.15} {20 0.15} {20 0.15} {20 0.15}}}

test ron-describe-dummies {nfet array: the dummies are left out} -body {
    set found [ron::describe fingers_n [bench::description fingers_n]]
    list [dict get $found type] [llength [dict get $found sizes]]
} -result {nfet 4}

test ron-describe-continued {a description laid out as the netlist writer writes it is read} -body {
    llength [dict get [ron::describe fingers_p [bench::description fingers_p]] sizes]
} -result 4

test ron-describe-nosubckt {a description of another cell fails} -body {
    bench::description fingers_other
} -returnCodes error -match glob -result {*is of cell fingers_p, not fingers_other*}

foreach port {D G S B} {
    test ron-describe-no$port "a description without port $port fails" -body {
        set ports [lsearch -all -inline -not -exact {D G S B} $port]
        ron::describe fingers_p [dict replace $ron_test::fingers_p ports $ports]
    } -returnCodes error -match glob -result "*has no port $port *"
}

foreach {name from to pattern} {
    role-matched  "XM2 role M"  "XM2 role A"        {*XM2 of fingers_p has the role 'A', not M, dummy*}
    role-unit     "XM2 role M"  "XM2 role unit"     {*XM2 of fingers_p has the role 'unit', not M, dummy*}
    role-segment  "XM3 role M"  "XM3 role segment"  {*XM3 of fingers_p has the role 'segment', not M, dummy*}
    mixed     "XM4 role M model sky130_fd_pr__pfet_01v8"  "XM4 role M model sky130_fd_pr__nfet_01v8"  {*XM4 of fingers_p is a sky130_fd_pr__nfet_01v8, not a sky130_fd_pr__pfet_01v8*}
    model     "XM4 role M model sky130_fd_pr__pfet_01v8"  "XM4 role M model sky130_fd_pr__pfet_01v8_lvt"  {*XM4 of fingers_p is a sky130_fd_pr__pfet_01v8_lvt*}
} {
    test ron-describe-$name "description case $name fails" -body {
        ron::describe fingers_p [ron_test::edit $ron_test::fingers_p $from $to]
    } -returnCodes error -match glob -result $pattern
}

foreach {name pattern} {
    nowidth   {*holds the device '*XM1*', not a dict of instance role model nets w l*}
    garbled   {*gives device XM1 l = '0.1#5', not a size in um*}
} {
    test ron-describe-$name "description file case $name fails" -body {
        bench::description fingers_$name
    } -returnCodes error -match glob -result $pattern
}

test ron-describe-dummiesonly {an array of dummies only fails} -body {
    set description [bench::description fingers_n]
    ron::describe fingers_n [dict replace $description devices [bench::devices $description dummy]]
} -returnCodes error -match glob -result {*no finger between D and S*}

test ron-rails {on-state rails of either type} -body {
    list [ron::rails nfet] [ron::rails pfet]
} -result {{0 supply 0.05} {supply 0 {{vdd-0.05}}}}

# ==============================================================================
# Deck
# ==============================================================================

test ron-deck-pfet {pfet: S and B at the supply, G at 0, D 50 mV below the supply} -body {
    set deck [ron::deck fingers_p {D G S B} pfet h.spice n.spice s.spice]
    list [regexp -line {^vdrain drain 0 \{vdd-0.05\}$} $deck] \
         [regexp -line {^vextracted drain drain_extracted 0$} $deck] \
         [regexp -line {^vschematic drain drain_schematic 0$} $deck] \
         [regexp -line {^xextracted drain_extracted 0 supply supply fingers_p$} $deck] \
         [regexp -line {^xschematic drain_schematic 0 supply supply fingers_p_schematic$} $deck] \
         [regexp -line {^print abs\(i\(vextracted\)\) abs\(i\(vschematic\)\)$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1 1 1}

test ron-deck-nfet {nfet: S and B at 0, G at the supply, D at 50 mV} -body {
    set deck [ron::deck fingers_n {D G S B} nfet h.spice n.spice s.spice]
    list [regexp -line {^vdrain drain 0 0.05$} $deck] \
         [regexp -line {^xextracted drain_extracted supply 0 0 fingers_n$} $deck]
} -result {1 1}

test ron-deck-order {ports follow the schematic's order} -body {
    regexp -line {^xextracted supply supply 0 drain_extracted fingers_p$} \
        [ron::deck fingers_p {B S G D} pfet h.spice n.spice s.spice]
} -result 1

test ron-deck-badport {a port other than D, G, S, B fails} -body {
    ron::deck fingers_p {D G S B X} pfet h.spice n.spice s.spice
} -returnCodes error -match glob -result {*port X of fingers_p*}

# ==============================================================================
# Currents and figures
# ==============================================================================

test ron-currents-good {both currents are read} -body {
    rowid::currents [ron_test::text good.out]
} -result {1.171225e-03 1.198489e-03}

foreach {name pattern} {
    missing  {*printed abs(i(vextracted)) 0 times*}
    twice    {*printed abs(i(vextracted)) 2 times*}
    nan      {*is not a number*}
    garbled  {*is not a number*}
    below    {*vschematic is 9.9e-10 A, so the row is not conducting*}
    error    {*ngspice reported*}
} {
    test ron-currents-$name "output case $name fails" -body {
        rowid::currents [ron_test::text $name.out]
    } -returnCodes error -match glob -result $pattern
}

test ron-currents-above {1.1 nA, just above the floor, is read} -body {
    lindex [rowid::currents [ron_test::text above.out]] 1
} -result 1.1e-09

test ron-currents-empty {empty output fails} -body {
    rowid::currents ""
} -returnCodes error -match glob -result {*printed abs(i(vextracted)) 0 times*}

test ron-figures-lower {an extracted current below the schematic's is a penalty} -body {
    dict map {key value} [ron::figures 1.0e-3 1.25e-3] {format %.6g $value}
} -result {ron_ohm 50 ron_schematic_ohm 40 ron_penalty_pct 25}

test ron-figures-higher {an extracted current above the schematic's is a negative penalty} -body {
    dict map {key value} [ron::figures 1.25e-3 1.0e-3] {format %.6g $value}
} -result {ron_ohm 40 ron_schematic_ohm 50 ron_penalty_pct -20}

# ==============================================================================
# Hand checks in ngspice
# ==============================================================================

test ron-run-equal {the schematic as extracted netlist, as signoff runs the bench: no penalty} -setup {
    set here [pwd]
    set folder [ron_test::root $::fukumag::output {fingers_p.spice fingers_p.dict}]
    cd $folder
} -body {
    set output [exec env SIGNOFF_HEADER=[::suite::header $folder] \
        SIGNOFF_NETLIST=[file join $ron_test::cases fingers_p.spice] SIGNOFF_DIR=[file join $folder run] \
        tclsh $ron_test::bench fingers_p]
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        lappend figures $name $value
    }
    list [dict keys $figures] \
         [expr {abs([dict get $figures ron_penalty_pct]) < 1e-6}] \
         [file exists [file join $folder run ron.spice]] [file exists [file join $folder run ron.out]]
} -cleanup {
    cd $here
} -result {{ron_ohm ron_schematic_ohm ron_penalty_pct} 1 1 1}

test ron-run-nfet {nfet array with dummies: the schematic as extracted netlist gives no penalty} -body {
    set figures [ron_test::measure fingers_n fingers_n.spice]
    list [expr {[dict get $figures ron_ohm] > 1.0}] [expr {abs([dict get $figures ron_penalty_pct]) < 1e-6}]
} -result {1 1}

# Hand figure: 1 ohm over the schematic's Ron
test ron-hand-drain {1 ohm in D: penalty within 2 % of 100 / Ron of the schematic} -body {
    set figures [ron_test::measure fingers_p fingers_p_drain.spice]
    set hand [expr {100.0 * $ron_test::series / [dict get $figures ron_schematic_ohm]}]
    ron_test::within [dict get $figures ron_penalty_pct] $hand
} -result 1

# The source resistor lowers |VGS| as well as |VDS|, which adds about 4 % to
# the penalty, and the curvature of the triode current takes about 3 % off.
test ron-hand-source {1 ohm in S: a positive penalty within 2 % of 100 / Ron of the schematic} -body {
    set figures [ron_test::measure fingers_p fingers_p_source.spice]
    set hand [expr {100.0 * $ron_test::series / [dict get $figures ron_schematic_ohm]}]
    list [expr {[dict get $figures ron_penalty_pct] > 0}] [ron_test::within [dict get $figures ron_penalty_pct] $hand]
} -result {1 1}

# To first order, R in D lowers the current by I R gds, and R in S by
# I R (gds + gm + gmb), so the penalty is 100 R times that sum.
test ron-hand-drain-conductance {1 ohm in D: penalty within 2 % of 100 R gds} -body {
    set figures [ron_test::measure fingers_p fingers_p_drain.spice]
    set conductances [ron_test::conductances]
    set hand [expr {100.0 * $ron_test::series * [dict get $conductances drain]}]
    ron_test::within [dict get $figures ron_penalty_pct] $hand
} -result 1

test ron-hand-source-conductance {1 ohm in S: penalty within 2 % of 100 R (gds + gm + gmb)} -body {
    set figures [ron_test::measure fingers_p fingers_p_source.spice]
    set conductances [ron_test::conductances]
    set sum [expr {[dict get $conductances drain] + [dict get $conductances gate] + [dict get $conductances body]}]
    set hand [expr {100.0 * $ron_test::series * $sum}]
    ron_test::within [dict get $figures ron_penalty_pct] $hand
} -result 1

test ron-run-off {an array whose gates sit on S is not conducting} -body {
    ron_test::measure fingers_p fingers_p_off.spice
} -returnCodes error -match glob -result {*vextracted is * A, so the row is not conducting*}

test ron-run-nonetlist {a missing extracted netlist fails, and the output is kept} -body {
    set folder $::fukumag::output
    set status [catch {ron::measure fingers_p [bench::description fingers_p] \
        [::suite::header $folder] [file join $folder absent.spice] $folder} message]
    list $status [string match {ngspice failed on ron.spice*} $message] [file exists [file join $folder ron.out]]
} -result {1 1 1}

# ==============================================================================
# Main
# ==============================================================================

test ron-main-noenvironment {the bench outside signoff exits non-zero} -body {
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
        tclsh $ron_test::bench fingers_p} message]
    list $status [string match {ron: SIGNOFF_HEADER is not set*} $message]
} -result {1 1}

test ron-main-usage {a call without a cell exits non-zero} -body {
    set status [catch {exec tclsh $ron_test::bench} message]
    list $status [string match {ron: usage: tclsh benches/ron.tcl CELL} $message]
} -result {1 1}

test ron-main-nodescription {a cell without a description fails} -setup {
    set here [pwd]
    cd [ron_test::root $::fukumag::output {}]
} -body {
    set status [catch {exec env SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=run \
        tclsh $ron_test::bench fingers_absent} message]
    list $status [string match {ron: no description build/spice/fingers_absent.dict*} $message]
} -cleanup {
    cd $here
} -result {1 1}

test ron-main-noschematic {a cell with a description and without a schematic fails} -setup {
    set here [pwd]
    cd [ron_test::root $::fukumag::output {fingers_p.dict}]
} -body {
    set status [catch {exec env SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=run \
        tclsh $ron_test::bench fingers_p} message]
    list $status [string match {ron: no schematic build/spice/fingers_p.spice*} $message] \
        [glob -nocomplain -directory run *]
} -cleanup {
    cd $here
} -result {1 1 {}}

set bench::cells $ron_test::cells
