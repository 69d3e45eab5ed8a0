# ------------------------------------------------------------------------------
# gate.tcl  finger array gate resistance and capacitance
# ------------------------------------------------------------------------------
# Usage: tclsh benches/gate.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

namespace eval gate {
    variable benches [file dirname [file normalize [info script]]]

    variable frequency 1e6

    # Readings at a higher omega R C would no longer be the low-frequency
    # series R and C.
    variable product_limit 0.01

    # Kit values: SkyWater SKY130 PDK documentation, Parasitic Layout
    # Extraction, Resistance Values (docs/rules/rcx/resistance-values.tsv,
    # Poly and LICON contact (poly)), in ohms per square and ohms per cut
    variable poly_ohms    48.2
    variable contact_ohms 152.0

    variable models [dict create \
        nfet sky130_fd_pr__nfet_01v8 \
        pfet sky130_fd_pr__pfet_01v8]
}

source [file join $gate::benches ron.tcl]

# ==============================================================================
# Hand figures
# ==============================================================================

# Gate resistance of the array in ohms. Each finger is a poly line of W / L
# squares contacted at both ends, which presents a twelfth of its resistance
# at low frequency, in series with its two end contacts in parallel. Each
# end is taken as one licon. The m1 gate buses and the poly between the
# diffusion edge and the contacts are left out.
#
# Magic's rc extraction gives each finger's gate one node, which the poly
# reaches from both ends, so the finger presents a quarter of its line
# resistance and not a twelfth: the share of 4 gives that lumped figure.
proc gate::resistance {width length fingers {share 12.0}} {
    variable poly_ohms
    variable contact_ohms
    set line [expr {$poly_ohms * $width / $length}]
    set finger [expr {$line / $share + $contact_ohms / 2.0}]
    return [expr {$finger / $fingers}]
}

# One finger of the array's W and L at the same bias, as its own run
proc gate::finger {type width length header} {
    variable models
    variable frequency
    lassign [ron::rails $type] source gate level
    return [join [list \
        {*}[bench::preamble "gate finger [dict get $models $type] W=$width L=$length" [list $header]] \
        {*}[ron::supplies $type] \
        "vfinger gate_finger $gate dc 0 ac 1" \
        "xfinger drain gate_finger $source $source [dict get $models $type] W=$width L=$length" \
        {*}[bench::control "ac lin 1 $frequency $frequency" {*}[probes finger]]] \n]
}

# ==============================================================================
# Deck
# ==============================================================================

# Lines that print the AC current of the G source of each suffix
proc gate::probes {args} {
    set lines {}
    set names {}
    foreach suffix $args {
        lappend lines \
            "let real_$suffix = real(i(v$suffix))" \
            "let imag_$suffix = imag(i(v$suffix))"
        lappend names real_$suffix imag_$suffix
    }
    lappend lines "print [join $names]"
    return $lines
}

# Both cells with 1 V AC on G over its on-state rail, and D, S and B held by
# DC sources
proc gate::deck {cell ports type header netlist schematic} {
    variable frequency
    lassign [ron::rails $type] source gate
    set nodes [dict create D drain G gate_@ S $source B $source]
    return [join [list \
        {*}[bench::preamble "gate $cell" [list $header $netlist $schematic]] \
        {*}[ron::supplies $type] \
        "vextracted gate_extracted $gate dc 0 ac 1" \
        "vschematic gate_schematic $gate dc 0 ac 1" \
        {*}[bench::instances $cell $ports $nodes] \
        {*}[bench::control "ac lin 1 $frequency $frequency" {*}[probes extracted schematic]]] \n]
}

# ==============================================================================
# Result
# ==============================================================================

# Series R in ohms and C in farads at G from the current of its 1 V source.
# ngspice counts a source's current from its positive node through the
# source, so the current into G is the negative of it.
proc gate::impedance {name real imaginary} {
    variable frequency
    variable product_limit
    set omega [expr {2.0 * acos(-1) * $frequency}]
    if {$real == 0 && $imaginary == 0} {
        error "$name: no current flows into G"
    }
    if {$imaginary >= 0} {
        error [format "%s: the current into G (%g, %g) A gives no positive capacitance" $name $real $imaginary]
    }
    set squared     [expr {$real * $real + $imaginary * $imaginary}]
    set resistance  [expr {-$real / $squared}]
    set capacitance [expr {-$squared / ($omega * $imaginary)}]
    if {$resistance < 0} {
        error [format "%s: the current into G (%g, %g) A gives a negative resistance of %g ohm" \
            $name $real $imaginary $resistance]
    }
    set product [expr {$omega * $resistance * $capacitance}]
    if {$product > $product_limit} {
        error [format "%s: omega R C at G is %.4g, above %g, so R and C cannot be read at %g Hz" \
            $name $product $product_limit $frequency]
    }
    return [list $resistance $capacitance]
}

# R and C of each suffix, read from ngspice's output
proc gate::impedances {output suffixes} {
    set names {}
    foreach suffix $suffixes {
        lappend names real_$suffix imag_$suffix
    }
    set values {}
    foreach {real imaginary} [bench::readings $output $names] suffix $suffixes {
        lappend values [impedance $suffix $real $imaginary]
    }
    return $values
}

# The kit's model has no gate resistance (rgatemod = 0 in every model of
# models_fet.spice), so the schematic's R is not a figure. Its real part is
# not zero either, because the charge of the gate flows to the held nodes
# through the model's source and drain resistance (rsh times nrs and nrd).
proc gate::figures {resistance capacitance schematic hand_resistance hand_capacitance {lumped ""}} {
    set figures [list \
        gate_r_ohm          $resistance \
        gate_c_pf           [expr {$capacitance * 1e12}] \
        gate_c_schematic_pf [expr {$schematic * 1e12}] \
        gate_r_hand_ohm     $hand_resistance \
        gate_c_hand_pf      [expr {$hand_capacitance * 1e12}] \
        gate_r_ratio        [expr {$resistance / $hand_resistance}] \
        gate_c_ratio        [expr {$capacitance / $hand_capacitance}]]
    if {$lumped ne ""} {
        lappend figures gate_r_lumped_ohm $lumped gate_r_lumped_ratio [expr {$resistance / $lumped}]
    }
    return $figures
}

# ==============================================================================
# Main
# ==============================================================================

# Decks, outputs and figures
proc gate::measure {cell description header netlist folder} {
    set found [ron::describe $cell $description]
    lassign [bench::size "fingers of $cell" [bench::devices $description M]] width length fingers
    set type [dict get $found type]

    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder gate \
        [deck $cell [dict get $found ports] $type $header $netlist $schematic]]
    lassign [impedances $output {extracted schematic}] extracted reference

    # Hand capacitance
    # The AC reading is used because @m[cgg] of the inner device leaves out
    # the overlap and fringe capacitance, about 11 % of the total at L = 0.15.
    set output [bench::simulate $folder gate_finger [finger $type $width $length $header]]
    lassign [lindex [impedances $output finger] 0] -> single

    return [figures {*}$extracted [lindex $reference 1] \
        [resistance $width $length $fingers] [expr {$single * $fingers}] [resistance $width $length $fingers 4.0]]
}

if {[bench::invoked]} {
    bench::main gate {bench::command gate::measure $argv "tclsh benches/gate.tcl CELL"}
}
