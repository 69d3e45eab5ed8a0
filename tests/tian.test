# ------------------------------------------------------------------------------
# tian.test  phase and gain margins of the Tian loop gain
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tian.tcl]
source [file join $root tests cases tian loops.tcl]

namespace eval tian_test {
    variable cases [file join $::root tests cases tian]
    variable bench [file join $::root benches tian.tcl]

    # Two poles, 60 deg at 866 kHz
    variable twopole {gain 1e4 poles {100 1.5e6}}

    # A peak at 10 MHz lifts |T| back above 0 dB twice, and the margin is
    # lost at the third crossing only
    variable three {gain 1e4 poles {100 3e6} resonances {{10e6 1.0 0.02}}}

    # 90 deg at the first crossing, and a peak at 20 MHz above 0 dB where the
    # phase passes -180 deg
    variable peak {gain 1e4 poles {100 1e7} resonances {{20e6 1.0 0.01}}}

    # Poles at 60 Hz and from 8 to 60 MHz, and a pole pair at 5.5 MHz of
    # damping 0.05, in the right half-plane or the left
    variable rhp {gain 1e4 poles {60 8e6 15e6 40e6 60e6} pairs {{5.5e6 -0.05}}}
    variable lhp {gain 1e4 poles {60 8e6 15e6 40e6 60e6} pairs {{5.5e6 0.05}}}

    # Hand check
    variable degrees 0.5
    variable ratio   0.01
}

proc tian_test::write {name text} {
    set path [file join $::fukumag::output $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Margins of a wrdata text
proc tian_test::margins {text} {
    tian::margins [tian::read [write tian.dat $text]]
}

proc tian_test::figure {text name} {
    dict get [margins $text] $name
}

# The bench as signoff runs it: exit status, stdout and stderr
proc tian_test::run {arguments {environment {}}} {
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

# Figures printed as name = value
proc tian_test::parse {text} {
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        lappend figures $name $value
    }
    return $figures
}

# Corners of a loop that crosses 0 dB once, at 603 kHz with 70.6 deg, peaks
# at -0.7 dB near 5.5 MHz with its phase rising by rise deg, and reaches -180
# deg at 143 MHz, 99 dB down. The phase is flat about the minimum of |T|
# below the peak and at its highest above, so the sampled rise is exact.
proc tian_test::review {rise} {
    set top [expr {-150.0 + $rise}]
    list {1e3 55.6 -89} {603e3 0 -109.4} {2e6 -10 -150} {2.5e6 -12 -150} {3e6 -10 -150} \
        [list 5.477e6 -0.7 [expr {-150.0 + $rise / 2.0}]] [list 1e7 -14 $top] [list 1.2e7 -20 $top] \
        {1.43e8 -99 -180} {1e9 -140 -200}
}

# First 0 dB crossing of a two-pole loop, exact
proc tian_test::unity {gain low high} {
    set a [expr {1.0 / ($low * $low * $high * $high)}]
    set b [expr {1.0 / ($low * $low) + 1.0 / ($high * $high)}]
    set c [expr {1.0 - $gain * $gain}]
    expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}
}

# Hand figure 90 - atan(UGF / p2) of a two-pole loop
proc tian_test::hand {gain low high} {
    set ugf [unity $gain $low $high]
    list $ugf [expr {90.0 - atan($ugf / $high) * 180.0 / acos(-1)}]
}

proc tian_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Values of the .param line of a deck, with SPICE suffixes
proc tian_test::parameters {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param (.*)$} $text -> line]} {
        error "$path has no .param line"
    }
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set values {}
    foreach pair $line {
        if {![regexp {^(\w+)=([-+0-9.eE]+)([a-z]*)$} $pair -> name number suffix]} {
            error "parameter '$pair' of $path cannot be read"
        }
        set scale 1.0
        if {$suffix ne ""} {
            set scale [dict get $scales $suffix]
        }
        dict set values $name [expr {$number * $scale}]
    }
    return $values
}

# ==============================================================================
# Loop gain file
# ==============================================================================

