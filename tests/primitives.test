# ------------------------------------------------------------------------------
# primitives.test  parameter checks and views of mosrow and guardring
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

# Each refusal has earlier views of its cell in the output folder, which the
# refused call must leave as they were.
proc refused {cell call words} {
    ::suite::seed $cell
    return [::suite::refusal $call $words]
}

# ==============================================================================
# Gate length and finger width
# ==============================================================================

test mosrow-l-below {-l 0.149 is refused against the 0.15 um minimum} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.149 -nf 2} {-l 0.149 0.15}
} -result {}

test mosrow-l-below-grid {-l 0.145 is refused against the 0.15 um minimum} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.145 -nf 2} {-l 0.145 0.15}
} -result {}

test mosrow-w-below {-w 0.415 is refused against the 0.42 um minimum} -body {
    refused row {fukumag::mosrow row -type nfet -w 0.415 -l 0.15 -nf 2} {-w 0.415 0.42}
} -result {}

test mosrow-w-below-pfet {pfet -w 0.415 is refused against the 0.42 um minimum} -body {
    refused row {fukumag::mosrow row -type pfet -w 0.415 -l 0.15 -nf 2} {-w 0.415 0.42}
} -result {}

test mosrow-w-above {-w 20.005 is refused against the 20 um latch-up maximum} -body {
    refused row {fukumag::mosrow row -type nfet -w 20.005 -l 0.15 -nf 1} {-w 20.005 20 LU.2}
} -result {}

test mosrow-l-above {-l 100.005 is refused against the 100 um maximum} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 100.005 -nf 1} {-l 100.005 100}
} -result {}

test mosrow-w-grid {-w off the 5 nm grid is refused} -body {
    refused row {fukumag::mosrow row -type nfet -w 1.002 -l 0.15 -nf 2} {-w 1.002 5 grid}
} -result {}

test mosrow-l-grid {-l off the 5 nm grid is refused} -body {
    refused row {fukumag::mosrow row -type pfet -w 1 -l 0.152 -nf 2} {-l 0.152 5 grid}
} -result {}

test mosrow-w-text {-w that is not a number is refused} -body {
    refused row {fukumag::mosrow row -type nfet -w wide -l 0.15 -nf 2} {-w wide number}
} -result {}

# ==============================================================================
# Finger counts and finger lists
# ==============================================================================

test mosrow-nf-zero {-nf 0 is refused against 1} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 0} {-nf 0 1}
} -result {}

test mosrow-nf-negative {-nf -2 is refused against 1} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf -2} {-nf -2 1}
} -result {}

test mosrow-nf-fraction {-nf 1.5 is refused as not whole} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 1.5} {-nf 1.5 whole}
} -result {}

test mosrow-dummies-negative {-dummies -1 is refused against 0} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2 -dummies -1} {-dummies -1 0}
} -result {}

test mosrow-fingers-no-device {a finger list of dummies only is refused} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -fingers {dummy dummy}} \
        {-fingers "dummy dummy" "no device"}
} -result {}

test mosrow-fingers-inner-dummy {a dummy between devices is refused} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -fingers {dummy M dummy M dummy}} \
        {-fingers "dummy M dummy M dummy" between}
} -result {}

test mosrow-fingers-unknown {a finger naming a device without nets is refused} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -fingers {A B} \
        -devices {A {d D g G s S}}} {-fingers B}
} -result {}

test mosrow-fingers-no-share {neighbours without a common net are refused} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -fingers {A B} \
        -devices {A {d X g G s S} B {d Y g G s Z}}} {-fingers "A B" share}
} -result {}

test mosrow-nf-and-fingers {-nf together with -fingers is refused} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2 -fingers {M M}} {-nf -fingers}
} -result {}

# ==============================================================================
# Types, options and names
# ==============================================================================

test mosrow-type-unknown {-type nokit is refused, naming the known types} -body {
    refused row {fukumag::mosrow row -type nokit -w 1 -l 0.15 -nf 2} {-type nokit nfet pfet}
} -result {}

test mosrow-value-missing-last {-w given last without a value is refused} -body {
    refused row {fukumag::mosrow row -type nfet -l 0.15 -nf 2 -w} {-w "no value"}
} -result {}

test mosrow-value-missing-inside {-w without a value before -l is refused, naming -w} -body {
    refused row {fukumag::mosrow row -type nfet -w -l 0.15 -nf 2} {-w}
} -result {}

