# ------------------------------------------------------------------------------
# kick.test  decay of VOUT's ring after a load kick
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches kick.tcl]
source [file join $root tests cases kick rings.tcl]

namespace eval kick_test {
    variable bench [file join $::root benches kick.tcl]
}

proc kick_test::write {name text} {
    set path [file join $::fukumag::output $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Figures of a record shaped by changes to the defaults of rings::record
proc kick_test::measure {args} {
    kick::measure [kick::read [write kick.dat [rings::record {*}$args]]]
}

# A figure rounded to digits significant digits
proc kick_test::figure {figures name {digits 6}} {
    format %.${digits}g [dict get $figures $name]
}

# The text with VOUT at the sample of time set to value
proc kick_test::replace {text time value} {
    set lines [split $text \n]
    for {set i 1} {$i < [llength $lines]} {incr i} {
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[llength $fields] == 2 && abs([lindex $fields 0] - $time) < 1e-12} {
            return [join [lreplace $lines $i $i [format " %.10e  %.10e " $time $value]] \n]
        }
    }
    error "no sample at $time s"
}

# The bench as signoff runs it: exit status, stdout and stderr
proc kick_test::run {arguments {environment {}}} {
    variable bench
    set output [file join $::fukumag::output stdout.txt]
    set errors [file join $::fukumag::output stderr.txt]
    set status [catch {exec env {*}$environment tclsh $bench {*}$arguments >$output 2>$errors}]
    set texts {}
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    return [list $status {*}$texts]
}

# ==============================================================================
# Record
# ==============================================================================

test kick-read-good {a record as the deck writes it: 1101 samples from 0 to 5.5 us} -body {
    set record [kick::read [kick_test::write kick.dat [rings::record]]]
    list [llength [dict get $record time]] [format %.6g [lindex [dict get $record time] end]] \
        [format %.6g [lindex [dict get $record vout] 0]]
} -result {1101 5.5e-06 1.2}

test kick-read-missing {a missing file fails} -body {
    kick::read [file join $::fukumag::output absent.dat]
} -returnCodes error -match glob -result {no kick file */absent.dat}

test kick-read-empty {an empty file fails} -body {
    kick::read [kick_test::write kick.dat ""]
} -returnCodes error -match glob -result {the kick file */kick.dat does not start with a header naming time}

test kick-read-noheader {a record without the header of set wr_vecnames fails} -body {
    set lines [split [rings::record] \n]
    kick::read [kick_test::write kick.dat [join [lrange $lines 1 end] \n]]
} -returnCodes error -match glob -result {the kick file */kick.dat does not start with a header naming time}

test kick-read-othername {a header naming another vector fails} -body {
    set lines [split [rings::record] \n]
    kick::read [kick_test::write kick.dat [join [lreplace $lines 0 0 " time v(vsense)"] \n]]
} -returnCodes error -match glob -result {the kick file */kick.dat names v(vout) 0 times, not once}

foreach {name token pattern} {
    garbled  1.19#00000e+00  {line 5 of * holds '1.19#00000e+00', which is not a number}
    nan      nan             {line 5 of * holds 'nan', which is not a number}
    infinite 1e999           {* holds VOUT Inf V at 1.5e-08 s, which is not finite}
} {
    test kick-read-$name "a VOUT that is not a finite number ($name) fails" -body {
        set lines [split [rings::record] \n]
        set fields [regexp -all -inline {\S+} [lindex $lines 4]]
        kick::read [kick_test::write kick.dat [join [lreplace $lines 4 4 " [lindex $fields 0]  $token "] \n]]
    } -returnCodes error -match glob -result $pattern
}

test kick-read-truncated {a last line cut short fails} -body {
    set text [string trimright [rings::record]]
    kick::read [kick_test::write kick.dat [string range $text 0 end-18]]
} -returnCodes error -match glob -result {line 1102 of the kick file * holds 1 values for 2 columns}

test kick-read-falling {a time that falls fails} -body {
    set lines [split [rings::record] \n]
    set lines [lreplace $lines 10 11 [lindex $lines 11] [lindex $lines 10]]
    kick::read [kick_test::write kick.dat [join $lines \n]]
} -returnCodes error -match glob -result {time falls or stands still at line 12 of the kick file *}

test kick-read-short {99 samples fail} -body {
    set lines [split [rings::record] \n]
    kick::read [kick_test::write kick.dat [join [lrange $lines 0 99] \n]]
} -returnCodes error -match glob -result {the kick file * holds 99 samples, fewer than 100}

# ==============================================================================
# Rings
# ==============================================================================

test kick-measure-decaying {a ring falling to 0.3 a cycle: ratio 0.3, five peaks above 5 %} -body {
    set figures [kick_test::measure ratio 0.3]
    lmap name {decay_ratio peaks first_peak_mv first_peak_ns third_peak_mv third_peak_ns ring_mhz free_ratio} {
        kick_test::figure $figures $name
    }
} -result {0.3 5 -5 20 -1.5 120 10 0.3}

test kick-measure-limit {a ring falling to 0.5 a cycle at 20 MHz: ratio 0.5} -body {
    set figures [kick_test::measure ratio 0.5 frequency 20e6]
    list [kick_test::figure $figures decay_ratio] [kick_test::figure $figures ring_mhz]
} -result {0.5 20}

test kick-measure-slow {a ring falling to 0.3 a cycle at 1 MHz: ratio 0.3} -body {
    set figures [kick_test::measure ratio 0.3 frequency 1e6]
    list [kick_test::figure $figures decay_ratio] [kick_test::figure $figures ring_mhz] \
        [kick_test::figure $figures third_peak_ns]
} -result {0.3 1 1020}

test kick-measure-growing {a ring growing to 1.1 a cycle: ratio 1.1 is printed, and the row fails on it} -body {
    set figures [kick_test::measure ratio 1.1]
    list [kick_test::figure $figures decay_ratio] [kick_test::figure $figures free_ratio] \
        [expr {[dict get $figures peaks] > 90}]
} -result {1.1 1.1 1}

test kick-measure-steady {a steady ring: ratio 1} -body {
    set figures [kick_test::measure ratio 1.0]
    list [kick_test::figure $figures decay_ratio] [kick_test::figure $figures third_peak_mv]
} -result {1 -5}

test kick-measure-damped {an exponential recovery: one peak, and the ratio is the residue of the last 0.5 us} -body {
    set figures [kick_test::measure frequency 0 tau 0.5e-6]
    list [kick_test::figure $figures peaks] [kick_test::figure $figures decay_ratio 4] \
        [format %.4g [expr {exp(-4.48 / 0.5)}]] [dict exists $figures third_peak_mv] \
        [dict exists $figures ring_mhz]
} -result {1 0.0001284 0.0001284 0 0}

test kick-measure-twopeaks {a ring whose third peak is below 5 %: two peaks, and the ratio is the residue, 0} -body {
    set figures [kick_test::measure amplitudes {1 0.4 0.049}]
    list [kick_test::figure $figures peaks] [expr {[dict get $figures decay_ratio] < 1e-9}] \
        [dict exists $figures third_peak_mv]
} -result {2 1 0}

test kick-measure-threepeaks {a ring whose third peak is above 5 %: three peaks, ratio 0.051} -body {
    set figures [kick_test::measure amplitudes {1 0.4 0.051}]
    list [kick_test::figure $figures peaks] [kick_test::figure $figures decay_ratio] \
        [dict exists $figures free_ratio]
} -result {3 0.051 0}

# ==============================================================================
# Extremes
# ==============================================================================

test kick-measure-deepfirst {two points in the first lobe, the deeper first: the deeper is the peak} -body {
    set figures [kick_test::measure]
    list [kick_test::figure $figures first_peak_mv] [kick_test::figure $figures first_peak_ns]
} -result {-5 20}

test kick-measure-deeplater {two points in the first lobe, the deeper later: the deeper is the peak} -body {
    set text [kick_test::replace [rings::record] 0.525e-6 [expr {1.2 - 6e-3}]]
    set figures [kick::measure [kick::read [kick_test::write kick.dat $text]]]
    list [kick_test::figure $figures first_peak_mv] [kick_test::figure $figures first_peak_ns] \
        [kick_test::figure $figures decay_ratio]
} -result {-6 25 0.25}

test kick-measure-thirdlater {two points in the third lobe, the higher later: the higher is the third peak} -body {
    set text [kick_test::replace [rings::record] 0.625e-6 [expr {1.2 - 2e-3}]]
    set figures [kick::measure [kick::read [kick_test::write kick.dat $text]]]
    list [kick_test::figure $figures third_peak_mv] [kick_test::figure $figures third_peak_ns] \
        [kick_test::figure $figures decay_ratio]
} -result {-2 125 0.4}

# ==============================================================================
# Floors
# ==============================================================================

test kick-measure-nokick {a flat record: no kick seen} -body {
    kick_test::measure dip 0.0
} -returnCodes error -result {VOUT never moves more than 0.02 mV from its level of 1.2 V after the kick, so no kick is seen}

test kick-measure-small {a first peak of 0.49 mV: no kick seen} -body {
    kick_test::measure dip -0.49e-3
} -returnCodes error -result {the first peak after the kick lies 0.49 mV from the level, less than 0.5 mV, so no kick is seen}

test kick-measure-seen {a first peak of 0.51 mV: measured} -body {
    set figures [kick_test::measure dip -0.51e-3]
    list [kick_test::figure $figures first_peak_mv] [kick_test::figure $figures decay_ratio]
} -result {-0.51 0.3}

test kick-measure-belowfloor {a wiggle of 19 uV ahead of the dip is noise: the dip is the first peak} -body {
    set figures [kick_test::measure delay 10e-9 wiggle 19e-6]
    list [kick_test::figure $figures first_peak_mv] [kick_test::figure $figures first_peak_ns] \
        [kick_test::figure $figures decay_ratio]
} -result {-5 30 0.3}

test kick-measure-abovefloor {a wiggle of 21 uV ahead of the dip is the first peak, too small for a kick} -body {
    kick_test::measure delay 10e-9 wiggle 21e-6
} -returnCodes error -result {the first peak after the kick lies 0.021 mV from the level, less than 0.5 mV, so no kick is seen}

# ==============================================================================
# Settling
# ==============================================================================

test kick-measure-drift {VOUT spanning 0.26 mV in the level window: not settled} -body {
    kick_test::measure drift [expr {0.26e-3 / 245e-9}]
} -returnCodes error -match glob -result {VOUT spans 0.26 mV in the 0.25 us before the kick, more than the band of 0.2498* mV, so its level is not settled}

test kick-measure-driftsmall {VOUT spanning 0.24 mV in the level window: measured} -body {
    set figures [kick_test::measure drift [expr {0.24e-3 / 245e-9}]]
    kick_test::figure $figures peaks
} -result 5

test kick-measure-driftdown {VOUT falling by 0.26 mV over the level window: not settled} -body {
    kick_test::measure drift [expr {-0.26e-3 / 245e-9}]
} -returnCodes error -match glob -result {VOUT spans 0.26 mV in the 0.25 us before the kick, more than the band of 0.250* mV, so its level is not settled}

test kick-measure-oscillating {a ring of 0.2 mV at 10 MHz before the kick: not settled} -body {
    kick_test::measure ringing 0.2e-3
} -returnCodes error -match glob -result {VOUT spans 0.4 mV in the 0.25 us before the kick, more than the band of 0.2* mV, so its level is not settled}

test kick-measure-unsettled {an exponential recovery 5.6 % away after 4.48 us: one peak and not settled} -body {
    kick_test::measure frequency 0 tau 1.55e-6
} -returnCodes error -match glob -result {fewer than three peaks (1) after the kick, and VOUT has not settled: it lies up to 0.277* mV from its level over the last 0.5 us, more than the band of 0.25 mV}

test kick-measure-settled {an exponential recovery 4.6 % away after 4.48 us: settled, ratio 0.046} -body {
    set figures [kick_test::measure frequency 0 tau 1.45e-6]
    list [kick_test::figure $figures peaks] [kick_test::figure $figures decay_ratio 3]
} -result {1 0.0455}

foreach {name first second} {
    tailfirst  0.2e-3 0.1e-3
    taillater  0.1e-3 0.2e-3
} {
    test kick-measure-$name "spikes of [expr {1e3 * $first}] and [expr {1e3 * $second}] mV in the tail: the larger is the residue" -body {
        set text [kick_test::replace [rings::record frequency 0 tau 0.5e-6] 5.1e-6 [expr {1.2 + $first}]]
        set text [kick_test::replace $text 5.3e-6 [expr {1.2 - $second}]]
        set figures [kick::measure [kick::read [kick_test::write kick.dat $text]]]
        list [kick_test::figure $figures peaks] [kick_test::figure $figures decay_ratio 4]
    } -result {1 0.04}
}

test kick-measure-twoopen {two peaks and a third lobe still open at the end: not settled} -body {
    kick_test::measure amplitudes {1 0.4 0.3} frequency 0.2e6
} -returnCodes error -match glob -result {fewer than three peaks (2) after the kick, and VOUT has not settled: it lies up to 1.49* mV from *}

# ==============================================================================
# Cover
# ==============================================================================

test kick-measure-late {a record starting at 0.3 us, after the level window: fails} -body {
    kick_test::measure begin 0.3e-6
} -returnCodes error -result {the record starts at 0.3 us, after the level window (0.25 us)}

test kick-measure-early {a record ending at 5.495 us: fails} -body {
    kick_test::measure stop 5.495e-6
} -returnCodes error -result {the record ends at 5.495 us, before 5.5 us}

test kick-measure-sparse {a step of 50 ns leaves five samples in the level window: fails} -body {
    kick_test::measure step 50e-9 release 0.55e-6 frequency 1e6
} -returnCodes error -result {the record holds 5 samples in the 0.25 us before the kick, fewer than 10}

# ==============================================================================
# A run of an under-compensated copy
# ==============================================================================

# under_compensated.dat is the kick deck's own wrdata from a copy of the LDO
# outside the product: Cm2 of 6.18 pF behind the cascode, as the first trial
# of the cascode had it, and no Ca, at ss_cold, 1.6 V. Its ring near 25 MHz
# grows, and the post must report a ratio that the row's 0.5 fails.
test kick-under-compensated {the under-compensated copy's run fails the row} -body {
    set figures [kick::measure [kick::read [file join $::root tests cases kick under_compensated.dat]]]
    list [expr {[dict get $figures decay_ratio] > 0.5}] [expr {[dict get $figures peaks] >= 3}] \
        [format %.3f [dict get $figures decay_ratio]]
} -result {1 1 1.376}

# ==============================================================================
# Main
# ==============================================================================

test kick-main-signoff {from SIGNOFF_DIR: the figures only, on stdout, decay_ratio first} -body {
    kick_test::write kick.dat [rings::record]
    lassign [kick_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
    set lines [split [string trim $output] \n]
    list $status $errors [lindex $lines 0] [llength $lines] \
        [regexp -all -line {^\w+ = [-0-9.e+]+$} $output]
} -result {0 {} {decay_ratio = 0.3} 8 8}

test kick-main-growing {a growing ring: exit 0 and a ratio above 1, which the row's maximum of 0.5 fails} -body {
    kick_test::write kick.dat [rings::record ratio 1.2]
    lassign [kick_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
    list $status [lindex [split [string trim $output] \n] 0]
} -result {0 {decay_ratio = 1.2}}

foreach {name text pattern} {
    missing   ""                     {kick: no kick file */kick.dat}
    garbled   " time v(vout)\n 0 1.2\n 1e-9 1.#\n" {kick: line 3 of */kick.dat holds '1.#', which is not a number}
} {
    test kick-main-$name "$name: non-zero exit, the message on stderr, no figure" -body {
        if {$text ne ""} {
            kick_test::write kick.dat $text
        }
        lassign [kick_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
        list $status $output [string match $pattern [string trim $errors]]
    } -result {1 {} 1}
}

test kick-main-nokick {a flat record: non-zero exit and no figure} -body {
    kick_test::write kick.dat [rings::record dip 0.0]
    lassign [kick_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
    list $status $output [string match {kick: VOUT never moves*} [string trim $errors]]
} -result {1 {} 1}

test kick-main-path {a file given as argument} -body {
    set path [kick_test::write other.dat [rings::record]]
    lassign [kick_test::run [list $path] {-u SIGNOFF_DIR}] status output errors
    list $status [lindex [split [string trim $output] \n] 0]
} -result {0 {decay_ratio = 0.3}}

test kick-main-noenvironment {no file and no SIGNOFF_DIR fails} -body {
    lassign [kick_test::run {} {-u SIGNOFF_DIR}] status output errors
    list $status $output [string trim $errors]
} -result {1 {} {kick: SIGNOFF_DIR is not set and no path is given; run this post through signoff}}

test kick-main-usage {two arguments: non-zero exit, the usage on stderr, no figure} -body {
    lassign [kick_test::run {a b}] status output errors
    list $status $output [string trim $errors]
} -result {1 {} {kick: usage: tclsh benches/kick.tcl [FILE]}}