test tian-read-columns {frequency, real and imaginary part are read} -body {
    set sweep [tian::read [tian_test::write tian.dat [loops::sweep $tian_test::twopole 1 1e9 10]]]
    list [llength [dict get $sweep frequency]] [lindex [dict get $sweep frequency] 10] \
        [format %.4g [lindex [dict get $sweep real] 0]] [format %.4g [lindex [dict get $sweep imaginary] 0]]
} -result {91 10.0 9999 -100}

test tian-read-least {exactly ten points are read} -body {
    llength [dict get [tian::read [tian_test::write tian.dat [loops::sweep $tian_test::twopole 1 1e9 1]]] frequency]
} -result 10

test tian-read-missing {a missing file fails} -body {
    tian::read [file join $::fukumag::output absent.dat]
} -returnCodes error -match glob -result {no loop gain file */absent.dat}

test tian-read-empty {an empty file fails} -body {
    tian::read [tian_test::write tian.dat ""]
} -returnCodes error -match glob -result {*tian.dat holds 0 points, fewer than 10}

test tian-read-short {nine points fail} -body {
    set lines [lrange [split [loops::sweep $tian_test::twopole 1 1e9 1] \n] 0 8]
    tian::read [tian_test::write tian.dat [join $lines \n]]
} -returnCodes error -match glob -result {*holds 9 points, fewer than 10}

foreach {name column token pattern} {
    garbled    0  1.0000#000e+01  {line 11 of * holds '1.0000#000e+01', which is not a number}
    nan        1  nan             {line 11 of * holds 'nan', which is not a number}
    infinite   2  -inf            {line 11 of * holds '-inf', which is not a number}
    hex        0  0x10            {line 11 of * holds '0x10', which is not a number}
} {
    test tian-read-$name "a field that is not a number ($name) fails" -body {
        set lines [split [loops::sweep $tian_test::twopole 1 1e9 10] \n]
        set fields [lreplace [lindex $lines 10] $column $column $token]
        tian::read [tian_test::write tian.dat [join [lreplace $lines 10 10 " [join $fields "  "] "] \n]]
    } -returnCodes error -match glob -result $pattern
}

test tian-read-truncated {a last line cut short fails} -body {
    set lines [split [string trimright [loops::sweep $tian_test::twopole 1 1e9 10]] \n]
    set last [lindex $lines end]
    set cut [string range $last 0 [string last " " [string trimright $last]]]
    tian::read [tian_test::write tian.dat [join [lreplace $lines end end $cut] \n]]
} -returnCodes error -match glob -result {line 91 of * holds 2 fields, not frequency, real and imaginary*}

test tian-read-cut-field {a last line cut inside a number fails} -body {
    set text [string trimright [loops::sweep $tian_test::twopole 1 1e9 10]]
    tian::read [tian_test::write tian.dat [string range $text 0 end-20]]
} -returnCodes error -match glob -result {line 91 of * holds '-1.49999662e', which is not a number}

test tian-read-four {a line of four fields fails} -body {
    set lines [split [loops::sweep $tian_test::twopole 1 1e9 10] \n]
    tian::read [tian_test::write tian.dat [join [lreplace $lines 4 4 "[lindex $lines 4] 0.0"] \n]]
} -returnCodes error -match glob -result {line 5 of * holds 4 fields*}

test tian-read-header {a header of vector names (wr_vecnames) fails} -body {
    tian::read [tian_test::write tian.dat " frequency       loopgain        loopgain\n[loops::sweep $tian_test::twopole 1 1e9 10]"]
} -returnCodes error -match glob -result {*tian.dat starts with a header, 'frequency loopgain loopgain', and not with frequency, real and imaginary}

test tian-read-falling {a frequency that does not rise fails} -body {
    set lines [split [loops::sweep $tian_test::twopole 1 1e9 10] \n]
    tian::read [tian_test::write tian.dat [join [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]] \n]]
} -returnCodes error -match glob -result {the frequency does not rise at line 7 of *}

test tian-read-repeated {a repeated frequency fails} -body {
    set lines [split [loops::sweep $tian_test::twopole 1 1e9 10] \n]
    tian::read [tian_test::write tian.dat [join [linsert $lines 5 [lindex $lines 5]] \n]]
} -returnCodes error -match glob -result {the frequency does not rise at line 7 of *}

