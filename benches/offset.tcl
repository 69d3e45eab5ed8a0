# ------------------------------------------------------------------------------
# offset.tcl  differential pair input offset against its Pelgrom estimate
# ------------------------------------------------------------------------------
# Usage: tclsh benches/offset.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

namespace eval offset {
    variable ports  {DA DB GA GB S B}

    # Gate and drain of each device's fingers, whose source is on S
    variable wiring [dict create A {GA DA} B {GB DB}]

    # Bias
    variable density [dict create nfet 10e-6 pfet 3e-6]
    variable drop    0.3
    variable common  [dict create nfet 1.2 pfet 0.15]

    # Copies of the extracted pair in one run. A mismatch sample of one pair
    # gives its sigma to about 24 % over 10 samples; eight copies a sample
    # make the rms offset a figure of 80 independent pairs.
    variable copies 8

    # Servo
    variable gain          1000
    variable balance_limit 1e-3

    # Threshold matching constants in V um, from models_global.spice
    # (sw_mm_vth0_sky130_fd_pr__nfet_01v8, sw_mm_vth0_sky130_fd_pr__pfet_01v8).
    # The kit's corners all set mismatch_factor to 1.
    variable matching [dict create nfet 3.356e-3 pfet 5.856e-3]
}

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# ==============================================================================
# The cell
# ==============================================================================

# Type, ports, and W, L and finger count of devices A and B, which must agree.
# A latch gives its own ports and wiring.
proc offset::describe {cell description {ports ""} {wiring ""}} {
    if {$ports eq ""} {
        set ports $offset::ports
        set wiring $offset::wiring
    }
    set found [bench::ports $cell $description $ports]
    set type [bench::type $cell $description]
    fingers $cell $description $wiring
    lassign [matched $cell $description] width length count
    return [dict create ports $found type $type w $width l $length fingers $count]
}

# Every device must be either a dummy with every terminal on S or a finger
# of a device in wiring, on that device's nets with drain and source either
# way round, and its body on B. The bench simulates the SPICE but takes sizes
# and counts from the roles, so a role that disagrees with its nets is
# refused.
proc offset::fingers {cell description wiring} {
    set wiring [dict merge [dict create dummy {S S}] $wiring]
    bench::roles $cell $description [dict keys $wiring]
    foreach device [dict get $description devices] {
        set instance [dict get $device instance]
        set role [dict get $device role]
        set nets [dict get $device nets]
        if {[llength $nets] != 4} {
            error "$cell: device $instance is on the nets {$nets}, not on a drain, gate, source and body"
        }
        lassign $nets drain gate source body
        if {$body ne "B"} {
            error "$cell: device $instance has its body on $body, not B"
        }
        lassign [dict get $wiring $role] on_gate on_drain
        if {$gate ne $on_gate || [lsort [list $drain $source]] ne [lsort [list $on_drain S]]} {
            error "$cell: device $instance of role $role is on $drain $gate $source, not on $on_drain $on_gate S"
        }
    }
}

# W, L and finger count of device A, which device B must share
proc offset::matched {cell description} {
    set sizes {}
    foreach device {A B} {
        lappend sizes [bench::size "fingers of device $device of $cell" [bench::devices $description $device]]
    }
    lassign $sizes first second
    if {[lindex $first 0] != [lindex $second 0] || [lindex $first 1] != [lindex $second 1]
            || [lindex $first 2] != [lindex $second 2]} {
        error [format "%s: device A has %d fingers of W=%s L=%s, device B %d of W=%s L=%s" $cell \
            [lindex $first 2] [lindex $first 0] [lindex $first 1] [lindex $second 2] [lindex $second 0] [lindex $second 1]]
    }
    return $first
}

# ==============================================================================
# Estimate and bias
# ==============================================================================

# Offset sigma of the pair in V. Each finger draws its own threshold shift.
# The nfet's draw is scaled by the geometry factor in delvto of the
# sky130_fd_pr__nfet_01v8 subcircuit (models_fet.spice), and the pfet's is not.
proc offset::pelgrom {type width length fingers} {
    variable matching
    if {![dict exists $matching $type]} {
        error "no matching constant for '$type'"
    }
    set constant [dict get $matching $type]
    if {$type eq "nfet"} {
        set constant [expr {$constant
            * (0.008 * 8 / $length + 0.992)
            * (0.035 * 7 / $width + 0.965)
            * (0.001 * 56 / ($width * $length) + 0.999)}]
    }
    set finger [expr {$constant / sqrt($width * $length)}]
    return [expr {sqrt(2.0) * $finger / sqrt($fingers)}]
}

# Tail current, load resistance and common-mode input of a pair
proc offset::bias {type width length fingers} {
    variable density
    variable drop
    variable common
    set tail [expr {2.0 * [dict get $density $type] * $fingers * $width / $length}]
    return [dict create tail $tail load [expr {$drop / ($tail / 2.0)}] common [dict get $common $type]]
}

# ==============================================================================
# Deck
# ==============================================================================

