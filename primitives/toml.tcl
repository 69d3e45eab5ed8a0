# ------------------------------------------------------------------------------
# toml.tcl  writes signoff/primitives.toml from the parameter sets
# ------------------------------------------------------------------------------
# Usage: tclsh primitives/toml.tcl OUTPUT

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require fukumag

# ==============================================================================
# Row limits
# ==============================================================================

# Finger row: extracted drain current within this much of the schematic's
set rowid_limit_pct 10

# Mirror: output current against ratio times input, extracted
set mirror_limit_pct 1

# Pair: systematic input offset of the extracted pair, mV
set offset_limit_mv 0.1

# Pair: rms offset of 10 samples of eight copies over the Pelgrom estimate
set sigma_low  0.7
set sigma_high 1.4

# Finger array: extracted on-resistance over the schematic's, less one
set ron_limit_pct 10

# Measured against a hand figure: bounds that half and double both fail
set hand_low  0.7
set hand_high 1.4

# MiM array: extracted capacitance over the units' nominal value. The kit's
# cap corners move a 5 um unit by +16 and -14 %, and the array's plates and
# sheet add 5 to 7 % at tt.
set mimcap_low  0.8
set mimcap_high 1.25

# Divider: the tap's share of the voltage, whose error moves VOUT one for one;
# a third of the +-1.5 % VOUT budget
set ratio_low  0.4975
set ratio_high 0.5025

# Each half of a resistor, extracted, against its schematic at the same corner
set half_limit_pct 1

# Matched nets: capacitance difference over the mean
set netcap_limit_pct 1.5

# ==============================================================================
# Benches of each primitive kind
# ==============================================================================

# Each kind lists its benches in order: the bench's name, whether it runs
# only on a cell with equal branches, and its rows. A row is its name,
# figure, least and greatest value, unit, about and extra lines; {cell}
# stands for the cell's name.
set benches [dict create \
    mosrow [list \
        [list rowid 0 [list \
            [list rowid id_error_pct -$rowid_limit_pct $rowid_limit_pct % \
                "drain current of {cell}, extracted with rc, against its schematic at |VGS| = |VDS| = VIN"]]]] \
    mirror [list \
        [list mirror 0 [list \
            [list mirror error_pct -$mirror_limit_pct $mirror_limit_pct % \
                "output current of {cell}, extracted with rc, against ratio times input current at equal drain voltages"]]] \
        [list netcap 1 [list \
            [list netcap_drain c_drain_mismatch_pct -$netcap_limit_pct $netcap_limit_pct % \
                "capacitance of DA against DB of {cell}, extracted with rc, over their mean"]]]] \
    diffpair [list \
        [list offset 0 [list \
            [list offset vos_mv -$offset_limit_mv $offset_limit_mv mV \
                "systematic input offset of {cell}, extracted with rc, with matched loads"] \
            [list sigma vos_rms_norm $sigma_low $sigma_high "" \
                "offset sigma of {cell}, rms of eight extracted copies in each of 10 mismatch samples, against the Pelgrom estimate of the kit's threshold mismatch" \
                [list "samples = 10" "statistic = \"mean\"" "corners = \[\"tt\"\]" \
                    "reason = \"the Pelgrom estimate is one figure for a W and L, so it is compared at one point, the typical corner\""]]]] \
        [list netcap 1 [list \
            [list netcap_drain c_drain_mismatch_pct -$netcap_limit_pct $netcap_limit_pct % \
                "capacitance of DA against DB of {cell}, extracted with rc, over their mean"] \
            [list netcap_gate c_gate_mismatch_pct -$netcap_limit_pct $netcap_limit_pct % \
                "capacitance of GA against GB of {cell}, extracted with rc, over their mean"]]]] \
    latch [list \
        [list latch 0 [list \
            [list regen tau_ratio $hand_low $hand_high "" \
                "regeneration time constant of {cell}, extracted with rc, over C / gm at its balanced point"]]] \
        [list netcap 1 [list \
            [list netcap_output c_output_mismatch_pct -$netcap_limit_pct $netcap_limit_pct % \
                "capacitance of QA against QB of {cell}, extracted with rc, over their mean"]]]] \
    fingers [list \
        [list ron 0 [list \
            [list ron ron_penalty_pct 0 $ron_limit_pct % \
                "on-resistance of {cell}, extracted with rc, over its schematic's, less one, at |VGS| = VIN and |VDS| = 50 mV"]]] \
        [list gate 0 [list \
            [list gate_r gate_r_ratio $hand_low $hand_high "" \
                "gate series resistance of {cell}, extracted with rc, over the hand figure of two-ended poly fingers"] \
            [list gate_lumped gate_r_lumped_ratio $hand_low $hand_high "" \
                "gate series resistance of {cell}, extracted with rc, over the hand figure of fingers fed from both ends to one gate node, as Magic extracts them"] \
            [list gate_c gate_c_ratio $hand_low $hand_high "" \
                "gate capacitance of {cell}, extracted with rc, over the kit's Cgg of one finger times the fingers"]]]] \
    mimcap [list \
        [list mimcap 0 [list \
            [list cap c_ratio $mimcap_low $mimcap_high "" \
                "capacitance between TOP and BOT of {cell}, extracted with c, over the nominal value of its units"]]]] \
    resistor [list \
        [list resistor 0 [list \
            [list ratio ratio $ratio_low $ratio_high "" \
                "voltage at the middle tap of {cell} over the voltage across it, extracted"] \
            [list lower r_lower_error_pct -$half_limit_pct $half_limit_pct % \
                "lower half of {cell}, extracted, against its schematic"] \
            [list upper r_upper_error_pct -$half_limit_pct $half_limit_pct % \
                "upper half of {cell}, extracted, against its schematic"]]]]]

