# ------------------------------------------------------------------------------
# support.tcl  helpers shared by the tcltest suites
# ------------------------------------------------------------------------------

package require tcltest 2.5

namespace eval ::suite {
    variable tests   [file dirname [file normalize [info script]]]
    variable root    [file dirname $tests]
    variable cases   [file join $tests cases]
    variable outcomes {}
    variable durations {}
    variable misses  [dict create]
    variable count   0

    variable temporary /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set temporary $::env(TMPDIR)
    }
    variable scratch [file join $temporary fukumag-tests-[pid]]
}

# Magic leaves its own command line in ::argv, and tcltest reads ::argv as its
# options on first use unless it has been configured, so configure it now.
tcltest::configure -verbose {body error} -testdir $::suite::tests
if {[info exists ::env(TCLTEST_OPTIONS)]} {
    tcltest::configure {*}$::env(TCLTEST_OPTIONS)
}

set ::auto_path [linsert $::auto_path 0 $::suite::root]
package require fukumag
source [file join $::suite::tests gds.tcl]

# ==============================================================================
# Output folder of each test
# ==============================================================================

proc ::suite::fresh {} {
    variable scratch
    variable count
    set folder [file join $scratch test[incr count]]
    file delete -force $folder
    file mkdir $folder
    set ::fukumag::output $folder
    return $folder
}

# Anything drawn between tests lands in scratch, never in build/
proc ::suite::clear {} {
    variable scratch
    file delete -force $::fukumag::output
    set ::fukumag::output [file join $scratch between]
}

proc ::suite::record {name outcome} {
    variable outcomes
    variable misses
    lappend outcomes [list $name $outcome]
    if {$outcome eq "failed" && [dict exists $misses $name]} {
        puts [tcltest::outputChannel] "---- $name is a listed miss: [dict get $misses $name]"
    }
}

# Every test runs in its own output folder, and its result is recorded by name
# so that the runner can match it against the listed misses.
if {[info commands ::tcltest::RunWithoutFolder] eq ""} {
    rename ::tcltest::test ::tcltest::RunWithoutFolder
    proc ::tcltest::test {name args} {
        variable numTests
        set failed $numTests(Failed)
        set skipped $numTests(Skipped)
        ::suite::fresh
        set start [::tcl::clock::milliseconds]
        set status [catch {uplevel 1 [list ::tcltest::RunWithoutFolder $name {*}$args]} result options]
        lappend ::suite::durations $name [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]
        ::suite::clear
        if {$numTests(Failed) > $failed} {
            ::suite::record $name failed
        } elseif {$numTests(Skipped) > $skipped} {
            ::suite::record $name skipped
        } else {
            ::suite::record $name passed
        }
        return -options $options $result
    }
}

# Also runs at the end of a test file that is run on its own
proc ::tcltest::cleanupTestsHook {} {
    file delete -force $::suite::scratch
}

# ==============================================================================
# Folder listings
# ==============================================================================

# Every file and folder below folder, hidden ones included, as a dict of
# relative path to size and contents
proc ::suite::listing {folder {prefix ""}} {
    set entries [dict create]
    set paths [concat [glob -nocomplain -directory $folder *] \
        [glob -nocomplain -directory $folder -types hidden *]]
    foreach path [lsort -unique $paths] {
        set name [file tail $path]
        if {$name in {. ..}} continue
        set relative [expr {$prefix eq "" ? $name : "$prefix/$name"}]
        if {[file isdirectory $path]} {
            dict set entries $relative/ folder
            set entries [dict merge $entries [listing $path $relative]]
            continue
        }
        set channel [open $path rb]
        set contents [read $channel]
        close $channel
        dict set entries $relative [list [file size $path] $contents]
    }
    return $entries
}

proc ::suite::changes {before after} {
    set problems {}
    foreach name [dict keys $after] {
        if {![dict exists $before $name]} {
            lappend problems "added $name"
        } elseif {[dict get $before $name] ne [dict get $after $name]} {
            lappend problems "changed $name"
        }
    }
    foreach name [dict keys $before] {
        if {![dict exists $after $name]} {
            lappend problems "removed $name"
        }
    }
    return $problems
}

# Earlier views of a cell, which a refused call must leave alone
proc ::suite::seed {cell} {
    foreach {folder suffix} {layout .mag layout .gds spice .spice spice .dict} {
        set path [file join $::fukumag::output $folder $cell$suffix]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "earlier view of $cell"
        close $channel
    }
}

# ==============================================================================
# Simulation headers
# ==============================================================================

# Models, temperature and supply at the typical corner, as signoff's header
# gives them, written into folder. The kit's continuous models are included
# one by one: the lib's tt section also loads the legacy discrete models,
# which no bench uses and which take about 5 s of each run. With mismatch,
# the devices draw their mismatch from the given seed, as in a signoff
# sample.
proc ::suite::header {folder {seed 1} {mismatch 0}} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines [list \
        ".param MC_MM_SWITCH=$mismatch" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global
            models_fet models_resistors models_capacitors} {
        lappend lines ".include \"[file join $kit $name.spice]\""
    }

    # The fixed-width xhigh_po subcircuits, as the tt section loads them
    lappend lines ".include \"[file join [file dirname $kit] rescap res_typical__cap_typical.spice]\""
    lappend lines ".option seed=$seed" ".temp 27" ".param vdd=1.8" ""
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# ==============================================================================
# Messages
# ==============================================================================

# A word is found as a whole token of the message. Numbers compare by value,
# so 0.15 finds 0.150um, and a phrase with spaces is found as a substring.
proc ::suite::mentions {message word} {
    if {[string first " " $word] >= 0} {
        return [expr {[string first $word $message] >= 0}]
    }
    foreach token [split $message " \t\n"] {
        set token [string trim $token "'\",:;()\[\]"]
        set token [string trimright $token .]
        if {$token eq $word} {
            return 1
        }
        if {[string is double -strict $word]
                && [regexp {^(-?[0-9]*\.?[0-9]+)(um|nm)?$} $token -> number]
                && $number == $word} {
            return 1
        }
    }
    return 0
}

# Runs a call that must be refused. Returns its problems: accepted, a message
# without one of the words, or any change to the output folder.
proc ::suite::refusal {call words} {
    set folder $::fukumag::output
    set before [listing $folder]
    set status [catch {uplevel 1 $call} message]
    set problems {}
    if {!$status} {
        lappend problems "accepted: $call"
    } else {
        set missing {}
        foreach word $words {
            if {![mentions $message $word]} {
                lappend missing $word
            }
        }
        if {[llength $missing]} {
            lappend problems "message '$message' does not name [join $missing {, }]"
        }
    }
    lappend problems {*}[changes $before [listing $folder]]
    return $problems
}

# Runs a call that must succeed and write exactly the four views of cell.
# Returns its problems.
proc ::suite::views {call cell} {
    set folder $::fukumag::output
    if {[catch {uplevel 1 $call} message]} {
        return [list "refused: $message"]
    }
    set expected [lsort [list layout/ layout/$cell.gds layout/$cell.mag spice/ spice/$cell.spice spice/$cell.dict]]
    set found [lsort [dict keys [listing $folder]]]
    set problems {}
    if {$found ne $expected} {
        lappend problems "wrote {$found}, expected {$expected}"
    }
    foreach name $found {
        if {[string match */ $name]} continue
        if {[file size [file join $folder $name]] == 0} {
            lappend problems "$name is empty"
        }
    }
    return $problems
}
