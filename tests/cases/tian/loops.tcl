# ------------------------------------------------------------------------------
# loops.tcl  analytic loop gains written as wrdata files
# ------------------------------------------------------------------------------
# A wrdata file has no comment line, so the tian suite writes each case from
# these procs into its own test folder instead of keeping generated files.

namespace eval loops {
    variable pi [expr {acos(-1)}]
}

# ==============================================================================
# Analytic loop gains
# ==============================================================================

# A loop is a dict of gain (T at DC), poles (Hz), resonances, each
# {frequency zero_damping pole_damping}: a zero pair over a pole pair at the
# same frequency, whose peak is zero_damping / pole_damping, and pairs, each
# {frequency damping}: a pole pair alone, in the right half-plane when the
# damping is negative.
# Returns |T| in dB and the continuous phase in deg at frequency.
proc loops::bode {loop frequency} {
    variable pi
    set magnitude [dict get $loop gain]
    set phase 0.0
    foreach pole [dict get $loop poles] {
        set ratio [expr {$frequency / $pole}]
        set magnitude [expr {$magnitude / hypot(1.0, $ratio)}]
        set phase [expr {$phase - atan($ratio)}]
    }
    if {[dict exists $loop resonances]} {
        foreach resonance [dict get $loop resonances] {
            lassign $resonance centre zero pole
            set u [expr {$frequency / $centre}]
            set real [expr {1.0 - $u * $u}]
            set magnitude [expr {$magnitude * hypot($real, 2.0 * $zero * $u) / hypot($real, 2.0 * $pole * $u)}]
            set phase [expr {$phase + atan2(2.0 * $zero * $u, $real) - atan2(2.0 * $pole * $u, $real)}]
        }
    }
    if {[dict exists $loop pairs]} {
        foreach pair [dict get $loop pairs] {
            lassign $pair centre damping
            set u [expr {$frequency / $centre}]
            set real [expr {1.0 - $u * $u}]
            set magnitude [expr {$magnitude / hypot($real, 2.0 * $damping * $u)}]
            set phase [expr {$phase - atan2(2.0 * $damping * $u, $real)}]
        }
    }
    return [list [expr {20.0 * log10($magnitude)}] [expr {$phase * 180.0 / $pi}]]
}

# Frequencies from start to stop, perdecade points a decade
proc loops::frequencies {start stop perdecade} {
    set count [expr {int(round(log10($stop / double($start)) * $perdecade))}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * 10.0 ** (double($i) / $perdecade)}]
    }
    return $frequencies
}

# One line of wrdata from gain in dB and phase in deg
proc loops::line {frequency gain phase} {
    variable pi
    set magnitude [expr {10.0 ** ($gain / 20.0)}]
    set angle [expr {$phase * $pi / 180.0}]
    format " %.8e  %.8e  %.8e " $frequency [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# wrdata text of an analytic loop
proc loops::sweep {loop start stop perdecade} {
    set lines {}
    foreach frequency [frequencies $start $stop $perdecade] {
        lappend lines [line $frequency {*}[bode $loop $frequency]]
    }
    return "[join $lines \n]\n"
}

# wrdata text of a loop whose gain in dB and phase in deg are straight lines
# in log frequency between corners, each {frequency gain phase}
proc loops::corners {corners perdecade} {
    set start [lindex $corners 0 0]
    set stop  [lindex $corners end 0]
    set lines {}
    foreach frequency [frequencies $start $stop $perdecade] {
        set i 0
        while {$i < [llength $corners] - 2 && $frequency > [lindex $corners $i+1 0]} {
            incr i
        }
        lassign [lindex $corners $i] f0 g0 p0
        lassign [lindex $corners $i+1] f1 g1 p1
        set t [expr {(log10($frequency) - log10($f0)) / (log10($f1) - log10($f0))}]
        lappend lines [line $frequency [expr {$g0 + $t * ($g1 - $g0)}] [expr {$p0 + $t * ($p1 - $p0)}]]
    }
    return "[join $lines \n]\n"
}

# ==============================================================================
# Analytic margins
# ==============================================================================

# Bisection in log frequency for the root of the named quantity minus level
proc loops::root {loop index level low high} {
    set a [expr {[lindex [bode $loop $low] $index] - $level}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set m [expr {[lindex [bode $loop $middle] $index] - $level}]
        if {($m >= 0) == ($a >= 0)} {
            set low $middle
            set a $m
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Every 0 dB crossing as {frequency margin} and every -180 deg crossing as
# {frequency gain_margin}, from a scan at 2000 points a decade refined by
# bisection
proc loops::margins {loop start stop} {
    set unity {}
    set axis {}
    set previous ""
    foreach frequency [frequencies $start $stop 2000] {
        lassign [bode $loop $frequency] gain phase
        if {$previous ne ""} {
            lassign $previous low lowgain lowphase
            if {($lowgain >= 0) != ($gain >= 0)} {
                set crossing [root $loop 0 0.0 $low $frequency]
                lappend unity [list $crossing [expr {180.0 + [lindex [bode $loop $crossing] 1]}]]
            }
            if {($lowphase > -180.0) != ($phase > -180.0)} {
                set crossing [root $loop 1 -180.0 $low $frequency]
                lappend axis [list $crossing [expr {-[lindex [bode $loop $crossing] 0]}]]
            }
        }
        set previous [list $frequency $gain $phase]
    }
    return [dict create unity $unity axis $axis]
}

# Every local maximum of |T| as {frequency gain rise}, from a scan at 2000
# points a decade, with the rise taken as the tian post defines it: the
# highest phase from the maximum to the next local minimum of |T| less the
# lowest from the last local minimum to the maximum
proc loops::rises {loop start stop} {
    set points [lmap frequency [frequencies $start $stop 2000] {list $frequency {*}[bode $loop $frequency]}]
    set bounds [list 0]
    set kinds {}
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i-1] -> before
        lassign [lindex $points $i] -> gain
        lassign [lindex $points $i+1] -> after
        if {$gain > $before && $gain >= $after} {
            lappend bounds $i
            lappend kinds max
        } elseif {$gain < $before && $gain <= $after} {
            lappend bounds $i
            lappend kinds min
        }
    }
    lappend bounds [expr {[llength $points] - 1}]
    set found {}
    for {set k 1} {$k < [llength $bounds] - 1} {incr k} {
        if {[lindex $kinds $k-1] ne "max"} continue
        set top [lindex $bounds $k]
        set low  [tcl::mathfunc::min {*}[lmap point [lrange $points [lindex $bounds $k-1] $top] {lindex $point 2}]]
        set high [tcl::mathfunc::max {*}[lmap point [lrange $points $top [lindex $bounds $k+1]] {lindex $point 2}]]
        lappend found [list {*}[lrange [lindex $points $top] 0 1] [expr {$high - $low}]]
    }
    return $found
}
