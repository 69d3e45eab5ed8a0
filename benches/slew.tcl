# ------------------------------------------------------------------------------
# slew.tcl  the driver's slew current into PGATE on load steps
# ------------------------------------------------------------------------------
# Usage: tclsh benches/slew.tcl [-record FILE] [-folder DIR]
#        tclsh benches/slew.tcl -check FILE
# Runs outside signoff (make slew, make check-slew) on the schematic at tt and
# VIN 1.6 V. The device currents it saves are named by the schematic's
# hierarchy, which an extracted netlist renumbers.

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] loadstep.tcl]

namespace eval slew {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Corner of the runs
    variable corner [dict create name tt process tt temp 27 vdd 1.6]

    # Each edge with its steps, stop time and maximum time step, in s. The
    # 10 ns edge is the step-edge run, on a shorter window that still leaves
    # VOUT settled before each step.
    variable runs {
        1e-6 {rise 5e-6 fall 35e-6 stop 65e-6 step 20e-9}
        1e-7 {rise 5e-6 fall 35e-6 stop 65e-6 step 5e-9}
        1e-8 {rise 5e-6 fall 20e-6 stop 35e-6 step 1e-9}
    }

    # A run may take at most this many of its largest time steps. A 1 ns edge
    # with a step bound of edge/20 over 65 us once ran to 1.3 million points.
    variable most 50000

    # The driver's branches: the instance in ldo_driver, its cell, the cell's
    # port and the node of ldo_driver on that port. Source and sink meet at
    # PGATE, and the pull-down Mn7 drives the cascode's source X.
    variable driver xdut.xdriver
    variable branches {
        source {instance Xsource cell ldo_drive_p port DB node PGATE}
        sink   {instance Xcasc   cell ldo_casc    port D  node PGATE}
        pull   {instance Xsink   cell ldo_pull    port DB node X}
    }

    # Samples a record must hold
    variable least 100

    # Figures of a run with their units
    variable units {
        undershoot_mv mV undershoot_ns ns overshoot_mv mV sink_ua uA
        sink_ns ns pull_ua uA source_ua uA source_ns ns swing_v V
    }
}

# ==============================================================================
# Deck
# ==============================================================================

# Steps of a run at its largest time step; more than most fails
proc slew::steps {settings} {
    variable most
    set count [expr {int(ceil([dict get $settings stop] / [dict get $settings step] * (1.0 - 1e-12)))}]
    if {$count > $most} {
        error [format "a run to %.6g us at %.6g ns takes %d steps, more than %d" \
            [expr {1e6 * [dict get $settings stop]}] [expr {1e9 * [dict get $settings step]}] $count $most]
    }
    return $count
}

# The lines of a subcircuit in a SPICE text, without continuation lines
proc slew::subcircuit {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $name]} {
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            return $lines
        } elseif {$inside} {
            lappend lines $fields
        }
    }
    error "the schematic holds no .subckt $name"
}

# The saved current of each device of a branch whose drain is on the
# branch's port, after checking that the driver's instance puts that port on
# the branch's node
proc slew::vectors {driver_text branch} {
    variable root
    variable driver
    dict with branch {}
    set description [fukumag::netlist::read_description [file join $root build ldo spice $cell.dict] $cell]
    set ports [dict get $description ports]
    if {$port ni $ports} {
        error "$cell has no port $port (ports: $ports)"
    }
    set found [lsearch -all -inline -nocase -exact -index 0 $driver_text $instance]
    if {[llength $found] != 1} {
        error "ldo_driver holds [llength $found] instances $instance, not one"
    }
    set line [lindex $found 0]
    if {![string equal -nocase [lindex $line end] $cell] || [llength $line] != [llength $ports] + 2} {
        error "$instance in ldo_driver is not a $cell on [llength $ports] nodes: '[join $line]'"
    }
    set on [lindex $line [expr {[lsearch -exact $ports $port] + 1}]]
    if {![string equal -nocase $on $node]} {
        error "port $port of $instance in ldo_driver is on $on, not $node"
    }
    set vectors {}
    foreach device [dict get $description devices] {
        if {[dict get $device role] ne "dummy" && [lindex [dict get $device nets] 0] eq $port} {
            lappend vectors [string tolower "@m.$driver.$instance.[dict get $device instance].m[dict get $device model]\[id\]"]
        }
    }
    if {![llength $vectors]} {
        error "$cell holds no device with its drain on $port"
    }
    return $vectors
}