test mosrow-required-missing {mosrow without -w is refused} -body {
    refused row {fukumag::mosrow row -type nfet -l 0.15 -nf 2} {-w "no value"}
} -result {}

test mosrow-type-missing {mosrow without -type is refused} -body {
    refused row {fukumag::mosrow row -w 1 -l 0.15 -nf 2} {-type "no value"}
} -result {}

test mosrow-nf-missing {mosrow without -nf or -fingers is refused} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15} {-nf "no value"}
} -result {}

test mosrow-option-unknown {an unknown option is refused, naming the known ones} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2 -colour red} \
        {-colour -type -w -l -nf}
} -result {}

test mosrow-cell-name {a cell name with capitals is refused} -body {
    refused Row {fukumag::mosrow Row -type nfet -w 1 -l 0.15 -nf 2} {Row}
} -result {}

test mosrow-ring-below {-ring_width 0.285 is refused against 0.29 um} -body {
    refused row {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2 -ring_width 0.285} \
        {-ring_width 0.285 0.29}
} -result {}

# ==============================================================================
# Guard ring
# ==============================================================================

test guardring-width-below {-width 0.285 is refused against 0.29 um} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 4 3} -width 0.285} {-width 0.285 0.29}
} -result {}

test guardring-width-grid {-width off the 5 nm grid is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 4 3} -width 0.412} {-width 0.412 5 grid}
} -result {}

test guardring-type-unknown {-type nokit is refused, naming the tap types} -body {
    refused ring {fukumag::guardring ring -type nokit -box {0 0 4 3}} {-type nokit ptap ntap}
} -result {}

test guardring-box-missing {guardring without -box is refused} -body {
    refused ring {fukumag::guardring ring -type ptap} {-box "no value"}
} -result {}

test guardring-box-short {a box of three numbers is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 4}} {-box "0 0 4" four}
} -result {}

test guardring-box-grid {a box corner off the 5 nm grid is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 4.001 3}} {-box 4.001 5 grid}
} -result {}

test guardring-box-narrow {a ptap box narrower than 0.27 um is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 0.265 3}} {-box 0.265 0.27}
} -result {}

test guardring-box-narrow-ntap {an ntap box lower than 0.84 um is refused} -body {
    refused ring {fukumag::guardring ring -type ntap -box {0 0 3 0.835}} {-box 0.835 0.84}
} -result {}

test guardring-hole-small {a 0.37 um box in a 0.29 um ring leaves a met1 hole below 0.14 um2} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 0.37 0.37} -width 0.29} {-box 0.1369 0.14 m1.7}
} -result {}

test guardring-bars-short {a 0.385 um square box in a 0.29 um ring leaves side bars below one contact} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 0.385 0.385} -width 0.29} \
        {-box 0.165 0.17 licon.1 0.39}
} -result {}

test guardring-device-box-low {a box 5 nm lower than the least device needs is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 1.55 3.255} -width 0.29 \
        -device {-w 0.42 -l 0.15 -nf 1 -dummies 0}} {-box 3.255 1.55 3.26 clearance}
} -result {}

test guardring-device-box-narrow {a box 5 nm narrower than the least device needs is refused} -body {
    refused ring {fukumag::guardring ring -type ntap -box {0 0 1.545 3.26} -width 0.29 \
        -device {-w 0.42 -l 0.15 -nf 1 -dummies 0}} {-box 1.545 1.55 3.26 clearance}
} -result {}

test guardring-device-w {a device finger wider than 20 um is refused, naming -device} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 6 30} -device {-w 21 -l 0.15 -nf 1}} \
        {-device -w 21 20}
} -result {}

test guardring-device-option {a -type inside -device is refused, naming the known options} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 6 6} -device {-w 1 -l 0.15 -nf 1 -type pfet}} \
        {-device -type -w -nf}
} -result {}

test guardring-device-value {a device option without a value is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 6 6} -device {-w 1 -nf 1 -l}} \
        {-device -l "no value"}
} -result {}

test guardring-device-nf {a device without -nf is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 6 6} -device {-w 1 -l 0.15}} \
        {-device -nf "no value"}
} -result {}

test guardring-device-body {a ring net that is also a device net is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 6 6} -net S -device {-w 1 -l 0.15 -nf 2}} \
        {S body}
} -result {}

test guardring-value-missing {-width given last without a value is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 4 3} -width} {-width "no value"}
} -result {}

