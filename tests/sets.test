# ------------------------------------------------------------------------------
# sets.test  reading and building parameter-set files
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

proc setfile {name} {
    return [file join $::suite::cases $name]
}

# Reads and builds a set file as primitives/build.tcl does
proc buildsets {path} {
    return [fukumag::sets::build [fukumag::sets::read $path]]
}

# ==============================================================================
# Garbled set files
# ==============================================================================

test sets-unbalanced {an unbalanced brace is refused with its line} -body {
    set path [setfile sets_unbalanced.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path line 3 list]
} -result {}

test sets-unknown-primitive {an unknown primitive is refused by name} -body {
    set path [setfile sets_unknown_primitive.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path line 3 capacitor primitive]
} -result {}

test sets-repeated-cell {a repeated cell is refused by name} -body {
    set path [setfile sets_repeated_cell.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path line 3 mosrow_n_2x_w1l015]
} -result {}

test sets-option-without-value {an option without a value is refused} -body {
    set path [setfile sets_option_without_value.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path line 3 "without a value"]
} -result {}

test sets-bad-cell-name {a cell name with capitals and a hyphen is refused} -body {
    set path [setfile sets_bad_cell_name.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path line 3 Mosrow-P-2x]
} -result {}

test sets-empty {an empty file is refused} -body {
    set path [setfile sets_empty.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path "no set"]
} -result {}

test sets-comments-only {a file of comments only is refused} -body {
    set path [setfile sets_comments_only.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path "no set"]
} -result {}

test sets-missing {a missing file is refused} -body {
    set path [setfile sets_not_there.tcl]
    ::suite::refusal [list fukumag::sets::read $path] [list $path read]
} -result {}

test sets-entries-good {entries give sets with their places as source} -body {
    set sets [fukumag::sets::entries [list \
        [list {mosrow cell_a -type nfet -w 1 -l 1} "here 1"] \
        [list {mimcap cell_b -w 5 -l 5 -rows 1 -cols 2} "here 2"]]]
    lmap set $sets {list [dict get $set primitive] [dict get $set cell] [dict get $set source]}
} -result {{mosrow cell_a {here 1}} {mimcap cell_b {here 2}}}

test sets-entries-primitive {an entry of an unknown primitive is refused with its place} -body {
    ::suite::refusal [list fukumag::sets::entries [list [list {capacitor cell_a -w 1} "sizes, cells of cell_a"]]] \
        [list "sizes, cells of cell_a" capacitor primitive]
} -result {}

test sets-entries-repeated {a cell given twice is refused at its second place} -body {
    ::suite::refusal [list fukumag::sets::entries [list \
        [list {mosrow cell_a -type nfet} "first"] [list {mosrow cell_a -type pfet} "second"]]] \
        [list second repeats cell_a]
} -result {}

test sets-entries-odd {an option without a value is refused} -body {
    ::suite::refusal [list fukumag::sets::entries [list [list {mosrow cell_a -type} "odd place"]]] \
        [list "odd place" "without a value"]
} -result {}

test sets-entries-ldo {the cells of the LDO's sizes file pass the checks of a set file} -body {
    catch {namespace delete ::sizes}
    source [file join $::suite::root blocks ldo sizes.tcl]
    set entries {}
    foreach {primitive cell options} $::sizes::cells {
        lappend entries [list [list $primitive $cell {*}$options] $cell]
    }
    llength [fukumag::sets::entries $entries]
} -result 28

# ==============================================================================
# Builds from garbled files
# ==============================================================================

# The first set of each of these files is good, so a build that drew sets
# before reading the whole file would leave its views behind.
test sets-build-garbled {a build from any garbled set file writes nothing} -body {
    set problems {}
    foreach name {sets_unbalanced.tcl sets_unknown_primitive.tcl sets_repeated_cell.tcl
            sets_option_without_value.tcl sets_bad_cell_name.tcl sets_empty.tcl
            sets_comments_only.tcl sets_not_there.tcl} {
        foreach problem [::suite::refusal [list buildsets [setfile $name]] {}] {
            lappend problems "$name: $problem"
        }
    }
    set problems
} -result {}

test sets-build-bad-value {a build whose second set is out of bounds writes nothing, naming the set} -body {
    set path [setfile sets_bad_value.tcl]
    ::suite::refusal [list buildsets $path] [list $path line 3 mosrow_n_2x_w1l010 -l 0.1 0.15]
} -result {}

test sets-build-bad-device {a ring's device out of bounds is refused with the set's line and cell} -body {
    set path [setfile sets_bad_device.tcl]
    ::suite::refusal [list buildsets $path] [list $path line 4 guardring_p_4x8_w041 -device -w 21 20]
} -result {}

test sets-build-good {a good set file builds every view} -body {
    set results [buildsets [setfile sets_good.tcl]]
    list [llength $results] [lsort [dict keys [::suite::listing $::fukumag::output]]]
} -result {2 {layout/ layout/guardring_n_2x2_w029.gds layout/guardring_n_2x2_w029.mag layout/mosrow_n_2x_w1l015.gds layout/mosrow_n_2x_w1l015.mag spice/ spice/guardring_n_2x2_w029.dict spice/guardring_n_2x2_w029.spice spice/mosrow_n_2x_w1l015.dict spice/mosrow_n_2x_w1l015.spice}}

# ==============================================================================
# The real parameter sets
# ==============================================================================

proc realsets {} {
    return [fukumag::sets::read [file join $::suite::root primitives sets.tcl]]
}

# Sets of one primitive, as a list of their -type values
proc settypes {sets primitive} {
    set types {}
    foreach set $sets {
        if {[dict get $set primitive] eq $primitive} {
            lappend types [dict get [dict get $set options] -type]
        }
    }
    return $types
}

test sets-real-read {primitives/sets.tcl reads cleanly} -body {
    expr {[llength [realsets]] > 0}
} -result 1

test sets-real-mosrow {at least three mosrow sets, nfet and pfet} -body {
    set types [settypes [realsets] mosrow]
    list [expr {[llength $types] >= 3}] [lsort -unique $types]
} -result {1 {nfet pfet}}

test sets-real-guardring {at least three guardring sets, ptap and ntap} -body {
    set types [settypes [realsets] guardring]
    list [expr {[llength $types] >= 3}] [lsort -unique $types]
} -result {1 {ntap ptap}}

test sets-real-guardring-device {every guardring set holds a device, and one holds the least device} -body {
    set devices {}
    foreach set [realsets] {
        if {[dict get $set primitive] eq "guardring"} {
            set options [dict get $set options]
            lappend devices [expr {[dict exists $options -device] ? [dict get $options -device] : "none"}]
        }
    }
    list [expr {"none" in $devices}] [expr {{-w 0.42 -l 0.15 -nf 1 -dummies 0} in $devices}]
} -result {0 1}

test sets-real-build {every real set builds its four views} -body {
    set sets [realsets]
    fukumag::sets::build $sets
    set expected {}
    foreach set $sets {
        set cell [dict get $set cell]
        lappend expected layout/$cell.gds layout/$cell.mag spice/$cell.spice spice/$cell.dict
    }
    set found {}
    foreach name [dict keys [::suite::listing $::fukumag::output]] {
        if {![string match */ $name]} {
            lappend found $name
        }
    }
    expr {[lsort $found] eq [lsort $expected] ? "" : "wrote {[lsort $found]}"}
} -result {}

cleanupTests
