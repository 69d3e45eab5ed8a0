# ------------------------------------------------------------------------------
# loopbreak.tcl  Tian margins against the broken loop's
# ------------------------------------------------------------------------------
# Usage: tclsh benches/loopbreak.tcl [FOLDER]
# Run by signoff as the post of the loopbreak deck. FOLDER defaults to
# $SIGNOFF_DIR and holds tian.dat and broken.dat, both as tian.tcl reads them.

source [file join [file dirname [file normalize [info script]]] tian.tcl]

namespace eval loopbreak {}

# Margins of both loops, and the broken loop's less the probe's
proc loopbreak::compare {tianpath brokenpath} {
    set probe [tian::margins [tian::read $tianpath]]
    set broken [tian::margins [tian::read $brokenpath]]
    return [dict create \
        pm_tian_deg   [dict get $probe pm_deg] \
        pm_broken_deg [dict get $broken pm_deg] \
        pm_diff_deg   [expr {[dict get $broken pm_deg] - [dict get $probe pm_deg]}] \
        ugf_tian_hz   [dict get $probe ugf_hz] \
        ugf_broken_hz [dict get $broken ugf_hz] \
        ugf_ratio     [expr {[dict get $broken ugf_hz] / [dict get $probe ugf_hz]}]]
}

if {[bench::invoked]} {
    bench::main loopbreak {
        set folder [bench::path $argv "tclsh benches/loopbreak.tcl \[FOLDER\]" ""]
        loopbreak::compare [file join $folder tian.dat] [file join $folder broken.dat]
    }
}