test guardring-option-unknown {an unknown option is refused, naming the known ones} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 4 3} -colour red} \
        {-colour -type -box -width}
} -result {}

test guardring-net-bad {a net name with a space is refused} -body {
    refused ring {fukumag::guardring ring -type ptap -box {0 0 4 3} -net {V SS}} {-net "V SS"}
} -result {}

# ==============================================================================
# Values just inside the bounds
# ==============================================================================

test mosrow-inside-l {-l 0.15 is drawn} -body {
    ::suite::views {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2} row
} -result {}

test mosrow-inside-w {-w 0.42 is drawn} -body {
    ::suite::views {fukumag::mosrow row -type nfet -w 0.42 -l 0.5 -nf 2} row
} -result {}

test mosrow-inside-pfet {pfet at -w 0.42 -l 0.15 is drawn} -body {
    ::suite::views {fukumag::mosrow row -type pfet -w 0.42 -l 0.15 -nf 3} row
} -result {}

test mosrow-inside-ring {-ring_width 0.29 is drawn} -body {
    ::suite::views {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2 -ring_width 0.29} row
} -result {}

test mosrow-inside-nf {-nf 1 without dummies is drawn} -body {
    ::suite::views {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 1 -dummies 0} row
} -result {}

test mosrow-inside-w-max {-w 20 -l 100 is drawn} -body {
    ::suite::views {fukumag::mosrow row -type nfet -w 20 -l 100 -nf 1} row
} -result {}

test mosrow-inside-l-odd {-l 0.155, an odd multiple of 5 nm, is drawn} -body {
    ::suite::views {fukumag::mosrow row -type nfet -w 1 -l 0.155 -nf 2} row
} -result {}

test guardring-inside-width {-width 0.29 is drawn} -body {
    ::suite::views {fukumag::guardring ring -type ptap -box {0 0 4 3} -width 0.29} ring
} -result {}

test guardring-inside-ntap {ntap at -width 0.29 around a 0.84 um box is drawn} -body {
    ::suite::views {fukumag::guardring ring -type ntap -box {0 0 0.84 0.84} -width 0.29} ring
} -result {}

test guardring-inside-box {ptap around a 0.27 um box is drawn} -body {
    ::suite::views {fukumag::guardring ring -type ptap -box {0 0 0.27 0.27}} ring
} -result {}

test guardring-inside-hole {a 0.27 x 0.52 um box in a 0.29 um ring leaves a met1 hole of 0.1404 um2} -body {
    ::suite::views {fukumag::guardring ring -type ptap -box {0 0 0.27 0.52} -width 0.29} ring
} -result {}

test guardring-inside-bars {a 0.39 um square box in a 0.29 um ring leaves side bars of one contact} -body {
    ::suite::views {fukumag::guardring ring -type ptap -box {0 0 0.39 0.39} -width 0.29} ring
} -result {}

test guardring-inside-device {the least device in a 1.55 x 3.26 um box is drawn} -body {
    ::suite::views {fukumag::guardring ring -type ptap -box {0 0 1.55 3.26} -width 0.29 \
        -device {-w 0.42 -l 0.15 -nf 1 -dummies 0}} ring
} -result {}

test mosrow-rebuild {a second build of a cell replaces its views} -body {
    fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2
    set first [::suite::listing $::fukumag::output]
    fukumag::mosrow row -type nfet -w 2 -l 0.15 -nf 4
    lsort [::suite::changes $first [::suite::listing $::fukumag::output]]
} -result {{changed layout/row.gds} {changed layout/row.mag} {changed spice/row.dict} {changed spice/row.spice}}

# ==============================================================================
# Failed writes
# ==============================================================================

# A folder where the netlist should go makes the last write fail after the
# layout has been written.
test mosrow-write-fails-scratch {a failed netlist write leaves no scratch file} -setup {
    file mkdir [file join $::fukumag::output spice row.spice]
} -body {
    catch {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2}
    lsearch -all -inline [dict keys [::suite::listing $::fukumag::output]] *tmp*
} -result {}

test mosrow-write-fails-views {a failed netlist write leaves the layout as it was} -setup {
    file mkdir [file join $::fukumag::output spice row.spice]
    set before [::suite::listing $::fukumag::output]
} -body {
    list [catch {fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2}] \
        [::suite::changes $before [::suite::listing $::fukumag::output]]
} -result {1 {}}

# ==============================================================================
# Netlist
# ==============================================================================

