# ------------------------------------------------------------------------------
# all.tcl  runs every tcltest suite inside Magic
# ------------------------------------------------------------------------------
# Run from the work tree:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/all.tcl
# tcltest options (for example -file orient.test or -match plan-*) can be given
# in the environment variable TCLTEST_OPTIONS.

source [file join [file dirname [file normalize [info script]]] support.tcl]

# ==============================================================================
# Listed misses
# ==============================================================================

# One test a line: its name, then the reason. A line without a reason cannot
# be read, and counts as a failure.
proc ::suite::read_misses {path} {
    variable misses
    set problems {}
    if {![file exists $path]} {
        return $problems
    }
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend problems "[file tail $path] line $number has no reason: $line"
            continue
        }
        dict set misses $name $reason
    }
    close $channel
    return $problems
}

# ==============================================================================
# Run
# ==============================================================================

proc ::suite::main {} {
    variable outcomes
    variable misses
    variable scratch

    # Test files report to this runner, not by themselves
    set ::tcltest::testSingleFile false

    set tests [tcltest::testsDirectory]
    set broken [read_misses [file join $tests misses.txt]]
    foreach problem $broken {
        puts "==== $problem"
    }

    set files [lsort [tcltest::getMatchingFiles]]
    if {[llength $files] == 0} {
        puts "==== no test file found in $tests"
        lappend broken "no test file"
    }

    # Test files, each timed. Magic's Tcl has no clock ensemble, so the
    # core's own command is called.
    set times {}
    foreach path $files {
        set name [file tail $path]
        set first [llength $outcomes]
        puts "---- $name"
        set note ""
        set start [::tcl::clock::milliseconds]
        if {[catch {uplevel #0 [list source $path]} message options]} {
            puts "==== $name could not be loaded: $message"
            puts [dict get $options -errorinfo]
            lappend broken "$name did not load"
            set note ", did not load"
        }
        set counts [dict create passed 0 failed 0 skipped 0]
        foreach outcome [lrange $outcomes $first end] {
            dict incr counts [lindex $outcome 1]
        }
        set seconds [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]
        lappend times $name $seconds
        puts [format "%s: %d passed, %d failed, %d skipped%s, %.1f s" $name \
            [dict get $counts passed] [dict get $counts failed] [dict get $counts skipped] $note $seconds]
    }
    file delete -force $scratch

    # Time of each file, and the slowest tests
    puts ""
    foreach {name seconds} [lsort -real -decreasing -stride 2 -index 1 $times] {
        puts [format "time %-18s %6.1f s" $name $seconds]
    }
    variable durations
    foreach {name seconds} [lrange [lsort -real -decreasing -stride 2 -index 1 $durations] 0 19] {
        puts [format "slow %-40s %6.1f s" $name $seconds]
    }

    # Summary
    set passed 0
    set skipped 0
    set listed {}
    set unlisted {}
    set ran {}
    foreach outcome $outcomes {
        lassign $outcome name result
        lappend ran $name
        switch -- $result {
            passed {
                incr passed
                if {[dict exists $misses $name]} {
                    puts "---- listed miss $name passed: remove it from misses.txt"
                }
            }
            skipped {
                incr skipped
            }
            failed {
                if {[dict exists $misses $name]} {
                    lappend listed $name
                } else {
                    lappend unlisted $name
                }
            }
        }
    }
    # A name must stand for one test, so that a listed miss names one case
    foreach name [lsort -unique $ran] {
        set count [llength [lsearch -all -exact $ran $name]]
        if {$count > 1} {
            lappend broken "test $name ran $count times"
        }
    }
    if {[llength [tcltest::configure -match]] == 1 && [tcltest::configure -match] eq "*"
            && [tcltest::configure -file] eq "*.test"} {
        foreach name [dict keys $misses] {
            if {$name ni $ran} {
                puts "---- listed miss $name names no test: remove it from misses.txt"
            }
        }
    }

    puts ""
    foreach name $listed {
        puts "listed miss: $name ([dict get $misses $name])"
    }
    foreach name $unlisted {
        puts "FAILED: $name"
    }
    foreach problem $broken {
        puts "FAILED: $problem"
    }
    set failed [expr {[llength $listed] + [llength $unlisted] + [llength $broken]}]
    puts "$passed passed, $failed failed, $skipped skipped"
    return [expr {[llength $unlisted] + [llength $broken] > 0}]
}

exit [::suite::main]
