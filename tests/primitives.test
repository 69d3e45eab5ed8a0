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

test guardring-inside-hole {a 0.375 um box in a 0.29 um ring leaves a met1 hole of 0.1406 um2} -body {
    ::suite::views {fukumag::guardring ring -type ptap -box {0 0 0.375 0.375} -width 0.29} ring
} -result {}

test mosrow-rebuild {a second build of a cell replaces its views} -body {
    fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2
    set first [::suite::listing $::fukumag::output]
    fukumag::mosrow row -type nfet -w 2 -l 0.15 -nf 4
    lsort [::suite::changes $first [::suite::listing $::fukumag::output]]
} -result {{changed layout/row.gds} {changed layout/row.mag} {changed spice/row.spice}}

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

test netlist-ports {the subcircuit has the device nets and the body as ports} -body {
    fukumag::mosrow row -type nfet -w 1 -l 0.15 -nf 2
    set channel [open [file join $::fukumag::output spice row.spice] r]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt row D G S B}

cleanupTests
