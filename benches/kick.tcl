# ------------------------------------------------------------------------------
# kick.tcl  decay of VOUT's ring after a load kick
# ------------------------------------------------------------------------------
# Usage: tclsh benches/kick.tcl [FILE]
# Run by signoff as the post of the kick deck, with SIGNOFF_DIR set. FILE
# defaults to $SIGNOFF_DIR/kick.dat, written with set wr_vecnames by
# "wrdata kick.dat v(vout)".

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval kick {
    # Start and release of the kick, in s, as benches/kick.spice places them
    variable start   0.5e-6
    variable release 0.52e-6

    # VOUT over this time before the kick, in s, is the level
    variable window 0.25e-6

    # Time after the start of the kick, in s, that a record must cover
    variable span 5e-6

    # Two times closer than this, in s, are the same
    variable slack 1e-12

    # A deviation below this, in V, is numerical noise and starts no peak
    variable floor 20e-6

    # Least first peak, in V, that counts as a kick seen
    variable least_kick 0.5e-3

    # A swing smaller than this fraction of the first peak is a wiggle, not a
    # peak. It lies ten times below the row's limit of 0.5, so a third peak
    # that bears on the row is never dropped.
    variable fraction 0.05

    # VOUT must lie within the band of the level over this last part of the
    # record, in s, to count as settled
    variable tail 0.5e-6

    # Samples a record and its level window must hold
    variable least 100
    variable least_level 10
}

# ==============================================================================
# Record
# ==============================================================================

# Time and VOUT, as wrdata writes them with a header. Returns a dict of the
# two lists.
proc kick::read {path} {
    variable least
    set columns [bench::columns $path "kick file" time {v(vout)} $least]
    set times [dict get $columns time]
    set values [dict get $columns v(vout)]
    foreach time $times value $values {
        if {![bench::finite $time] || ![bench::finite $value]} {
            error [format "%s holds VOUT %s V at %.6g s, which is not finite" $path $value $time]
        }
    }
    return [dict create time $times vout $values]
}

# ==============================================================================
# Peaks
# ==============================================================================

# Mean and spread (largest less least) of VOUT over the window before the kick
proc kick::level {record} {
    variable start
    variable window
    variable slack
    variable least_level
    return [bench::window $record $start $window $slack $least_level "the kick"]
}

# Lobes of the deviation from level after the release, each {time extreme}.
# The first lobe opens where the deviation first passes the floor; a lobe
# closes where the deviation passes the band on the other side, the band
# being the larger of the floor and fraction of the first lobe's extreme.
# The last lobe is still open at the end of the record.
proc kick::lobes {record level} {
    variable release
    variable slack
    variable floor
    variable fraction
    set lobes {}
    set sign 0
    foreach time [dict get $record time] value [dict get $record vout] {
        if {$time < $release - $slack} continue
        set deviation [expr {$value - $level}]
        if {!$sign} {
            if {abs($deviation) > $floor} {
                set sign [expr {$deviation > 0 ? 1 : -1}]
                set extreme $deviation
                set at $time
            }
            continue
        }
        set first [expr {[llength $lobes] ? [lindex $lobes 0 1] : $extreme}]
        set band [expr {max($floor, $fraction * abs($first))}]
        if {$sign * $deviation > $sign * $extreme} {
            set extreme $deviation
            set at $time
        } elseif {$sign * $deviation < -$band} {
            lappend lobes [list $at $extreme]
            set sign [expr {-$sign}]
            set extreme $deviation
            set at $time
        }
    }
    if {$sign} {
        lappend lobes [list $at $extreme]
    }
    return $lobes
}

# ==============================================================================
# Decay
# ==============================================================================

