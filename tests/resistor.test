# ------------------------------------------------------------------------------
# resistor.test  poly resistor primitive, its bench and hand check
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

source [file join $::suite::root benches resistor.tcl]

namespace eval resistor_test {
    variable cases [file join $::suite::cases resistor]
    variable bench [file join $::suite::root benches resistor.tcl]

    # The divider of the LDO and two more sets
    variable sets [dict create \
        resistor_8x_w069l8    {-width 0.69 -length 8    -segments 8 -taps {M half} -dummies 1} \
        resistor_2x_w035l051  {-width 0.35 -length 0.51 -segments 2 -taps {M half} -dummies 1} \
        resistor_4x_w141l4    {-width 1.41 -length 4    -segments 4 -taps {M half} -dummies 2}]
}

proc resistor_test::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc resistor_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The netlist that a call writes
proc resistor_test::netlist {cell} {
    return [text [file join $::fukumag::output spice $cell.spice]]
}

# Device lines of a netlist, each as a list of its words
proc resistor_test::devices {cell} {
    set result {}
    foreach line [split [netlist $cell] \n] {
        if {[string match -nocase X* $line]} {
            lappend result $line
        }
    }
    return $result
}

proc resistor_test::output {name} {
    variable cases
    return [text [file join $cases $name.out]]
}

# Each refusal has earlier views of its cell in the output folder, which the
# refused call must leave as they were.
proc resistor_test::refused {cell call words} {
    ::suite::seed $cell
    return [uplevel 1 [list ::suite::refusal $call $words]]
}

# ==============================================================================
# Width and length
# ==============================================================================

test resistor-width-unknown {-width 0.5 is refused, naming the kit widths} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.5 -length 4 -segments 2} \
        {-width 0.5 0.35 0.69 1.41 2.85 5.73}
} -result {}

test resistor-width-below-kit {-width 0.345, 5 nm under a kit width, is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.345 -length 4 -segments 2} {-width 0.345 0.35}
} -result {}

test resistor-width-above-kit {-width 0.695, 5 nm over a kit width, is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.695 -length 4 -segments 2} {-width 0.695 0.69}
} -result {}

test resistor-width-fine {-width 0.6901 is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.6901 -length 4 -segments 2} {-width 0.6901}
} -result {}

test resistor-width-text {-width that is not a number is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width wide -length 4 -segments 2} {-width wide number}
} -result {}

test resistor-length-below {-length 0.505 is refused against the 0.51 um minimum} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.35 -length 0.505 -segments 2} {-length 0.505 0.51}
} -result {}

test resistor-length-zero {-length 0 is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.35 -length 0 -segments 2} {-length 0}
} -result {}

test resistor-length-grid {-length off the 5 nm grid is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.35 -length 4.002 -segments 2} {-length 4.002 5 grid}
} -result {}

# ==============================================================================
# Segments, dummies and taps
# ==============================================================================

test resistor-segments-zero {-segments 0 is refused against 1} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 0} {-segments 0 1}
} -result {}

test resistor-segments-negative {-segments -2 is refused against 1} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments -2} {-segments -2 1}
} -result {}

test resistor-segments-fraction {-segments 2.5 is refused as not whole} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 2.5} {-segments 2.5 whole}
} -result {}

test resistor-dummies-negative {-dummies -1 is refused against 0} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 2 -dummies -1} {-dummies -1 0}
} -result {}

test resistor-tap-past-last {a tap at join 8 of 8 segments is refused against 1 to 7} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 8 -taps {M 8}} \
        {-taps 8 M 1 7}
} -result {}

test resistor-tap-zero {a tap at join 0 is refused against 1 to 7} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 8 -taps {M 0}} \
        {-taps 0 M 1 7}
} -result {}

test resistor-tap-one-segment {a tap on a single segment is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 1 -taps {M 1}} \
        {-taps 1 M -segments}
} -result {}

test resistor-half-odd {a middle tap on 7 segments is refused, asking for an even count} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 7 -taps {M half}} \
        {-segments 7 half even}
} -result {}

