# ------------------------------------------------------------------------------
# netcap.tcl  capacitance of matched nets on the extracted cell
# ------------------------------------------------------------------------------
# Usage: tclsh benches/netcap.tcl CELL
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval netcap {
    variable frequency 1e6
}

# ==============================================================================
# The cell
# ==============================================================================

# Measured ports and matched pairs: drains, gates, or a latch's outputs. A
# pair is matched only where both sides have the same number of fingers (a
# 1:4 mirror has no drain mismatch).
proc netcap::describe {cell description} {
    set ports [bench::ports $cell $description {S B}]
    set type [bench::type $cell $description]
    bench::roles $cell $description {A B dummy}
    set devices [bench::devices $description {A B}]
    set measured {}
    set matched {}
    foreach {name first second} {drain DA DB gate GA GB output QA QB} {
        set present [expr {($first in $ports) + ($second in $ports)}]
        if {$present == 0} continue
        if {$present == 1} {
            error "$cell has only one of $first and $second"
        }
        set counts {}
        foreach port [list $first $second] {
            set count 0
            foreach device $devices {
                lassign [dict get $device nets] d g s
                if {$name in {drain output}} {
                    incr count [expr {$port in [list $d $s]}]
                } else {
                    incr count [expr {$g eq $port}]
                }
            }
            if {$count == 0} {
                error "$cell has no finger on $port"
            }
            lappend counts $count
        }
        lappend measured $first $second
        if {[lindex $counts 0] == [lindex $counts 1]} {
            lappend matched $name [list $first $second]
        }
    }
    if {![llength $measured]} {
        error "$cell has none of the pairs DA and DB, GA and GB, QA and QB"
    }
    return [dict create ports $ports type $type measured $measured matched $matched]
}

# ==============================================================================
# Deck
# ==============================================================================

# One cell copy for each port
proc netcap::deck {cell ports type measured header netlist} {
    variable frequency
    set rail [expr {$type eq "nfet" ? "0" : "supply"}]
    set lines [bench::preamble "netcap $cell" [list $header $netlist]]
    lappend lines "vsupply supply 0 {vdd}" "vhalf half 0 {vdd/2}"
    set prints {}
    foreach target $measured {
        set name [string tolower $target]
        set connect {}
        foreach port $ports {
            if {$port eq $target} {
                lappend connect port_$name
            } elseif {$port in {S B}} {
                lappend connect $rail
            } else {
                lappend connect half
            }
        }
        lappend lines \
            "v$name port_$name 0 dc {vdd/2} ac 1" \
            "x$name [join $connect] $cell"
        lappend prints "imag(i(v$name))"
    }
    lappend lines {*}[bench::control "ac lin 1 $frequency $frequency" "print [join $prints]"]
    return [join $lines \n]
}

# ==============================================================================
# Result
# ==============================================================================

# Capacitance of each port in farads. The sign is flipped because ngspice
# counts a source's current from its positive node through the source, which
# makes current into the cell negative.
proc netcap::capacitances {output measured} {
    variable frequency
    set names [lmap port $measured {string cat "imag(i(v[string tolower $port]))"}]
    set values [dict create]
    foreach port $measured value [bench::readings $output $names] {
        set capacitance [expr {-$value / (2.0 * acos(-1) * $frequency)}]
        if {$capacitance <= 0} {
            error "current of v[string tolower $port] '$value' gives no positive capacitance on $port"
        }
        dict set values $port $capacitance
    }
    return $values
}

proc netcap::figures {capacitances matched} {
    set figures {}
    dict for {port value} $capacitances {
        lappend figures c_[string tolower $port]_ff [expr {$value * 1e15}]
    }
    foreach {name pair} $matched {
        lassign $pair first second
        set one [dict get $capacitances $first]
        set two [dict get $capacitances $second]
        lappend figures c_${name}_mismatch_pct [expr {100.0 * ($one - $two) / (($one + $two) / 2.0)}]
    }
    return $figures
}

# Deck, output and figures
proc netcap::measure {cell description header netlist folder} {
    set found [describe $cell $description]
    dict with found {}
    set output [bench::simulate $folder netcap [deck $cell $ports $type $measured $header $netlist]]
    return [figures [capacitances $output $measured] $matched]
}

if {[bench::invoked]} {
    bench::main netcap {bench::command netcap::measure $argv "tclsh benches/netcap.tcl CELL"}
}