# The load-step deck at an edge: the kit, the schematic and the loadstep
# bench's circuit with the run's edge, steps and time step, saving VOUT, the
# load, PGATE and the summed current of each branch. ngspice gives a pfet's
# drain current as a positive magnitude, so the source's sum flows into PGATE
# and the sink's out of it.
proc slew::deck {edge settings} {
    variable root
    variable corner
    variable branches
    steps $settings
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set schematic [fukumag::geom::read_text [file join $root blocks ldo ldo.spice] "no schematic blocks/ldo/ldo.spice"]
    set cells [lsort [glob -nocomplain -directory [file join $root build ldo spice] *.spice]]
    if {![llength $cells]} {
        error "no cell in build/ldo/spice; run make first"
    }
    set lines [list "* slew: the driver's current into PGATE, edge $edge s" \
        ".lib \"$library\" [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include \"[file join $root blocks ldo ldo.spice]\""]
    foreach path $cells {
        lappend lines ".include \"$path\""
    }

    # The loadstep bench's circuit, with this run's parameters
    set bench [fukumag::geom::read_text [file join $root benches loadstep.spice] "no deck benches/loadstep.spice"]
    set replacements [dict create \
        {^\.param\s+edge\s*=} ".param edge=$edge" \
        {^\.param\s+rise\s*=} [format ".param rise=%g fall=%g stop=%g" [dict get $settings rise] [dict get $settings fall] [dict get $settings stop]] \
        {^\.tran\M} [format ".tran %g %g 0 %g" [dict get $settings step] [dict get $settings stop] [dict get $settings step]]]
    set hits [dict map {pattern line} $replacements {expr 0}]
    foreach line [lrange [split $bench \n] 1 end] {
        if {[regexp -nocase {^\.control\M} $line]} break
        dict for {pattern replacement} $replacements {
            if {[regexp -nocase $pattern $line]} {
                set line $replacement
                dict incr hits $pattern
            }
        }
        lappend lines $line
    }
    dict for {pattern count} $hits {
        if {$count != 1} {
            error "benches/loadstep.spice holds $count lines matching '$pattern', not one"
        }
    }

    # Saved vectors
    set driver_text [subcircuit $schematic ldo_driver]
    set saved {v(vout) i(vload) v(pgate)}
    set sums {}
    dict for {name branch} $branches {
        set vectors [vectors $driver_text $branch]
        lappend saved {*}$vectors
        lappend sums "let $name = [join $vectors { + }]"
    }
    lappend lines {*}[bench::control set\ wr_vecnames set\ wr_singlescale "save [join $saved]" run \
        {*}$sums "wrdata slew.dat v(vout) i(vload) v(pgate) source sink pull"]
    return [join $lines \n]
}

# Runs one edge in its own folder and returns the path of its record
proc slew::simulate {folder edge settings} {
    file mkdir $folder
    set deck [bench::write [file join $folder slew.spice] [deck $edge $settings]]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b slew.spice 2>@1} output]
    cd $here
    bench::write [file join $folder slew.out] $output
    if {$failed} {
        error "ngspice failed on $deck: [string range $output end-600 end]"
    }
    bench::readings $output {}
    return [file join $folder slew.dat]
}

# ==============================================================================
# Measure
# ==============================================================================

# Time, VOUT, the load, PGATE and the branches' currents of a record
proc slew::read {path} {
    variable least
    set names {v(vout) i(vload) v(pgate) source sink pull}
    set columns [bench::columns $path "slew record" time $names $least]
    foreach name [list time {*}$names] {
        foreach value [dict get $columns $name] {
            if {![bench::finite $value]} {
                error "the slew record $path holds $name '$value', which is not finite"
            }
        }
    }
    return [dict create time [dict get $columns time] vout [dict get $columns v(vout)] \
        load [dict get $columns i(vload)] pgate [dict get $columns v(pgate)] \
        source [dict get $columns source] sink [dict get $columns sink] pull [dict get $columns pull]]
}

# Largest net current of the driver in one direction between two times, as
# {current time}; sense 1 is out of the source into PGATE, -1 into the sink.
# A driver that never drives that way fails.
proc slew::peak {record sense from until} {
    set best ""
    foreach time [dict get $record time] source [dict get $record source] sink [dict get $record sink] {
        if {$time < $from || $time >= $until} continue
        set current [expr {$sense * ($source - $sink)}]
        if {$best eq "" || $current > [lindex $best 0]} {
            set best [list $current $time]
        }
    }
    if {$best eq "" || [lindex $best 0] <= 0.0} {
        error [format "the driver never %s PGATE between %.6g and %.6g us" \
            [expr {$sense > 0 ? "sources into" : "sinks from"}] [expr {1e6 * $from}] [expr {1e6 * $until}]]
    }
    return $best
}

