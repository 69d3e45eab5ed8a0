# ------------------------------------------------------------------------------
# latch.tcl  latch regeneration time constant against C / gm
# ------------------------------------------------------------------------------
# Usage: tclsh benches/latch.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

namespace eval latch {
    variable ports  {QA QB S B}

    # Gate and drain of each device's fingers, whose source is on S
    variable wiring [dict create A {QB QA} B {QA QB}]

    # Bias
    variable density [dict create nfet 10e-6 pfet 3e-6]

    # Capacitance
    variable frequency 1e6

    # Kick, in V and in steps
    variable imbalance 1e-3
    variable kick      4

    # Transient length in hand estimates, run in a fixed count of steps
    variable span  20
    variable steps 2000

    # Regeneration
    variable levels  {0.01 0.03 0.1}
    variable spread  1.2
    variable samples 10
}

source [file join [file dirname [file normalize [info script]]] offset.tcl]

# ==============================================================================
# The cell
# ==============================================================================

# Type, ports, W and L, and the instance names of the fingers of each device
proc latch::describe {cell description} {
    variable ports
    variable wiring
    set found [offset::describe $cell $description $ports $wiring]
    foreach device {A B} {
        dict set found [string tolower $device] \
            [lmap finger [bench::devices $description $device] {dict get $finger instance}]
    }
    return $found
}

# Current into each output, in A
proc latch::bias {type width length fingers} {
    variable density
    if {![dict exists $density $type]} {
        error "no bias density for '$type'"
    }
    return [expr {[dict get $density $type] * $fingers * $width / $length}]
}

# ==============================================================================
# Deck
# ==============================================================================

# One latch with its current sources, on nodes ending in _suffix. A tied latch
# has both outputs on a floating node through 0 V sources, so that its
# operating point is the balanced one.
#
# The free output of a separated latch is driven by an ideal source, which
# would carry it volts past the rail within a few time constants. A diode to
# the far rail stops it there. It is reverse biased at the balanced point and
# has no capacitance, so it does not touch the figures.
proc latch::copy {suffix subckt ports type current tied} {
    set rail [expr {$type eq "nfet" ? "0" : "supply"}]
    set far  [expr {$type eq "nfet" ? "supply" : "0"}]
    set connect {}
    foreach port $ports {
        switch -- $port {
            QA - QB {lappend connect [string tolower $port]_$suffix}
            S - B   {lappend connect $rail}
            default {error "port $port of $subckt is not QA, QB, S or B"}
        }
    }
    set lines {}
    foreach output {qa qb} {
        set node ${output}_$suffix
        if {$type eq "nfet"} {
            lappend lines "i${output}_$suffix supply $node [format %.6g $current]" \
                "d${output}_$suffix $node supply clamp_diode"
        } else {
            lappend lines "i${output}_$suffix $node 0 [format %.6g $current]" \
                "d${output}_$suffix 0 $node clamp_diode"
        }
    }
    if {$tied} {
        lappend lines \
            "vqa_$suffix qa_$suffix middle_$suffix dc 0 ac 1" \
            "vqb_$suffix qb_$suffix middle_$suffix dc 0 ac 1 180"
    }
    lappend lines "x$suffix [join $connect] $subckt"
    return $lines
}

proc latch::preamble {title header netlist schematic} {
    return [list {*}[bench::preamble $title [list $header $netlist $schematic]] \
        "vsupply supply 0 {vdd}" \
        ".model clamp_diode d"]
}

# Balanced point of both latches, gm and gds of each finger of the
# schematic's device A, and the capacitance of the extracted QA.
#
# In the AC run QA and QB are driven in antiphase around the floating node, so
# neither output can follow the other and the loop is open. The current into
# QA is then jw (Cg + 2 Cm) + gds - gm, with Cg the capacitance of QA to the
# rails and Cm the capacitance between QA and QB. Cm counts twice because QB
# falls as QA rises, which is also what happens while the latch regenerates.
# The gm term stays in the real part, so the imaginary part gives C alone.
proc latch::balance_deck {cell description current header netlist schematic} {
    variable frequency
    dict with description {}
    set lines [preamble "latch balance $cell" $header $netlist $schematic]
    lappend lines {*}[copy extracted $cell $ports $type $current 1]
    lappend lines {*}[copy schematic ${cell}_schematic $ports $type $current 1]
    set commands [list \
        "op" \
        "let supply_voltage = v(supply)" \
        "let balance_extracted = v(middle_extracted)" \
        "let balance_schematic = v(middle_schematic)"]
    set names {supply_voltage balance_extracted balance_schematic}
    set inner m[dict get $fukumag::mos::kinds $type model]
    set index 0
    foreach finger $a {
        incr index
        set path @m.xschematic.[string tolower $finger].$inner
        lappend commands "let gm_a$index = $path\[gm\]" "let gds_a$index = $path\[gds\]"
        lappend names gm_a$index gds_a$index
    }
    lappend lines {*}[bench::control {*}$commands \
        "print [join $names]" \
        "ac lin 1 $frequency $frequency" \
        "let susceptance = -imag(i(vqa_extracted))" \
        "print susceptance"]
    return [join $lines \n]
}

