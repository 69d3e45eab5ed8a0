# ------------------------------------------------------------------------------
# compare.tcl  hand sizing against the schematic at tt
# ------------------------------------------------------------------------------
# Usage: tclsh sizing/compare.tcl [-record FILE] [VALUES_CSV]
#   (default build/signoff/ldo/spec/values.csv)

source [file join [file dirname [file normalize [info script]]] ldo.tcl]

namespace eval compare {
    variable values [file join build signoff ldo spec values.csv]
}

# ==============================================================================
# Main
# ==============================================================================

proc compare::arguments {arguments} {
    variable values
    set settings [dict create values $values record ""]
    set files {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "-record"} {
            if {$index + 1 >= [llength $arguments]} {
                error "compare: -record needs a file"
            }
            dict set settings record [lindex $arguments [incr index]]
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
    set schematic [schematic $values]
    if {[dict get $settings record] ne ""} {
        record $schematic [dict get $settings record] $values
    }
    set results [judge $hand $schematic]
    set format "%-22s  %9s  %9s  %-16s  %s"
    set lines [list [format $format Figure Hand Schematic "Ratio or diff." Bound]]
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
    if {[llength $outside]} {
        error "compare: hand and schematic disagree at tt for [join $outside {, }]"
    }
    puts "compare: hand and schematic agree at tt within every bound"
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[catch {compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