test tian-read-zero {a frequency of 0 fails} -body {
    tian::read [tian_test::write tian.dat " 0.0  1e4  0.0\n[loops::sweep $tian_test::twopole 1 1e9 10]"]
} -returnCodes error -match glob -result {line 1 of * has frequency 0.0, which is not positive}

# ==============================================================================
# Crossings
# ==============================================================================

test tian-crossings-unwrap {a phase past -180 deg is unwrapped, not read as +170 deg} -body {
    set found [tian::crossings [tian::read [tian_test::write tian.dat \
        [loops::corners {{1 40 0} {10 40 -170} {100 40 -190} {1000 -40 -200}} 100]]]]
    list [format %.3f [lindex [dict get $found phases] end]] [llength [dict get $found axis]] \
        [format %.4g [lindex [dict get $found axis] 0 0]]
} -result {-200.000 1 31.62}

test tian-crossings-directions {the three crossings of the peaked loop go down, up and down} -body {
    set found [tian::crossings [tian::read [tian_test::write tian.dat [loops::sweep $tian_test::three 1 1e9 1000]]]]
    lmap crossing [dict get $found unity] {lindex $crossing 2}
} -result {down up down}

test tian-crossings-levels {a crossing of +180 deg counts as a crossing of the negative real axis} -body {
    set found [tian::crossings [tian::read [tian_test::write tian.dat \
        [loops::corners {{1 40 0} {10 40 -90} {1000 -20 -90} {1e4 -20 170} {1e5 -20 190} {1e6 -60 190}} 100]]]]
    lmap crossing [dict get $found axis] {format "%.4g %.3f %.0f" {*}$crossing}
} -result {{3.162e+04 -20.000 180}}

test tian-crossings-coarse {the peaked loop at 300 points a decade, up to 21 deg a step, fails} -body {
    tian_test::margins [loops::sweep $tian_test::three 1 1e9 300]
} -returnCodes error -match glob -result {the phase steps by -* deg between * and * Hz, more than 15 deg, so the sweep is too coarse}

test tian-crossings-fine {the peaked loop at 500 points a decade, 13 deg a step, is measured} -body {
    dict get [tian_test::margins [loops::sweep $tian_test::three 1 1e9 500]] crossings
} -result 3

test tian-crossings-step {a phase step of 15.3 deg between two points fails, one of 13.4 deg is measured} -body {
    set results {}
    foreach jump {16 14} {
        set corners [list {1 40 0} {99 40 0} [list 126 40 -$jump] [list 1e6 -40 -$jump]]
        lappend results [catch {tian_test::margins [loops::corners $corners 10]} message]
    }
    set results
} -result {1 0}

test tian-crossings-positive {a loop of negative real part at the lowest frequency fails} -body {
    set lines {}
    foreach line [split [string trim [loops::sweep $tian_test::twopole 1 1e9 10]] \n] {
        lassign $line frequency real imaginary
        lappend lines [format "%s %.8e %.8e" $frequency [expr {-$real}] [expr {-$imaginary}]]
    }
    tian_test::margins [join $lines \n]
} -returnCodes error -match glob -result {the loop gain at 1 Hz is -9999+99.99*j, not of positive real part, so the loop is not negative feedback there}

# ==============================================================================
# Peaks
# ==============================================================================

test tian-peaks-spans {a flat top counts once, at its last point, and a peak reaches from the turn or end before it to the one after} -body {
    tian::peaks {1 2 3 4 5 6 7 8} {0 2 1 3 3 2 4 1} {-10 -20 -30 -40 -5 -50 -60 -30}
} -result {{2 2 0} {5 3 35} {7 4 30}}

test tian-peaks-none {|T| that only falls has no peak} -body {
    tian::peaks {1 2 3 4} {3 2 2 1} {-10 -20 -30 -40}
} -result {}

