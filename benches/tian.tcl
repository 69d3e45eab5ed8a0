# ------------------------------------------------------------------------------
# tian.tcl  phase and gain margins of the Tian loop gain
# ------------------------------------------------------------------------------
# Usage: tclsh benches/tian.tcl [FILE]
# Run by signoff as the post of the tian deck, with SIGNOFF_DIR set. FILE
# defaults to $SIGNOFF_DIR/tian.dat, written by "wrdata tian.dat loopgain".

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval tian {
    # Points a sweep must hold
    variable least 10

    # Largest phase step between two points, in deg. Linear interpolation
    # across a sharp resonance misreads the margins by degrees at coarser
    # steps (5.6 deg at 48 deg a step in the suite's peaked loop, under 0.2
    # deg at 15), so a coarser sweep is refused rather than measured.
    variable step 15.0

    # Largest rise of the phase across a peak of |T|, in deg. Poles in the
    # left half-plane make the phase fall through a peak, while a pair in the
    # right half-plane makes it rise by up to 180 deg, and the margins of such
    # a loop do not tell whether it is stable.
    variable rise 90.0
}

# ==============================================================================
# Loop gain file
# ==============================================================================

# One point a line: frequency, real and imaginary part of T, as wrdata writes
# one complex vector. Returns a dict of the three columns.
proc tian::read {path} {
    variable least
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach row [bench::rows $path "loop gain file" 3 "frequency, real and imaginary" $least] {
        lassign $row line frequency real imaginary
        if {$frequency <= 0} {
            error "line $line of $path has frequency $frequency, which is not positive"
        }
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "the frequency does not rise at line $line of $path ($frequency Hz after [lindex $frequencies end] Hz)"
        }
        lappend frequencies $frequency
        lappend reals $real
        lappend imaginaries $imaginary
    }
    return [dict create frequency $frequencies real $reals imaginary $imaginaries]
}

# ==============================================================================
# Crossings
# ==============================================================================

# Gain in dB and phase in deg, unwrapped from the lowest frequency
proc tian::bode {sweep} {
    variable step
    set gains {}
    set phases {}
    set previous ""
    foreach frequency [dict get $sweep frequency] real [dict get $sweep real] \
            imaginary [dict get $sweep imaginary] {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "the loop gain is zero at $frequency Hz"
        }
        lappend gains [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous eq ""} {
            if {$real <= 0} {
                error [format "the loop gain at %.6g Hz is %.6g%+.6gj, not of positive real part,\
                    so the loop is not negative feedback there" $frequency $real $imaginary]
            }
        } else {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
            if {abs($phase - $previous) > $step} {
                error [format "the phase steps by %.1f deg between %.6g and %.6g Hz, more than %.0f deg,\
                    so the sweep is too coarse" [expr {$phase - $previous}] $last $frequency $step]
            }
        }
        lappend phases $phase
        set previous $phase
        set last $frequency
    }
    return [list $gains $phases]
}

# Fraction of the way from a to b at which a line through them meets level
proc tian::fraction {a b level} {
    expr {($level - $a) / ($b - $a)}
}

# Point at fraction t between two sweep points, in log frequency
proc tian::between {low high t} {
    expr {10.0 ** (log10($low) + $t * (log10($high) - log10($low)))}
}

# Every 0 dB crossing of |T| (unity) and every crossing of the unwrapped
# phase through -180 + k 360 (axis), interpolated in log frequency. Each
# unity crossing is {frequency phase direction}, each axis crossing
# {frequency gain phase}.
proc tian::crossings {sweep} {
    lassign [bode $sweep] gains phases
    set frequencies [dict get $sweep frequency]
    set unity {}
    set axis {}
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set low  [lindex $frequencies $i]
        set high [lindex $frequencies $i+1]
        set g0 [lindex $gains $i]
        set g1 [lindex $gains $i+1]
        set p0 [lindex $phases $i]
        set p1 [lindex $phases $i+1]

        # 0 dB
        if {($g0 >= 0) != ($g1 >= 0)} {
            set t [fraction $g0 $g1 0.0]
            lappend unity [list [between $low $high $t] [expr {$p0 + $t * ($p1 - $p0)}] \
                [expr {$g1 < 0 ? "down" : "up"}]]
        }

        # -180 + k 360
        set first [expr {int(ceil((min($p0, $p1) + 180.0) / 360.0))}]
        set final [expr {int(floor((max($p0, $p1) + 180.0) / 360.0))}]
        for {set k $first} {$k <= $final} {incr k} {
            set level [expr {-180.0 + 360.0 * $k}]
            if {($p0 > $level) == ($p1 > $level)} continue
            set t [fraction $p0 $p1 $level]
            lappend axis [list [between $low $high $t] [expr {$g0 + $t * ($g1 - $g0)}] $level]
        }
    }
    return [dict create unity $unity axis $axis gains $gains phases $phases]
}

