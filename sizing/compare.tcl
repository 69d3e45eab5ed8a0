# ------------------------------------------------------------------------------
# compare.tcl  hand sizing against the simulated block at tt
# ------------------------------------------------------------------------------
# Usage: tclsh sizing/compare.tcl [-netlist schematic|layout] [-record FILE] [VALUES_CSV]
#   (default schematic, build/signoff/ldo/spec/values.csv)

source [file join [file dirname [file normalize [info script]]] ldo.tcl]

namespace eval compare {
    variable values [file join build signoff ldo spec values.csv]
}

# ==============================================================================
# Main
# ==============================================================================

proc compare::arguments {arguments} {
    variable values
    set settings [dict create values $values record "" netlist schematic]
    set files {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-record"} {
            if {$index + 1 >= [llength $arguments]} {
                error "compare: -record needs a file"
            }
            dict set settings record [lindex $arguments [incr index]]
        } elseif {$argument eq "-netlist"} {
            set netlist [lindex $arguments [incr index]]
            if {$netlist ni {schematic layout}} {
                error "compare: -netlist '$netlist' is neither schematic nor layout"
            }
            dict set settings netlist $netlist
        } elseif {[string index $argument 0] eq "-"} {
            error "compare: unknown option $argument"
        } else {
            lappend files $argument
        }
    }
    if {[llength $files] > 1} {
        error "compare: one values file at most, not [llength $files]"
    }
    if {[llength $files]} {
        dict set settings values [lindex $files 0]
    }
    return $settings
}

# The printed table and the figures outside, for a values file and the
# hand figures
proc compare::run {settings hand} {
    set values [dict get $settings values]
    set netlist [dict get $settings netlist]
    set schematic [schematic $values $netlist]
    if {[dict get $settings record] ne ""} {
        if {$netlist ne "schematic"} {
            error "compare: -record keeps schematic figures only"
        }
        record $schematic [dict get $settings record] $values
    }
    set results [judge $hand $schematic]
    set format "%-22s  %9s  %9s  %-16s  %s"
    set lines [list [format $format Figure Hand [string totitle $netlist] "Ratio or diff." Bound]]
    foreach result $results {
        set line [format $format {*}[cells $result]]
        if {![dict get $result inside]} {
            append line "  outside"
        }
        lappend lines $line
    }
    return [dict create lines $lines outside [outside $results]]
}

proc compare::main {arguments} {
    set settings [arguments $arguments]
    set inputs [sizing::inputs]
    set hand [sizing::at_tt [sizing::compute [dict get $inputs sizes] [dict get $inputs limits]]]
    set outcome [run $settings $hand]
    puts [join [dict get $outcome lines] \n]
    set outside [dict get $outcome outside]
    set netlist [dict get $settings netlist]
    if {[llength $outside]} {
        error "compare: hand and $netlist disagree at tt for [join $outside {, }]"
    }
    puts "compare: hand and $netlist agree at tt within every bound"
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[catch {compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