# The same peak with the phase rising by more and less than 90 deg
foreach {rise result} {
    130 {1 {the phase rises by 130.0 deg across the peak of |T| at 5.49541e+06 Hz (-0.774 dB), more than 90 deg, so the loop has poles in the right half-plane and its margins do not tell whether it is stable}}
    91  {1 {the phase rises by 91.0 deg across the peak of |T| at 5.49541e+06 Hz (-0.774 dB), more than 90 deg, so the loop has poles in the right half-plane and its margins do not tell whether it is stable}}
    89  {0 {70.6 603017 1 99.0}}
    80  {0 {70.6 603017 1 99.0}}
} {
    test tian-peaks-rise-$rise "one crossing of 70.6 deg, then a peak at -0.7 dB with a phase rise of $rise deg" -body {
        set failed [catch {tian_test::margins [loops::corners [tian_test::review $rise] 200]} figures]
        if {!$failed} {
            set figures [list [format %.1f [dict get $figures pm_deg]] [format %.6g [dict get $figures ugf_hz]] \
                [dict get $figures crossings] [format %.1f [dict get $figures gm_db]]]
        }
        list $failed $figures
    } -result $result
}

# The post's peak and rise against the analytic loop's, and the margins that
# it reported before
test tian-peaks-rhp {a pole pair in the right half-plane, 129 deg of rise at a peak of -1.5 dB, fails} -body {
    lassign [lindex [loops::rises $tian_test::rhp 1 1e9] 0] frequency gain rise
    set exact [dict get [loops::margins $tian_test::rhp 1 1e9] unity]
    catch {tian_test::margins [loops::sweep $tian_test::rhp 1 1e9 200]} message
    if {![regexp {^the phase rises by (\S+) deg across the peak of \|T\| at (\S+) Hz \((\S+) dB\), more than 90 deg} \
            $message -> found at level]} {
        error "unexpected message: $message"
    }
    list [format %.1f $rise] [llength $exact] [expr {[lindex $exact 0 1] > 80}] \
        [tian_test::near $found $rise 0.1] [tian_test::near [expr {log10($at / $frequency)}] 0 [expr {1.0 / 200}]] \
        [tian_test::near $level $gain 0.1]
} -result {129.1 1 1 1 1 1}

# The phase falls by about 150 deg from 4.5 to 6 MHz
test tian-peaks-lhp {the same pair in the left half-plane gives its margins as before} -body {
    set exact [loops::margins $tian_test::lhp 1 1e9]
    set figures [tian_test::margins [loops::sweep $tian_test::lhp 1 1e9 200]]
    list [lindex [loops::rises $tian_test::lhp 1 1e9] 0 2] [dict get $figures crossings] \
        [tian_test::near [dict get $figures pm_deg] [lindex [dict get $exact unity] 0 1] 0.1] \
        [tian_test::near [dict get $figures gm_db] [lindex [dict get $exact axis] 0 1] 0.1]
} -result {0.0 1 1 1}

# An ordinary resonance below or above the pair in the right half-plane
foreach {name pairs rising pattern} {
    below  {{1.5e6 0.1} {5.5e6 -0.05}}  {0 1}  {the phase rises by 127.* deg across the peak of |T| at 5.4325e+06 Hz (-23.3 dB)*}
    above  {{5.5e6 -0.05} {30e6 0.05}}  {1 0}  {the phase rises by 128.* deg across the peak of |T| at 5.49541e+06 Hz (-1.28 dB)*}
} {
    test tian-peaks-$name "a left half-plane resonance $name the right half-plane pair: the pair's peak is named" -body {
        set loop [dict replace $tian_test::rhp pairs $pairs]
        list [lmap peak [loops::rises $loop 1 1e9] {expr {[lindex $peak 2] > 90}}] \
            [catch {tian_test::margins [loops::sweep $loop 1 1e9 200]} message] [string match $pattern $message]
    } -result [list $rising 1 1]
}

# ==============================================================================
# Margins
# ==============================================================================

test tian-margins-figures {every figure is given, one crossing, the gain margin a bound} -body {
    set figures [tian_test::margins [loops::sweep $tian_test::twopole 1 1e9 100]]
    list [dict keys $figures] [dict get $figures crossings] [dict get $figures gm_bound] \
        [expr {[dict get $figures ugf_hz] == [dict get $figures ugf_last_hz]}]
} -result {{pm_deg ugf_hz ugf_last_hz crossings gm_db gm_bound} 1 1 1}

