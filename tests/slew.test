# ------------------------------------------------------------------------------
# slew.test  the driver's slew current into PGATE
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing ldo.tcl]

namespace eval slew_test {
    variable names {source sink pull}
}

# A record on a 10 ns grid from 0 to 60 us: the load steps from 0.1 to 10 mA
# at 5 us and back at 35 us over 1 us edges, VOUT dips 30 mV after the rise
# and rises 20 mV after the fall, PGATE stands at 0.9 V at the light load and
# 0.42 V at the heavy one, and each branch carries 20 uA with every pulse
# {branch start height width} added to it as a triangle
proc slew_test::record {pulses} {
    variable names
    set record [dict create]
    for {set index 0} {$index <= 6000} {incr index} {
        set time [expr {$index * 10e-9}]
        if {$time <= 5e-6} {
            set load 1e-4
        } elseif {$time < 6e-6} {
            set load [expr {1e-4 + 9.9e-3 * ($time - 5e-6) / 1e-6}]
        } elseif {$time <= 35e-6} {
            set load 1e-2
        } elseif {$time < 36e-6} {
            set load [expr {1e-2 - 9.9e-3 * ($time - 35e-6) / 1e-6}]
        } else {
            set load 1e-4
        }
        set values [dict create vout 1.2 source 20e-6 sink 20e-6 pull 20e-6]
        foreach pulse [list {vout 5.1e-6 -30e-3 200e-9} {vout 35.5e-6 20e-3 400e-9} {*}$pulses] {
            lassign $pulse branch start height width
            set offset [expr {$time - $start}]
            if {$offset >= 0 && $offset < $width} {
                dict set values $branch [expr {[dict get $values $branch] + $height * (1.0 - abs(2.0 * $offset / $width - 1.0))}]
            }
        }
        dict lappend record time $time
        dict lappend record load $load
        dict lappend record pgate [expr {$time > 5e-6 && $time <= 35e-6 ? 0.42 : 0.9}]
        foreach name [list vout {*}$names] {
            dict lappend record $name [dict get $values $name]
        }
    }
    return $record
}

# Rounded current figures of a record
proc slew_test::figures {pulses} {
    set figures [slew::measure [record $pulses]]
    return [lmap name {sink_ua sink_ns pull_ua source_ua source_ns swing_v} {format %.3f [dict get $figures $name]}]
}

# The plain record: 60 uA sunk after the rise, 30 uA sourced after the fall
# and 10 uA more in Mn7
variable plain {{sink 5.1e-6 60e-6 200e-9} {source 35.5e-6 30e-6 400e-9} {pull 5.1e-6 10e-6 200e-9}}

# ==============================================================================
# Measure
# ==============================================================================

test slew-plain {the peak currents, their times from the step and PGATE's swing} -body {
    slew_test::figures $plain
} -result {60.000 200.000 30.000 30.000 700.000 0.480}

test slew-vout {VOUT's figures are the loadstep measure's} -body {
    set figures [slew::measure [slew_test::record $plain]]
    list [format %.3f [dict get $figures undershoot_mv]] [format %.0f [dict get $figures undershoot_ns]] \
        [format %.3f [dict get $figures overshoot_mv]]
} -result {30.000 200 20.000}

test slew-sink-order {of two sink pulses after the rise the larger counts, in either order} -body {
    set tail {{source 35.5e-6 30e-6 400e-9}}
    list [lrange [slew_test::figures [list {sink 5.1e-6 60e-6 200e-9} {sink 8e-6 40e-6 200e-9} {*}$tail]] 0 1] \
        [lrange [slew_test::figures [list {sink 5.1e-6 40e-6 200e-9} {sink 8e-6 60e-6 200e-9} {*}$tail]] 0 1]
} -result {{60.000 200.000} {60.000 3100.000}}

