# ------------------------------------------------------------------------------
# benches.test  finger row bench and its hand check
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rowid.tcl]
source [file join $root benches rowid_hand.tcl]
set cases [file join $root tests cases]

# Descriptions are read from the case folder, and the default is put back at
# the end of the file
set saved_cells $bench::cells
set bench::cells [list $cases rowid]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set nrow {cell row_n primitive mosrow type nfet ports {D G S B} devices {
    {instance XM1 role M model sky130_fd_pr__nfet_01v8 nets {D G S B} w 2 l 1}
}}
set prow {cell row_p primitive mosrow type pfet ports {D G S B} devices {
    {instance XM1 role M model sky130_fd_pr__pfet_01v8 nets {D G S B} w 2 l 1}
}}
set nrow_spice {* test
.subckt row_n D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=1
.ends row_n
}

# ==============================================================================
# rowid: the cell
# ==============================================================================

test rowid-describe-nfet {ports and type of an nfet row} -body {
    list [bench::ports row_n $nrow {D G S B}] [bench::type row_n $nrow]
} -result {{D G S B} nfet}

test rowid-describe-pfet {ports and type of a pfet row} -body {
    list [bench::ports row_p $prow {D G S B}] [bench::type row_p $prow]
} -result {{D G S B} pfet}

test rowid-describe-nosubckt {a description of another cell fails} -body {
    bench::description row_other
} -returnCodes error -match glob -result {*is of cell row_n, not row_other*}

