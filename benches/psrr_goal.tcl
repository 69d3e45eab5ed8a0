# ------------------------------------------------------------------------------
# psrr_goal.tcl  the project's PSRR goal on the psrr bench
# ------------------------------------------------------------------------------
# Usage: tclsh benches/psrr_goal.tcl VALUES_CSV CONFIG
#   VALUES_CSV from signoff sim of the psrr bench, CONFIG the sign-off
#   configuration that holds the [[goal]] on spec.psrr.schematic.

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval goal {
    variable figure spec.psrr.schematic
}

# The max of the configuration's [[goal]] on a figure, through python3's
# tomllib
proc goal::bound {config figure} {
    package require json
    if {![file readable $config]} {
        error "cannot read $config"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb")).get("goal", [])))}
    if {[catch {exec python3 -c $script $config} text]} {
        error "$config is not TOML: [lindex [split $text \n] end]"
    }
    set found [lmap goal [json::json2dict $text] {
        expr {[dict exists $goal figure] && [dict get $goal figure] eq $figure ? $goal : [continue]}
    }]
    if {[llength $found] != 1} {
        error "$config holds [llength $found] goals on $figure, not one"
    }
    set goal [lindex $found 0]
    if {![dict exists $goal max] || ![bench::finite [dict get $goal max]]} {
        error "the goal on $figure in $config has no max"
    }
    return [dict get $goal max]
}

# The greatest value of a row on the schematic, with its point
proc goal::worst {records row} {
    set worst ""
    foreach record $records {
        lassign $record name where value unit netlist
        if {$name ne $row || $netlist ne "schematic"} {
            continue
        }
        if {$unit ne "dB" || ![bench::finite $value]} {
            error "$row at '$where' is '$value $unit', not a figure in dB"
        }
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $where]
        }
    }
    if {$worst eq ""} {
        error "no schematic $row in the values"
    }
    return $worst
}

proc goal::judge {values config} {
    variable figure
    set bound [bound $config $figure]
    lassign [worst [bench::values $values] psrr] value where
    if {$value > $bound} {
        error "psrr goal missed: $value dB at '$where', above the goal of $bound dB"
    }
    return [list psrr_worst_db $value psrr_goal_db $bound]
}

if {[bench::invoked]} {
    bench::main psrr_goal {goal::judge {*}$argv}
}
