# ------------------------------------------------------------------------------
# netcap.test  matched-net capacitance bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches netcap.tcl]
set netcap_cases [file join $root tests cases netcap]

proc netcap_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc netcap_rounded {figures} {
    set rounded {}
    foreach {name value} $figures {
        lappend rounded $name [format %.4f $value]
    }
    return $rounded
}

# Capacitance on DA from the charge of a 10 mV step, with the other ports on
# the bias of netcap::deck. The finger conducts throughout. Its current is
# taken as linear in V(DA) between the levels before and after the step and
# is subtracted from the integral.
proc netcap_charge {cell header netlist folder} {
    set step  0.01
    set start 0.1e-9
    set ramp  1e-12
    set deckpath [file join $folder charge.spice]
    set channel [open $deckpath w]
    puts $channel [join [list \
        "* charge $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "vhalf half 0 {vdd/2}" \
        "vda port_da 0 pwl(0 {vdd/2-[expr {$step / 2}]} $start {vdd/2-[expr {$step / 2}]} [expr {$start + $ramp}] {vdd/2+[expr {$step / 2}]})" \
        "xda port_da half half 0 0 $cell" \
        ".control" \
        "set num_threads=1" \
        "tran 0.01p 0.2n 0 0.01p" \
        "meas tran charge integ i(vda) from=0.05n to=0.15n" \
        "meas tran before find i(vda) at=0.05n" \
        "meas tran after find i(vda) at=0.15n" \
        ".endc" \
        ".end"] \n]
    close $channel
    set output [exec ngspice -b $deckpath 2>@1]
    foreach name {charge before after} {
        if {[regexp -all -line "^$name\\s*=" $output] != 1
                || ![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]
                || ![string is double -strict $value]} {
            error "charge deck gave no single $name"
        }
        set $name $value
    }
    set conducted [expr {$before * ($start - 0.05e-9) + ($before + $after) / 2.0 * $ramp
                         + $after * (0.15e-9 - $start - $ramp)}]
    return [expr {-($charge - $conducted) / $step}]
}

# A description as the netlist writer gives it, each device a list of
# instance, role and nets, all of W=2 L=0.5
proc netcap_description {primitive cell type ports devices} {
    set model sky130_fd_pr__${type}_01v8
    set entries [lmap device $devices {
        lassign $device instance role nets
        dict create instance $instance role $role model $model nets $nets w 2 l 0.5
    }]
    return [dict create cell $cell primitive $primitive type $type ports $ports devices $entries]
}

set pair_p [netcap_description diffpair pair_p pfet {DA DB GA GB S B} {
    {XD1 dummy {S S S B}}
    {XM1 A {DA GA S B}}
    {XM2 B {S GB DB B}}
    {XM3 B {DB GB S B}}
    {XM4 A {S GA DA B}}
    {XD2 dummy {S S S B}}
}]
set mirror_1x1 [netcap_description mirror mirror_1x1 nfet {DA DB G S B} {
    {XM1 A {DA G S B}}
    {XM2 B {S G DB B}}
}]

# The description with the nets of one device replaced
proc netcap_rewired {description instance nets} {
    dict set description devices [lmap device [dict get $description devices] {
        if {[dict get $device instance] eq $instance} {
            dict set device nets $nets
        }
        set device
    }]
    return $description
}

# ==============================================================================
# Description
# ==============================================================================

test netcap-describe-pair {pfet pair: drains and gates measured, both pairs matched} -body {
    netcap::describe pair_p $pair_p
} -result {ports {DA DB GA GB S B} type pfet measured {DA DB GA GB} matched {drain {DA DB} gate {GA GB}}}

test netcap-describe-mirror {1:1 mirror: drains measured and matched} -body {
    netcap::describe mirror_1x1 $mirror_1x1
} -result {ports {DA DB G S B} type nfet measured {DA DB} matched {drain {DA DB}}}

test netcap-describe-ratio {1:2 mirror: drains measured, not matched} -body {
    dict get [netcap::describe mirror_equal [netcap_description mirror mirror_equal nfet {DA DB G S B} {
        {XD1 dummy {S S S B}}
        {XM1 B {S G DB B}}
        {XM2 A {DA G S B}}
        {XM3 B {DB G S B}}
        {XD2 dummy {S S S B}}
    }]] matched
} -result {}

test netcap-describe-ratio-order {2:1 mirror: drains measured, not matched} -body {
    dict get [netcap::describe mirror_equal [netcap_description mirror mirror_equal nfet {DA DB G S B} {
        {XM1 A {S G DA B}}
        {XM2 B {DB G S B}}
        {XM3 A {DA G S B}}
    }]] matched
} -result {}

test netcap-describe-gates {a pair with unequal gate fingers keeps its drain mismatch only} -body {
    dict get [netcap::describe pair_p [netcap_rewired $pair_p XM4 {S GB DA B}]] matched
} -result {drain {DA DB}}

test netcap-describe-latch {latch: both outputs measured and matched} -body {
    netcap::describe latch [netcap_description latch latch nfet {QA QB S B} {
        {XD1 dummy {S S S B}}
        {XM1 A {QA QB S B}}
        {XM2 B {S QA QB B}}
        {XD2 dummy {S S S B}}
    }]
} -result {ports {QA QB S B} type nfet measured {QA QB} matched {output {QA QB}}}

test netcap-describe-latch-unequal {a latch with one more finger on QA has no matched outputs} -body {
    dict get [netcap::describe latch [netcap_description latch latch nfet {QA QB S B} {
        {XM1 A {QA QB S B}}
        {XM2 B {S QA QB B}}
        {XM3 A {QA QB S B}}
    }]] matched
} -result {}

test netcap-describe-latch-unequal-order {a latch with one more finger on QB has no matched outputs} -body {
    dict get [netcap::describe latch [netcap_description latch latch nfet {QA QB S B} {
        {XM1 A {QA QB S B}}
        {XM2 B {S QA QB B}}
        {XM3 B {QB QA S B}}
    }]] matched
} -result {}

test netcap-describe-nobody {a cell without port B fails} -body {
    netcap::describe mirror_1x1 [dict replace $mirror_1x1 ports {DA DB G S}]
} -returnCodes error -result {mirror_1x1 has no port B (ports: DA DB G S)}

test netcap-describe-half {DA without DB fails} -body {
    netcap::describe mirror_1x1 [dict replace $mirror_1x1 ports {DA G S B}]
} -returnCodes error -result {mirror_1x1 has only one of DA and DB}

test netcap-describe-halfgate {GA without GB fails} -body {
    netcap::describe pair_p [dict replace $pair_p ports {DA DB GA S B}]
} -returnCodes error -result {pair_p has only one of GA and GB}

test netcap-describe-nopair {a cell with no matched ports fails} -body {
    netcap::describe row [netcap_description mosrow row nfet {D G S B} {{XM1 A {D G S B}}}]
} -returnCodes error -result {row has none of the pairs DA and DB, GA and GB, QA and QB}

test netcap-describe-nofinger {a drain without a finger fails} -body {
    netcap::describe mirror_1x1 [netcap_rewired $mirror_1x1 XM2 {S G S B}]
} -returnCodes error -result {mirror_1x1 has no finger on DB}

test netcap-describe-nofinger-order {a drain without a finger fails on either side} -body {
    netcap::describe mirror_1x1 [netcap_rewired $mirror_1x1 XM1 {S G S B}]
} -returnCodes error -result {mirror_1x1 has no finger on DA}

test netcap-describe-nogate {a gate without a finger fails} -body {
    netcap::describe pair_p [netcap_rewired [netcap_rewired $pair_p XM2 {S GA DB B}] XM3 {DB GA S B}]
} -returnCodes error -result {pair_p has no finger on GB}

test netcap-describe-mixed-model {an nfet cell with a pfet finger fails} -body {
    set devices [dict get $mirror_1x1 devices]
    lset devices 1 [dict replace [lindex $devices 1] model sky130_fd_pr__pfet_01v8]
    netcap::describe mirror_1x1 [dict replace $mirror_1x1 devices $devices]
} -returnCodes error -result {device XM2 of mirror_1x1 is a sky130_fd_pr__pfet_01v8, not a sky130_fd_pr__nfet_01v8}

test netcap-describe-role {a device in neither branch nor a dummy fails} -body {
    set devices [dict get $mirror_1x1 devices]
    lset devices 1 [dict replace [lindex $devices 1] role M]
    netcap::describe mirror_1x1 [dict replace $mirror_1x1 devices $devices]
} -returnCodes error -result {device XM2 of mirror_1x1 has the role 'M', not A, B, dummy}

test netcap-describe-notype {a description without a MOS type fails} -body {
    netcap::describe mirror_1x1 [dict replace $mirror_1x1 type {}]
} -returnCodes error -result {mirror_1x1 holds no nfet_01v8 or pfet_01v8 row}

# Description files that the bench cannot read
foreach {name cell pattern} {
    mixed    netcap_mixed    {the description */netcap_mixed.dict gives the device type 'nfet pfet'}
    nowidth  netcap_nowidth  {the description */netcap_nowidth.dict holds the device '*XM2*', not a dict of instance role model nets w l}
    missing  netcap_absent   {no description */netcap_absent.dict; run make first}
} {
    test netcap-describe-$name "description file $cell.dict fails" -setup {
        set bench::cells $netcap_cases
    } -body {
        netcap::describe $cell [bench::description $cell]
    } -cleanup {
        set bench::cells {build spice}
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# Deck
# ==============================================================================

test netcap-deck-nfet {nfet: one copy a port, S and B at 0, the rest at vdd/2} -body {
    set deck [netcap::deck mirror_1x1 {DA DB G S B} nfet {DA DB} h.spice n.spice]
    list [regexp -line {^vda port_da 0 dc \{vdd/2\} ac 1$} $deck] \
         [regexp -line {^xda port_da half half 0 0 mirror_1x1$} $deck] \
         [regexp -line {^xdb half port_db half 0 0 mirror_1x1$} $deck] \
         [regexp -line {^vhalf half 0 \{vdd/2\}$} $deck] \
         [regexp -all -line {^x} $deck] \
         [regexp -line {^ac lin 1 1e6 1e6$} $deck] \
         [regexp -line {^print imag\(i\(vda\)\) imag\(i\(vdb\)\)$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 2 1 1 1}

test netcap-deck-pfet {pfet: S and B at the supply} -body {
    set deck [netcap::deck pair_p {DA DB GA GB S B} pfet {DA DB GA GB} h.spice n.spice]
    list [regexp -line {^xgb half half half port_gb supply supply pair_p$} $deck] \
         [regexp -all -line {^x} $deck]
} -result {1 4}

# ==============================================================================
# Capacitances and figures
# ==============================================================================

test netcap-capacitances-good {12 fF and 17 fF from the currents at 1 MHz} -body {
    set found [netcap::capacitances [netcap_read [file join $netcap_cases good.out]] {DA DB}]
    list [format %.3f [expr {[dict get $found DA] * 1e15}]] [format %.3f [expr {[dict get $found DB] * 1e15}]]
} -result {12.000 17.000}

foreach {name pattern} {
    missing   {ngspice printed imag(i(vda)) 0 times, not once}
    twice     {ngspice printed imag(i(vda)) 2 times, not once}
    nan       {imag(i(vda)) 'nan' is not a number}
    garbled   {imag(i(vda)) '-7.5#982e-08' is not a number}
    error     {ngspice reported: Error: unknown subckt*}
    zero      {current of vda '0.000000e+00' gives no positive capacitance on DA}
    reversed  {current of vda '7.53982e-08' gives no positive capacitance on DA}
} {
    test netcap-capacitances-$name "output case $name fails" -body {
        netcap::capacitances [netcap_read [file join $netcap_cases $name.out]] {DA DB}
    } -returnCodes error -match glob -result $pattern
}

test netcap-capacitances-tiny {a current of -1 fA, just short of zero, is read} -body {
    format %.4g [dict get [netcap::capacitances [netcap_read [file join $netcap_cases tiny.out]] {DA DB}] DA]
} -result 1.592e-22

test netcap-figures-higher {DA above DB is a positive mismatch} -body {
    netcap_rounded [netcap::figures {DA 11e-15 DB 9e-15} {drain {DA DB}}]
} -result {c_da_ff 11.0000 c_db_ff 9.0000 c_drain_mismatch_pct 20.0000}

test netcap-figures-lower {DA below DB is a negative mismatch} -body {
    netcap_rounded [netcap::figures {DA 9e-15 DB 11e-15} {drain {DA DB}}]
} -result {c_da_ff 9.0000 c_db_ff 11.0000 c_drain_mismatch_pct -20.0000}

test netcap-figures-gates {gate mismatch from GA and GB} -body {
    dict get [netcap_rounded [netcap::figures {DA 1e-15 DB 1e-15 GA 5e-15 GB 4e-15} {drain {DA DB} gate {GA GB}}]] c_gate_mismatch_pct
} -result 22.2222

test netcap-figures-unmatched {no mismatch figure for an unmatched pair} -body {
    dict keys [netcap::figures {DA 2e-15 DB 8e-15} {}]
} -result {c_da_ff c_db_ff}

# ==============================================================================
# Hand checks in ngspice
# ==============================================================================

# The bench on netcap_single, whose netlist lost the finger on DB: its
# error, and the AC output that it leaves, which also gives DA. The run is
# shared by the tests that read it.
proc netcap_single {} {
    global netcap_cases netcap_single_run
    if {![info exists netcap_single_run]} {
        set folder [file join $::suite::scratch netcap_single]
        file mkdir $folder
        set bench::cells $netcap_cases
        set failed [catch {netcap::measure netcap_single [bench::description netcap_single] \
            [::suite::header $folder] [file join $netcap_cases netcap_single.spice] $folder} message]
        set bench::cells {build spice}
        set netcap_single_run [list $failed $message [netcap_read [file join $folder netcap.out]]]
    }
    return $netcap_single_run
}

# C1 10 fF from DA to ground, C2 15 fF from DB to S, C3 2 fF from DA to DB
test netcap-run-capacitors {DA 10 + 2 fF, DB 15 + 2 fF, mismatch -5 / 14.5} -setup {
    set bench::cells $netcap_cases
} -body {
    set folder $::fukumag::output
    set figures [netcap::measure netcap_capacitors [bench::description netcap_capacitors] \
        [::suite::header $folder] [file join $netcap_cases netcap_capacitors.spice] $folder]
    list [dict keys $figures] \
         [expr {abs([dict get $figures c_da_ff] / 12.0 - 1.0) < 0.01}] \
         [expr {abs([dict get $figures c_db_ff] / 17.0 - 1.0) < 0.01}] \
         [expr {abs([dict get $figures c_drain_mismatch_pct] + 34.48) < 0.35}] \
         [file exists [file join $folder netcap.spice]] [file exists [file join $folder netcap.out]]
} -cleanup {
    set bench::cells {build spice}
} -result {{c_da_ff c_db_ff c_drain_mismatch_pct} 1 1 1 1 1}

test netcap-run-charge {one nfet finger: DA from AC and from charge agree within 5 %} -body {
    set folder $::fukumag::output
    set alternating [expr {[dict get [netcap::capacitances [lindex [netcap_single] 2] {DA}] DA] * 1e15}]
    set charged [expr {[netcap_charge netcap_single [::suite::header $folder] \
        [file join $netcap_cases netcap_single.spice] $folder] * 1e15}]
    list [expr {$alternating > 0.1}] [expr {abs($charged / $alternating - 1.0) < 0.05}]
} -result {1 1}

test netcap-run-open {a port with no capacitance fails} -body {
    lrange [netcap_single] 0 1
} -result {1 {current of vdb '0.000000e+00' gives no positive capacitance on DB}}

# ==============================================================================
# Main
# ==============================================================================

# A root that holds build/spice copies of the named cases, from which a
# command bench is run as signoff runs it
proc netcap_root {cells} {
    global netcap_cases
    set folder [file join $::fukumag::output root]
    file mkdir [file join $folder build spice]
    foreach cell $cells {
        foreach suffix {.spice .dict} {
            file copy [file join $netcap_cases $cell$suffix] [file join $folder build spice]
        }
    }
    return $folder
}

# The bench run as a script from folder: exit status and output
proc netcap_script {folder environment arguments} {
    set here [pwd]
    cd $folder
    set status [catch {exec env {*}$environment tclsh [file join $::root benches netcap.tcl] {*}$arguments} message]
    cd $here
    return [list $status $message]
}

test netcap-main-noenvironment {the bench outside signoff exits non-zero} -body {
    netcap_script [netcap_root netcap_single] {-u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR} netcap_single
} -result {1 {netcap: SIGNOFF_HEADER is not set; run this bench through signoff}}

test netcap-main-nodescription {a cell without a description exits non-zero} -body {
    set scratchroot [netcap_root netcap_single]
    netcap_script $scratchroot [list SIGNOFF_HEADER=[::suite::header $scratchroot] \
        SIGNOFF_NETLIST=[file join $netcap_cases netcap_single.spice] SIGNOFF_DIR=$scratchroot] netcap_absent
} -result {1 {netcap: no description build/spice/netcap_absent.dict; run make first}}

test netcap-main-usage {a call without a cell exits non-zero} -body {
    netcap_script [netcap_root {}] {} {}
} -result {1 {netcap: usage: tclsh benches/netcap.tcl CELL}}
