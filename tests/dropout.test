# ------------------------------------------------------------------------------
# dropout.test  dropout voltage from the VIN sweep
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dropout.tcl]
source [file join $root tests cases dropout sweeps.tcl]

namespace eval dropout_test {
    variable bench [file join $::root benches dropout.tcl]

    # 1.2 V at 1.8 V, 2 mV/V of line regulation, out of regulation below
    # 1.45 V with 0.7 V/V
    variable regulator {reference 1.2 line 0.002 knee 1.45 slope 0.7}
}

proc dropout_test::write {name text} {
    set path [file join $::fukumag::output $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc dropout_test::measure {text} {
    dropout::measure [dropout::read [write dropout.dat $text]]
}

# 1.95 V down to 1.2 V in steps of 5 mV
proc dropout_test::descending {{regulator ""}} {
    if {$regulator eq ""} {
        set regulator $dropout_test::regulator
    }
    sweeps::sweep $regulator 1.95 -0.005 151
}

# The bench as signoff runs it: exit status, stdout and stderr
proc dropout_test::run {arguments {environment {}}} {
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
# Sweep file
# ==============================================================================

test dropout-read-sorted {a descending sweep is read in rising VIN} -body {
    set points [dropout::read [dropout_test::write dropout.dat [dropout_test::descending]]]
    list [llength $points] [format %.6g [lindex $points 0 0]] [format %.6g [lindex $points end 0]]
} -result {151 1.2 1.95}

test dropout-read-missing {a missing file fails} -body {
    dropout::read [file join $::fukumag::output absent.dat]
} -returnCodes error -match glob -result {no sweep file */absent.dat}

test dropout-read-empty {an empty file fails} -body {
    dropout::read [dropout_test::write dropout.dat ""]
} -returnCodes error -match glob -result {*dropout.dat holds 0 points, fewer than 3}

foreach {name column token pattern} {
    garbled   1  1.19#00000e+00  {line 4 of * holds '1.19#00000e+00', which is not a number}
    nan       1  nan             {line 4 of * holds 'nan', which is not a number}
    vin       0  1.9a            {line 4 of * holds '1.9a', which is not a number}
} {
    test dropout-read-$name "a field that is not a number ($name) fails" -body {
        set lines [split [dropout_test::descending] \n]
        set fields [lreplace [lindex $lines 3] $column $column $token]
        dropout::read [dropout_test::write dropout.dat [join [lreplace $lines 3 3 " [join $fields "  "] "] \n]]
    } -returnCodes error -match glob -result $pattern
}

test dropout-read-truncated {a last line cut short fails} -body {
    set text [string trimright [dropout_test::descending]]
    dropout::read [dropout_test::write dropout.dat [string range $text 0 end-16]]
} -returnCodes error -match glob -result {line 151 of * holds 1 fields, not VIN and VOUT*}

test dropout-read-three {a line of three fields fails} -body {
    set lines [split [dropout_test::descending] \n]
    dropout::read [dropout_test::write dropout.dat [join [lreplace $lines 2 2 "[lindex $lines 2] 0.0"] \n]]
} -returnCodes error -match glob -result {line 3 of * holds 3 fields, not VIN and VOUT*}

test dropout-read-header {a header of vector names (wr_vecnames) fails} -body {
    dropout::read [dropout_test::write dropout.dat " v-sweep  v(vout)\n[dropout_test::descending]"]
} -returnCodes error -match glob -result {*dropout.dat starts with a header, 'v-sweep v(vout)', and not with VIN and VOUT}

test dropout-read-first {a first line that is not a number fails} -body {
    set lines [split [dropout_test::descending] \n]
    dropout::read [dropout_test::write dropout.dat [join [lreplace $lines 0 0 " 1.95a  1.2"] \n]]
} -returnCodes error -match glob -result {*dropout.dat*'1.95a*}

test dropout-read-duplicate {a VIN given twice fails} -body {
    set lines [split [dropout_test::descending] \n]
    dropout::read [dropout_test::write dropout.dat [join [linsert $lines 40 [lindex $lines 20]] \n]]
} -returnCodes error -match glob -result {VIN 1.85 V appears twice in *}

test dropout-read-near {two VIN values 0.5 uV apart are the same point} -body {
    dropout::read [dropout_test::write dropout.dat " 1.9 1.2\n 1.8 1.2\n 1.8000005 1.2\n 1.7 1.2\n"]
} -returnCodes error -match glob -result {VIN 1.8* V appears twice in *}

test dropout-read-apart {two VIN values 2 uV apart are two points} -body {
    llength [dropout::read [dropout_test::write dropout.dat " 1.9 1.2\n 1.8 1.2\n 1.800002 1.2\n 1.7 1.2\n"]]
} -result 4

# ==============================================================================
# Dropout
# ==============================================================================

test dropout-measure-hand {piecewise-linear VOUT: dropout within 0.1 mV of the exact figure} -body {
    set figures [dropout_test::measure [dropout_test::descending]]
    set exact [sweeps::dropout $dropout_test::regulator]
    list [format %.6g [dict get $figures vout_ref]] [expr {abs([dict get $figures dropout_mv] - $exact) <= 0.1}] \
        [format %.3f $exact]
} -result {1.2 1 245.857}

test dropout-measure-order {ascending and descending sweeps give the same figures} -body {
    set descending [dropout_test::measure [dropout_test::descending]]
    set ascending [dropout_test::measure [sweeps::sweep $dropout_test::regulator 1.2 0.005 151]]
    expr {$descending eq $ascending}
} -result 1

test dropout-measure-shuffled {a sweep out of order gives the same figures} -body {
    set lines [split [string trim [dropout_test::descending]] \n]
    set shuffled [concat [lrange $lines 70 end] [lrange $lines 0 69]]
    expr {[dropout_test::measure [join $shuffled \n]] eq [dropout_test::measure [dropout_test::descending]]}
} -result 1

test dropout-measure-reference {VOUT is read at exactly 1.8 V, not at the neighbouring points} -body {
    set regulator [dict replace $dropout_test::regulator line 0.5]
    format %.6g [dict get [dropout_test::measure [dropout_test::descending $regulator]] vout_ref]
} -result 1.2

test dropout-measure-nopoint {a sweep in steps of 7 mV from 1.95 V misses 1.8 V and fails} -body {
    dropout_test::measure [sweeps::sweep $dropout_test::regulator 1.95 -0.007 108]
} -returnCodes error -match glob -result {the sweep (VIN 1.201 to 1.95 V) has no point at VIN = 1.8 V}

test dropout-measure-offpoint {a point 2 uV from 1.8 V is not the reference} -body {
    dropout_test::measure " 1.95 1.2\n 1.800002 1.2\n 1.5 1.0\n"
} -returnCodes error -match glob -result {*has no point at VIN = 1.8 V}

test dropout-measure-onpoint {a point 0.5 uV from 1.8 V is the reference} -body {
    dict get [dropout_test::measure " 1.95 1.2\n 1.8000005 1.2\n 1.5 1.0\n"] vout_ref
} -result 1.2

test dropout-measure-nofall {a sweep that ends above the knee fails} -body {
    dropout_test::measure [sweeps::sweep $dropout_test::regulator 1.95 -0.005 101]
} -returnCodes error -match glob -result {VOUT never falls 1 % below 1.2 V (VOUT at 1.8 V) down to VIN = 1.45 V}

test dropout-measure-justabove {VOUT 0.99 % below the reference at the last point fails} -body {
    dropout_test::measure " 1.95 1.2\n 1.8 1.2\n 1.5 1.18812\n"
} -returnCodes error -match glob -result {VOUT never falls 1 % below*}

test dropout-measure-exact {VOUT exactly 1 % below the reference at a point: dropout at that point} -body {
    set figures [dropout_test::measure " 1.95 1.2\n 1.8 1.2\n 1.5 1.188\n 1.4 1.1\n"]
    format %.6g [dict get $figures dropout_mv]
} -result 312

test dropout-measure-first {the first fall below 1 % from 1.8 V counts, not a later one} -body {
    set figures [dropout_test::measure " 1.8 1.2\n 1.7 1.18\n 1.6 1.2\n 1.5 1.0\n"]
    format %.6g [dict get $figures dropout_mv]
} -result 552

test dropout-measure-negative {a VOUT of 0 V at 1.8 V fails} -body {
    dropout_test::measure " 1.9 0\n 1.8 0\n 1.7 0\n"
} -returnCodes error -match glob -result {VOUT is 0 V at VIN = 1.8 V, not positive}

# ==============================================================================
# Main
# ==============================================================================

test dropout-main-signoff {from SIGNOFF_DIR: the figures only, on stdout} -body {
    dropout_test::write dropout.dat [dropout_test::descending]
    lassign [dropout_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
    list $status $errors [regexp -all -line {^(vout_ref|dropout_mv) = [-0-9.e+]+$} $output] \
        [llength [split [string trim $output] \n]]
} -result {0 {} 2 2}

foreach {name text pattern} {
    missing   ""                               {dropout: no sweep file */dropout.dat}
    garbled   " 1.9 1.2\n 1.8 1.2\n 1.7 1.#\n"  {dropout: line 3 of */dropout.dat holds '1.#', which is not a number}
    nopoint   " 1.9 1.2\n 1.81 1.2\n 1.7 1.0\n" {dropout: the sweep * has no point at VIN = 1.8 V}
} {
    test dropout-main-$name "$name: non-zero exit, the message on stderr, no figure" -body {
        if {$text ne ""} {
            dropout_test::write dropout.dat $text
        }
        lassign [dropout_test::run {} [list SIGNOFF_DIR=$::fukumag::output]] status output errors
        list $status $output [string match $pattern [string trim $errors]]
    } -result {1 {} 1}
}

test dropout-main-path {a file given as argument} -body {
    set path [dropout_test::write other.dat [dropout_test::descending]]
    lassign [dropout_test::run [list $path] {-u SIGNOFF_DIR}] status output errors
    list $status [string match "vout_ref = 1.2\ndropout_mv = 245.8*" [string trim $output]]
} -result {0 1}

test dropout-main-noenvironment {no file and no SIGNOFF_DIR fails} -body {
    lassign [dropout_test::run {} {-u SIGNOFF_DIR}] status output errors
    list $status $output [string trim $errors]
} -result {1 {} {dropout: SIGNOFF_DIR is not set and no path is given; run this post through signoff}}

test dropout-main-usage {two arguments: non-zero exit, the usage on stderr, no figure} -body {
    lassign [dropout_test::run {a b}] status output errors
    list $status $output [string trim $errors]
} -result {1 {} {dropout: usage: tclsh benches/dropout.tcl [FILE]}}