# ==============================================================================
# Writer
# ==============================================================================

proc quoted {items} {
    set words {}
    foreach item $items {
        lappend words "\"$item\""
    }
    return "\[[join $words {, }]\]"
}

# Three recorded attempts of a row out of reach, as listed in its row
proc attempts {row} {
    set records {}
    foreach attempt {1 2 3} {
        set record signoff/attempts/${row}_$attempt.txt
        if {[file exists $record]} {
            lappend records $record
        }
    }
    return [expr {[llength $records] ? [list "out_of_reach = [quoted $records]"] : {}}]
}

# A bench of a cell and its spec rows
proc rows {cell bench rows} {
    set lines [list "\[\[bench\]\]" \
        "name = \"${bench}_$cell\"" \
        "command = \"tclsh benches/$bench.tcl $cell\"" \
        "cell = \"$cell\"" ""]
    foreach row $rows {
        lassign $row name figure min max unit about extra
        set name ${name}_$cell
        lappend lines "\[\[spec\]\]" \
            "name = \"$name\"" \
            "figure = \"${bench}_$cell.$figure\"" \
            "min = $min" \
            "max = $max" \
            "unit = \"$unit\"" \
            "cell = \"$cell\"" {*}$extra {*}[attempts $name] \
            "about = \"[string map [list {{cell}} $cell] $about]\"" ""
    }
    return $lines
}

# Equal branches: a mirror with one ratio on both sides, or any pair
proc equal {set} {
    set options [dict get $set options]
    if {[dict get $set primitive] in {diffpair latch}} {
        return 1
    }
    set ratio [expr {[dict exists $options -ratio] ? [dict get $options -ratio] : {1 1}}]
    return [expr {[lindex $ratio 0] == [lindex $ratio 1]}]
}

proc main {output} {
    global root benches
    set output [file normalize $output]
    cd $root
    set sets [fukumag::sets::read primitives/sets.tcl]
    set cells {}
    set measured {}
    foreach set $sets {
        set cell [dict get $set cell]
        lappend cells $cell
        if {[dict exists $benches [dict get $set primitive]]} {
            lappend measured $set
        }
    }

    set lines {}
    lappend lines "# Generated by primitives/toml.tcl from primitives/sets.tcl; do not edit."
    lappend lines "include = \"signoff/primitives.limits.toml\"" ""
    lappend lines "\[library\]"
    lappend lines "cells = [quoted $cells]"
    lappend lines "layout = \"build/layout/{cell}.mag\""
    lappend lines "schematic = \"build/spice/{cell}.spice\"" ""

    # Measured cells carry their wiring resistance, except those without a
    # MOS, where Magic's resistance extraction can fail (signoff help drawn)
    foreach set $measured {
        set parasitics [expr {[dict get $set primitive] in {mimcap resistor} ? "c" : "rc"}]
        lappend lines "\[\[cell\]\]" "name = \"[dict get $set cell]\"" "parasitics = \"$parasitics\"" ""
    }
    foreach set $measured {
        foreach bench [dict get $benches [dict get $set primitive]] {
            lassign $bench name matched rows
            if {$matched && ![equal $set]} continue
            lappend lines {*}[rows [dict get $set cell] $name $rows]
        }
    }

    # Planted faults, each caught by the structure check
    foreach {name says} {
        ring_removed  "has no closed ptap ring"
        dummy_removed "end finger of a matched row is not a dummy"
    } {
        lappend lines "\[\[fault\]\]" \
            "name = \"$name\"" \
            "patch = \"tests/faults/$name.patch\"" \
            "build = \"make layouts\"" \
            "command = \"make check-structure\"" \
            "says = \"$says\"" ""
    }

    # The committed copy must equal a fresh one
    lappend lines "\[\[rebuilt\]\]" \
        "committed = \"signoff/primitives.toml\"" \
        "built = \"build/generated/primitives.toml\"" ""
    fukumag::geom::write_text $output [join $lines \n]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh primitives/toml.tcl OUTPUT"
    exit 1
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "toml: $message"
    exit 1
}
