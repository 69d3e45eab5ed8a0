# ------------------------------------------------------------------------------
# goal.test  the project's PSRR goal on the psrr bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches psrr_goal.tcl]
set goalcases [file join $root tests cases goal]

proc ::goal_case {name} {
    return [file join $::goalcases $name]
}

# ==============================================================================
# Judgement
# ==============================================================================

test goal-met {a worst of -38.01 dB meets a goal of -38 dB} -body {
    goal::judge [goal_case met.csv] [goal_case goal.toml]
} -result {psrr_worst_db -38.01 psrr_goal_db -38}

test goal-missed {a worst of -37.99 dB misses it, after a lower value} -body {
    goal::judge [goal_case missed.csv] [goal_case goal.toml]
} -returnCodes error -result {psrr goal missed: -37.99 dB at 'ss vdd=1.6', above the goal of -38 dB}

test goal-missed-first {the worst is found before a lower value too} -body {
    goal::judge [goal_case missed_first.csv] [goal_case goal.toml]
} -returnCodes error -match glob -result {psrr goal missed: -37.99 dB at 'ss vdd=1.6'*}

test goal-extracted {only schematic figures count against the goal on the schematic} -body {
    goal::judge [goal_case extracted.csv] [goal_case goal.toml]
} -result {psrr_worst_db -44.0 psrr_goal_db -38}

test goal-project {the project's configuration holds one goal on the schematic PSRR} -body {
    goal::bound [file join $root signoff ldo.toml] spec.psrr.schematic
} -result -38

# ==============================================================================
# Refused inputs
# ==============================================================================

foreach {name values config pattern} {
    nopsrr    nopsrr.csv    goal.toml    {no schematic psrr*}
    notnumber notnumber.csv goal.toml    {*'fail dB', not a figure in dB}
    unit      unit.csv      goal.toml    {*'-44.0 deg', not a figure in dB}
    garbled   garbled.csv   goal.toml    {cannot parse line 3 of*}
    missing   absent.csv    goal.toml    {cannot read*}
    nomax     met.csv       nomax.toml   {*has no max}
    twice     met.csv       twice.toml   {*holds 2 goals on spec.psrr.schematic, not one}
    toml      met.csv       garbled.toml {*is not TOML*}
    noconfig  met.csv       absent.toml  {cannot read*}
} {
    test goal-refuse-$name "values $values with $config fail" -body {
        goal::judge [goal_case $values] [goal_case $config]
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# Command line
# ==============================================================================

test goal-exit {the script exits non-zero and says that the goal is missed} -body {
    list [catch {exec tclsh [file join $root benches psrr_goal.tcl] [goal_case missed.csv] [goal_case goal.toml]} message] \
        [string match "*psrr goal missed*" $message]
} -result {1 1}

test goal-print {the script prints the worst figure and the goal} -body {
    exec tclsh [file join $root benches psrr_goal.tcl] [goal_case met.csv] [goal_case goal.toml]
} -result "psrr_worst_db = -38.01\npsrr_goal_db = -38"