test slew-source-order {of two source pulses after the fall the larger counts, in either order} -body {
    set head {{sink 5.1e-6 60e-6 200e-9}}
    list [lrange [slew_test::figures [list {*}$head {source 35.5e-6 30e-6 400e-9} {source 40e-6 12e-6 400e-9}]] 3 4] \
        [lrange [slew_test::figures [list {*}$head {source 35.5e-6 12e-6 400e-9} {source 40e-6 30e-6 400e-9}]] 3 4]
} -result {{30.000 700.000} {30.000 5200.000}}

test slew-pull-order {of two pulses of Mn7 after the rise the larger counts, in either order} -body {
    set base {{sink 5.1e-6 60e-6 200e-9} {source 35.5e-6 30e-6 400e-9}}
    list [lindex [slew_test::figures [list {*}$base {pull 5.1e-6 10e-6 200e-9} {pull 8e-6 4e-6 200e-9}]] 2] \
        [lindex [slew_test::figures [list {*}$base {pull 5.1e-6 4e-6 200e-9} {pull 8e-6 10e-6 200e-9}]] 2]
} -result {30.000 30.000}

test slew-net {the sink current counts net of the source's} -body {
    lindex [slew_test::figures {{sink 5.1e-6 60e-6 200e-9} {source 5.1e-6 20e-6 200e-9} {source 35.5e-6 30e-6 400e-9}}] 0
} -result {40.000}

# ==============================================================================
# Refused records
# ==============================================================================

test slew-sink-limit {a driver that sinks no net current after the rise fails, 1 nA passes} -body {
    set tail {{source 35.5e-6 30e-6 400e-9}}
    list [catch {slew::measure [slew_test::record $tail]} message] $message \
        [lindex [slew_test::figures [list {sink 5.1e-6 1e-9 200e-9} {*}$tail]] 0]
} -result {1 {the driver never sinks from PGATE between 5 and 35 us} 0.001}

test slew-source-limit {a driver that sources no net current after the fall fails, 1 nA passes} -body {
    set head {{sink 5.1e-6 60e-6 200e-9}}
    list [catch {slew::measure [slew_test::record $head]} message] [string match {the driver never sources into PGATE between 35 and *} $message] \
        [lindex [slew_test::figures [list {*}$head {source 35.5e-6 1e-9 400e-9}]] 3]
} -result {1 1 0.001}

test slew-sink-early {a sink pulse before the rising step does not count} -body {
    slew::measure [slew_test::record {{sink 2e-6 60e-6 200e-9} {source 35.5e-6 30e-6 400e-9}}]
} -returnCodes error -result {the driver never sinks from PGATE between 5 and 35 us}

test slew-pgate-unsettled {PGATE still moving before the falling step fails} -body {
    set record [slew_test::record $plain]
    set gates {}
    foreach time [dict get $record time] gate [dict get $record pgate] {
        lappend gates [expr {$time > 34e-6 && $time <= 35e-6 ? $gate + 2e-3 : $gate}]
    }
    dict set record pgate $gates
    slew::measure $record
} -returnCodes error -match glob -result {PGATE spans 2 mV in the 2 us before 35 us*}

# ==============================================================================
# Files
# ==============================================================================

# The plain record as wrdata writes it with one scale, every tenth point, and
# copies with a line garbled, a column missing or a value not a number
proc slew_test::files {} {
    set record [record $::plain]
    set columns {time vout load pgate source sink pull}
    set header " time  v(vout)  i(vload)  v(pgate)  source  sink  pull"
    set lines [list $header]
    set index 0
    foreach time [dict get $record time] {
        if {$index % 10 == 0} {
            lappend lines [join [lmap name $columns {format %.10e [lindex [dict get $record $name] $index]}] "  "]
        }
        incr index
    }
    set nopull [lmap line $lines {join [lrange [regexp -all -inline {\S+} $line] 0 end-1] "  "}]
    set texts [dict create \
        good    $lines \
        garbled [lreplace $lines 3 3 [join [lrange [regexp -all -inline {\S+} [lindex $lines 3]] 0 4] "  "]] \
        nopull  $nopull \
        nan     [lreplace $lines 19 19 [regsub {\S+$} [lindex $lines 19] nan]]]
    set folder $::fukumag::output
    dict for {name text} $texts {
        set channel [open [file join $folder $name.dat] w]
        puts $channel [join $text \n]
        close $channel
    }
    return $folder
}

