# ------------------------------------------------------------------------------
# rings.tcl  kick records from damped sinusoids
# ------------------------------------------------------------------------------
# A wrdata file has no comment line, so the kick suite writes each case from
# these procs into its own test folder instead of keeping generated files.

namespace eval rings {
    variable pi [expr {acos(-1)}]

    # Timing of benches/kick.spice, VOUT's level and dip at the release, and
    # a ring at frequency whose peaks fall by ratio a cycle
    variable defaults {
        level      1.2
        begin      0.0
        start      0.5e-6
        release    0.52e-6
        step       5e-9
        stop       5.5e-6
        dip        -5e-3
        frequency  10e6
        ratio      0.3
        amplitudes {}
        tau        0.0
        delay      0.0
        wiggle     0.0
        drift      0.0
        ringing    0.0
    }
}

# ==============================================================================
# Deviation
# ==============================================================================

# VOUT less its level at time. After the release (and delay, during which
# the deviation is wiggle) the ring is a cosine whose amplitude is held over
# each half cycle and steps at its zero crossings, so that peak n lies
# exactly on release + n / (2 frequency) at dip times ratio^(n/2), or times
# the nth of amplitudes where they are given (0 past their end). A frequency
# of 0 gives an exponential recovery with time constant tau instead. Before
# the kick, VOUT drifts by drift in V/s about the middle of the level window
# (0.125 us before the kick), so that the drift leaves the level in place,
# and carries a ring of amplitude ringing at frequency.
proc rings::deviation {shape time} {
    variable pi
    dict with shape {}
    if {$time < $start} {
        return [expr {$drift * ($time - $start + 0.125e-6) + $ringing * sin(2.0 * $pi * $frequency * $time)}]
    }
    if {$time < $release} {
        return [expr {$dip * ($time - $start) / ($release - $start)}]
    }
    set after [expr {$time - $release - $delay}]
    if {$after < 0} {
        return $wiggle
    }
    if {$frequency == 0} {
        return [expr {$dip * exp(-$after / $tau)}]
    }
    set half [expr {0.5 / $frequency}]
    set n [expr {int(round($after / $half))}]
    if {[llength $amplitudes]} {
        set amplitude [expr {$n < [llength $amplitudes] ? [lindex $amplitudes $n] : 0.0}]
    } else {
        set amplitude [expr {$ratio ** (0.5 * $n)}]
    }
    return [expr {$dip * $amplitude * cos($pi * $after / $half)}]
}

# ==============================================================================
# Record
# ==============================================================================

# wrdata text with the header that set wr_vecnames writes, for a shape given
# as changes to the defaults
proc rings::record {args} {
    variable defaults
    set shape [dict merge $defaults $args]
    set step [dict get $shape step]
    set first [expr {int(round([dict get $shape begin] / $step))}]
    set last [expr {int(round([dict get $shape stop] / $step))}]
    set lines [list [format " %-16s %-16s" time v(vout)]]
    for {set i $first} {$i <= $last} {incr i} {
        set time [expr {$i * $step}]
        set value [expr {[dict get $shape level] + [deviation $shape $time]}]
        lappend lines [format " %.10e  %.10e " $time $value]
    }
    return "[join $lines \n]\n"
}
