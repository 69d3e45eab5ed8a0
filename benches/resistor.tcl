# ------------------------------------------------------------------------------
# resistor.tcl  tapped resistor ratio and halves, extracted against schematic
# ------------------------------------------------------------------------------
# Usage: tclsh benches/resistor.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

namespace eval resistor {
    # Volts from A to B
    variable drive 1.0

    # Kit figures of xhigh_po, from the model files in
    # $PDK_ROOT/sky130A/libs.tech/combined/continuous: sheet resistance in
    # ohm per square (sw_sky130_fd_pr__res_xhigh_po_rs, parameters_res_nom.spice),
    # and the resistance of each end, 188.2 ohm um over the width plus
    # 1.41 um (rhead0, models_resistors.spice)
    variable sheet_ohms     2000.0
    variable head_ohm_um    188.2
    variable head_width_um  1.41

    # Simulated segment over the hand figure; half and double both fall outside
    variable hand_low   0.7
    variable hand_high  1.4
}

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# ==============================================================================
# The cell
# ==============================================================================

# Ports, the tap and the resistor segments (model and L in um). The ports
# are A, B, SUB and exactly one tap.
proc resistor::describe {cell description} {
    set ports [bench::ports $cell $description {A B SUB}]
    set taps {}
    foreach port $ports {
        if {$port ni {A B SUB}} {
            lappend taps $port
        }
    }
    if {[llength $taps] != 1} {
        error "$cell has [llength $taps] taps ([join $taps {, }]), not one besides A, B and SUB"
    }
    bench::roles $cell $description {segment dummy}
    set segments {}
    foreach device [bench::devices $description segment] {
        set model [dict get $device model]
        if {![regexp {^sky130_fd_pr__res_xhigh_po_\d+p\d+$} $model]} {
            error "segment [dict get $device instance] of $cell is a $model, not an xhigh_po"
        }
        lappend segments [list $model [dict get $device l]]
    }
    if {[llength $segments] == 0} {
        error "$cell holds no xhigh_po segment"
    }
    return [dict create ports $ports tap [lindex $taps 0] segments $segments]
}

# ==============================================================================
# Deck
# ==============================================================================

# Both cells from A to B at the drive, tap open, substrate at B
proc resistor::deck {cell ports tap header netlist schematic} {
    variable drive
    set nodes [dict create A a_@ $tap tap_@ B 0 SUB 0]
    return [join [list \
        {*}[bench::preamble "resistor $cell" [list $header $netlist $schematic]] \
        "vdrive drive 0 $drive" \
        "vextracted drive a_extracted 0" \
        "vschematic drive a_schematic 0" \
        {*}[bench::instances $cell $ports $nodes] \
        {*}[bench::control op "print v(tap_extracted) v(tap_schematic) abs(i(vextracted)) abs(i(vschematic))"]] \n]
}

# ==============================================================================
# Result
# ==============================================================================

# Tap voltage and current of each cell. The current must be above 1 nA and
# the tap strictly between B and A.
proc resistor::readings {output} {
    variable drive
    set values {}
    foreach suffix {extracted schematic} {
        lassign [bench::readings $output [list v(tap_$suffix) abs(i(v$suffix))]] tap current
        if {$current < 1e-9} {
            error "current of the $suffix cell is $current A, so A and B are not joined"
        }
        if {$tap <= 0.0 || $tap >= $drive} {
            error "tap of the $suffix cell is at $tap V, not between B at 0 V and A at $drive V"
        }
        dict set values $suffix [list $tap $current]
    }
    return $values
}

# Ratio of the lower half (tap to B) to the whole, and each half in kOhm
proc resistor::figures {values} {
    variable drive
    set figures {}
    foreach suffix {extracted schematic} {
        lassign [dict get $values $suffix] tap current
        dict set halves $suffix [list [expr {$tap / $current / 1e3}] [expr {($drive - $tap) / $current / 1e3}]]
        dict set ratios $suffix [expr {$tap / $drive}]
    }
    lassign [dict get $halves extracted] lower upper
    lassign [dict get $halves schematic] lowerschematic upperschematic
    return [list \
        ratio                   [dict get $ratios extracted] \
        ratio_schematic         [dict get $ratios schematic] \
        r_lower_kohm            $lower \
        r_lower_schematic_kohm  $lowerschematic \
        r_upper_kohm            $upper \
        r_upper_schematic_kohm  $upperschematic \
        r_lower_error_pct       [expr {100.0 * ($lower / $lowerschematic - 1.0)}] \
        r_upper_error_pct       [expr {100.0 * ($upper / $upperschematic - 1.0)}] \
        r_error_pct             [expr {100.0 * (($lower + $upper) / ($lowerschematic + $upperschematic) - 1.0)}]]
}

# ==============================================================================
# Hand check of one segment
# ==============================================================================

# Width in um from the model's name, as 0p69 for 0.69 um
proc resistor::width {model} {
    if {![regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
        error "model $model carries no width"
    }
    return [expr {double("$whole.$fraction")}]
}

# Sheet resistance over the squares of the body, plus both ends
proc resistor::hand {width length} {
    variable sheet_ohms
    variable head_ohm_um
    variable head_width_um
    if {$width <= 0 || $length <= 0} {
        error "a segment of $width x $length um has no squares"
    }
    return [expr {$sheet_ohms * $length / $width + 2.0 * $head_ohm_um / ($width + $head_width_um)}]
}

# Segments, each a model and L, alone at 1 V in one deck; returns the ohms
# of each
proc resistor::simulate {segments header folder} {
    set lines [bench::preamble "resistor segments" [list $header]]
    set prints {}
    set index 0
    foreach segment $segments {
        lassign $segment model length
        incr index
        lappend lines "vsegment$index end$index 0 1" "xsegment$index end$index 0 0 $model L=$length"
        lappend prints "abs(i(vsegment$index))"
    }
    lappend lines {*}[bench::control op "print [join $prints]"]
    set output [bench::simulate $folder segments [join $lines \n]]
    set ohms {}
    foreach name $prints current [bench::readings $output $prints] {
        if {$current < 1e-9} {
            error "$name is $current A, so the segment is open"
        }
        lappend ohms [expr {1.0 / $current}]
    }
    return $ohms
}

# Pass flag and ratio of simulated over hand ohms
proc resistor::compare {simulated hand} {
    variable hand_low
    variable hand_high
    if {$hand <= 0} {
        error "a hand figure of $hand ohm cannot be compared"
    }
    set ratio [expr {$simulated / $hand}]
    return [list [expr {$ratio >= $hand_low && $ratio <= $hand_high}] $ratio]
}

# ==============================================================================
# Main
# ==============================================================================

# Deck, output and figures
proc resistor::measure {cell description header netlist folder} {
    set found [describe $cell $description]
    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder resistor \
        [deck $cell [dict get $found ports] [dict get $found tap] $header $netlist $schematic]]
    return [figures [readings $output]]
}

if {[bench::invoked]} {
    bench::main resistor {bench::command resistor::measure $argv "tclsh benches/resistor.tcl CELL"}
}