test slew-file {a record as wrdata writes it} -body {
    set figures [slew::measure [slew::read [file join [slew_test::files] good.dat]]]
    lmap name {sink_ua source_ua pull_ua} {format %.3f [dict get $figures $name]}
} -result {60.000 30.000 30.000}

foreach {name pattern} {
    garbled {line 4 of the slew record * holds 5 values for 7 columns}
    nopull  {the slew record * names pull 0 times, not once}
    nan     {line 20 of * holds 'nan', which is not a number}
    missing {no slew record *missing.dat}
} {
    test slew-file-$name "slew record $name.dat fails" -body {
        slew::read [file join [slew_test::files] $name.dat]
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# Deck
# ==============================================================================

test slew-steps-limit {a run of 50000 steps passes, 50001 fails, and the run that hung fails} -body {
    list [slew::steps {stop 50e-6 step 1e-9}] \
        [catch {slew::steps {stop 50.001e-6 step 1e-9}} message] $message \
        [catch {slew::steps {stop 65e-6 step 0.05e-9}}]
} -result {50000 1 {a run to 50.001 us at 1 ns takes 50001 steps, more than 50000} 1}

test slew-runs {every run of the bench stays within the limit} -body {
    lmap {edge settings} $slew::runs {slew::steps $settings}
} -result {3250 13000 35000}

test slew-vectors {the fingers on PGATE and on X, from the schematic and the descriptions} -body {
    set text [slew::subcircuit [fukumag::geom::read_text [file join $root blocks ldo ldo.spice] ldo.spice] ldo_driver]
    set counts [lmap {name branch} $slew::branches {llength [slew::vectors $text $branch]}]
    list $counts [lindex [slew::vectors $text [dict get $slew::branches sink]] 0]
} -result {{8 16 8} {@m.xdut.xdriver.xcasc.xm1.msky130_fd_pr__nfet_01v8[id]}}

test slew-vectors-node {a branch whose port is not on its node fails} -body {
    slew::vectors {{Xsource P8 PGATE P8 VIN VIN ldo_drive_p} {Xcasc X VC PGATE VSS ldo_casc}} [dict get $slew::branches sink]
} -returnCodes error -result {port D of Xcasc in ldo_driver is on X, not PGATE}

test slew-vectors-missing {a driver without the branch's instance fails} -body {
    slew::vectors {{Xsource P8 PGATE P8 VIN VIN ldo_drive_p}} [dict get $slew::branches sink]
} -returnCodes error -result {ldo_driver holds 0 instances Xcasc, not one}

test slew-deck {the step-edge deck takes its edge, window and time step, and the loadstep circuit} -body {
    set lines [split [slew::deck 1e-8 [dict get $slew::runs 1e-8]] \n]
    list [lsearch -inline -glob $lines {.param edge=*}] [lsearch -inline -glob $lines {.param rise=*}] \
        [lsearch -inline -glob $lines {.tran *}] [llength [lsearch -all -glob $lines {ILOAD *}]] \
        [lsearch -inline -glob $lines {wrdata *}]
} -result {{.param edge=1e-8} {.param rise=5e-06 fall=2e-05 stop=3.5e-05} {.tran 1e-09 3.5e-05 0 1e-09} 1 {wrdata slew.dat v(vout) i(vload) v(pgate) source sink pull}}

# ==============================================================================
# Recorded figures and the step relation
# ==============================================================================

# The plain figures at every edge, the step-edge run's undershoot set apart
proc slew_test::recorded {undershoot} {
    set figures [slew::measure [record $::plain]]
    set results [dict create]
    foreach edge [dict keys $slew::runs] {
        dict set results $edge $figures
    }
    dict set results 1e-8 undershoot_mv $undershoot
    return $results
}

test slew-record {a recorded file reads back with its commit} -body {
    set path [slew::record [slew_test::recorded 214.0] [file join $::fukumag::output slew.csv] abc1234]
    set read [slew::recorded $path]
    list [dict get $read commit] [dict get $read 1e-8 undershoot_mv] [format %.3f [dict get $read 1e-6 sink_ua]]
} -result {abc1234 214 60.000}

test slew-record-missing {a recorded file short of one figure fails} -body {
    set path [slew::record [slew_test::recorded 214.0] [file join $::fukumag::output slew.csv] abc1234]
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lsearch -all -inline -not -glob $lines {pull_ua,tt vdd=1.6 edge=1e-7,*}] \n]
    close $channel
    slew::recorded $path
} -returnCodes error -match glob -result {* holds no pull_ua at 'tt vdd=1.6 edge=1e-7'}