test tian-margins-bound {without a -180 deg crossing, the gain margin is -|T| in dB at the top} -body {
    set figures [tian_test::margins [loops::sweep $tian_test::twopole 1 1e9 100]]
    set top [lindex [loops::bode $tian_test::twopole 1e9] 0]
    tian_test::near [dict get $figures gm_db] [expr {-$top}] 1e-6
} -result 1

# Hand figure of the clean two-pole loop
test tian-hand-twopole {two poles: PM within 0.5 deg of 90 - atan(UGF / p2), UGF within 1 %} -body {
    lassign [tian_test::hand 1e4 100 1.5e6] ugf pm
    set figures [tian_test::margins [loops::sweep $tian_test::twopole 1 1e9 100]]
    list [tian_test::near [dict get $figures pm_deg] $pm $tian_test::degrees] \
        [tian_test::near [dict get $figures ugf_hz] $ugf [expr {$tian_test::ratio * $ugf}]]
} -result {1 1}

# The tolerances must catch the errors a hand check is for
foreach {name scale} {halved 0.5 doubled 2.0} {
    test tian-hand-p2-$name "p2 $name in the hand figure: PM outside the tolerance" -body {
        lassign [tian_test::hand 1e4 100 [expr {1.5e6 * $scale}]] ugf pm
        set measured [tian_test::figure [loops::sweep $tian_test::twopole 1 1e9 100] pm_deg]
        tian_test::near $measured $pm $tian_test::degrees
    } -result 0
}

test tian-hand-sign {the phase with its sign swapped: PM outside the tolerance} -body {
    lassign [tian_test::hand 1e4 100 1.5e6] ugf pm
    set lines {}
    foreach line [split [string trim [loops::sweep $tian_test::twopole 1 1e9 100]] \n] {
        lassign $line frequency real imaginary
        lappend lines [format "%s %s %.8e" $frequency $real [expr {-$imaginary}]]
    }
    set measured [tian_test::figure [join $lines \n] pm_deg]
    tian_test::near $measured $pm $tian_test::degrees
} -result 0

test tian-hand-frequency {frequencies off by a factor of 2: UGF outside the tolerance} -body {
    lassign [tian_test::hand 1e4 100 1.5e6] ugf pm
    set lines {}
    foreach line [split [string trim [loops::sweep $tian_test::twopole 1 1e9 100]] \n] {
        lassign $line frequency real imaginary
        lappend lines [format "%.8e %s %s" [expr {2.0 * $frequency}] $real $imaginary]
    }
    set measured [tian_test::figure [join $lines \n] ugf_hz]
    tian_test::near $measured $ugf [expr {$tian_test::ratio * $ugf}]
} -result 0

test tian-margins-fine {a smooth two-pole loop at 50 points a decade: PM within 0.1 deg of the exact margin} -body {
    set loop {gain 3e3 poles {20 4e5}}
    set exact [lindex [dict get [loops::margins $loop 1 1e9] unity] 0 1]
    set figures [tian_test::margins [loops::sweep $loop 1 1e9 50]]
    list [tian_test::near [dict get $figures pm_deg] $exact 0.1] [format %.1f $exact]
} -result {1 81.6}

test tian-margins-exact {gain and phase straight in log frequency: the margin is read exactly} -body {
    set figures [tian_test::margins [loops::corners {{1 40 0} {10 40 -90} {1e4 -20 -135} {1e6 -60 -135}} 37]]
    list [format %.4f [dict get $figures pm_deg]] [format %.6g [dict get $figures ugf_hz]]
} -result {60.0000 1000}