# Both latches started at rest and kicked apart by a short current pulse from
# QB into QA.
#
# A latch with mismatch rests where its outputs stand apart by its own offset,
# which can be well past the imbalance. It is therefore started from its
# unstable operating point, found by a Newton solve from the balanced point
# given as .nodeset, and not forced apart by .ic. The pulse carries the
# charge that parts the outputs by twice the imbalance.
proc latch::transient_deck {cell description current balances header netlist schematic waveform step} {
    variable imbalance
    variable steps
    variable kick
    dict with description {}
    set lines [preamble "latch transient $cell" $header $netlist $schematic]
    set charge [expr {$imbalance * [dict get $balances capacitance]}]
    set pulse [format "pulse(0 %.6g 0 %.6g %.6g %.6g)" \
        [expr {$charge / (($kick + 1) * $step)}] $step $step [expr {$kick * $step}]]
    set nodes {}
    foreach suffix {extracted schematic} {
        set subckt [expr {$suffix eq "schematic" ? "${cell}_schematic" : $cell}]
        lappend lines {*}[copy $suffix $subckt $ports $type $current 0] \
            "ikick_$suffix qb_$suffix qa_$suffix $pulse"
        set balance [format %.9g [dict get $balances $suffix]]
        lappend nodes "v(qa_$suffix)=$balance" "v(qb_$suffix)=$balance"
    }
    lappend lines \
        ".nodeset [join $nodes]" \
        {*}[bench::control \
            "set wr_singlescale" \
            "set wr_vecnames" \
            [format "tran %.6g %.6g 0 %.6g" $step [expr {$steps * $step}] $step] \
            "let difference_extracted = v(qa_extracted) - v(qb_extracted)" \
            "let difference_schematic = v(qa_schematic) - v(qb_schematic)" \
            "wrdata $waveform difference_extracted difference_schematic" \
            "let steps = length(time)" \
            "print steps"]
    return [join $lines \n]
}

# ==============================================================================
# Balance and estimate
# ==============================================================================

# Supply, balanced points and capacitance of QA in F. Each latch must balance
# between the rails.
proc latch::balance {output} {
    variable frequency
    lassign [bench::readings $output {supply_voltage balance_extracted balance_schematic susceptance}] \
        supply extracted schematic susceptance
    foreach suffix {extracted schematic} {
        set value [set $suffix]
        if {$value <= 0 || $value >= $supply} {
            error [format "the %s latch balances at %.7g V, outside the rails at 0 and %.7g V" $suffix $value $supply]
        }
    }
    if {$susceptance <= 0} {
        error [format "QA has a susceptance of %.6g S at %g Hz, so no capacitance" $susceptance $frequency]
    }
    return [dict create extracted $extracted schematic $schematic \
        capacitance [expr {$susceptance / (2.0 * acos(-1) * $frequency)}]]
}

# gm less gds of device A in S, summed over its fingers. The model's gm and
# gds are taken inside its own source and drain resistance, so at L = 0.15 um
# they read about 3 % above the values seen at the terminals, and the hand
# estimate comes out that much short.
proc latch::transconductance {output fingers} {
    set names {}
    for {set index 1} {$index <= $fingers} {incr index} {
        lappend names gm_a$index gds_a$index
    }
    if {![llength $names]} {
        error "device A has no finger to read gm from"
    }
    set gm 0.0
    set gds 0.0
    foreach {transconductance conductance} [bench::readings $output $names] {
        set gm  [expr {$gm + $transconductance}]
        set gds [expr {$gds + $conductance}]
    }
    if {$gm <= $gds} {
        error [format "device A has gm %.6g uS and gds %.6g uS, so the latch cannot regenerate" \
            [expr {$gm * 1e6}] [expr {$gds * 1e6}]]
    }
    return [expr {$gm - $gds}]
}

# ==============================================================================
# Regeneration
# ==============================================================================