# decay_ratio is |third peak| / |first peak|, where the first peak is
# normally the dip at the release. Every lobe is a peak but the last, which
# counts only once VOUT has settled (or when it is the first), as its
# extreme may still be growing. With fewer than three peaks on a settled
# VOUT (a well-damped loop), decay_ratio is instead the largest deviation
# over the tail of the record over the first peak, which lies below
# fraction. free_ratio is |fourth peak| / |second peak|, a cycle of the
# ring after the dip that the kick forces.
proc kick::measure {record} {
    variable start
    variable window
    variable span
    variable slack
    variable floor
    variable least_kick
    variable fraction
    variable tail

    # Cover
    set times [dict get $record time]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$first > $start - $window + $slack} {
        error [format "the record starts at %.6g us, after the level window (%.6g us)" \
            [expr {1e6 * $first}] [expr {1e6 * ($start - $window)}]]
    }
    if {$last < $start + $span - $slack} {
        error [format "the record ends at %.6g us, before %.6g us" [expr {1e6 * $last}] \
            [expr {1e6 * ($start + $span)}]]
    }

    # Level and first peak
    lassign [level $record] level spread
    set lobes [lobes $record $level]
    if {![llength $lobes]} {
        error [format "VOUT never moves more than %.6g mV from its level of %.6g V after the kick,\
            so no kick is seen" [expr {1e3 * $floor}] $level]
    }
    lassign [lindex $lobes 0] first_at first_peak
    if {abs($first_peak) < $least_kick} {
        error [format "the first peak after the kick lies %.6g mV from the level, less than %.6g mV,\
            so no kick is seen" [expr {1e3 * abs($first_peak)}] [expr {1e3 * $least_kick}]]
    }
    set band [expr {max($floor, $fraction * abs($first_peak))}]
    if {$spread > $band} {
        error [format "VOUT spans %.6g mV in the %.6g us before the kick, more than the band of %.6g mV,\
            so its level is not settled" [expr {1e3 * $spread}] [expr {1e6 * $window}] [expr {1e3 * $band}]]
    }

    # Residue over the tail
    set residue 0.0
    foreach time $times value [dict get $record vout] {
        if {$time >= $last - $tail - $slack} {
            set residue [expr {max($residue, abs($value - $level))}]
        }
    }
    set settled [expr {$residue <= $band}]
    if {$settled || [llength $lobes] == 1} {
        set peaks $lobes
    } else {
        set peaks [lrange $lobes 0 end-1]
    }

    # Ratio
    if {[llength $peaks] >= 3} {
        lassign [lindex $peaks 2] third_at third_peak
        set ratio [expr {abs($third_peak) / abs($first_peak)}]
    } elseif {$settled} {
        set ratio [expr {$residue / abs($first_peak)}]
    } else {
        error [format "fewer than three peaks (%d) after the kick, and VOUT has not settled: it lies up to\
            %.6g mV from its level over the last %.6g us, more than the band of %.6g mV" [llength $peaks] \
            [expr {1e3 * $residue}] [expr {1e6 * $tail}] [expr {1e3 * $band}]]
    }

    set figures [dict create \
        decay_ratio   $ratio \
        peaks         [llength $peaks] \
        first_peak_mv [expr {1e3 * $first_peak}] \
        first_peak_ns [expr {1e9 * ($first_at - $start)}]]
    if {[llength $peaks] >= 3} {
        dict set figures third_peak_mv [expr {1e3 * $third_peak}]
        dict set figures third_peak_ns [expr {1e9 * ($third_at - $start)}]
        dict set figures ring_mhz      [expr {1e-6 / ($third_at - $first_at)}]
    }
    if {[llength $peaks] >= 4} {
        dict set figures free_ratio [expr {abs([lindex $peaks 3 1]) / abs([lindex $peaks 1 1])}]
    }

    dict for {name value} $figures {
        if {![bench::finite $value]} {
            error "$name is $value, which is not finite"
        }
    }
    return $figures
}

if {[bench::invoked]} {
    bench::main kick {kick::measure [kick::read [bench::path $argv "tclsh benches/kick.tcl \[FILE\]" kick.dat]]}
}
