# ------------------------------------------------------------------------------
# loopbreak.test  Tian margins against the broken loop's
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loopbreak.tcl]
source [file join $root tests cases tian loops.tcl]

namespace eval loopbreak_test {
    # Two poles: 60 deg at 866 kHz, and 76 deg at 0.5 MHz with p2 doubled
    # and the gain halved
    variable probe  {gain 1e4 poles {100 1.5e6}}
    variable higher {gain 5e3 poles {100 3e6}}
}

proc loopbreak_test::folder {probe broken} {
    set folder [file join $::fukumag::output loopbreak]
    file delete -force $folder
    file mkdir $folder
    foreach name {tian broken} loop [list $probe $broken] {
        if {$loop eq ""} continue
        set channel [open [file join $folder $name.dat] w]
        puts -nonewline $channel [loops::sweep $loop 1 1e9 200]
        close $channel
    }
    return $folder
}

# The post as signoff runs it: exit status, stdout and stderr
proc loopbreak_test::run {arguments {environment {}}} {
    set output [file join $::fukumag::output stdout.txt]
    set errors [file join $::fukumag::output stderr.txt]
    set status [catch {exec env {*}$environment tclsh [file join $::root benches loopbreak.tcl] {*}$arguments \
        >$output 2>$errors}]
    set texts {}
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    return [list $status {*}$texts]
}

proc loopbreak_test::compare {probe broken} {
    set folder [folder $probe $broken]
    loopbreak::compare [file join $folder tian.dat] [file join $folder broken.dat]
}

test loopbreak-same {the same loop twice: no difference, a ratio of 1} -body {
    set figures [loopbreak_test::compare $loopbreak_test::probe $loopbreak_test::probe]
    list [expr {abs([dict get $figures pm_diff_deg]) < 1e-9}] [expr {abs([dict get $figures ugf_ratio] - 1.0) < 1e-9}]
} -result {1 1}

test loopbreak-sign {a broken loop of the larger margin gives a positive difference} -body {
    set figures [loopbreak_test::compare $loopbreak_test::probe $loopbreak_test::higher]
    list [expr {[dict get $figures pm_diff_deg] > 10}] [expr {[dict get $figures ugf_ratio] < 0.6}]
} -result {1 1}

test loopbreak-order {the loops swapped: the difference changes sign and the ratio inverts} -body {
    set forward [loopbreak_test::compare $loopbreak_test::probe $loopbreak_test::higher]
    set backward [loopbreak_test::compare $loopbreak_test::higher $loopbreak_test::probe]
    list [expr {abs([dict get $forward pm_diff_deg] + [dict get $backward pm_diff_deg]) < 1e-9}] \
        [expr {abs([dict get $forward ugf_ratio] * [dict get $backward ugf_ratio] - 1.0) < 1e-9}]
} -result {1 1}

test loopbreak-missing {a missing broken.dat fails} -body {
    set folder [loopbreak_test::folder $loopbreak_test::probe ""]
    loopbreak::compare [file join $folder tian.dat] [file join $folder broken.dat]
} -returnCodes error -match glob -result {*broken.dat*}

test loopbreak-garbled {a garbled tian.dat fails} -body {
    set folder [loopbreak_test::folder $loopbreak_test::probe $loopbreak_test::probe]
    set channel [open [file join $folder tian.dat] a]
    puts $channel " 2e9 x 0"
    close $channel
    loopbreak::compare [file join $folder tian.dat] [file join $folder broken.dat]
} -returnCodes error -match glob -result {line * of */tian.dat holds 'x', which is not a number}

test loopbreak-main {the folder given as argument: every figure printed as name = value} -body {
    set folder [loopbreak_test::folder $loopbreak_test::probe $loopbreak_test::higher]
    lassign [loopbreak_test::run [list $folder] {-u SIGNOFF_DIR}] status text errors
    list $status $errors [lsort [regexp -all -inline -line {^\w+(?= = \S+$)} $text]]
} -result {0 {} {pm_broken_deg pm_diff_deg pm_tian_deg ugf_broken_hz ugf_ratio ugf_tian_hz}}

test loopbreak-main-signoff {from SIGNOFF_DIR: the same figures as from the folder given} -body {
    set folder [loopbreak_test::folder $loopbreak_test::probe $loopbreak_test::higher]
    lassign [loopbreak_test::run {} [list SIGNOFF_DIR=$folder]] status text errors
    lassign [loopbreak_test::run [list $folder] {-u SIGNOFF_DIR}] - given
    list $status $errors [expr {$text eq $given}] [llength [split [string trim $text] \n]]
} -result {0 {} 1 6}

test loopbreak-main-missing {a folder without broken.dat: non-zero exit, the message on stderr, no figure} -body {
    set folder [loopbreak_test::folder $loopbreak_test::probe ""]
    lassign [loopbreak_test::run {} [list SIGNOFF_DIR=$folder]] status text errors
    list $status $text [string match {loopbreak: no loop gain file */broken.dat} [string trim $errors]]
} -result {1 {} 1}

test loopbreak-main-noenvironment {no folder and no SIGNOFF_DIR fails} -body {
    lassign [loopbreak_test::run {} {-u SIGNOFF_DIR}] status text errors
    list $status $text [string trim $errors]
} -result {1 {} {loopbreak: SIGNOFF_DIR is not set and no path is given; run this post through signoff}}

test loopbreak-main-usage {two arguments fail} -body {
    lassign [loopbreak_test::run {a b}] status text errors
    list $status $text [string trim $errors]
} -result {1 {} {loopbreak: usage: tclsh benches/loopbreak.tcl [FOLDER]}}

