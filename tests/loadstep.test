# ------------------------------------------------------------------------------
# loadstep.test  undershoot and overshoot of VOUT on a load step
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loadstep.tcl]

namespace eval loadstep_test {}

# A record on a 10 ns grid from 0 to 60 us: the load steps from 0.1 to 10 mA
# at 5 us and back at 35 us over 1 us edges, and VOUT at 1.2 V takes each
# dip {start depth width} as a triangle of that depth and width
proc loadstep_test::record {dips {steps {5e-6 35e-6}} {edge 1e-6}} {
    lassign $steps up down
    set times {}
    set vouts {}
    set loads {}
    for {set index 0} {$index <= 6000} {incr index} {
        set time [expr {$index * 10e-9}]
        if {$up eq "" || $time <= $up} {
            set load 1e-4
        } elseif {$time < $up + $edge} {
            set load [expr {1e-4 + 9.9e-3 * ($time - $up) / $edge}]
        } elseif {$down eq "" || $time <= $down} {
            set load 1e-2
        } elseif {$time < $down + $edge} {
            set load [expr {1e-2 - 9.9e-3 * ($time - $down) / $edge}]
        } else {
            set load 1e-4
        }
        set vout 1.2
        foreach dip $dips {
            lassign $dip start depth width
            set offset [expr {$time - $start}]
            if {$offset >= 0 && $offset < $width} {
                set vout [expr {$vout - $depth * (1.0 - abs(2.0 * $offset / $width - 1.0))}]
            }
        }
        lappend times $time
        lappend vouts $vout
        lappend loads $load
    }
    return [dict create time $times vout $vouts load $loads]
}

# Rounded figures of a record
proc loadstep_test::figures {record} {
    set figures [loadstep::measure $record]
    return [list [format %.3f [dict get $figures undershoot_mv]] [format %.3f [dict get $figures overshoot_mv]]]
}

# ==============================================================================
# Measure
# ==============================================================================

test loadstep-plain {a dip of 30 mV after the rise and a rise of 20 mV after the fall} -body {
    loadstep_test::figures [loadstep_test::record {{5.1e-6 30e-3 200e-9} {35.5e-6 -20e-3 400e-9}}]
} -result {30.000 20.000}

test loadstep-dips-deeper-first {of two dips after the rise the deeper counts, first} -body {
    loadstep_test::figures [loadstep_test::record {{5.1e-6 40e-3 200e-9} {7e-6 25e-3 200e-9} {35.5e-6 -20e-3 400e-9}}]
} -result {40.000 20.000}

test loadstep-dips-deeper-last {of two dips after the rise the deeper counts, last} -body {
    loadstep_test::figures [loadstep_test::record {{5.1e-6 25e-3 200e-9} {7e-6 40e-3 200e-9} {35.5e-6 -20e-3 400e-9}}]
} -result {40.000 20.000}

test loadstep-rises-order {of two rises after the fall the higher counts, in either order} -body {
    list [loadstep_test::figures [loadstep_test::record {{5.1e-6 30e-3 200e-9} {35.5e-6 -20e-3 400e-9} {40e-6 -12e-3 400e-9}}]] \
        [loadstep_test::figures [loadstep_test::record {{5.1e-6 30e-3 200e-9} {35.5e-6 -12e-3 400e-9} {40e-6 -20e-3 400e-9}}]]
} -result {{30.000 20.000} {30.000 20.000}}

test loadstep-times {the extremes' times are counted from the start of their step} -body {
    set figures [loadstep::measure [loadstep_test::record {{5.1e-6 30e-3 200e-9} {35.5e-6 -20e-3 400e-9}}]]
    list [format %.0f [dict get $figures undershoot_ns]] [format %.0f [dict get $figures overshoot_ns]]
} -result {200 700}

test loadstep-level {each level is the mean before its step, and the dip counts from it} -body {
    set record [loadstep_test::record {{5.1e-6 30e-3 200e-9} {35.5e-6 -20e-3 400e-9}}]
    set vouts {}
    foreach time [dict get $record time] vout [dict get $record vout] {
        lappend vouts [expr {$time > 20e-6 ? $vout - 1e-3 : $vout}]
    }
    dict set record vout $vouts
    set figures [loadstep::measure $record]
    list [format %.4f [dict get $figures level_light_v]] [format %.4f [dict get $figures level_heavy_v]] \
        [format %.3f [dict get $figures overshoot_mv]]
} -result {1.2000 1.1990 20.000}

# ==============================================================================
# Refused records
# ==============================================================================

test loadstep-no-step {a load that never steps up fails} -body {
    loadstep::measure [loadstep_test::record {} {{} {}}]
} -returnCodes error -match glob -result {the load never steps from 0.1 to 10 mA*}