# ==============================================================================
# Peaks
# ==============================================================================

# Every local maximum of |T| as {frequency gain rise}. A peak reaches from
# the nearest local minimum of |T| below its frequency, or the start of the
# sweep, to the nearest one above, or the end of the sweep. Its rise is the
# highest unwrapped phase from the maximum to the end of the peak less the
# lowest from the start of the peak to the maximum, so a phase that only
# falls through the peak gives a rise of zero.
proc tian::peaks {frequencies gains phases} {
    # Turning points of |T|, each {index max|min}
    set turns {}
    set direction 0
    for {set i 0} {$i < [llength $gains] - 1} {incr i} {
        set change [expr {[lindex $gains $i+1] - [lindex $gains $i]}]
        if {$change == 0} continue
        set now [expr {$change > 0 ? 1 : -1}]
        if {$direction && $now != $direction} {
            lappend turns [list $i [expr {$direction > 0 ? "max" : "min"}]]
        }
        set direction $now
    }

    # Rise across each maximum
    set found {}
    set count [llength $turns]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $turns $k] top kind
        if {$kind ne "max"} continue
        set start [expr {$k > 0 ? [lindex $turns $k-1 0] : 0}]
        set end [expr {$k < $count - 1 ? [lindex $turns $k+1 0] : [llength $gains] - 1}]
        set low  [tcl::mathfunc::min {*}[lrange $phases $start $top]]
        set high [tcl::mathfunc::max {*}[lrange $phases $top $end]]
        lappend found [list [lindex $frequencies $top] [lindex $gains $top] [expr {$high - $low}]]
    }
    return $found
}

# ==============================================================================
# Margins
# ==============================================================================

# Least phase margin over every 0 dB crossing, least gain margin over every
# -180 deg crossing
proc tian::margins {sweep} {
    variable rise
    set found [crossings $sweep]
    set frequencies [dict get $sweep frequency]
    set top [lindex [dict get $found gains] end]
    if {$top >= 0} {
        error [format "|T| is %.3g dB at the highest frequency, %.6g Hz, so the sweep ends before\
            the loop gain falls below 0 dB" $top [lindex $frequencies end]]
    }
    set unity [dict get $found unity]
    if {![llength $unity]} {
        error [format "|T| never crosses 0 dB between %.6g and %.6g Hz (at most %.3g dB)" \
            [lindex $frequencies 0] [lindex $frequencies end] \
            [tcl::mathfunc::max {*}[dict get $found gains]]]
    }

    # Phase rising through a peak
    foreach peak [peaks $frequencies [dict get $found gains] [dict get $found phases]] {
        lassign $peak frequency gain climb
        if {$climb > $rise} {
            error [format "the phase rises by %.1f deg across the peak of |T| at %.6g Hz (%.3g dB), more than\
                %.0f deg, so the loop has poles in the right half-plane and its margins do not tell whether it\
                is stable" $climb $frequency $gain $rise]
        }
    }

    set margin ""
    foreach crossing $unity {
        set value [expr {180.0 + [lindex $crossing 1]}]
        if {$margin eq "" || $value < $margin} {
            set margin $value
        }
    }

    set axis [dict get $found axis]
    if {[llength $axis]} {
        set gain ""
        foreach crossing $axis {
            set value [expr {-[lindex $crossing 1]}]
            if {$gain eq "" || $value < $gain} {
                set gain $value
            }
        }
        set bound 0
    } else {
        set gain [expr {-$top}]
        set bound 1
    }

    return [dict create \
        pm_deg      $margin \
        ugf_hz      [lindex $unity 0 0] \
        ugf_last_hz [lindex $unity end 0] \
        crossings   [llength $unity] \
        gm_db       $gain \
        gm_bound    $bound]
}

if {[bench::invoked]} {
    bench::main tian {tian::margins [tian::read [bench::path $argv "tclsh benches/tian.tcl \[FILE\]" tian.dat]]}
}
