# ------------------------------------------------------------------------------
# loadstep.tcl  undershoot and overshoot of VOUT on a load step
# ------------------------------------------------------------------------------
# Usage: tclsh benches/loadstep.tcl [FILE]
# Run by signoff as the post of the loadstep deck, with SIGNOFF_DIR set. FILE
# defaults to $SIGNOFF_DIR/loadstep.dat, written with set wr_vecnames by
# "wrdata loadstep.dat v(vout) i(vload)".

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval loadstep {
    # Load currents of the step, in A
    variable light 1e-4
    variable heavy 1e-2

    # A load within this fraction of the step from a level stands at it
    variable near 0.001

    # VOUT over this time before each step, in s, is the level before it
    variable window 2e-6

    # The level is settled when VOUT spans less than this, in V, over the window
    variable settle 0.5e-3

    # Two times closer than this, in s, are the same
    variable slack 1e-12

    # Samples a record and a level window must hold
    variable least 100
    variable least_level 10
}

# ==============================================================================
# Record
# ==============================================================================

# Time, VOUT and the load current as wrdata writes them with a header
proc loadstep::read {path} {
    variable least
    set columns [bench::columns $path "load-step file" time {v(vout) i(vload)} $least]
    foreach time [dict get $columns time] vout [dict get $columns v(vout)] load [dict get $columns i(vload)] {
        if {![bench::finite $time] || ![bench::finite $vout] || ![bench::finite $load]} {
            error [format "%s holds VOUT %s V and a load of %s A at %.6g s, which are not all finite" \
                $path $vout $load $time]
        }
    }
    return [dict create time [dict get $columns time] vout [dict get $columns v(vout)] load [dict get $columns i(vload)]]
}

# ==============================================================================
# Steps
# ==============================================================================

# Start of the load's step from one level towards the other, at or after a
# time: the last sample at the first level before the load, having stood at
# it, passes midway. Fails when the load never does.
proc loadstep::step {record from to after} {
    variable near
    set middle [expr {($from + $to) / 2.0}]
    set band [expr {$near * abs($to - $from)}]
    set start ""
    foreach time [dict get $record time] load [dict get $record load] {
        if {$time < $after} continue
        if {abs($load - $from) <= $band} {
            set start $time
        }
        if {$start ne "" && ($to - $from) * ($load - $middle) > 0} {
            return $start
        }
    }
    error [format "the load never steps from %.6g to %.6g mA after %.6g us" \
        [expr {1e3 * $from}] [expr {1e3 * $to}] [expr {1e6 * $after}]]
}

# Mean of VOUT over the window before a time; fails when the window is short
# of samples or VOUT spans more than settle in it
proc loadstep::level {record before} {
    variable window
    variable settle
    variable slack
    variable least_level
    lassign [bench::window $record $before $window $slack $least_level \
        [format "%.6g us" [expr {1e6 * $before}]]] mean spread
    if {$spread > $settle} {
        error [format "VOUT spans %.6g mV in the %.6g us before %.6g us, more than %.6g mV, so it has not settled" \
            [expr {1e3 * $spread}] [expr {1e6 * $window}] [expr {1e6 * $before}] [expr {1e3 * $settle}]]
    }
    return $mean
}

# Largest fall below and rise above a level between two times, each {depth time}
proc loadstep::extremes {record level from until} {
    set fall [list 0.0 $from]
    set rise [list 0.0 $from]
    foreach time [dict get $record time] value [dict get $record vout] {
        if {$time < $from || $time >= $until} continue
        if {$level - $value > [lindex $fall 0]} {
            set fall [list [expr {$level - $value}] $time]
        }
        if {$value - $level > [lindex $rise 0]} {
            set rise [list [expr {$value - $level}] $time]
        }
    }
    return [list $fall $rise]
}

# ==============================================================================
# Measure
# ==============================================================================

# The undershoot is the level before the rising step less VOUT's least value
# until the falling step; the overshoot is VOUT's greatest value after the
# falling step less the level before it. A step whose VOUT moves more the
# wrong way than the right way is refused.
proc loadstep::measure {record} {
    variable light
    variable heavy
    set up [step $record $light $heavy [lindex [dict get $record time] 0]]
    set down [step $record $heavy $light $up]
    set end [expr {[lindex [dict get $record time] end] + 1.0}]

    set before_up [level $record $up]
    set before_down [level $record $down]
    lassign [extremes $record $before_up $up $down] under wrong_up
    lassign [extremes $record $before_down $down $end] wrong_down over
    if {[lindex $wrong_up 0] > [lindex $under 0]} {
        error [format "VOUT rises %.6g mV and falls %.6g mV after the load steps up, so the sense is swapped" \
            [expr {1e3 * [lindex $wrong_up 0]}] [expr {1e3 * [lindex $under 0]}]]
    }
    if {[lindex $wrong_down 0] > [lindex $over 0]} {
        error [format "VOUT falls %.6g mV and rises %.6g mV after the load steps down, so the sense is swapped" \
            [expr {1e3 * [lindex $wrong_down 0]}] [expr {1e3 * [lindex $over 0]}]]
    }

    set figures [dict create \
        undershoot_mv    [expr {1e3 * [lindex $under 0]}] \
        overshoot_mv     [expr {1e3 * [lindex $over 0]}] \
        undershoot_ns    [expr {1e9 * ([lindex $under 1] - $up)}] \
        overshoot_ns     [expr {1e9 * ([lindex $over 1] - $down)}] \
        level_light_v    $before_up \
        level_heavy_v    $before_down]
    dict for {name value} $figures {
        if {![bench::finite $value]} {
            error "$name is $value, which is not finite"
        }
    }
    return $figures
}

if {[bench::invoked]} {
    bench::main loadstep {loadstep::measure [loadstep::read [bench::path $argv "tclsh benches/loadstep.tcl \[FILE\]" loadstep.dat]]}
}