# VOUT's undershoot and overshoot, the peak sink current after the rising
# step and the peak source current after the falling one, each with its time
# from the start of its step, Mn7's peak current after the rising step, and
# PGATE's swing between the settled levels
proc slew::measure {record} {
    set figures [loadstep::measure $record]
    set up [loadstep::step $record $loadstep::light $loadstep::heavy [lindex [dict get $record time] 0]]
    set down [loadstep::step $record $loadstep::heavy $loadstep::light $up]
    set end [expr {[lindex [dict get $record time] end] + 1.0}]
    lassign [peak $record -1 $up $down] sink sink_at
    lassign [peak $record 1 $down $end] source source_at
    set pull ""
    foreach time [dict get $record time] current [dict get $record pull] {
        if {$time >= $up && $time < $down && ($pull eq "" || $current > $pull)} {
            set pull $current
        }
    }
    set gate [dict replace $record vout [dict get $record pgate]]
    if {[catch {expr {abs([loadstep::level $gate $down] - [loadstep::level $gate $up])}} swing]} {
        error [string map {VOUT PGATE} $swing]
    }
    return [dict create \
        undershoot_mv [dict get $figures undershoot_mv] \
        undershoot_ns [dict get $figures undershoot_ns] \
        overshoot_mv  [dict get $figures overshoot_mv] \
        sink_ua       [expr {1e6 * $sink}] \
        sink_ns       [expr {1e9 * ($sink_at - $up)}] \
        pull_ua       [expr {1e6 * $pull}] \
        source_ua     [expr {1e6 * $source}] \
        source_ns     [expr {1e9 * ($source_at - $down)}] \
        swing_v       $swing]
}

# ==============================================================================
# Recorded figures
# ==============================================================================

proc slew::where {edge} {
    variable corner
    return "[dict get $corner name] vdd=[dict get $corner vdd] edge=$edge"
}

# The figures of every edge as a values file, with the commit of the run
proc slew::record {results path commit} {
    variable units
    set lines [list \
        "# Generated by benches/slew.tcl -record from its schematic runs at commit $commit; do not edit." \
        $bench::header]
    dict for {edge figures} $results {
        dict for {name unit} $units {
            lappend lines [csv::join [list $name [where $edge] [format %.6g [dict get $figures $name]] $unit schematic]]
        }
    }
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.tmp $path
    return $path
}

# Figures of every edge from a values file that record wrote, with the
# commit named in its first line; each figure must stand once in its unit
proc slew::recorded {path} {
    variable runs
    variable units
    set records [bench::values $path]
    set first [lindex [split [fukumag::geom::read_text $path "cannot read $path"] \n] 0]
    if {![regexp {at commit (\S+);} $first -> commit]} {
        error "$path names no commit in its first line"
    }
    set results [dict create commit $commit]
    foreach edge [dict keys $runs] {
        dict for {name unit} $units {
            set value [bench::figure $records $path $name [where $edge] $unit]
            dict set results $edge $name $value
        }
    }
    return $results
}

# ==============================================================================
# Main
# ==============================================================================

proc slew::commit {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} commit]} {
        error "cannot name the commit of the run: $commit"
    }
    return $commit
}

proc slew::run {folder} {
    variable runs
    set results [dict create]
    dict for {edge settings} $runs {
        set figures [measure [read [simulate [file join $folder $edge] $edge $settings]]]
        dict set results $edge $figures
        dict for {name value} $figures {
            puts [format "edge=%s %s = %.6g" $edge $name $value]
        }
    }
    return $results
}

# The abrupt-step relation of the hand sizing at tt against the step-edge
# run of a recorded file; fails outside the sizing's bound
proc slew::check {path} {
    variable root
    uplevel #0 [list source [file join $root sizing ldo.tcl]]
    set inputs [sizing::inputs]
    set figures [sizing::compute [dict get $inputs sizes] [dict get $inputs limits]]
    set comparison [sizing::step_comparison [dict get $figures corner tt] [recorded $path]]
    dict with comparison {}
    puts [format "abrupt-step relation at tt %.3g V, step-edge run %.1f mV, ratio %.0f (bound %g to %g)" \
        $relation [expr {1e3 * $undershoot}] $ratio {*}$bound]
    if {!$inside} {
        error [format "the abrupt-step relation is %.0f times the step-edge run's undershoot, outside %g to %g" $ratio {*}$bound]
    }
}

proc slew::main {arguments} {
    set record ""
    set check ""
    set folder [file join build slew]
    foreach {option value} $arguments {
        if {$value eq ""} {
            error "usage: tclsh benches/slew.tcl \[-record FILE\] \[-folder DIR\] | -check FILE"
        }
        switch -- $option {
            -record { set record $value }
            -folder { set folder $value }
            -check  { set check $value }
            default { error "unknown option $option" }
        }
    }
    if {$check ne ""} {
        check $check
        return
    }
    set commit [commit]
    set results [run $folder]
    if {$record ne ""} {
        record $results $record $commit
    }
}

if {[bench::invoked]} {
    if {[catch {slew::main $argv} message]} {
        puts stderr "slew: $message"
        exit 1
    }
}