test loadstep-no-fall {a load that never steps back fails} -body {
    loadstep::measure [loadstep_test::record {{5.1e-6 30e-3 200e-9}} {5e-6 {}}]
} -returnCodes error -match glob -result {the load never steps from 10 to 0.1 mA*}

test loadstep-swapped {VOUT that rises on the rising step and falls on the falling one fails} -body {
    loadstep::measure [loadstep_test::record {{5.1e-6 -30e-3 200e-9} {35.5e-6 20e-3 400e-9}}]
} -returnCodes error -match glob -result {VOUT rises 30 mV and falls 0 mV after the load steps up, so the sense is swapped}

test loadstep-swapped-fall {VOUT that falls more than it rises after the falling step fails} -body {
    loadstep::measure [loadstep_test::record {{5.1e-6 30e-3 200e-9} {35.5e-6 20e-3 400e-9}}]
} -returnCodes error -match glob -result {VOUT falls 20 mV and rises * mV after the load steps down, so the sense is swapped}

test loadstep-unsettled {VOUT still moving before the falling step fails} -body {
    loadstep::measure [loadstep_test::record {{5.1e-6 30e-3 200e-9} {33.5e-6 2e-3 1e-6} {35.5e-6 -20e-3 400e-9}}]
} -returnCodes error -match glob -result {VOUT spans 2 mV in the 2 us before 35 us, more than 0.5 mV, so it has not settled}

test loadstep-settle-limit {a spread of 0.49 mV before the step is settled, 0.51 mV is not} -body {
    list [catch {loadstep::measure [loadstep_test::record {{5.1e-6 30e-3 200e-9} {33.5e-6 0.49e-3 1e-6} {35.5e-6 -20e-3 400e-9}}]}] \
        [catch {loadstep::measure [loadstep_test::record {{5.1e-6 30e-3 200e-9} {33.5e-6 0.51e-3 1e-6} {35.5e-6 -20e-3 400e-9}}]}]
} -result {0 1}

test loadstep-early {a step too early for a level window fails} -body {
    loadstep::measure [loadstep_test::record {{0.1e-6 30e-3 200e-9} {35.5e-6 -20e-3 400e-9}} {50e-9 35e-6}]
} -returnCodes error -result {the record holds 5 samples in the 2 us before 0.05 us, fewer than 10}

# ==============================================================================
# Files
# ==============================================================================

# A record as wrdata writes it with a header, every tenth point of a record,
# and copies with one line garbled, the header dropped or a value not a number
proc loadstep_test::files {} {
    set record [loadstep_test::record {{5.1e-6 30e-3 200e-9} {35.5e-6 -20e-3 400e-9}}]
    set lines [list " time              v(vout)           time              i(vload)         "]
    foreach time [dict get $record time] vout [dict get $record vout] load [dict get $record load] {
        lappend lines [format " %.10e  %.10e  %.10e  %.10e " $time $vout $time $load]
    }
    set lines [concat [lrange $lines 0 0] [lmap {line} [lrange $lines 1 end] {expr {[incr count] % 10 == 1 ? $line : [continue]}}]]
    set folder $::fukumag::output
    set texts [dict create \
        good     $lines \
        garbled  [lreplace $lines 3 3 [join [lrange [lindex $lines 3] 0 2] "  "]] \
        noheader [lrange $lines 1 end] \
        nan      [lreplace $lines 19 19 [string map {1.2000000000e+00 nan} [lindex $lines 19]]]]
    dict for {name text} $texts {
        set channel [open [file join $folder $name.dat] w]
        puts $channel [join $text \n]
        close $channel
    }
    return $folder
}

test loadstep-file {a record as wrdata writes it, with two time columns} -body {
    set folder [loadstep_test::files]
    set figures [loadstep::measure [loadstep::read [file join $folder good.dat]]]
    list [format %.3f [dict get $figures undershoot_mv]] [format %.3f [dict get $figures overshoot_mv]]
} -result {30.000 20.000}

foreach {name pattern} {
    garbled   {line 4 of the load-step file * holds 3 values for 4 columns}
    noheader  {the load-step file * does not start with a header naming time}
    nan       {line 20 of * holds 'nan', which is not a number}
    missing   {no load-step file *missing.dat}
} {
    test loadstep-file-$name "load-step file $name.dat fails" -body {
        loadstep::read [file join [loadstep_test::files] $name.dat]
    } -returnCodes error -match glob -result $pattern
}

test loadstep-command {the script prints both figures, and exits non-zero on a bad file} -body {
    set folder [loadstep_test::files]
    set script [file join $root benches loadstep.tcl]
    set text [exec tclsh $script [file join $folder good.dat]]
    list [regexp -line {^undershoot_mv = 30(\.0*)?$} $text] [regexp -line {^overshoot_mv = 20(\.0*)?$} $text] \
        [catch {exec tclsh $script [file join $folder garbled.dat]}]
} -result {1 1 1}