# Columns of the transient's wrdata file, as a dict of time and each of
# names to values
proc latch::waveform {path names} {
    return [bench::columns $path waveform time $names 2]
}

# First time at which |value| reaches level. Between two samples the growth
# is taken as exponential, which is exact for the waveform being measured.
proc latch::crossing {times values level} {
    if {![llength $values] || [llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    set last_time ""
    set last_value ""
    foreach time $times value $values {
        set value [expr {abs($value)}]
        if {$value >= $level} {
            if {$last_time eq ""} {
                error [format "the outputs start %.6g mV apart, already past %.6g mV" \
                    [expr {$value * 1e3}] [expr {$level * 1e3}]]
            }
            if {$last_value > 0} {
                set fraction [expr {log($level / $last_value) / log($value / $last_value)}]
            } else {
                set fraction [expr {($level - $last_value) / ($value - $last_value)}]
            }
            return [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    error [format "the outputs never separate to %.6g mV (at most %.6g mV)" \
        [expr {$level * 1e3}] [expr {[tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]] * 1e3}]]
}

# Values less the first, which is the latch's offset at rest
proc latch::departure {values} {
    set first [lindex $values 0]
    return [lmap value $values {expr {$value - $first}}]
}

# Two time constants agree when the larger is within spread of the smaller
proc latch::agree {lower upper} {
    variable spread
    if {$lower <= 0 || $upper <= 0} {
        return 0
    }
    return [expr {max($lower, $upper) <= $spread * min($lower, $upper)}]
}

# Time constant of the growth of |value| from the first level to the last,
# which must be exponential over both halves and sampled finely enough.
proc latch::tau {times values} {
    variable levels
    variable samples
    lassign $levels low middle high
    set start [crossing $times $values $low]
    set turn  [crossing $times $values $middle]
    set end   [crossing $times $values $high]

    set inside 0
    foreach time $times {
        incr inside [expr {$time >= $start && $time <= $end}]
    }
    if {$inside < $samples} {
        error "only $inside samples between [expr {$low * 1e3}] and [expr {$high * 1e3}] mV, fewer than $samples"
    }

    set lower [expr {($turn - $start) / log($middle / $low)}]
    set upper [expr {($end - $turn) / log($high / $middle)}]
    if {![agree $lower $upper]} {
        error [format "the outputs do not separate exponentially, tau is %.6g ps up to %.6g mV and %.6g ps above" \
            [expr {$lower * 1e12}] [expr {$middle * 1e3}] [expr {$upper * 1e12}]]
    }
    return [expr {($end - $start) / log($high / $low)}]
}

# gm_us is gm less gds, the figure that C is divided by
proc latch::figures {tau schematic capacitance transconductance} {
    set hand [expr {$capacitance / $transconductance}]
    return [list \
        tau_ps           [expr {$tau * 1e12}] \
        tau_schematic_ps [expr {$schematic * 1e12}] \
        tau_hand_ps      [expr {$hand * 1e12}] \
        tau_ratio        [expr {$tau / $hand}] \
        gm_us            [expr {$transconductance * 1e6}] \
        c_ff             [expr {$capacitance * 1e15}]]
}

# ==============================================================================
# Main
# ==============================================================================

# The transient must have run its full count of steps
proc latch::finished {output} {
    variable steps
    set count [bench::readings $output steps]
    if {$count < $steps} {
        error [format "the transient stopped after %.0f of %d steps" $count $steps]
    }
    return $count
}

# Simulates the latch in folder and returns its figures
proc latch::measure {cell description header netlist folder} {
    variable span
    variable steps
    set found [describe $cell $description]
    dict with found {}
    set current [bias $type $w $l $fingers]

    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder latch_balance \
        [balance_deck $cell $found $current $header $netlist $schematic]]
    set balances [balance $output]
    set capacitance [dict get $balances capacitance]
    set transconductance [transconductance $output $fingers]

    set waveform [file join $folder latch_waveform.txt]
    set step [expr {$span * $capacitance / $transconductance / $steps}]
    file delete $waveform
    finished [bench::simulate $folder latch_transient [transient_deck $cell $found $current $balances \
        $header $netlist $schematic $waveform $step]]
    set values [waveform $waveform {difference_extracted difference_schematic}]
    set times [dict get $values time]
    return [figures \
        [tau $times [departure [dict get $values difference_extracted]]] \
        [tau $times [departure [dict get $values difference_schematic]]] \
        $capacitance $transconductance]
}

if {[bench::invoked]} {
    bench::main latch {bench::command latch::measure $argv "tclsh benches/latch.tcl CELL"}
}