test resistor-tap-position-text {a tap position that is neither whole nor half is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 4 -taps {M middle}} \
        {-taps middle M}
} -result {}

test resistor-tap-odd-list {a tap list without a position is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 4 -taps {M}} {-taps M}
} -result {}

foreach {name taken} {end A body SUB join J2} {
    test resistor-tap-name-$name "a tap named $taken is refused as taken" -body {
        resistor_test::refused res [list fukumag::resistor res -width 0.69 -length 4 -segments 4 -taps [list $taken 1]] \
            [list -taps $taken taken]
    } -result {}
}

test resistor-tap-name-lower {a lower case tap name is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 4 -taps {mid 2}} {-taps mid}
} -result {}

test resistor-tap-name-twice {one name on two joins is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 4 -taps {M 1 M 3}} \
        {-taps M twice}
} -result {}

test resistor-tap-same-join {two taps on one join are refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 4 -taps {M half T 2}} \
        {-taps M T 2}
} -result {}

# ==============================================================================
# Options and names
# ==============================================================================

test resistor-option-unknown {an unknown option is refused, naming the known ones} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 2 -colour red} \
        {-colour -width -length -segments -taps -dummies}
} -result {}

test resistor-width-missing {a call without -width is refused} -body {
    resistor_test::refused res {fukumag::resistor res -length 4 -segments 2} {-width "no value"}
} -result {}

test resistor-segments-missing {a call without -segments is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4} {-segments "no value"}
} -result {}

test resistor-value-missing {-length given last without a value is refused} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -segments 2 -length} {-length "no value"}
} -result {}

test resistor-cell-name {a cell name with capitals is refused} -body {
    resistor_test::refused Res {fukumag::resistor Res -width 0.69 -length 4 -segments 2} {Res}
} -result {}

test resistor-cell-name-dash {a cell name with a dash is refused} -body {
    resistor_test::refused res-1 {fukumag::resistor res-1 -width 0.69 -length 4 -segments 2} {res-1}
} -result {}

test resistor-ring-below {-ring_width 0.285 is refused against 0.29 um} -body {
    resistor_test::refused res {fukumag::resistor res -width 0.69 -length 4 -segments 2 -ring_width 0.285} \
        {-ring_width 0.285 0.29}
} -result {}

# ==============================================================================
# Values just inside the bounds
# ==============================================================================

test resistor-inside-length {-length 0.51 is drawn} -body {
    ::suite::views {fukumag::resistor res -width 0.35 -length 0.51 -segments 2} res
} -result {}

foreach width {0.35 0.69 1.41 2.85 5.73} {
    test resistor-inside-width-$width "every kit width is drawn: $width um" -body {
        ::suite::views [list fukumag::resistor res -width $width -length 2 -segments 3 -taps {T 1}] res
    } -result {}
}

test resistor-inside-one {one segment without dummies or taps is drawn} -body {
    ::suite::views {fukumag::resistor res -width 0.69 -length 2 -segments 1 -dummies 0} res
} -result {}

test resistor-inside-taps {taps on the first and last join are drawn} -body {
    ::suite::views {fukumag::resistor res -width 0.69 -length 2 -segments 8 -taps {T 1 U 7}} res
} -result {}

test resistor-inside-ring {-ring_width 0.29 is drawn} -body {
    ::suite::views {fukumag::resistor res -width 0.69 -length 2 -segments 2 -ring_width 0.29} res
} -result {}

# ==============================================================================
# Netlist
# ==============================================================================

test resistor-netlist-chain {segments run from A through the joins and the tap to B} -body {
    fukumag::resistor res -width 0.69 -length 8 -segments 4 -taps {M half} -dummies 0
    resistor_test::devices res
} -result {{XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8} {XR2 J1 M SUB sky130_fd_pr__res_xhigh_po_0p69 L=8} {XR3 M J3 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8} {XR4 J3 B SUB sky130_fd_pr__res_xhigh_po_0p69 L=8}}