test slew-record-twice {a figure that stands twice fails} -body {
    set path [slew::record [slew_test::recorded 214.0] [file join $::fukumag::output slew.csv] abc1234]
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [concat $lines [lsearch -all -inline -glob $lines {pull_ua,tt vdd=1.6 edge=1e-7,*}]] \n]
    close $channel
    slew::recorded $path
} -returnCodes error -match glob -result {* holds the pull_ua at 'tt vdd=1.6 edge=1e-7' 2 times}

test slew-record-unit {a figure in another unit fails} -body {
    set path [slew::record [slew_test::recorded 214.0] [file join $::fukumag::output slew.csv] abc1234]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {(swing_v,tt vdd=1.6 edge=1e-6,[^,]*),V,} $text {\1,mV,}]
    close $channel
    slew::recorded $path
} -returnCodes error -match glob -result {swing_v at 'tt vdd=1.6 edge=1e-6' in * is in 'mV', not V}

# The relation of 0.4 V against undershoots around it
proc slew_test::comparison {undershoot} {
    set figures [dict create undershoot_step 0.4 step 1e-2 cout 50e-12 bandwidth 1e8 cpar 1e-12]
    set comparison [sizing::step_comparison $figures [recorded $undershoot]]
    return [list [format %.4f [dict get $comparison ratio]] [dict get $comparison inside]]
}

test slew-bound {the relation within a factor of 2 of the step-edge run passes, just past it fails} -body {
    lmap undershoot {200.0 199.9 800.0 800.1} {slew_test::comparison $undershoot}
} -result {{2.0000 1} {2.0010 0} {0.5000 1} {0.4999 0}}

test slew-bound-measured {the relation at the run's sink current and swing} -body {
    set figures [dict create undershoot_step 0.4 step 1e-2 cout 50e-12 bandwidth 1e8 cpar 1e-12]
    format %.4f [dict get [sizing::step_comparison $figures [slew_test::recorded 200.0]] relation_measured]
} -result [format %.4f [expr {1e-2 / 50e-12 * (1e-8 + 1e-12 * 0.48 / 60e-6)}]]

test slew-bound-norun {a record without the step-edge run fails} -body {
    set figures [dict create undershoot_step 0.4 step 1e-2 cout 50e-12 bandwidth 1e8 cpar 1e-12]
    sizing::step_comparison $figures [dict remove [slew_test::recorded 200.0] 1e-8]
} -returnCodes error -result {sizing: the slew record holds no run at the 1e-08 s edge}

test slew-check-command {make check-slew's command passes on a run that meets the relation and fails past it} -body {
    catch {namespace delete ::sizes}
    set inputs [sizing::inputs]
    set figures [sizing::compute [dict get $inputs sizes] [dict get $inputs limits]]
    set relation [expr {1e3 * [dict get $figures corner tt undershoot_step]}]
    set script [file join $root benches slew.tcl]
    set outcomes {}
    foreach factor {1.9 2.1} {
        set path [slew::record [slew_test::recorded [expr {$relation / $factor}]] \
            [file join $::fukumag::output slew$factor.csv] abc1234]
        lappend outcomes [catch {exec tclsh $script -check $path} message]
    }
    set outcomes
} -result {0 1}
