# ------------------------------------------------------------------------------
# benches.test  finger row bench and its hand check
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rowid.tcl]
source [file join $root benches rowid_hand.tcl]
set cases [file join $root tests cases]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set nrow {* test
.subckt row_n D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=1
.ends row_n
}
set prow {.subckt row_p D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=1
.ends row_p
}

# ==============================================================================
# rowid: schematic
# ==============================================================================

test rowid-describe-nfet {ports and type of an nfet row} -body {
    rowid::describe row_n $nrow
} -result {{D G S B} nfet}

test rowid-describe-pfet {ports and type of a pfet row} -body {
    rowid::describe row_p $prow
} -result {{D G S B} pfet}

test rowid-describe-nosubckt {a schematic without the cell fails} -body {
    rowid::describe other $nrow
} -returnCodes error -match glob -result {*has no .subckt other*}

test rowid-describe-noport {a missing body port fails} -body {
    rowid::describe row_n [string map {"D G S B\n" "D G S\n"} $nrow]
} -returnCodes error -match glob -result {*has no port B*}

test rowid-describe-mixed {nfet and pfet in one row fail} -body {
    rowid::describe row_n "$nrow\nXM2 D G S B sky130_fd_pr__pfet_01v8 W=2 L=1\n"
} -returnCodes error -match glob -result {*both nfet and pfet*}

test rowid-describe-nodevice {a row without a device fails} -body {
    rowid::describe row_n ".subckt row_n D G S B\n.ends row_n\n"
} -returnCodes error -match glob -result {*no nfet_01v8 or pfet_01v8*}

test rowid-rename {both ends of the subcircuit are renamed} -body {
    set text [rowid::rename row_n $nrow]
    list [regexp -line {^\.subckt row_n_schematic D G S B$} $text] \
         [regexp -line {^\.ends row_n_schematic$} $text]
} -result {1 1}

test rowid-rename-missing {renaming an absent cell fails} -body {
    rowid::rename other $nrow
} -returnCodes error -match glob -result {*cannot rename*}

# ==============================================================================
# rowid: deck
# ==============================================================================

test rowid-deck-nfet {nfet: gate and drain at the supply, source and body at 0} -body {
    set deck [rowid::deck row_n {D G S B} nfet h.spice n.spice s.spice]
    list [regexp -line {^xextracted drain_extracted supply 0 0 row_n$} $deck] \
         [regexp -line {^vextracted supply drain_extracted 0$} $deck]
} -result {1 1}

test rowid-deck-pfet {pfet: source and body at the supply, gate and drain at 0} -body {
    set deck [rowid::deck row_p {D G S B} pfet h.spice n.spice s.spice]
    list [regexp -line {^xschematic drain_schematic 0 supply supply row_p_schematic$} $deck] \
         [regexp -line {^vschematic 0 drain_schematic 0$} $deck]
} -result {1 1}

test rowid-deck-order {ports follow the schematic's order} -body {
    set deck [rowid::deck row_n {B S G D} nfet h.spice n.spice s.spice]
    regexp -line {^xextracted 0 0 supply drain_extracted row_n$} $deck
} -result 1

test rowid-deck-badport {a port other than D, G, S, B fails} -body {
    rowid::deck row_n {D G S B X} nfet h.spice n.spice s.spice
} -returnCodes error -match glob -result {*port X*}

# ==============================================================================
# rowid: currents and figures
# ==============================================================================

test rowid-currents-good {both currents are read} -body {
    rowid::currents [slurp [file join $cases rowid good.out]]
} -result {4.836330e-04 4.928040e-04}

foreach {name pattern} {
    missing  {*printed 0 currents of vextracted*}
    twice    {*printed 2 currents of vextracted*}
    nan      {*is not a number*}
    garbled  {*is not a number*}
    below    {*not conducting*}
    error    {*ngspice reported*}
} {
    test rowid-currents-$name "output case $name fails" -body {
        rowid::currents [slurp [file join $cases rowid $name.out]]
    } -returnCodes error -match glob -result $pattern
}

test rowid-currents-above {1.1 nA, just above the floor, is read} -body {
    lindex [rowid::currents [slurp [file join $cases rowid above.out]]] 0
} -result 1.1e-09

test rowid-figures-lower {an extracted current below the schematic's is a loss} -body {
    format %.4f [dict get [rowid::figures 0.98e-3 1.0e-3] id_error_pct]
} -result -2.0000

test rowid-figures-higher {an extracted current above the schematic's is a gain} -body {
    format %.4f [dict get [rowid::figures 1.0e-3 0.98e-3] id_error_pct]
} -result 2.0408

test rowid-figures-microamps {currents are given in uA} -body {
    format %.3f [dict get [rowid::figures 4.8e-4 4.9e-4] id_extracted_ua]
} -result 480.000

# ==============================================================================
# rowid_hand
# ==============================================================================

test hand-cuts {cuts of a 1.88 um strip at 0.34 um pitch} -body {
    rowid_hand::cuts 1880 170 170
} -result 6

test hand-column {column resistance by hand: 185/6 + 9.3/5 ohm} -body {
    format %.2f [rowid_hand::column_ohms]
} -result 32.69

test hand-extracted-good {the tt value is read} -body {
    rowid_hand::extracted [file join $cases rowid_hand good.csv]
} -result -1.8609

foreach {name pattern} {
    header     {*does not start with*}
    unparsed   {*cannot parse*}
    norow      {*holds 0 values*}
    twice      {*holds 2 values*}
    notnumber  {*is not a number*}
    absent     {*run signoff first*}
} {
    test hand-extracted-$name "values file case $name fails" -body {
        rowid_hand::extracted [file join $cases rowid_hand $name.csv]
    } -returnCodes error -match glob -result $pattern
}

test hand-compare-inside {ratio 1.31 passes} -body {
    lindex [rowid_hand::compare -1.31 -1.0] 0
} -result 1

test hand-compare-low {ratio 0.66, just below 0.67, fails} -body {
    lindex [rowid_hand::compare -0.66 -1.0] 0
} -result 0

test hand-compare-lowin {ratio 0.68 passes} -body {
    lindex [rowid_hand::compare -0.68 -1.0] 0
} -result 1

test hand-compare-high {ratio 1.51, just above 1.5, fails} -body {
    lindex [rowid_hand::compare -1.51 -1.0] 0
} -result 0

test hand-compare-highin {ratio 1.49 passes} -body {
    lindex [rowid_hand::compare -1.49 -1.0] 0
} -result 1

test hand-compare-double {a factor of 2 fails in both orders} -body {
    list [lindex [rowid_hand::compare -2.0 -1.0] 0] [lindex [rowid_hand::compare -1.0 -2.0] 0]
} -result {0 0}

test hand-compare-sense {a swapped sign fails} -body {
    lindex [rowid_hand::compare 1.3 -1.0] 0
} -result 0

test hand-compare-zero {a zero hand loss cannot be compared} -body {
    rowid_hand::compare -1.0 0.0
} -returnCodes error -match glob -result {*zero*}