test resistor-netlist-dummies {dummies have every terminal on SUB, at both ends of the row} -body {
    fukumag::resistor res -width 0.35 -length 2 -segments 2 -taps {M half} -dummies 2
    set result {}
    foreach line [resistor_test::devices res] {
        lappend result [lrange $line 0 3]
    }
    set result
} -result {{XD1 SUB SUB SUB} {XD2 SUB SUB SUB} {XR1 A M SUB} {XR2 M B SUB} {XD3 SUB SUB SUB} {XD4 SUB SUB SUB}}

test resistor-netlist-ports {ports are A, the taps in order along the string, B and SUB} -body {
    fukumag::resistor res -width 0.69 -length 2 -segments 6 -taps {U 5 T 2}
    regexp -line {^\.subckt .*$} [resistor_test::netlist res] line
    set line
} -result {.subckt res A T U B SUB}

test resistor-netlist-no-multiplier {no line carries m=, nf= or W=} -body {
    fukumag::resistor res -width 1.41 -length 3 -segments 4 -dummies 1
    regexp -nocase {\m(m|nf|w)\s*=} [resistor_test::netlist res]
} -result 0

test resistor-result {the result names the cell, its pins and one device a segment} -body {
    set result [fukumag::resistor res -width 0.69 -length 8 -segments 8 -taps {M half} -dummies 1]
    list [dict get $result cell] [dict get $result pins] [llength [dict get $result devices]]
} -result {res {A M B SUB} 10}

# ==============================================================================
# Layout
# ==============================================================================

