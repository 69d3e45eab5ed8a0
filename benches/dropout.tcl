# ------------------------------------------------------------------------------
# dropout.tcl  dropout voltage from the VIN sweep at 10 mA
# ------------------------------------------------------------------------------
# Usage: tclsh benches/dropout.tcl [FILE]
# Run by signoff as the post of the dropout deck, with SIGNOFF_DIR set. FILE
# defaults to $SIGNOFF_DIR/dropout.dat, written by "wrdata dropout.dat v(vout)".

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval dropout {
    # VIN of the reference point, in V
    variable reference 1.8

    # Two VIN values closer than this, in V, are the same point
    variable match 1e-6

    # Fall of VOUT that defines dropout, as a fraction of VOUT at the reference
    variable fall 0.01

    # Points a sweep must hold
    variable least 3
}

# ==============================================================================
# Sweep file
# ==============================================================================

# One point a line: VIN and VOUT, as wrdata writes v(vout) over the ramp with
# VIN as the scale. Returns the points as {vin vout} pairs, sorted by VIN.
proc dropout::read {path} {
    variable match
    variable least
    set points {}
    foreach row [bench::rows $path "sweep file" 2 "VIN and VOUT" $least] {
        lappend points [lrange $row 1 2]
    }

    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        set low  [lindex $points $i-1 0]
        set high [lindex $points $i 0]
        if {$high - $low < $match} {
            error [format "VIN %.9g V appears twice in %s" $high $path]
        }
    }
    return $points
}

# ==============================================================================
# Dropout
# ==============================================================================

# VOUT at the reference point, then the first point below it at which VOUT
# has fallen by the fraction fall. Returns vout_ref in V and dropout_mv.
proc dropout::measure {points} {
    variable reference
    variable match
    variable fall

    set index ""
    for {set i 0} {$i < [llength $points]} {incr i} {
        if {abs([lindex $points $i 0] - $reference) <= $match} {
            set index $i
            break
        }
    }
    if {$index eq ""} {
        error [format "the sweep (VIN %.6g to %.6g V) has no point at VIN = %.6g V" \
            [lindex $points 0 0] [lindex $points end 0] $reference]
    }
    set vref [lindex $points $index 1]
    if {$vref <= 0} {
        error [format "VOUT is %.6g V at VIN = %.6g V, not positive" $vref $reference]
    }
    set level [expr {(1.0 - $fall) * $vref}]

    # Walk down from the reference
    for {set i [expr {$index - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $points $i] vin vout
        if {$vout > $level} continue
        lassign [lindex $points $i+1] above_vin above_vout
        set vin [expr {$above_vin + ($level - $above_vout) * ($vin - $above_vin) / ($vout - $above_vout)}]
        return [list vout_ref $vref dropout_mv [expr {1000.0 * ($vin - $level)}]]
    }
    error [format "VOUT never falls %.3g %% below %.6g V (VOUT at %.6g V) down to VIN = %.6g V" \
        [expr {100.0 * $fall}] $vref $reference [lindex $points 0 0]]
}

if {[bench::invoked]} {
    bench::main dropout {dropout::measure [dropout::read [bench::path $argv "tclsh benches/dropout.tcl \[FILE\]" dropout.dat]]}
}