# One pair with its tail, loads and servo, on nodes ending in _suffix.
#
# The servo holds GB at VCM - gain * (V(DA) - V(DB)). A high DA means that
# side A conducts less in an nfet pair and more in a pfet pair, and in both
# cases GB must fall, so the one sign is negative feedback for either type.
#
# The common mode sits high for nfet and low for pfet, because an ideal tail
# would otherwise pull S past its rail and forward-bias the source junctions
# of a high-threshold pair at ss_cold. The tail's headroom is read back, and a
# pair whose S stands beyond its rail fails.
proc offset::pair {suffix subckt ports type bias} {
    variable gain
    set low  [expr {$type eq "nfet" ? "0" : "supply"}]
    set rail [expr {$type eq "nfet" ? "supply" : "0"}]
    set tail [expr {$type eq "nfet" ? "s_$suffix 0" : "supply s_$suffix"}]
    set connect {}
    foreach port $ports {
        switch -- $port {
            DA - DB - GA - GB - S {lappend connect [string tolower $port]_$suffix}
            B                     {lappend connect $low}
            default {error "port $port of $subckt is not DA, DB, GA, GB, S or B"}
        }
    }
    return [list \
        "vcommon_$suffix ga_$suffix 0 [format %.6g [dict get $bias common]]" \
        "itail_$suffix $tail [format %.6g [dict get $bias tail]]" \
        "rda_$suffix $rail da_$suffix [format %.6g [dict get $bias load]]" \
        "rdb_$suffix $rail db_$suffix [format %.6g [dict get $bias load]]" \
        "eservo_$suffix gb_$suffix ga_$suffix da_$suffix db_$suffix -$gain" \
        "x$suffix $connect $subckt"]
}

# Lines that print the offset and the output imbalance of each pair
proc offset::probes {suffixes type} {
    set lines {}
    set names {}
    foreach suffix $suffixes {
        lappend lines "let vos_$suffix = v(ga_$suffix) - v(gb_$suffix)"
        lappend lines "let balance_$suffix = v(da_$suffix) - v(db_$suffix)"
        if {$type eq "nfet"} {
            lappend lines "let headroom_$suffix = v(s_$suffix)"
        } else {
            lappend lines "let headroom_$suffix = v(supply) - v(s_$suffix)"
        }
        lappend names vos_$suffix balance_$suffix headroom_$suffix
    }
    lappend lines "print [join $names]"
    return $lines
}

# Extracted pair first, then the schematic's, then further extracted copies
proc offset::suffixes {} {
    variable copies
    set suffixes {extracted schematic}
    for {set copy 2} {$copy <= $copies} {incr copy} {
        lappend suffixes copy$copy
    }
    return $suffixes
}

proc offset::deck {cell description header netlist schematic} {
    dict with description {}
    set bias [bias $type $w $l $fingers]
    set pairs {}
    foreach suffix [suffixes] {
        set subckt [expr {$suffix eq "schematic" ? "${cell}_schematic" : $cell}]
        lappend pairs {*}[pair $suffix $subckt $ports $type $bias]
    }
    return [join [list \
        {*}[bench::preamble "offset $cell" [list $header $netlist $schematic]] \
        "vsupply supply 0 {vdd}" \
        {*}$pairs \
        {*}[bench::control \
            "op" \
            {*}[probes [suffixes] $type]]] \n]
}

# ==============================================================================
# Result
# ==============================================================================

# Offset of each pair in V. A pair whose outputs are left apart by more than
# the limit has not been balanced by its servo, and fails, as does one whose
# tail node stands beyond its rail.
proc offset::offsets {output suffixes} {
    variable balance_limit
    set names {}
    foreach suffix $suffixes {
        lappend names vos_$suffix balance_$suffix headroom_$suffix
    }
    set offsets {}
    foreach {vos balance headroom} [bench::readings $output $names] suffix $suffixes {
        if {abs($balance) > $balance_limit} {
            error [format "the %s pair is not balanced, V(DA) - V(DB) = %.6g mV at the servo's solution" $suffix [expr {$balance * 1e3}]]
        }
        if {$headroom < 0} {
            error [format "the tail node of the %s pair stands %.6g mV beyond its rail" $suffix [expr {-$headroom * 1e3}]]
        }
        lappend offsets $vos
    }
    return $offsets
}

# Offsets in the order of the suffixes: the extracted pair, the schematic's,
# then the further extracted copies
proc offset::figures {offsets sigma tail} {
    set extracted [lindex $offsets 0]
    set squares 0.0
    set copies [concat [list $extracted] [lrange $offsets 2 end]]
    foreach vos $copies {
        set squares [expr {$squares + $vos * $vos}]
    }
    return [list \
        vos_mv           [expr {$extracted * 1e3}] \
        vos_schematic_mv [expr {[lindex $offsets 1] * 1e3}] \
        sigma_pelgrom_mv [expr {$sigma * 1e3}] \
        vos_norm         [expr {$extracted / $sigma}] \
        vos_rms_norm     [expr {sqrt($squares / [llength $copies]) / $sigma}] \
        itail_ua         [expr {$tail * 1e6}]]
}

# ==============================================================================
# Main
# ==============================================================================

# Simulates the pair in folder and returns its figures
proc offset::measure {cell description header netlist folder} {
    set found [describe $cell $description]
    set schematic [bench::schematic $cell $folder]
    set output [bench::simulate $folder offset [deck $cell $found $header $netlist $schematic]]
    dict with found {}
    set sigma [pelgrom $type $w $l $fingers]
    set tail [dict get [bias $type $w $l $fingers] tail]
    return [figures [offsets $output [suffixes]] $sigma $tail]
}

if {[bench::invoked]} {
    bench::main offset {bench::command offset::measure $argv "tclsh benches/offset.tcl CELL"}
}
