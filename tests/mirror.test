# ------------------------------------------------------------------------------
# mirror.test  current mirror bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mirror.tcl]
set mirror_cases [file join $root tests cases mirror]
set mirror_bench [file join $root benches mirror.tcl]

# Descriptions and schematics are read from the case folder, and the default
# is put back at the end of the file
set mirror_cells $bench::cells
set bench::cells [list $mirror_cases]

proc mirror_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures that a bench run as a script prints, one "name = value" a line
proc mirror_figures {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

# A root folder for a script run, with the named case files in build/spice
proc mirror_root {folder names} {
    global mirror_cases
    file mkdir [file join $folder build spice]
    foreach name $names {
        file copy [file join $mirror_cases $name] [file join $folder build spice]
    }
    return $folder
}

set mirror_n {cell mirror_n primitive mirror type nfet ports {DA DB G S B} devices {
    {instance XD1 role dummy model sky130_fd_pr__nfet_01v8 nets {S S S B} w 4 l 1}
    {instance XM1 role A model sky130_fd_pr__nfet_01v8 nets {DA G S B} w 4 l 1}
    {instance XM2 role B model sky130_fd_pr__nfet_01v8 nets {S G DB B} w 4 l 1}
    {instance XM3 role B model sky130_fd_pr__nfet_01v8 nets {DB G S B} w 4 l 1}
    {instance XM4 role B model sky130_fd_pr__nfet_01v8 nets {S G DB B} w 4 l 1}
    {instance XM5 role B model sky130_fd_pr__nfet_01v8 nets {DB G S B} w 4 l 1}
    {instance XD2 role dummy model sky130_fd_pr__nfet_01v8 nets {S S S B} w 4 l 1}
}}
set mirror_p {cell mirror_p primitive mirror type pfet ports {DA DB G S B} devices {
    {instance XM1 role A model sky130_fd_pr__pfet_01v8 nets {S G DA B} w 2 l 0.5}
    {instance XM2 role A model sky130_fd_pr__pfet_01v8 nets {DA G S B} w 2 l 0.5}
    {instance XM3 role B model sky130_fd_pr__pfet_01v8 nets {DB G S B} w 2 l 0.5}
}}

# The description with from replaced by to, which must change it
proc mirror_edit {description from to} {
    set edited [string map [list $from $to] $description]
    if {$edited eq $description} {
        error "'$from' is not in the description"
    }
    return $edited
}

# ==============================================================================
# The cell
# ==============================================================================

test mirror-describe-nfet {1:4 nfet mirror, fingers counted by branch} -body {
    set found [mirror::describe mirror_n $mirror_n]
    list [dict get $found ports] [dict get $found type] [dict get $found fingers_a] \
         [dict get $found fingers_b] [dict get $found squares]
} -result {{DA DB G S B} nfet 1 4 4.0}

test mirror-describe-pfet {2:1 pfet mirror} -body {
    set found [mirror::describe mirror_p $mirror_p]
    list [dict get $found type] [dict get $found fingers_a] [dict get $found fingers_b] \
         [dict get $found squares]
} -result {pfet 2 1 8.0}

test mirror-describe-squares {whole-number W and L give a fraction of a square: 2 x 3 / 2} -body {
    dict get [mirror::describe mirror_p [mirror_edit $mirror_p "w 2 l 0.5" "w 3 l 2"]] squares
} -result 3.0

test mirror-describe-continued {a description laid out as the netlist writer writes it is read} -body {
    set found [mirror::describe mirror_equal [bench::description mirror_equal]]
    list [dict get $found fingers_a] [dict get $found fingers_b] [dict get $found squares]
} -result {1 2 4.0}

test mirror-describe-nosubckt {a description of another cell fails} -body {
    bench::description mirror_other
} -returnCodes error -match glob -result {*is of cell mirror_equal, not mirror_other*}

test mirror-describe-noport {a description without port DB fails} -body {
    mirror::describe mirror_n [dict replace $mirror_n ports {DA G S B}]
} -returnCodes error -match glob -result {*mirror_n has no port DB*}

test mirror-describe-mixed {a pfet in an nfet mirror fails} -body {
    mirror::describe mirror_n [mirror_edit $mirror_n \
        "XD2 role dummy model sky130_fd_pr__nfet_01v8" "XD2 role dummy model sky130_fd_pr__pfet_01v8"]
} -returnCodes error -match glob -result {*XD2 of mirror_n is a sky130_fd_pr__pfet_01v8, not a sky130_fd_pr__nfet_01v8*}

test mirror-describe-nodevice {a mirror without a device fails} -body {
    bench::description mirror_empty
} -returnCodes error -match glob -result {*holds no device*}

test mirror-describe-notype {a description without a device type fails} -body {
    mirror::describe mirror_n [dict replace $mirror_n type {}]
} -returnCodes error -match glob -result {*mirror_n holds no nfet_01v8 or pfet_01v8 row*}

test mirror-describe-nobranch-a {a mirror without a finger of branch A fails} -body {
    mirror::describe mirror_n [mirror_edit $mirror_n "XM1 role A" "XM1 role B"]
} -returnCodes error -match glob -result {*no finger of branch A*}

test mirror-describe-nobranch-b {a mirror without a finger of branch B fails} -body {
    mirror::describe mirror_p [mirror_edit $mirror_p "XM3 role B" "XM3 role A"]
} -returnCodes error -match glob -result {*no finger of branch B*}

test mirror-describe-joined {a finger in neither branch fails} -body {
    mirror::describe mirror_n [mirror_edit $mirror_n "XM2 role B" "XM2 role M"]
} -returnCodes error -match glob -result {*XM2 of mirror_n has the role 'M', not A, B, dummy*}

test mirror-describe-nowidth {a finger without W fails} -body {
    bench::description mirror_nowidth
} -returnCodes error -match glob -result {*holds the device '*XM3*', not a dict of instance role model nets w l*}

test mirror-describe-badlength {a length with a unit suffix fails} -body {
    bench::description mirror_badlength
} -returnCodes error -match glob -result {*gives device XM3 l = '1u', not a size in um*}

test mirror-describe-othermodel {a device of another model fails} -body {
    mirror::describe mirror_p [mirror_edit $mirror_p \
        "XM3 role B model sky130_fd_pr__pfet_01v8" "XM3 role B model sky130_fd_pr__pfet_g5v0d10v5"]
} -returnCodes error -match glob -result {*XM3 of mirror_p is a sky130_fd_pr__pfet_g5v0d10v5*}

test mirror-bias {10 uA a square for nfet, 3 uA for pfet} -body {
    list [format %.3g [mirror::bias nfet 4.0]] [format %.3g [mirror::bias pfet 8.0]]
} -result {4e-05 2.4e-05}

# ==============================================================================
# Deck
# ==============================================================================

test mirror-deck-nfet {nfet: input into the diode, DB held at V(G), S and B at 0} -body {
    set deck [mirror::deck mirror_n {DA DB G S B} nfet 4e-05 h.spice n.spice s.spice]
    list [regexp -line {^iextracted 0 gate_extracted 4e-05$} $deck] \
         [regexp -line {^eextracted hold_extracted 0 gate_extracted 0 1$} $deck] \
         [regexp -line {^vextracted hold_extracted drain_extracted 0$} $deck] \
         [regexp -line {^xextracted gate_extracted drain_extracted gate_extracted 0 0 mirror_n$} $deck] \
         [regexp -line {^xschematic gate_schematic drain_schematic gate_schematic 0 0 mirror_n_schematic$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1 1}

test mirror-deck-pfet {pfet: input out of the diode, S and B at the supply} -body {
    set deck [mirror::deck mirror_p {DA DB G S B} pfet 2.4e-05 h.spice n.spice s.spice]
    list [regexp -line {^ischematic gate_schematic 0 2.4e-05$} $deck] \
         [regexp -line {^xschematic gate_schematic drain_schematic gate_schematic supply supply mirror_p_schematic$} $deck]
} -result {1 1}

test mirror-deck-order {ports follow the schematic's order} -body {
    set deck [mirror::deck mirror_n {B S G DB DA} nfet 4e-05 h.spice n.spice s.spice]
    regexp -line {^xextracted 0 0 gate_extracted drain_extracted gate_extracted mirror_n$} $deck
} -result 1

test mirror-deck-badport {a port other than DA, DB, G, S, B fails} -body {
    mirror::deck mirror_n {DA DB G S B X} nfet 4e-05 h.spice n.spice s.spice
} -returnCodes error -match glob -result {*port X*}

# ==============================================================================
# Currents and figures
# ==============================================================================

test mirror-currents-good {both output currents are read} -body {
    rowid::currents [mirror_read [file join $mirror_cases good.out]]
} -result {7.942000e-05 8.000000e-05}

foreach {name pattern} {
    missing  {*printed abs(i(vextracted)) 0 times*}
    twice    {*printed abs(i(vextracted)) 2 times*}
    nan      {*is not a number*}
    garbled  {*is not a number*}
    below    {*not conducting*}
    error    {*ngspice reported*}
} {
    test mirror-currents-$name "output case $name fails" -body {
        rowid::currents [mirror_read [file join $mirror_cases $name.out]]
    } -returnCodes error -match glob -result $pattern
}

test mirror-currents-above {1.1 nA, just above the floor, is read} -body {
    lindex [rowid::currents [mirror_read [file join $mirror_cases above.out]]] 0
} -result 1.1e-09

test mirror-figures-low {an output below ratio times input is a negative error} -body {
    set figures [mirror::figures 40e-6 2.0 79.2e-6 80.8e-6]
    list [format %.4f [dict get $figures error_pct]] [format %.4f [dict get $figures error_schematic_pct]]
} -result {-1.0000 1.0000}

test mirror-figures-high {an output above ratio times input is a positive error} -body {
    set figures [mirror::figures 40e-6 2.0 80.8e-6 79.2e-6]
    list [format %.4f [dict get $figures error_pct]] [format %.4f [dict get $figures error_schematic_pct]]
} -result {1.0000 -1.0000}

test mirror-figures-ratio {the ideal output is ratio times input, currents in uA} -body {
    set figures [mirror::figures 10e-6 0.25 2.5e-6 2.5e-6]
    list [format %.3f [dict get $figures iin_ua]] [format %.3f [dict get $figures iout_ua]] \
         [dict get $figures ratio] [format %.4f [dict get $figures error_pct]]
} -result {10.000 2.500 0.25 0.0000}

# ==============================================================================
# Hand checks in ngspice
# ==============================================================================

# A 1:2 mirror of 4/1 fingers takes 40 uA and must give 80 uA. The schematic
# stands in for the extracted netlist.
test mirror-run-equal {equal fingers, as signoff runs the bench: ratio 2, error within 0.5 %} -setup {
    set here [pwd]
    set folder [mirror_root $::fukumag::output {mirror_equal.spice mirror_equal.dict}]
    cd $folder
} -body {
    set figures [mirror_figures [exec env SIGNOFF_HEADER=[::suite::header $folder] \
        SIGNOFF_NETLIST=[file join $mirror_cases mirror_equal.spice] SIGNOFF_DIR=$folder \
        tclsh $mirror_bench mirror_equal]]
    list [lsort [dict keys $figures]] [dict get $figures iin_ua] [dict get $figures ratio] \
         [expr {abs([dict get $figures iout_ua] - 80.0) < 0.4}] \
         [expr {abs([dict get $figures error_pct]) < 0.5}] \
         [expr {abs([dict get $figures error_schematic_pct]) < 0.5}] \
         [file exists [file join $folder mirror.spice]] [file exists [file join $folder mirror.out]]
} -cleanup {
    cd $here
} -result {{error_pct error_schematic_pct iin_ua iout_ua ratio} 40 2 1 1 1 1 1}

test mirror-run-wider {B fingers 2 % wider: error near +2 %} -body {
    set folder $::fukumag::output
    set figures [mirror::measure mirror_wider [bench::description mirror_wider] \
        [::suite::header $folder] [file join $mirror_cases mirror_wider.spice] $folder]
    set error [dict get $figures error_pct]
    list [expr {$error > 1.7 && $error < 2.3}] [dict get $figures ratio]
} -result {1 2.0}

test mirror-run-narrower {B fingers 2 % narrower: error near -2 %} -body {
    set folder $::fukumag::output
    set figures [mirror::measure mirror_narrower [bench::description mirror_narrower] \
        [::suite::header $folder] [file join $mirror_cases mirror_narrower.spice] $folder]
    set error [dict get $figures error_schematic_pct]
    expr {$error < -1.7 && $error > -2.3}
} -result 1

test mirror-run-nonetlist {a missing extracted netlist fails, and the output is kept} -body {
    set folder $::fukumag::output
    set status [catch {mirror::measure mirror_equal [bench::description mirror_equal] \
        [::suite::header $folder] [file join $folder absent.spice] $folder} message]
    list $status [string match {ngspice failed on mirror.spice*} $message] [file exists [file join $folder mirror.out]]
} -result {1 1 1}

test mirror-main-noenvironment {the bench outside signoff exits non-zero} -body {
    set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR \
        tclsh $mirror_bench mirror_equal} message]
    list $status [string match {mirror: SIGNOFF_HEADER is not set*} $message]
} -result {1 1}

test mirror-main-nodescription {a cell without a description fails} -setup {
    set here [pwd]
    cd [mirror_root $::fukumag::output {}]
} -body {
    set status [catch {exec env SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=. \
        tclsh $mirror_bench mirror_absent} message]
    list $status [string match {mirror: no description build/spice/mirror_absent.dict*} $message]
} -cleanup {
    cd $here
} -result {1 1}

test mirror-main-noschematic {a cell with a description and without a schematic fails} -setup {
    set here [pwd]
    cd [mirror_root $::fukumag::output {mirror_equal.dict}]
} -body {
    set status [catch {exec env SIGNOFF_HEADER=h SIGNOFF_NETLIST=n SIGNOFF_DIR=. \
        tclsh $mirror_bench mirror_equal} message]
    list $status [string match {mirror: no schematic build/spice/mirror_equal.spice*} $message] \
        [glob -nocomplain *.spice *.out]
} -cleanup {
    cd $here
} -result {1 1 {}}

set bench::cells $mirror_cells