test tian-margins-three {a loop that crosses 0 dB three times: the margin of the last crossing} -body {
    set exact [dict get [loops::margins $tian_test::three 1 1e9] unity]
    set figures [tian_test::margins [loops::sweep $tian_test::three 1 1e9 1000]]
    set margins [lmap crossing $exact {lindex $crossing 1}]
    list [dict get $figures crossings] [llength $exact] \
        [expr {[lindex $margins 0] > 60 && [lindex $margins 1] > 60 && [lindex $margins 2] < 0}] \
        [tian_test::near [dict get $figures pm_deg] [lindex $margins 2] 0.5] \
        [tian_test::near [dict get $figures ugf_hz] [lindex $exact 0 0] [expr {0.01 * [lindex $exact 0 0]}]] \
        [tian_test::near [dict get $figures ugf_last_hz] [lindex $exact 2 0] [expr {0.01 * [lindex $exact 2 0]}]]
} -result {3 3 1 1 1 1}

test tian-margins-peak {a peak above 0 dB where the phase passes -180 deg: negative gain margin} -body {
    set exact [loops::margins $tian_test::peak 1 1e9]
    set figures [tian_test::margins [loops::sweep $tian_test::peak 1 1e9 1000]]
    list [expr {[lindex [dict get $exact unity] 0 1] > 80}] [llength [dict get $exact axis]] \
        [expr {[dict get $figures gm_db] < 0}] [dict get $figures gm_bound] \
        [tian_test::near [dict get $figures gm_db] [lindex [dict get $exact axis] 0 1] 0.1]
} -result {1 1 1 0 1}

# Two crossings, |T| rising through 0 dB, then falling
foreach {name first second} {rising 50 60 falling 60 50} {
    test tian-margins-least-$name "margins $first then $second deg: the least is reported" -body {
        set corners [list {1 -40 0} [list 10 -20 [expr {$first - 180}]] [list 1000 20 [expr {$first - 180}]] \
            [list 1e4 20 [expr {$second - 180}]] [list 1e6 -20 [expr {$second - 180}]] [list 1e7 -40 [expr {$second - 180}]]]
        set figures [tian_test::margins [loops::corners $corners 100]]
        list [dict get $figures crossings] [format %.4f [dict get $figures pm_deg]] \
            [format %.6g [dict get $figures ugf_hz]] [format %.6g [dict get $figures ugf_last_hz]]
    } -result {2 50.0000 100 100000}
}

# Two -180 deg crossings below 0 dB
foreach {name first second} {rising 12 8 falling 8 12} {
    test tian-margins-gain-$name "gain margins $first then $second dB: the least is reported" -body {
        set corners [list {1 40 0} {10 40 -90} [list 1000 -$first -120] [list 1e4 -$first -170] \
            [list 1e5 -$first -190] [list 1e6 -$second -190] [list 1e7 -$second -170] {1e8 -40 -170}]
        set figures [tian_test::margins [loops::corners $corners 100]]
        list [dict get $figures crossings] [format %.4f [dict get $figures gm_db]] [dict get $figures gm_bound]
    } -result {1 8.0000 0}
}

test tian-margins-nocrossing {|T| below 1 everywhere fails} -body {
    tian_test::margins [loops::sweep {gain 0.5 poles {100 1e6}} 1 1e9 100]
} -returnCodes error -match glob -result {|T| never crosses 0 dB between 1 and 1e+09 Hz (at most -6.02 dB)}

test tian-margins-below {|T| just below 1 everywhere fails} -body {
    tian_test::margins [loops::sweep {gain 0.999 poles {100 1e6}} 1 1e9 100]
} -returnCodes error -match glob -result {|T| never crosses 0 dB*}

test tian-margins-above {|T| just above 1 at DC gives one crossing} -body {
    dict get [tian_test::margins [loops::sweep {gain 1.001 poles {100 1e6}} 1 1e9 100]] crossings
} -result 1

test tian-margins-open {|T| above 1 at the highest frequency fails} -body {
    tian_test::margins [loops::sweep $tian_test::twopole 1 1e5 100]
} -returnCodes error -match glob -result {|T| is * dB at the highest frequency, 100000 Hz, so the sweep ends before the loop gain falls below 0 dB}

test tian-margins-reopened {crossings, then |T| above 1 at the highest frequency, fails} -body {
    tian_test::margins [loops::corners {{1 40 0} {10 40 -90} {1e4 -20 -120} {1e5 -20 -120} {1e6 10 -120}} 100]
} -returnCodes error -match glob -result {|T| is 10 dB at the highest frequency, 1e+06 Hz*}

