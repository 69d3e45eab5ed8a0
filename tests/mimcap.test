# ------------------------------------------------------------------------------
# mimcap.test  MiM array: checks, views and its bench
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mimcap.tcl]
set mimcases [file join $root tests cases mimcap]

# Plates of two units and a dummy, as the netlist writer describes them
set mimcap_plates {
    cell plates primitive mimcap type {} ports {TOP BOT SUB}
    devices {
        {instance XCD1 role dummy model sky130_fd_pr__cap_mim_m3_1 nets {BOT BOT} w 5 l 5}
        {instance XC1 role unit model sky130_fd_pr__cap_mim_m3_1 nets {TOP BOT} w 5 l 5}
        {instance XC2 role unit model sky130_fd_pr__cap_mim_m3_1 nets {TOP BOT} w 5 l 5}
    }
}

proc refused {cell call words} {
    ::suite::seed $cell
    return [::suite::refusal $call $words]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Parameters
# ==============================================================================

foreach {name call words} {
    w-below         {-w 1.995}                       {-w 1.995 2}
    w-above         {-w 30.005}                      {-w 30.005 30}
    l-below         {-l 1.995}                       {-l 1.995 2}
    l-grid          {-l 5.002}                       {-l 5.002 grid}
    rows-zero       {-rows 0}                        {-rows 0 1}
    cols-negative   {-cols -1}                       {-cols -1 1}
    dummies-two     {-dummies 2}                     {-dummies 2 "0 or 1"}
    ring            {-ring_width 0.285}              {-ring_width 0.285 0.29}
    option          {-type nfet}                     {-type -dummies}
} {
    test mimcap-refused-$name "mimcap refuses $call" -body {
        set options [dict merge {-w 5 -l 5} $call]
        refused cap [list fukumag::mimcap cap {*}$options] $words
    } -result {}
}

test mimcap-refused-missing {mimcap without -l is refused} -body {
    refused cap {fukumag::mimcap cap -w 5} {-l}
} -result {}

test mimcap-inside-least {one unit of 2 x 2 um is drawn} -body {
    ::suite::views {fukumag::mimcap cap -w 2 -l 2} cap
} -result {}

test mimcap-inside-largest {a 30 x 30 um unit with dummies is drawn} -body {
    ::suite::views {fukumag::mimcap cap -w 30 -l 30 -dummies 1} cap
} -result {}

# ==============================================================================
# Views
# ==============================================================================

test mimcap-netlist {2 x 3 units with a dummy ring: 6 units between TOP and BOT, 14 dummies on BOT} -body {
    fukumag::mimcap cap -w 5 -l 4 -rows 2 -cols 3 -dummies 1
    set text [slurp [file join $::fukumag::output spice cap.spice]]
    list [regexp -all -line {^XC\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=4$} $text] \
         [regexp -all -line {^XCD\d+ BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=4$} $text] \
         [regexp -line -inline {^\.subckt .*$} $text] [regexp -nocase {\mm=} $text]
} -result {6 14 {{.subckt cap TOP BOT SUB}} 0}

test mimcap-gds {each unit is one capm plate in the GDS, and each dummy has one via3 outside it to the bottom plate} -body {
    fukumag::mimcap cap -w 5 -l 4 -rows 2 -cols 3 -dummies 1
    set shapes [::gds::boundaries [file join $::fukumag::output layout cap.gds]]
    set plates [lsearch -all -inline -regexp $shapes {^89 44 }]
    set via3 0
    foreach shape [lsearch -all -inline -regexp $shapes {^70 44 }] {
        lassign $shape layer datatype x1 y1 x2 y2
        set inside 0
        foreach plate $plates {
            lassign $plate pl pd px1 py1 px2 py2
            if {$x1 >= $px1 && $x2 <= $px2 && $y1 >= $py1 && $y2 <= $py2} {set inside 1}
        }
        if {!$inside} {incr via3}
    }
    list [llength $plates] $via3
} -result {20 14}

# ==============================================================================
# Bench: description and nominal value
# ==============================================================================

test mimcap-bench-describe {units and dummies of a description read from its file} -setup {
    set bench::cells $mimcases
} -body {
    mimcap::describe plates [bench::description plates]
} -cleanup {
    set bench::cells {build spice}
} -result {ports {TOP BOT SUB} units 2 dummies 1 w 5 l 5}

test mimcap-bench-describe-drawn {the description that the primitive writes: 6 units and 14 dummies of 5 x 4 um} -body {
    fukumag::mimcap cap -w 5 -l 4 -rows 2 -cols 3 -dummies 1
    set bench::cells [file join $::fukumag::output spice]
    mimcap::describe cap [bench::description cap]
} -cleanup {
    set bench::cells {build spice}
} -result {ports {TOP BOT SUB} units 6 dummies 14 w 5 l 4}

# 2 fF/um2 over (5 + 0.15) squared, 16 units: 0.84872 pF, as the kit's
# subcircuit gives at tt for the set mimcap_4x4_w5
test mimcap-bench-nominal {16 units of 5 x 5 um: 0.84872 pF} -body {
    format %.5f [expr {[mimcap::nominal {units 16 w 5 l 5}] * 1e12}]
} -result 0.84872

test mimcap-bench-nominal-order {W and L exchanged give the same value} -body {
    expr {[mimcap::nominal {units 3 w 4 l 9}] == [mimcap::nominal {units 3 w 9 l 4}]}
} -result 1

foreach {name old new pattern} {
    noport  {ports {TOP BOT SUB}}
            {ports {TOP BOT}}
            {plates has no port SUB (ports: TOP BOT)}
    nounit  {role unit model sky130_fd_pr__cap_mim_m3_1 nets {TOP BOT}}
            {role dummy model sky130_fd_pr__cap_mim_m3_1 nets {BOT BOT}}
            {the description holds no units of plates}
    sizes   {XC2 role unit model sky130_fd_pr__cap_mim_m3_1 nets {TOP BOT} w 5 l 5}
            {XC2 role unit model sky130_fd_pr__cap_mim_m3_1 nets {TOP BOT} w 5 l 6}
            {the units of plates differ in W or L (5 5, 5 6)}
    stray   {XC1 role unit model sky130_fd_pr__cap_mim_m3_1 nets {TOP BOT}}
            {XC1 role unit model sky130_fd_pr__cap_mim_m3_1 nets {TOP SUB}}
            {device XC1 of plates (unit on TOP SUB) is neither a unit between TOP and BOT nor a dummy on BOT}
    lifted  {XCD1 role dummy model sky130_fd_pr__cap_mim_m3_1 nets {BOT BOT}}
            {XCD1 role dummy model sky130_fd_pr__cap_mim_m3_1 nets {TOP BOT}}
            {device XCD1 of plates (dummy on TOP BOT) is neither*}
    role    {XC2 role unit}
            {XC2 role segment}
            {device XC2 of plates (segment on TOP BOT) is neither*}
} {
    test mimcap-bench-describe-$name "description case $name fails" -body {
        mimcap::describe plates [string map [list $old $new] $mimcap_plates]
    } -returnCodes error -match glob -result $pattern
}

# Description files that the bench cannot read
foreach {name cell pattern} {
    unit      plates_unit     {the description */plates_unit.dict gives device XC1 w = '5u', not a size in um}
    nosubckt  plates_absent   {no description */plates_absent.dict; run make first}
    other     plates_other    {the description */plates_other.dict is of cell plates, not plates_other}
    garbled   plates_garbled  {the description */plates_garbled.dict is not a Tcl dict}
} {
    test mimcap-bench-describe-$name "description file $cell.dict fails" -setup {
        set bench::cells $mimcases
    } -body {
        mimcap::describe $cell [bench::description $cell]
    } -cleanup {
        set bench::cells {build spice}
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# Bench: output
# ==============================================================================

# 1 pF at 1 MHz carries 6.283 uA for 1 V
test mimcap-bench-capacitances {currents of 6.283 uA, 12.57 nA and 0.6283 uA are 1 pF, 2 fF and 0.1 pF} -body {
    lmap value [mimcap::capacitances [slurp [file join $mimcases good.out]]] {format %.4g [expr {$value * 1e12}]}
} -result {1 0.002 0.1 1}

foreach {name pattern} {
    missing   {ngspice printed imag(i(vtop_sub)) 0 times, not once}
    twice     {ngspice printed imag(i(vtop_sub)) 2 times, not once}
    nan       {*'nan' is not a number*}
    garbled   {*'6.28#185e-07' is not a number*}
    error     {ngspice reported: Error: unknown subckt*}
    negative  {current of vbottom_sub '-6.283185e-07' gives no positive capacitance}
} {
    test mimcap-bench-output-$name "output case $name fails" -body {
        mimcap::capacitances [slurp [file join $mimcases $name.out]]
    } -returnCodes error -match glob -result $pattern
}

test mimcap-bench-figures {figures in pF and the ratio to the nominal value} -body {
    dict map {key value} [mimcap::figures 1.1e-12 2e-15 1e-13 1.0e-12 1.0e-12] {format %.4g $value}
} -result {c_pf 1.1 c_schematic_pf 1 c_nominal_pf 1 c_ratio 1.1 c_top_sub_pf 0.002 c_bottom_sub_pf 0.1}

test mimcap-bench-figures-order {TOP to SUB and BOT to SUB keep their places when their values are exchanged} -body {
    set one [mimcap::figures 1e-12 2e-15 1e-13 1e-12 1e-12]
    set two [mimcap::figures 1e-12 1e-13 2e-15 1e-12 1e-12]
    list [expr {[dict get $one c_top_sub_pf] == [dict get $two c_bottom_sub_pf]}] \
         [expr {[dict get $one c_bottom_sub_pf] == [dict get $two c_top_sub_pf]}]
} -result {1 1}

# ==============================================================================
# Bench: simulation
# ==============================================================================

# The deck's signs and frequency, on capacitors whose values are known,
# standing in for both the extracted cell and its schematic; with BOT
# driven and TOP held, SUB sees the 0.1 pF alone
test mimcap-bench-run {capacitors of 1 pF, 0.1 pF and 2 fF read back within 0.1 %, the nominal value from the description} -setup {
    set bench::cells $mimcases
} -body {
    set folder $::fukumag::output
    set figures [mimcap::measure plates [bench::description plates] [::suite::header $folder] \
        [file join $mimcases plates.spice] $folder]
    list [expr {abs([dict get $figures c_pf] - 1) < 1e-3}] \
         [expr {abs([dict get $figures c_schematic_pf] - 1) < 1e-3}] \
         [expr {abs([dict get $figures c_top_sub_pf] / 0.002 - 1) < 1e-3}] \
         [expr {abs([dict get $figures c_bottom_sub_pf] / 0.1 - 1) < 1e-3}] \
         [format %.5f [dict get $figures c_nominal_pf]] \
         [expr {abs([dict get $figures c_ratio] * [dict get $figures c_nominal_pf] - [dict get $figures c_pf]) < 1e-9}] \
         [lsort [glob -tails -directory $folder *]]
} -cleanup {
    set bench::cells {build spice}
} -result {1 1 1 1 0.10609 1 {header.spice mimcap.out mimcap.spice schematic.spice}}