# Slot contacts of a poly resistor, licon 66/44 of 0.19 x 2 um either way
proc resistor_test::slots {cell} {
    set count 0
    foreach shape [::gds::boundaries [file join $::fukumag::output layout $cell.gds]] {
        lassign $shape layer datatype x1 y1 x2 y2
        if {"$layer/$datatype" ne "66/44"} continue
        set sides [lsort -integer [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
        if {$sides eq {190 2000}} {
            incr count
        }
    }
    return $count
}

test resistor-gds-slots {8 segments and 2 dummies carry one slot contact at each end} -body {
    fukumag::resistor res -width 0.69 -length 8 -segments 8 -taps {M half} -dummies 1
    resistor_test::slots res
} -result 20

test resistor-gds-slots-narrow {the narrowest width at the least length carries its slots} -body {
    fukumag::resistor res -width 0.35 -length 0.51 -segments 2 -dummies 0
    resistor_test::slots res
} -result 4

# Magic's own extraction of a drawn cell: model and l of each device, as LVS
# sees them. It runs in a fresh Magic on the written .mag, because the Magic
# that drew the cell finds no devices once it has written the GDS.
proc resistor_test::extract {cell} {
    set folder $::fukumag::output
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    write [file join $folder extract.tcl] [join [list \
        "locking disable" \
        "load [file join $folder layout $cell]" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o [file join $folder extracted.spice]" \
        "quit -noprompt" ""] \n]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl < /dev/null 2>@1} message]
    cd $here
    if {$status || ![file exists [file join $folder extracted.spice]]} {
        error "Magic did not extract $cell: [string range $message end-400 end]"
    }
    set result {}
    foreach line [split [text [file join $folder extracted.spice]] \n] {
        if {[regexp -nocase {^X\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=(\S+)} $line -> model length]} {
            lappend result "$model l=$length"
        }
    }
    return [lsort $result]
}

test resistor-extract {Magic extracts every segment with the schematic's model and length} -body {
    fukumag::resistor res -width 0.69 -length 8 -segments 4 -taps {M half} -dummies 1
    resistor_test::extract res
} -result [lrepeat 6 {sky130_fd_pr__res_xhigh_po_0p69 l=8}]

test resistor-extract-least {the least length is extracted as 0.51 um} -body {
    fukumag::resistor res -width 0.35 -length 0.51 -segments 2 -dummies 0
    resistor_test::extract res
} -result [lrepeat 2 {sky130_fd_pr__res_xhigh_po_0p35 l=0.51}]

# ==============================================================================
# Bench: description
# ==============================================================================

set resistor_test::divider {
    cell div primitive resistor type {} ports {A M B SUB}
    devices {
        {instance XD1 role dummy model sky130_fd_pr__res_xhigh_po_0p69 nets {SUB SUB SUB} w 0.69 l 8}
        {instance XR1 role segment model sky130_fd_pr__res_xhigh_po_0p69 nets {A M SUB} w 0.69 l 8}
        {instance XR2 role segment model sky130_fd_pr__res_xhigh_po_0p69 nets {M B SUB} w 0.69 l 8}
        {instance XD2 role dummy model sky130_fd_pr__res_xhigh_po_0p69 nets {SUB SUB SUB} w 0.69 l 8}
    }
}

# A description file of the bench's cases, read as the bench reads it
proc resistor_test::description {cell} {
    variable cases
    set bench::cells $cases
    try {
        return [bench::description $cell]
    } finally {
        set bench::cells {build spice}
    }
}

test resistor-bench-describe {ports, tap and segments of a divider, dummies left out} -body {
    resistor::describe div $resistor_test::divider
} -result {ports {A M B SUB} tap M segments {{sky130_fd_pr__res_xhigh_po_0p69 8} {sky130_fd_pr__res_xhigh_po_0p69 8}}}

test resistor-bench-describe-file {the description file of a divider as the primitive writes it} -body {
    resistor::describe div [resistor_test::description div]
} -result {ports {A M B SUB} tap M segments {{sky130_fd_pr__res_xhigh_po_0p69 2} {sky130_fd_pr__res_xhigh_po_0p69 2}}}

test resistor-bench-describe-nosubckt {a description of another cell fails} -body {
    resistor::describe resistor_other [resistor_test::description resistor_other]
} -returnCodes error -match glob -result {the description */resistor_other.dict is of cell div, not resistor_other}

test resistor-bench-describe-nosub {a description without SUB fails} -body {
    resistor::describe div [dict replace $resistor_test::divider ports {A M B}]
} -returnCodes error -result {div has no port SUB (ports: A M B)}

test resistor-bench-describe-notap {a description without a tap fails} -body {
    resistor::describe div [dict replace $resistor_test::divider ports {A B SUB}]
} -returnCodes error -result {div has 0 taps (), not one besides A, B and SUB}

test resistor-bench-describe-twotaps {a description with two taps fails} -body {
    resistor::describe div [dict replace $resistor_test::divider ports {A M T B SUB}]
} -returnCodes error -result {div has 2 taps (M, T), not one besides A, B and SUB}

test resistor-bench-describe-nosegment {a description without xhigh_po segments fails} -body {
    resistor::describe div [dict replace $resistor_test::divider devices \
        [bench::devices $resistor_test::divider dummy]]
} -returnCodes error -result {div holds no xhigh_po segment}

test resistor-bench-describe-model {a segment of another resistor model fails} -body {
    set devices [dict get $resistor_test::divider devices]
    set index [lsearch -index 3 $devices segment]
    lset devices $index [dict replace [lindex $devices $index] model sky130_fd_pr__res_high_po_0p69]
    resistor::describe div [dict replace $resistor_test::divider devices $devices]
} -returnCodes error -match glob -result {segment XR1 of div is a sky130_fd_pr__res_high_po_0p69, not an xhigh_po}

test resistor-bench-describe-role {a device that is neither a segment nor a dummy fails} -body {
    set devices [dict get $resistor_test::divider devices]
    set index [lsearch -index 3 $devices segment]
    lset devices $index [dict replace [lindex $devices $index] role unit]
    resistor::describe div [dict replace $resistor_test::divider devices $devices]
} -returnCodes error -result {device XR1 of div has the role 'unit', not segment, dummy}

test resistor-bench-describe-badlength {a segment of garbled length fails} -body {
    resistor::describe div_badlength [resistor_test::description div_badlength]
} -returnCodes error -match glob -result {the description */div_badlength.dict gives device XR2 l = '2#', not a size in um}

test resistor-bench-rename {both ends of the subcircuit are renamed} -body {
    set text [bench::rename div [resistor_test::text [file join $resistor_test::cases div.spice]]]
    list [regexp -line {^\.subckt div_schematic A M B SUB$} $text] [regexp -line {^\.ends div_schematic$} $text]
} -result {1 1}

test resistor-bench-rename-missing {renaming an absent cell fails} -body {
    bench::rename other [resistor_test::text [file join $resistor_test::cases div.spice]]
} -returnCodes error -result {cannot rename .subckt other}

# ==============================================================================
# Bench: deck
# ==============================================================================

test resistor-bench-deck-nodes {A at the drive through its ammeter, tap open, B and SUB at 0} -body {
    set deck [resistor::deck div {A M B SUB} M h.spice n.spice s.spice]
    list [regexp -line {^xextracted a_extracted tap_extracted 0 0 div$} $deck] \
         [regexp -line {^xschematic a_schematic tap_schematic 0 0 div_schematic$} $deck] \
         [regexp -line {^vextracted drive a_extracted 0$} $deck] \
         [regexp -line {^vdrive drive 0 1.0$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1}

test resistor-bench-deck-order {ports follow the schematic's order} -body {
    set deck [resistor::deck div {SUB B T A} T h.spice n.spice s.spice]
    regexp -line {^xextracted 0 0 tap_extracted a_extracted div$} $deck
} -result 1

test resistor-bench-deck-badport {a port other than A, B, SUB or the tap fails} -body {
    resistor::deck div {A M B SUB X} M h.spice n.spice s.spice
} -returnCodes error -match glob -result {*port X*}

# ==============================================================================
# Bench: readings and figures
# ==============================================================================

test resistor-bench-readings-good {tap voltage and current of both cells are read} -body {
    resistor::readings [resistor_test::output good]
} -result {extracted {5.000656e-01 4.955055e-06} schematic {5.000656e-01 4.954892e-06}}

foreach {name pattern} {
    missing   {ngspice printed abs(i(vextracted)) 0 times, not once}
    twice     {ngspice printed v(tap_extracted) 2 times, not once}
    nan       {*'nan' is not a number*}
    garbled   {*'4.95#055e-06' is not a number*}
    error     {*ngspice reported: Error: unknown subckt*}
    below     {*not joined*}
    tap_at_b  {*tap of the extracted cell is at 0.000000e+00 V*}
    tap_at_a  {*tap of the schematic cell is at 1.000000e+00 V*}
} {
    test resistor-bench-readings-$name "output case $name fails" -body {
        resistor::readings [resistor_test::output $name]
    } -returnCodes error -match glob -result $pattern
}

test resistor-bench-readings-above {1.1 nA, just above the floor, is read} -body {
    lindex [dict get [resistor::readings [resistor_test::output above]] extracted] 1
} -result 1.1e-09

test resistor-bench-readings-empty {an empty output fails} -body {
    resistor::readings ""
} -returnCodes error -result {ngspice printed v(tap_extracted) 0 times, not once}

test resistor-bench-readings-inside {taps 1 mV inside either end are read} -body {
    set values [resistor::readings [resistor_test::output tap_inside]]
    list [lindex [dict get $values extracted] 0] [lindex [dict get $values schematic] 0]
} -result {1.000000e-03 9.990000e-01}

proc resistor_test::figures {extracted schematic} {
    set figures [resistor::figures [dict create extracted $extracted schematic $schematic]]
    set rounded {}
    foreach {name value} $figures {
        lappend rounded $name [format %.4f $value]
    }
    return $rounded
}

test resistor-bench-figures-lower {a tap below the middle: the lower half is the smaller} -body {
    resistor_test::figures {0.4 1e-5} {0.5 1e-5}
} -result {ratio 0.4000 ratio_schematic 0.5000 r_lower_kohm 40.0000 r_lower_schematic_kohm 50.0000 r_upper_kohm 60.0000 r_upper_schematic_kohm 50.0000 r_lower_error_pct -20.0000 r_upper_error_pct 20.0000 r_error_pct 0.0000}

test resistor-bench-figures-upper {a tap above the middle: the lower half is the larger} -body {
    resistor_test::figures {0.6 1e-5} {0.5 1e-5}
} -result {ratio 0.6000 ratio_schematic 0.5000 r_lower_kohm 60.0000 r_lower_schematic_kohm 50.0000 r_upper_kohm 40.0000 r_upper_schematic_kohm 50.0000 r_lower_error_pct 20.0000 r_upper_error_pct -20.0000 r_error_pct 0.0000}

test resistor-bench-figures-error-low {an extracted current above the schematic's is a lower resistance} -body {
    dict get [resistor_test::figures {0.5 1.02e-5} {0.5 1e-5}] r_error_pct
} -result -1.9608

test resistor-bench-figures-error-high {an extracted current below the schematic's is a higher resistance} -body {
    dict get [resistor_test::figures {0.5 1e-5} {0.5 1.02e-5}] r_error_pct
} -result 2.0000

# ==============================================================================
# Bench: runs
# ==============================================================================

# A root that holds build/spice copies of the named cells' case files, each
# of the given suffixes
proc resistor_test::root {cells {suffixes {.spice .dict}}} {
    variable cases
    set folder [file join $::fukumag::output root]
    file mkdir [file join $folder build spice] [file join $folder run]
    foreach cell $cells {
        foreach suffix $suffixes {
            file copy [file join $cases $cell$suffix] [file join $folder build spice]
        }
    }
    return $folder
}

# The bench run as a script from folder: exit status and output
proc resistor_test::script {folder environment arguments} {
    variable bench
    set here [pwd]
    cd $folder
    set status [catch {exec env {*}$environment tclsh $bench {*}$arguments} output]
    cd $here
    return [list $status $output]
}

# Signoff's environment for a run from folder, with netlist as the extracted
# cell
proc resistor_test::signoff {folder netlist} {
    return [list SIGNOFF_HEADER=[::suite::header $folder] SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=[file join $folder run]]
}

# The bench on the schematic as extracted netlist
proc resistor_test::run {cell} {
    set folder [root $cell]
    lassign [script $folder [signoff $folder [file join $folder build spice $cell.spice]] $cell] status output
    if {$status} {
        error $output
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

test resistor-bench-run-divider {the divider's schematic as extracted netlist: halves of 100.9 kOhm, ratio 0.5} -body {
    set figures [resistor_test::run resistor_8x_w069l8]
    list [dict keys $figures] \
         [expr {abs([dict get $figures ratio] - 0.5) < 1e-3}] \
         [format %.1f [dict get $figures r_lower_kohm]] \
         [format %.1f [dict get $figures r_upper_schematic_kohm]] \
         [expr {abs([dict get $figures r_error_pct]) < 0.01}] \
         [file exists [file join $::fukumag::output root run resistor.out]]
} -result {{ratio ratio_schematic r_lower_kohm r_lower_schematic_kohm r_upper_kohm r_upper_schematic_kohm r_lower_error_pct r_upper_error_pct r_error_pct} 1 100.9 100.9 1 1}

# The bench on the two-segment divider div, with another netlist standing in
# for the extracted one
proc resistor_test::misdrawn {netlist} {
    set folder [root div]
    script $folder [signoff $folder [write [file join $folder extracted.spice] $netlist]] div
}

test resistor-bench-run-open {an extracted netlist whose tap reaches nothing fails} -body {
    resistor_test::misdrawn ".subckt div A M B SUB\nXR1 A B SUB sky130_fd_pr__res_xhigh_po_0p69 L=4\n.ends div\n"
} -result {1 {resistor: ngspice printed v(tap_extracted) 0 times, not once}}

test resistor-bench-run-nolower {an extracted netlist without its lower half fails} -body {
    lassign [resistor_test::misdrawn ".subckt div A M B SUB\nXR1 A M SUB sky130_fd_pr__res_xhigh_po_0p69 L=2\n.ends div\n"] \
        status message
    list $status [string match {resistor: current of the extracted cell is * A, so A and B are not joined} $message]
} -result {1 1}

test resistor-bench-main-noenvironment {the bench outside signoff exits non-zero} -body {
    resistor_test::script [resistor_test::root div] {-u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR} div
} -result {1 {resistor: SIGNOFF_HEADER is not set; run this bench through signoff}}

test resistor-bench-main-usage {a call without a cell fails} -body {
    set folder [resistor_test::root div]
    resistor_test::script $folder [resistor_test::signoff $folder [file join $folder build spice div.spice]] {}
} -result {1 {resistor: usage: tclsh benches/resistor.tcl CELL}}

test resistor-bench-main-noschematic {a cell without a schematic fails} -body {
    set folder [resistor_test::root div .dict]
    resistor_test::script $folder [resistor_test::signoff $folder [file join $resistor_test::cases div.spice]] div
} -result {1 {resistor: no schematic build/spice/div.spice; run make first}}

test resistor-bench-main-nodescription {a cell without a description fails} -body {
    set folder [resistor_test::root div .spice]
    resistor_test::script $folder [resistor_test::signoff $folder [file join $folder build spice div.spice]] div
} -result {1 {resistor: no description build/spice/div.dict; run make first}}

# ==============================================================================
# Hand check
# ==============================================================================

test resistor-hand-width {the width is read from the model's name} -body {
    list [resistor::width sky130_fd_pr__res_xhigh_po_0p35] [resistor::width sky130_fd_pr__res_xhigh_po_5p73]
} -result {0.35 5.73}

test resistor-hand-width-none {a model without a width fails} -body {
    resistor::width sky130_fd_pr__res_xhigh_po
} -returnCodes error -match glob -result {*carries no width*}

test resistor-hand-figure {0.69 x 8 um: 2000 ohm/sq over 11.59 squares and two ends of 89.6 ohm each} -body {
    format %.1f [resistor::hand 0.69 8]
} -result 23367.6

test resistor-hand-figure-zero {a segment without width fails} -body {
    resistor::hand 0 8
} -returnCodes error -match glob -result {*no squares*}

# Schematic segment of each set, simulated at tt, against the hand figure.
# Each must pass, and fail with half or double the hand figure.
test resistor-hand-sets {the first segment of each set lies within 0.7 to 1.4 of its hand figure} -body {
    set segments {}
    set hands {}
    foreach {cell options} $resistor_test::sets {
        fukumag::resistor $cell {*}$options
        set bench::cells [file join $::fukumag::output spice]
        set segment [lindex [dict get [resistor::describe $cell [bench::description $cell]] segments] 0]
        lappend segments $segment
        lappend hands [resistor::hand [resistor::width [lindex $segment 0]] [lindex $segment 1]]
    }
    set ohms [resistor::simulate $segments [::suite::header $::fukumag::output] $::fukumag::output]
    set result {}
    foreach simulated $ohms hand $hands {
        lappend result [list [resistor::compare $simulated $hand] \
            [lindex [resistor::compare $simulated [expr {$hand / 2.0}]] 0] \
            [lindex [resistor::compare $simulated [expr {$hand * 2.0}]] 0]]
    }
    set checks {}
    foreach item $result {
        lassign $item passed half double
        lappend checks [list [lindex $passed 0] [format %.2f [lindex $passed 1]] $half $double]
    }
    set checks
} -cleanup {
    set bench::cells {build spice}
} -result {{1 1.08 0 0} {1 1.12 0 0} {1 1.02 0 0}}

foreach {name ratio pass} {
    low-in   0.701 1
    low-out  0.699 0
    high-in  1.399 1
    high-out 1.401 0
} {
    test resistor-hand-compare-$name "ratio $ratio [expr {$pass ? {passes} : {fails}}]" -body {
        lindex [resistor::compare [expr {$ratio * 1000.0}] 1000.0] 0
    } -result $pass
}

test resistor-hand-compare-zero {a zero hand figure cannot be compared} -body {
    resistor::compare 1000.0 0.0
} -returnCodes error -match glob -result {*cannot be compared*}

test resistor-hand-simulate-open {a segment that ngspice cannot read fails} -body {
    resistor::simulate {{sky130_fd_pr__res_xhigh_po_0p69 8#}} [::suite::header $::fukumag::output] \
        $::fukumag::output
} -returnCodes error -match glob -result {ngspice failed on segments.spice: *}

cleanupTests