# ==============================================================================
# Main
# ==============================================================================

test tian-main-signoff {from SIGNOFF_DIR: the figures only, on stdout} -body {
    tian_test::write tian.dat [loops::sweep $tian_test::three 1 1e9 1000]
    lassign [tian_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
    set figures [tian_test::parse $output]
    list $status $errors [dict keys $figures] [dict get $figures crossings] [dict get $figures gm_bound]
} -result {0 {} {pm_deg ugf_hz ugf_last_hz crossings gm_db gm_bound} 3 0}

test tian-main-path {a file given as argument} -body {
    set path [tian_test::write other.dat [loops::sweep $tian_test::twopole 1 1e9 100]]
    lassign [tian_test::run [list $path] {-u SIGNOFF_DIR}] status output errors
    list $status [dict get [tian_test::parse $output] crossings]
} -result {0 1}

foreach {name text pattern} {
    missing  ""                           {tian: no loop gain file */tian.dat}
    garbled  " 1.0 2.0 3.#\n"             {tian: line 1 of */tian.dat holds '3.#', which is not a number}
    open     "open"                       {tian: |T| is * dB at the highest frequency*}
} {
    test tian-main-$name "$name: non-zero exit, the message on stderr, no figure" -body {
        if {$name eq "open"} {
            set text [loops::sweep $tian_test::twopole 1 1e5 100]
        }
        if {$text ne ""} {
            tian_test::write tian.dat $text
        }
        lassign [tian_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
        list $status $output [string match $pattern [string trim $errors]]
    } -result {1 {} 1}
}

test tian-main-noenvironment {no file and no SIGNOFF_DIR fails} -body {
    lassign [tian_test::run {} {-u SIGNOFF_DIR}] status output errors
    list $status $output [string trim $errors]
} -result {1 {} {tian: SIGNOFF_DIR is not set and no path is given; run this post through signoff}}

test tian-main-usage {two arguments: non-zero exit, the usage on stderr, no figure} -body {
    lassign [tian_test::run {a b}] status output errors
    list $status $output [string trim $errors]
} -result {1 {} {tian: usage: tclsh benches/tian.tcl [FILE]}}

# ==============================================================================
# Tian probe in ngspice
# ==============================================================================

# The probe's loop gain against the analytic T of twopole.spice, and its
# margin as the bench reports it against the hand figure
test tian-probe-twopole {ngspice on twopole.spice: T at 1 Hz within 0.001 dB and deg, PM within 0.5 deg of the hand figure} -setup {
    set here [pwd]
    cd $::fukumag::output
} -body {
    set deck [file join $tian_test::cases twopole.spice]
    exec ngspice -b $deck >ngspice.out 2>@1
    set values [tian_test::parameters $deck]
    dict with values {}
    set dc [expr {$gain * $rbottom / ($rtop + $rbottom + $rout)}]
    set low [expr {1.0 / (2.0 * acos(-1) * $rpole * $cpole)}]
    set load [expr {$rout * ($rtop + $rbottom) / ($rout + $rtop + $rbottom)}]
    set high [expr {1.0 / (2.0 * acos(-1) * $cload * $load)}]
    lassign [tian_test::hand $dc $low $high] ugf pm

    set sweep [tian::read tian.dat]
    set frequency [lindex [dict get $sweep frequency] 0]
    set real [lindex [dict get $sweep real] 0]
    set imaginary [lindex [dict get $sweep imaginary] 0]
    lassign [loops::bode [list gain $dc poles [list $low $high]] $frequency] gain phase

    lassign [tian_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
    set figures [tian_test::parse $output]
    list $status $frequency \
        [tian_test::near [expr {20.0 * log10(hypot($real, $imaginary))}] $gain 1e-3] \
        [tian_test::near [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}] $phase 1e-3] \
        [tian_test::near [dict get $figures pm_deg] $pm $tian_test::degrees] \
        [tian_test::near [dict get $figures ugf_hz] $ugf [expr {$tian_test::ratio * $ugf}]] \
        [dict get $figures crossings]
} -cleanup {
    cd $here
} -result {0 1.0 1 1 1 1 1}