# Device lines of a netlist, each as a list of its words
proc devices {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[string match -nocase X* $line]} {
            lappend result $line
        }
    }
    return $result
}

# Problems of a row's netlist: one nf=1 line per finger with the finger's W and
# L, and no m= or nf= anywhere
proc fingerlines {cell count w l} {
    set path [file join $::fukumag::output spice $cell.spice]
    set lines [devices $path]
    set problems {}
    if {[llength $lines] != $count} {
        lappend problems "[llength $lines] device lines, expected $count"
    }
    foreach line $lines {
        if {![regexp -nocase "\\mW=$w\\M" $line] || ![regexp -nocase "\\mL=$l\\M" $line]} {
            lappend problems "not W=$w L=$l: $line"
        }
        if {[regexp -nocase {\m(m|nf)\s*=} $line]} {
            lappend problems "carries m= or nf=: $line"
        }
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {\m(m|nf)\s*=} $text]} {
        lappend problems "netlist carries m= or nf="
    }
    return $problems
}

test netlist-fingers {nf 4 with 2 dummies a side has 8 one-finger lines} -body {
    fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 4 -dummies 2
    fingerlines row 8 1 0.15
} -result {}

test netlist-fingers-odd {pfet nf 3 with 1 dummy a side has 5 one-finger lines} -body {
    fukumag::mosrow row -type pfet -w 3 -l 0.5 -nf 3 -dummies 1
    fingerlines row 5 3 0.5
} -result {}

test netlist-fingers-list {a finger list gives one line per finger} -body {
    fukumag::mosrow row -type nfet -w 2 -l 1 -fingers {dummy A B B A dummy} \
        -devices {A {d DA g GA s S} B {d DB g GB s S}}
    fingerlines row 6 2 1
} -result {}

test netlist-dummies {dummies have every terminal on the net that they share} -body {
    fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2 -dummies 1
    set result {}
    foreach line [devices [file join $::fukumag::output spice row.spice]] {
        lappend result [lrange $line 0 3]
    }
    set result
} -result {{XD1 S S S} {XM1 D G S} {XM2 D G S} {XD2 S S S}}

test netlist-ring-device {a ring's device is a pfet for ntap, with the ring's net as its body} -body {
    fukumag::guardring ring -type ntap -box {0 0 4 5} -net VPWR -device {-w 1 -l 0.15 -nf 2 -dummies 1}
    set result {}
    foreach line [devices [file join $::fukumag::output spice ring.spice]] {
        lappend result [lrange $line 1 5]
    }
    list [fingerlines ring 4 1 0.15] [lsort -unique $result]
} -result {{} {{D G S VPWR sky130_fd_pr__pfet_01v8} {S S S VPWR sky130_fd_pr__pfet_01v8}}}

test netlist-ring-ports {a ring around a device has the device nets and the ring's net as ports} -body {
    fukumag::guardring ring -type ptap -box {0 0 4 4} -device {-w 0.42 -l 0.15 -nf 2}
    set channel [open [file join $::fukumag::output spice ring.spice] r]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt ring D G S B}

test netlist-ports {the subcircuit has the device nets and the body as ports} -body {
    fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2
    set channel [open [file join $::fukumag::output spice row.spice] r]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt row D G S B}

# ==============================================================================
# Written GDS of the rings
# ==============================================================================

# GDS layers: licon 66/44, diff 65/20
proc ringsides {cell box} {
    set shapes [::gds::boundaries [file join $::fukumag::output layout $cell.gds]]
    set nanometres {}
    foreach value $box {
        lappend nanometres [fukumag::geom::nm $value]
    }
    return [::gds::sides $shapes 66 44 $nanometres]
}

# Sides of a ring that carry no contact
proc bareside {cell box} {
    set bare {}
    dict for {side count} [ringsides $cell $box] {
        if {$count < 1} {
            lappend bare $side
        }
    }
    return $bare
}

test gds-ring-narrow-sides {a 0.27 x 0.6 um ptap box in a 0.29 um ring has contacts on all four sides} -body {
    fukumag::guardring ring -type ptap -box {0 0 0.27 0.6} -width 0.29
    ringsides ring {0 0 0.27 0.6}
} -result {bottom 2 top 2 left 1 right 1}

test gds-ring-wide-sides {a 0.6 x 0.27 um ptap box has contacts on all four sides} -body {
    fukumag::guardring ring -type ptap -box {0 0 0.6 0.27} -width 0.29
    bareside ring {0 0 0.6 0.27}
} -result {}