test rowid-describe-noport {a missing body port fails before any run} -body {
    set folder $::fukumag::output
    set status [catch {rowid::measure row_n [dict replace $nrow ports {D G S}] h.spice n.spice $folder} message]
    list $status [string match {*row_n has no port B*} $message] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test rowid-describe-mixed {a pfet in an nfet row fails before any run} -body {
    set folder $::fukumag::output
    set description [dict replace $nrow devices [list {*}[dict get $nrow devices] \
        {instance XM2 role M model sky130_fd_pr__pfet_01v8 nets {D G S B} w 2 l 1}]]
    set status [catch {rowid::measure row_n $description h.spice n.spice $folder} message]
    list $status [string match {*XM2 of row_n is a sky130_fd_pr__pfet_01v8, not a sky130_fd_pr__nfet_01v8*} $message] \
        [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test rowid-describe-othermodel {a row of another model than its type's fails} -body {
    bench::type row_p [string map {pfet_01v8 pfet_01v8_lvt} $prow]
} -returnCodes error -match glob -result {*XM1 of row_p is a sky130_fd_pr__pfet_01v8_lvt*}

test rowid-describe-notype {a description without a device type fails} -body {
    bench::type row_n [dict replace $nrow type {}]
} -returnCodes error -match glob -result {*row_n holds no nfet_01v8 or pfet_01v8 row*}

test rowid-describe-nodevice {a row without a device fails} -body {
    bench::description row_empty
} -returnCodes error -match glob -result {*holds no device*}

test rowid-rename {both ends of the subcircuit are renamed} -body {
    set text [bench::rename row_n $nrow_spice]
    list [regexp -line {^\.subckt row_n_schematic D G S B$} $text] \
         [regexp -line {^\.ends row_n_schematic$} $text]
} -result {1 1}

test rowid-rename-missing {renaming an absent cell fails} -body {
    bench::rename other $nrow_spice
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
    missing  {*printed abs(i(vextracted)) 0 times*}
    twice    {*printed abs(i(vextracted)) 2 times*}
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
# rowid_hand: hand model
# ==============================================================================

set nrow2 {-type nfet -w 2 -l 1 -nf 2 -dummies 1}
set nrow8 {-type nfet -w 1 -l 0.15 -nf 8 -dummies 2 -contacts 2}
set prow4 {-type pfet -w 3 -l 0.5 -nf 4 -dummies 1}

# Cuts and resistance of one strip, and the diffusion right of the first finger
proc terms {model strip} {
    set terms {}
    foreach key {licon mcon via} {
        lappend terms [dict get [lindex [dict get $model strips] $strip] $key]
    }
    lappend terms [format %.2f [dict get [lindex [dict get $model strips] $strip] ohms]]
    lappend terms [format %.2f [dict get [lindex [dict get $model fingers] 0] right]]
    return $terms
}

test hand-cuts {cuts of a 1.88 um strip at 0.34 um pitch} -body {
    rowid_hand::cuts 1880 170 170
} -result 6

test hand-cuts-limit {510 nm holds two cuts at 170 nm gap, 505 nm one} -body {
    list [rowid_hand::cuts 510 170 170] [rowid_hand::cuts 505 170 170]
} -result {2 1}

test hand-model-nfet {mosrow_n_2x_w2l1: 185/6 + 9.3/5 + 4.5 ohm a strip, 120 ohm/sq over 0.14 um / 2 um} -body {
    terms [rowid_hand::model mosrow_n_2x_w2l1 $nrow2] 2
} -result {6 5 1 37.19 8.40}

test hand-model-pfet {mosrow_p_4x_w3l05: 585/8 + 9.3/8 + 4.5 ohm a strip, 197 ohm/sq over 0.14 um / 3 um} -body {
    terms [rowid_hand::model mosrow_p_4x_w3l05 $prow4] 2
} -result {8 8 1 78.79 9.19}

test hand-model-columns {two columns of a W = 1 nfet: 6 licon and 2 mcon, diffusion from a 0.62 um strip} -body {
    terms [rowid_hand::model mosrow_n_8x_w1l015 $nrow8] 3
} -result {6 2 1 39.98 37.20}

test hand-model-column-ratio {W = 1 nfet: two columns cut the strip to 0.57 of one, the diffusion grows 1.88 times} -body {
    set one [rowid_hand::model one [string map {"-contacts 2" "-contacts 1"} $nrow8]]
    set two [rowid_hand::model two $nrow8]
    list [format %.3f [expr {[lindex [terms $two 3] 3] / [lindex [terms $one 3] 3]}]] \
         [format %.3f [expr {[lindex [terms $two 3] 4] / [lindex [terms $one 3] 4]}]]
} -result {0.565 1.879}

test hand-model-ends {an end strip is measured from the middle of its contact column} -body {
    set one [rowid_hand::model one {-type nfet -w 1 -l 0.15 -nf 2 -dummies 0}]
    set two [rowid_hand::model two {-type nfet -w 1 -l 0.15 -nf 2 -dummies 0 -contacts 2}]
    list [format %.2f [dict get [lindex [dict get $one fingers] 0] left]] \
         [format %.2f [dict get [lindex [dict get $two fingers] 0] left]]
} -result {16.80 37.20}

test hand-model-strips {one strip more than fingers, on the nets of the row} -body {
    set nets {}
    foreach strip [dict get [rowid_hand::model mosrow_n_2x_w2l1 $nrow2] strips] {
        lappend nets [dict get $strip net]
    }
    set nets
} -result {S S D S S}

test hand-model-fingers {a row given by -fingers fails} -body {
    rowid_hand::model row {-type nfet -w 1 -l 0.15 -fingers {dummy M dummy}}
} -returnCodes error -match glob -result {*-fingers*}

test hand-model-type {a row of an unknown type fails} -body {
    rowid_hand::model row {-type nmos -w 1 -l 0.15 -nf 2}
} -returnCodes error -match glob -result {*nmos*}

# ==============================================================================
# rowid_hand: deck
# ==============================================================================

test hand-deck-shared {neighbouring fingers share the strip between them} -body {
    set deck [rowid_hand::deck row [rowid_hand::model row $nrow2]]
    list [regexp -line {^rright0 strip1 right0 } $deck] [regexp -line {^rleft1 strip1 left1 } $deck] \
         [regexp -line {^rright1 strip2 right1 } $deck] [regexp -line {^rleft2 strip2 left2 } $deck] \
         [regexp -all -line {^rstrip} $deck]
} -result {1 1 1 1 5}

test hand-deck-nfet {nfet: drain strip at the supply through vwired, source strips at 0} -body {
    set deck [rowid_hand::deck row [rowid_hand::model row $nrow2]]
    list [regexp -line {^vwired supply drain_wired 0$} $deck] \
         [regexp -line {^rstrip2 drain_wired strip2 37.19} $deck] \
         [regexp -line {^rstrip1 0 strip1 } $deck]
} -result {1 1 1}

test hand-deck-pfet {pfet: drain strip at 0 through vwired, source strips and body at the supply} -body {
    set deck [rowid_hand::deck row [rowid_hand::model row $prow4]]
    list [regexp -line {^vwired 0 drain_wired 0$} $deck] \
         [regexp -line {^rstrip1 supply strip1 } $deck] \
         [regexp -line {^xwired1 \S+ 0 \S+ supply sky130_fd_pr__pfet_01v8 W=3 L=0.5$} $deck]
} -result {1 1 1}

test hand-deck-drain {each finger's drain is the side of its drain strip} -body {
    set deck [rowid_hand::deck row [rowid_hand::model row $nrow2]]
    list [regexp -line {^xwired1 right1 supply left1 0 } $deck] \
         [regexp -line {^xwired2 left2 supply right2 0 } $deck]
} -result {1 1}

test hand-deck-plain {the plain row is the schematic, dummies included} -body {
    set deck [rowid_hand::deck row [rowid_hand::model row $nrow2]]
    list [regexp -all -line {^xplain\d+ drain_plain supply 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1$} $deck] \
         [regexp -all -line {^xplain\d+ 0 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1$} $deck]
} -result {2 2}

test hand-simulate {the hand deck of mosrow_n_2x_w2l1 loses 1.96 % at tt} -body {
    format %.2f [rowid_hand::simulate row [rowid_hand::model row $nrow2] $::fukumag::output]
} -result -1.96

# ==============================================================================
# rowid_hand: extracted figures
# ==============================================================================

test hand-extracted-good {the tt value is read} -body {
    rowid_hand::extracted [rowid_hand::values [file join $cases rowid_hand good.csv]] mosrow_n_2x_w2l1
} -result -1.8609

test hand-extracted-otherset {a set without a row fails} -body {
    rowid_hand::extracted [rowid_hand::values [file join $cases rowid_hand good.csv]] mosrow_p_4x_w3l05
} -returnCodes error -match glob -result {*holds no rowid_mosrow_p_4x_w3l05 at tt*}

test hand-extracted-quoted {a row whose place is quoted, as sign-off writes mismatch rows, is read} -body {
    set values [rowid_hand::values [file join $cases rowid_hand quoted.csv]]
    list [rowid_hand::extracted $values mosrow_n_2x_w2l1] \
        [dict get $values sigma_diffpair_n_4x_w1l05_quad {tt, mean of 10 samples}]
} -result {-1.8609 1.0182579999999999}

foreach {name pattern} {
    header     {*does not start with*}
    unparsed   {*cannot parse*}
    unclosed   {*cannot parse*}
    norow      {*holds no rowid_mosrow_n_2x_w2l1*}
    twice      {*twice*}
    notnumber  {*is not a number*}
    absent     {*run signoff first*}
} {
    test hand-extracted-$name "values file case $name fails" -body {
        rowid_hand::extracted [rowid_hand::values [file join $cases rowid_hand $name.csv]] mosrow_n_2x_w2l1
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# rowid_hand: comparison
# ==============================================================================

# Extracted and hand loss of each set at tt, signoff run and hand check of
# 2026-12-24; each set must pass, and fail with half, double or the
# opposite sign of its hand figure
foreach {cell extracted hand} {
    mosrow_n_2x_w2l1      -1.8609  -1.960
    mosrow_n_8x_w1l015    -7.02488 -6.807
    mosrow_p_4x_w3l05     -4.21496 -4.312
    mosrow_p_3x_w042l015  -6.91465 -7.946
} {
    test hand-compare-$cell "$cell passes with its hand figure" -body {
        lindex [rowid_hand::compare $extracted $hand] 0
    } -result 1
    foreach {case factor} {half 0.5 double 2.0 sign -1.0} {
        test hand-compare-$cell-$case "$cell fails with a hand figure of $case" -body {
            lindex [rowid_hand::compare $extracted [expr {$factor * $hand}]] 0
        } -result 0
    }
}

foreach {name ratio pass} {
    low-in   0.751 1
    low-out  0.749 0
    high-in  1.329 1
    high-out 1.331 0
} {
    test hand-compare-$name "ratio $ratio [expr {$pass ? {passes} : {fails}}]" -body {
        lindex [rowid_hand::compare [expr {-$ratio}] -1.0] 0
    } -result $pass
}

test hand-compare-zero {a zero hand loss cannot be compared} -body {
    rowid_hand::compare -1.0 0.0
} -returnCodes error -match glob -result {*zero*}

test hand-outside-last {a disagreeing set is found when it comes last} -body {
    rowid_hand::outside {first -1.0 -1.0 last -1.0 -0.5}
} -result last

test hand-outside-first {a disagreeing set is found when it comes first} -body {
    rowid_hand::outside {first -1.0 -0.5 last -1.0 -1.0}
} -result first

test hand-outside-none {sets that agree give no cell} -body {
    rowid_hand::outside {first -1.0 -1.0 last -0.9 -1.0}
} -result {}

# ==============================================================================
# rowid_hand: sets and run
# ==============================================================================

test hand-rows-good {finger rows of a sets file, rings left out} -body {
    rowid_hand::rows [file join $cases sets_good.tcl]
} -result {mosrow_n_2x_w1l015 {-type nfet -w 1 -l 0.15 -nf 2 -dummies 1}}

test hand-rows-none {a sets file without a finger row fails} -body {
    rowid_hand::rows [file join $cases rowid_hand rings.tcl]
} -returnCodes error -match glob -result {*holds no finger row*}

test hand-rows-absent {a missing sets file fails} -body {
    rowid_hand::rows [file join $cases rowid_hand absent.tcl]
} -returnCodes error -match glob -result {*cannot read*}

test hand-main-absent {a missing values.csv fails} -body {
    rowid_hand::main [list [file join $cases rowid_hand absent.csv]]
} -returnCodes error -match glob -result {*run signoff first*}

test hand-main-norow {values.csv without the first set fails} -body {
    rowid_hand::main [list [file join $cases rowid_hand norow.csv]]
} -returnCodes error -match glob -result {*holds no rowid_mosrow_n_2x_w2l1 at tt*}

set bench::cells $saved_cells