test gds-ring-square-sides {a 0.39 um square box has contacts on all four sides} -body {
    fukumag::guardring ring -type ptap -box {0 0 0.39 0.39} -width 0.29
    bareside ring {0 0 0.39 0.39}
} -result {}

test gds-ring-ntap-sides {a 0.84 um ntap box in a 0.29 um ring has contacts on all four sides} -body {
    fukumag::guardring ring -type ntap -box {0 0 0.84 0.84} -width 0.29
    bareside ring {0 0 0.84 0.84}
} -result {}

test gds-ring-width-sides {a 1 um wide ring around a 0.27 um box has contacts on all four sides} -body {
    fukumag::guardring ring -type ptap -box {0 0 0.27 3} -width 1.0
    bareside ring {0 0 0.27 3}
} -result {}

test gds-ring-sets-sides {every guardring set has contacts on all four sides} -body {
    set problems {}
    foreach set [fukumag::sets::read [file join $::suite::root primitives sets.tcl]] {
        if {[dict get $set primitive] ne "guardring"} continue
        set cell [dict get $set cell]
        fukumag::guardring $cell {*}[dict get $set options]
        set bare [bareside $cell [dict get [dict get $set options] -box]]
        if {[llength $bare]} {
            lappend problems "$cell: no contact on $bare"
        }
    }
    set problems
} -result {}

# Drawn layers of a row, without the implants that Magic grows around them:
# diff, poly, licon, li, mcon, met1, via, met2
test gds-ring-device-centred {a ring's device row is centred in the box to the 5 nm grid} -body {
    fukumag::guardring ring -type ptap -box {0 0 4 4.5} -device {-w 0.42 -l 0.15 -nf 2}
    set inside {}
    foreach shape [::gds::boundaries [file join $::fukumag::output layout ring.gds]] {
        lassign $shape layer datatype x1 y1 x2 y2
        if {"$layer/$datatype" ni {65/20 66/20 66/44 67/20 67/44 68/20 68/44 69/20}} continue
        if {$x1 >= 0 && $y1 >= 0 && $x2 <= 4000 && $y2 <= 4500} {
            lappend inside [list shape $x1 $y1 $x2 $y2]
        }
    }
    lassign [fukumag::geom::bbox $inside] x1 y1 x2 y2
    list [expr {[llength $inside] > 10}] [expr {abs(($x1 + $x2) - 4000) <= 10 && abs(($y1 + $y2) - 4500) <= 10}]
} -result {1 1}

# ==============================================================================
# GDS reader
# ==============================================================================

# A copy of a written GDS, cut or altered, in the output folder
proc gdscopy {name edit} {
    fukumag::guardring ring -type ptap -box {0 0 4 3}
    set channel [open [file join $::fukumag::output layout ring.gds] rb]
    set data [read $channel]
    close $channel
    set data [apply [list data $edit] $data]
    set path [file join $::fukumag::output $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

test gds-missing {a missing GDS file fails} -body {
    ::gds::boundaries [file join $::fukumag::output layout none.gds]
} -returnCodes error -match glob -result {*cannot read*}

test gds-truncated {a GDS file cut inside a record fails} -body {
    ::gds::boundaries [gdscopy cut.gds {string range $data 0 end-7}]
} -returnCodes error -match glob -result {*record*}

test gds-no-endlib {a GDS file cut between records fails} -body {
    ::gds::boundaries [gdscopy short.gds {string range $data 0 end-4}]
} -returnCodes error -match glob -result {*ENDLIB*}

test gds-no-header {a file that does not start with a HEADER record fails} -body {
    ::gds::boundaries [gdscopy text.gds {return "not a stream file at all"}]
} -returnCodes error -match glob -result {*record*}

test gds-reference {a GDS file with a structure reference fails} -body {
    ::gds::boundaries [gdscopy sref.gds {
        set at [string first [binary format Sucucu 4 8 0] $data]
        string replace $data [expr {$at + 2}] [expr {$at + 2}] [binary format cu 10]
    }]
} -returnCodes error -match glob -result {*SREF*}

test gds-sides-corner {contacts at a corner count to no side} -body {
    ::gds::sides {{66 44 -200 -200 -30 -30} {66 44 10 -200 180 -30} {66 44 10 10 180 180}} 66 44 {0 0 300 300}
} -result {bottom 1 top 0 left 0 right 0}

cleanupTests
