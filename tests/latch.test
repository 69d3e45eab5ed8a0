# ------------------------------------------------------------------------------
# latch.test  latch regeneration bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches latch.tcl]

namespace eval latch_test {
    variable cases [file join $::root tests cases latch]
    variable bench [file join $::root benches latch.tcl]

    # Ideal latch of latch_ideal.spice
    variable transconductance 1e-3
    variable conductance      1e-4
    variable capacitance      14e-15
    variable current          110e-6

    # Mismatch sample whose latch rests 18 mV apart
    variable seed 3

    # Folder of the cells, put back at the end of the file
    variable cells $::bench::cells

    # Output of the one run of the bench on latch_n, which several tests read
    variable plain {}
}

set bench::cells $latch_test::cases

proc latch_test::text {name} {
    variable cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc latch_test::figures {output} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The bench run as signoff runs it, on latch_n as its own netlist, from a
# scratch project root holding its schematic and description. It runs once,
# and its status, output and run folder are kept for every test that reads
# them.
proc latch_test::plain {} {
    variable cases
    variable bench
    variable plain
    if {[llength $plain]} {
        return $plain
    }
    set project [file join $::suite::scratch latch_plain]
    file mkdir [file join $project build spice] [file join $project run]
    foreach suffix {.spice .dict} {
        file copy -force [file join $cases latch_n$suffix] [file join $project build spice]
    }
    set ::env(SIGNOFF_HEADER)  [::suite::header $project]
    set ::env(SIGNOFF_NETLIST) [file join $cases latch_n.spice]
    set ::env(SIGNOFF_DIR)     [file join $project run]
    set here [pwd]
    cd $project
    set status [catch {exec tclsh $bench latch_n} output]
    cd $here
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
    set plain [dict create status $status output $output folder [file join $project run]]
    return $plain
}

# Figures of the run on latch_n, which must have succeeded
proc latch_test::plain_figures {} {
    set run [plain]
    if {[dict get $run status]} {
        error "the bench failed on latch_n: [dict get $run output]"
    }
    return [figures [dict get $run output]]
}

# The description with key of device instance set to value
proc latch_test::change {description instance key value} {
    set devices {}
    foreach device [dict get $description devices] {
        if {[dict get $device instance] eq $instance} {
            dict set device $key $value
        }
        lappend devices $device
    }
    dict set description devices $devices
    return $description
}

# Samples of 2 mV growing with tau, one every step, up to limit
proc latch_test::exponential {tau step limit} {
    set times {}
    set values {}
    for {set index 0} {1} {incr index} {
        set time [expr {$index * $step}]
        set value [expr {2e-3 * exp($time / $tau)}]
        if {$value > $limit} break
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Balance output with the line of name replaced
proc latch_test::replace {name value} {
    regsub -line "^$name = .*\$" [text good.out] "$name = $value"
}

set latch_n [bench::description latch_n]

# ==============================================================================
# Description
# ==============================================================================

test latch-describe-nfet {nfet latch: ports, type, size and fingers of each device} -body {
    latch::describe latch_n $latch_n
} -result {ports {QA QB S B} type nfet w 1 l 0.15 fingers 4 a {XA1 XA2 XA3 XA4} b {XB1 XB2 XB3 XB4}}

test latch-describe-pfet {pfet latch: ports, type, size and fingers of each device} -body {
    latch::describe latch_p [bench::description latch_p]
} -result {ports {QA QB S B} type pfet w 2 l 0.5 fingers 2 a {XA1 XA2} b {XB1 XB2}}

foreach port {QA QB S B} {
    test latch-describe-no$port "a description without port $port fails" -body {
        latch::describe latch_n [dict replace $latch_n ports [lsearch -all -inline -not -exact {QA QB S B} $port]]
    } -returnCodes error -match glob -result "*has no port $port *"
}

foreach {name instance key value pattern} {
    width-a   XA2  w      2                            {*fingers of device A of latch_n differ in W or L*}
    width-b   XB2  w      2                            {*fingers of device B of latch_n differ in W or L*}
    length-a  XA3  l      0.18                         {*fingers of device A of latch_n differ in W or L*}
    length-b  XB3  l      0.18                         {*fingers of device B of latch_n differ in W or L*}
    mixed     XD2  model  sky130_fd_pr__pfet_01v8      {*device XD2 of latch_n is a sky130_fd_pr__pfet_01v8, not a sky130_fd_pr__nfet_01v8*}
    model     XD2  model  sky130_fd_pr__nfet_01v8_lvt  {*device XD2 of latch_n is a sky130_fd_pr__nfet_01v8_lvt*}
    diode     XA1  nets   {QA QA S B}                  {*device XA1 of role A is on QA QA S, not on QA QB S*}
    stray     XB2  nets   {QB QA QA B}                 {*device XB2 of role B is on QB QA QA, not on QB QA S*}
    body      XA1  nets   {QA QB S S}                  {*device XA1 has its body on S*}
} {
    test latch-describe-$name "description case $name fails" -body {
        set description [latch_test::change $latch_n $instance $key $value]
        if {$description eq $latch_n} {
            error "case $name does not change the description"
        }
        latch::describe latch_n $description
    } -returnCodes error -match glob -result $pattern
}

foreach {name device pattern} {
    count-a  {instance XA5 role A model sky130_fd_pr__nfet_01v8 nets {QA QB S B} w 1 l 0.15}
             {*device A has 5 fingers*B 4 of*}
    count-b  {instance XB5 role B model sky130_fd_pr__nfet_01v8 nets {QB QA S B} w 1 l 0.15}
             {*device A has 4 fingers*B 5 of*}
    element  {instance XR1 role segment model sky130_fd_pr__res_xhigh_po_0p35 nets {QA S B} w 0.35 l 1}
             {*device XR1 of latch_n is a sky130_fd_pr__res_xhigh_po_0p35, not a sky130_fd_pr__nfet_01v8*}
} {
    test latch-describe-$name "description case $name fails" -body {
        set description $latch_n
        dict lappend description devices $device
        latch::describe latch_n $description
    } -returnCodes error -match glob -result $pattern
}

foreach device {A B} {
    test latch-describe-nodevice-$device "a latch without device $device fails" -body {
        set devices [lsearch -all -inline -not -glob [dict get $latch_n devices] "* role $device *"]
        latch::describe latch_n [dict replace $latch_n devices $devices]
    } -returnCodes error -match glob -result "*holds no fingers of device $device of latch_n*"
}

# Description files, read as the bench reads them
test latch-describe-continuation {a device entry over two lines is read} -body {
    dict get [latch::describe latch_n_continued [bench::description latch_n_continued]] a
} -result {XA1 XA2 XA3 XA4}

foreach {name file pattern} {
    nosubckt    other       {*is of cell latch_n, not latch_n_other*}
    noends      cut         {*latch_n_cut.dict is not a Tcl dict*}
    short       short       {*holds the device 'instance XD2 role dummy nets {S S S B}', not a dict of instance role model nets w l*}
    nowidth     nowidth     {*holds the device 'instance XA1 role A * nets {QA QB S B} l 0.15', not a dict of*}
    nolength    nolength    {*holds the device 'instance XA1 role A * nets {QA QB S B} w 1', not a dict of*}
    garbled     garbled     {*gives device XA1 w = '1x', not a size in um*}
    zero        zero        {*gives device XA1 w = '0', not a size in um*}
    novalue     novalue     {*holds the device 'instance XA1 role A * l 0.15 w', not a dict of*}
    multiplier  multiplier  {*holds the device 'instance XA1 role A * l 0.15 m 2', not a dict of*}
} {
    test latch-describe-$name "description file latch_n_$file fails" -body {
        latch::describe latch_n_$file [bench::description latch_n_$file]
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# Bias
# ==============================================================================

test latch-bias-nfet {nfet: 10 uA a square, four fingers of W=1 L=0.15} -body {
    format %.6g [latch::bias nfet 1 0.15 4]
} -result 0.000266667

test latch-bias-pfet {pfet: 3 uA a square, two fingers of W=2 L=0.5} -body {
    format %.6g [latch::bias pfet 2 0.5 2]
} -result 2.4e-05

test latch-bias-type {an unknown type fails} -body {
    latch::bias nmos 1 1 1
} -returnCodes error -match glob -result {*no bias density for 'nmos'*}

# ==============================================================================
# Deck
# ==============================================================================

test latch-deck-balance-nfet {nfet: sources and clamps from the supply, outputs tied, body at ground} -body {
    set deck [latch::balance_deck latch_n [latch::describe latch_n $latch_n] 266.667e-6 h.spice n.spice s.spice]
    list [regexp -line {^iqa_extracted supply qa_extracted 0.000266667$} $deck] \
         [regexp -line {^dqb_schematic qb_schematic supply clamp_diode$} $deck] \
         [regexp -line {^vqa_extracted qa_extracted middle_extracted dc 0 ac 1$} $deck] \
         [regexp -line {^vqb_extracted qb_extracted middle_extracted dc 0 ac 1 180$} $deck] \
         [regexp -line {^xextracted qa_extracted qb_extracted 0 0 latch_n$} $deck] \
         [regexp -line {^xschematic qa_schematic qb_schematic 0 0 latch_n_schematic$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1 1 1}

test latch-deck-balance-probes {gm and gds are read from each finger of the schematic's device A} -body {
    set deck [latch::balance_deck latch_n [latch::describe latch_n $latch_n] 266.667e-6 h.spice n.spice s.spice]
    list [regexp -all -line {^let gm_a\d = } $deck] \
         [regexp -line {^let gm_a2 = @m\.xschematic\.xa2\.msky130_fd_pr__nfet_01v8\[gm\]$} $deck] \
         [regexp -line {^let gds_a4 = @m\.xschematic\.xa4\.msky130_fd_pr__nfet_01v8\[gds\]$} $deck] \
         [regexp -line {^ac lin 1 1e6 1e6$} $deck] \
         [regexp -line {^let susceptance = -imag\(i\(vqa_extracted\)\)$} $deck]
} -result {4 1 1 1 1}

test latch-deck-balance-pfet {pfet: sources and clamps to ground, body at the supply} -body {
    set deck [latch::balance_deck latch_p [latch::describe latch_p [bench::description latch_p]] 24e-6 h.spice n.spice s.spice]
    list [regexp -line {^iqa_extracted qa_extracted 0 2.4e-05$} $deck] \
         [regexp -line {^dqa_extracted 0 qa_extracted clamp_diode$} $deck] \
         [regexp -line {^xextracted qa_extracted qb_extracted supply supply latch_p$} $deck] \
         [regexp -line {^let gm_a1 = @m\.xschematic\.xa1\.msky130_fd_pr__pfet_01v8\[gm\]$} $deck]
} -result {1 1 1 1}

test latch-deck-order {ports follow the description's order} -body {
    set found [latch::describe latch_n [dict replace $latch_n ports {B S QB QA}]]
    regexp -line {^xextracted 0 0 qb_extracted qa_extracted latch_n$} \
        [latch::balance_deck latch_n $found 1e-4 h.spice n.spice s.spice]
} -result 1

test latch-deck-badport {a port other than QA, QB, S, B fails} -body {
    set found [latch::describe latch_n [dict replace $latch_n ports {QA QB S B X}]]
    latch::balance_deck latch_n $found 1e-4 h.spice n.spice s.spice
} -returnCodes error -match glob -result {*port X of latch_n*}

# 1 mV of 10 fF is 10 aC, over four steps at full current and one in the edges
test latch-deck-transient {each latch starts from its own balanced point and is kicked by 10 aC} -body {
    set balances {extracted 0.99 schematic 0.98 capacitance 1e-14}
    set deck [latch::transient_deck latch_n [latch::describe latch_n $latch_n] 266.667e-6 $balances \
        h.spice n.spice s.spice w.txt 1e-13]
    list [regexp -line {^\.nodeset v\(qa_extracted\)=0.99 v\(qb_extracted\)=0.99 v\(qa_schematic\)=0.98 v\(qb_schematic\)=0.98$} $deck] \
         [regexp -line {^ikick_extracted qb_extracted qa_extracted pulse\(0 2e-05 0 1e-13 1e-13 4e-13\)$} $deck] \
         [regexp -line {^ikick_schematic qb_schematic qa_schematic pulse\(0 2e-05 } $deck] \
         [regexp -line {^tran 1e-13 2e-10 0 1e-13$} $deck] \
         [regexp -line {^wrdata w.txt difference_extracted difference_schematic$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1 1 1}

test latch-deck-transient-free {the transient latches are neither tied nor forced} -body {
    set balances {extracted 0.99 schematic 0.98 capacitance 1e-14}
    set deck [latch::transient_deck latch_n [latch::describe latch_n $latch_n] 266.667e-6 $balances \
        h.spice n.spice s.spice w.txt 1e-13]
    list [regexp -all -line {^vq[ab]_} $deck] [regexp -all -line {^\.ic\M} $deck] \
         [regexp -line {^xschematic qa_schematic qb_schematic 0 0 latch_n_schematic$} $deck]
} -result {0 0 1}

# ==============================================================================
# Balance and estimate
# ==============================================================================

test latch-balance-good {balanced points and the capacitance of QA are read} -body {
    set balance [latch::balance [latch_test::text good.out]]
    list [dict get $balance extracted] [dict get $balance schematic] \
         [format %.4f [expr {[dict get $balance capacitance] * 1e15}]]
} -result {9.992609e-01 9.992609e-01 9.6685}

test latch-balance-order {the extracted and schematic points are not swapped} -body {
    set balance [latch::balance [latch_test::replace balance_extracted 9.5e-01]]
    list [dict get $balance extracted] [dict get $balance schematic]
} -result {9.5e-01 9.992609e-01}

foreach {name pattern} {
    missing  {*printed susceptance 0 times*}
    twice    {*printed balance_extracted 2 times*}
    nan      {*balance_schematic 'nan' is not a number*}
    garbled  {*susceptance '6.07#883e-08' is not a number*}
    error    {*ngspice reported: *Error: no such device*}
} {
    test latch-balance-$name "output case $name fails" -body {
        latch::balance [latch_test::text $name.out]
    } -returnCodes error -match glob -result $pattern
}

test latch-balance-error-line {an error on a line of its own fails} -body {
    latch::balance "Error: unknown subckt: xextracted qa_extracted qb_extracted 0 0 latch_n\n[latch_test::text good.out]"
} -returnCodes error -match glob -result {*ngspice reported: Error: unknown subckt*}

test latch-balance-empty {empty output fails} -body {
    latch::balance ""
} -returnCodes error -match glob -result {*printed supply_voltage 0 times*}

foreach {name value pass} {
    balance_extracted  -1e-06     0
    balance_extracted   1e-06     1
    balance_schematic   1.800001  0
    balance_schematic   1.799999  1
} {
    test latch-balance-rails-$name-$value "a $name of $value V [expr {$pass ? {passes} : {fails}}]" -body {
        set status [catch {latch::balance [latch_test::replace $name $value]} message]
        list [expr {!$status}] [string match "*latch balances at $value V, outside the rails*" $message]
    } -result [list $pass [expr {!$pass}]]
}

foreach {value pass} {-1e-15 0 0 0 1e-15 1} {
    test latch-balance-susceptance-$value "a susceptance of $value S [expr {$pass ? {passes} : {fails}}]" -body {
        set status [catch {latch::balance [latch_test::replace susceptance $value]} message]
        list [expr {!$status}] [string match "*no capacitance*" $message]
    } -result [list $pass [expr {!$pass}]]
}

test latch-transconductance-good {gm less gds summed over the four fingers of device A} -body {
    format %.2f [expr {[latch::transconductance [latch_test::text good.out] 4] * 1e6}]
} -result 1411.46

test latch-transconductance-fingers {each finger counts with its own value} -body {
    set output [latch_test::replace gm_a3 4.770384e-04]
    format %.2f [expr {[latch::transconductance $output 4] * 1e6}]
} -result 1511.46

test latch-transconductance-missing {a finger without gm fails} -body {
    latch::transconductance [latch_test::text good.out] 5
} -returnCodes error -match glob -result {*printed gm_a5 0 times*}

test latch-transconductance-garbled {a garbled gds fails} -body {
    latch::transconductance [latch_test::replace gds_a2 2.4#7458e-05] 4
} -returnCodes error -match glob -result {*gds_a2 '2.4#7458e-05' is not a number*}

test latch-transconductance-none {a device without fingers fails} -body {
    latch::transconductance [latch_test::text good.out] 0
} -returnCodes error -match glob -result {*no finger to read gm from*}

foreach {name gm gds pass} {
    equal  1.0e-04      1.0e-04  0
    below  0.99999e-04  1.0e-04  0
    above  1.00001e-04  1.0e-04  1
} {
    test latch-transconductance-$name "gm $gm against gds $gds [expr {$pass ? {passes} : {fails}}]" -body {
        set status [catch {latch::transconductance "gm_a1 = $gm\ngds_a1 = $gds\n" 1} message]
        list [expr {!$status}] [string match "*cannot regenerate*" $message]
    } -result [list $pass [expr {!$pass}]]
}

test latch-finished-good {the transient ran its steps} -body {
    latch::finished [latch_test::text transient.out]
} -result 2.008000e+03

foreach {count pass} {2.000000e+03 1 1.999000e+03 0} {
    test latch-finished-$count "a transient of $count steps [expr {$pass ? {passes} : {fails}}]" -body {
        set status [catch {latch::finished "steps = $count\n"} message]
        list [expr {!$status}] [string match "*stopped after 1999 of 2000 steps*" $message]
    } -result [list $pass [expr {!$pass}]]
}

test latch-finished-missing {a transient that printed no step count fails} -body {
    latch::finished [regsub -line {^steps = .*$} [latch_test::text transient.out] ""]
} -returnCodes error -match glob -result {*printed steps 0 times*}

# ==============================================================================
# Regeneration
# ==============================================================================

test latch-tau-exponential {an exact exponential of 10 ps reads 10 ps within 1 %} -body {
    set values [latch::waveform [file join $latch_test::cases exponential.txt] {difference_extracted difference_schematic}]
    set tau [latch::tau [dict get $values time] [dict get $values difference_extracted]]
    list [expr {abs($tau / 10e-12 - 1.0) < 0.01}] [format %.4f [expr {$tau * 1e12}]]
} -result {1 10.0000}

test latch-tau-negative {QB rising above QA reads its own tau, 7 ps} -body {
    set values [latch::waveform [file join $latch_test::cases exponential.txt] {difference_extracted difference_schematic}]
    format %.4f [expr {1e12 * [latch::tau [dict get $values time] [dict get $values difference_schematic]]}]
} -result 7.0000

test latch-tau-ramp {a linear ramp fails the exponential check} -body {
    set values [latch::waveform [file join $latch_test::cases ramp.txt] {difference_extracted}]
    latch::tau [dict get $values time] [dict get $values difference_extracted]
} -returnCodes error -match glob -result {*do not separate exponentially*}

test latch-tau-flat {outputs that never separate fail} -body {
    set values [latch::waveform [file join $latch_test::cases flat.txt] {difference_extracted}]
    latch::tau [dict get $values time] [dict get $values difference_extracted]
} -returnCodes error -match glob -result {*never separate to 10 mV*}

foreach {limit pass} {0.0999 0 0.1001 1} {
    test latch-tau-reach-$limit "outputs that stop at $limit V [expr {$pass ? {pass} : {fail}}]" -body {
        lassign [latch_test::exponential 10e-12 0.005e-12 $limit] times values
        set status [catch {latch::tau $times $values} message]
        list [expr {!$status}] [string match "*never separate to 100 mV*" $message]
    } -result [list $pass [expr {!$pass}]]
}

test latch-tau-start {outputs that start 10 mV apart fail} -body {
    lassign [latch_test::exponential 10e-12 0.25e-12 0.5] times values
    latch::tau $times [lmap value $values {expr {$value * 5.0}}]
} -returnCodes error -match glob -result {*start 10 mV apart, already past 10 mV*}

test latch-tau-start-below {outputs that start just under 10 mV pass} -body {
    lassign [latch_test::exponential 10e-12 0.25e-12 0.5] times values
    format %.4f [expr {1e12 * [latch::tau $times [lmap value $values {expr {$value * 4.99}}]]}]
} -result 10.0000

# With 2 mV and tau = 10 ps the outputs pass 10 mV at 16.09 ps and 100 mV at
# 39.12 ps, which holds ten samples 2.4 ps apart and nine 2.6 ps apart.
foreach {step count pass} {2.4e-12 10 1 2.6e-12 9 0} {
    test latch-tau-samples-$count "$count samples between 10 and 100 mV [expr {$pass ? {pass} : {fail}}]" -body {
        lassign [latch_test::exponential 10e-12 $step 0.5] times values
        set status [catch {latch::tau $times $values} message]
        list [expr {!$status}] [string match "*only $count samples*" $message]
    } -result [list $pass [expr {!$pass}]]
}

test latch-crossing-exponential {between samples the growth is exponential} -body {
    format %.4f [expr {1e12 * [latch::crossing {0 1e-12} {0.005 0.04} 0.01]}]
} -result 0.3333

test latch-crossing-zero {from zero the crossing is linear} -body {
    format %.4f [expr {1e12 * [latch::crossing {0 1e-12} {0 0.02} 0.01]}]
} -result 0.5000

foreach {name times values} {
    empty   {}         {}
    uneven  {0 1e-12}  {0.002}
} {
    test latch-crossing-$name "a crossing of $name samples fails" -body {
        latch::crossing $times $values 0.01
    } -returnCodes error -match glob -result "*[llength $times] times for [llength $values] values*"
}

foreach {name lower upper pass} {
    inside-rising   1.0   1.19  1
    inside-falling  1.19  1.0   1
    outside-rising  1.0   1.21  0
    outside-falling 1.21  1.0   0
    zero-lower      0.0   1.0   0
    zero-upper      1.0   0.0   0
} {
    test latch-agree-$name "tau of $lower and $upper [expr {$pass ? {agree} : {do not agree}}]" -body {
        latch::agree $lower $upper
    } -result $pass
}

test latch-departure {each value less the first, whichever is the larger} -body {
    list [lmap value [latch::departure {0.004 0.003 0.006}] {format %.3f $value}] \
         [lmap value [latch::departure {0.003 0.004 0.001}] {format %.3f $value}]
} -result {{0.000 -0.001 0.002} {0.000 0.001 -0.002}}

test latch-waveform-columns {time and the named columns are read} -body {
    set values [latch::waveform [file join $latch_test::cases exponential.txt] {difference_schematic}]
    list [lsort [dict keys $values]] [llength [dict get $values time]] \
         [format %.8e [lindex [dict get $values difference_schematic] 1]]
} -result {{difference_schematic time} 201 -2.07271940e-03}

foreach {name pattern} {
    empty     {*waveform * does not start with a header naming time*}
    noheader  {*waveform * does not start with a header naming time*}
    missing   {*names difference_schematic 0 times*}
    twice     {*names difference_extracted 2 times*}
    garbled   {*line 3 of * holds '2.050#3024e-03', which is not a number*}
    nan       {*line 3 of * holds 'nan', which is not a number*}
    short     {*line 3 of the waveform * holds 2 values for 3 columns*}
    backward  {*time falls or stands still at line 4*}
    single    {*holds 1 samples, fewer than 2*}
    absent    {*no waveform*}
} {
    test latch-waveform-$name "waveform case $name fails" -body {
        latch::waveform [file join $latch_test::cases waveform_$name.txt] {difference_extracted difference_schematic}
    } -returnCodes error -match glob -result $pattern
}

test latch-figures {times in ps, gm in uS, C in fF, and tau against C / gm} -body {
    dict map {key value} [latch::figures 7e-12 7.5e-12 1e-14 1.4e-3] {format %.6g $value}
} -result {tau_ps 7 tau_schematic_ps 7.5 tau_hand_ps 7.14286 tau_ratio 0.98 gm_us 1400 c_ff 10}

# ==============================================================================
# Hand checks in ngspice
# ==============================================================================

# latch_ideal.spice: gm = 1 mS, gds = 0.1 mS, 10 fF to S and 2 fF between the
# outputs, so C = 10 + 2 x 2 = 14 fF and tau = 14 fF / 0.9 mS = 15.56 ps. The
# circuit is linear, so C is read within 0.1 % and tau within 1 %.
test latch-hand-ideal {ideal latch: C is the capacitance to S and twice that between, tau is C / (gm - gds)} -body {
    set folder $::fukumag::output
    set netlist [file join $latch_test::cases latch_ideal.spice]
    set header [::suite::header $folder]
    set schematic [bench::schematic latch_ideal $folder]
    set found {ports {QA QB S B} type nfet w 1 l 1 fingers 0 a {} b {}}

    set balances [latch::balance [bench::simulate $folder balance \
        [latch::balance_deck latch_ideal $found $latch_test::current $header $netlist $schematic]]]
    set capacitance [dict get $balances capacitance]

    set net [expr {$latch_test::transconductance - $latch_test::conductance}]
    set hand [expr {$capacitance / $net}]
    set waveform [file join $folder waveform.txt]
    latch::finished [bench::simulate $folder transient [latch::transient_deck latch_ideal $found $latch_test::current \
        $balances $header $netlist $schematic $waveform [expr {$latch::span * $hand / $latch::steps}]]]
    set values [latch::waveform $waveform {difference_extracted difference_schematic}]
    set taus {}
    foreach name {difference_extracted difference_schematic} {
        lappend taus [latch::tau [dict get $values time] [latch::departure [dict get $values $name]]]
    }
    list [format %.4f [dict get $balances extracted]] \
         [expr {abs($capacitance / $latch_test::capacitance - 1.0) < 0.001}] \
         [expr {abs([lindex $taus 0] / ($latch_test::capacitance / $net) - 1.0) < 0.01}] \
         [expr {abs([lindex $taus 1] / $hand - 1.0) < 0.01}]
} -result {0.1000 1 1 1}

test latch-hand-decay {an ideal latch with gm below gds never separates} -body {
    set folder $::fukumag::output
    set netlist [bench::write [file join $folder latch_ideal.spice] \
        [string map {"QB S 1m" "QB S 0.05m" "QA S 1m" "QA S 0.05m"} [latch_test::text latch_ideal.spice]]]
    set header [::suite::header $folder]
    set schematic [bench::schematic latch_ideal $folder]
    set found {ports {QA QB S B} type nfet w 1 l 1 fingers 0 a {} b {}}
    set balances {extracted 0.2333 schematic 0.0318 capacitance 14e-15}
    set waveform [file join $folder waveform.txt]
    latch::finished [bench::simulate $folder transient [latch::transient_deck latch_ideal $found 35e-6 $balances \
        $header $netlist $schematic $waveform 1.5e-13]]
    set values [latch::waveform $waveform {difference_extracted}]
    latch::tau [dict get $values time] [latch::departure [dict get $values difference_extracted]]
} -returnCodes error -match glob -result {*never separate to 10 mV*}

# The model's gm is read inside its series resistance, which puts tau_ratio
# about 3 % above 1 at L = 0.15 um. A ratio within 10 % of 1 passes.
test latch-hand-nfet {nfet test schematic as its own netlist: tau_ratio within 10 % of 1} -body {
    set figures [latch_test::plain_figures]
    puts [tcltest::outputChannel] [format "latch-hand-nfet: tau %.4g ps, tau_ratio %.4f" \
        [dict get $figures tau_ps] [dict get $figures tau_ratio]]
    list [expr {abs([dict get $figures tau_ratio] - 1.0) < 0.1}] \
         [expr {abs([dict get $figures tau_ps] / [dict get $figures tau_schematic_ps] - 1.0) < 1e-6}] \
         [expr {abs([dict get $figures tau_hand_ps] - 1e3 * [dict get $figures c_ff] / [dict get $figures gm_us]) < 1e-3}] \
         [lmap name {latch_balance.spice latch_balance.out latch_transient.spice latch_transient.out latch_waveform.txt} {
             file exists [file join [dict get [latch_test::plain] folder] $name]
         }]
} -result {1 1 1 {1 1 1 1 1}}

# latch_n_wired.spice adds 2 fF from each output to S and 0.5 fF between
# them, which is 2 + 2 x 0.5 = 3 fF on C. The plain figures are those of the
# run in latch-hand-nfet.
test latch-hand-wired {wiring capacitance adds to C with the capacitance between the outputs counted twice} -body {
    set folder $::fukumag::output
    set plain [latch_test::plain_figures]
    set wired [latch::measure latch_n $latch_n [::suite::header $folder] \
        [file join $latch_test::cases latch_n_wired.spice] $folder]
    list [format %.2f [expr {[dict get $wired c_ff] - [dict get $plain c_ff]}]] \
         [expr {[dict get $wired tau_ps] > [dict get $wired tau_schematic_ps]}] \
         [expr {abs([dict get $wired tau_schematic_ps] / [dict get $plain tau_ps] - 1.0) < 1e-3}] \
         [expr {abs([dict get $wired tau_ratio] - 1.0) < 0.1}]
} -result {3.00 1 1 1}

test latch-hand-pfet {pfet test schematic: tau_ratio within 10 % of 1} -body {
    set folder $::fukumag::output
    set figures [latch::measure latch_p [bench::description latch_p] [::suite::header $folder] \
        [file join $latch_test::cases latch_p.spice] $folder]
    list [expr {abs([dict get $figures tau_ratio] - 1.0) < 0.1}] \
         [expr {abs([dict get $figures tau_ps] / [dict get $figures tau_schematic_ps] - 1.0) < 1e-6}]
} -result {1 1}

# A mismatched latch rests with its outputs apart by its offset, 18 mV in this
# sample, which a start forced 1 mV either side of the balanced point would
# misread. Its tau must still lie within 10 % of the estimate.
test latch-hand-mismatch {a mismatched latch is measured from where it rests} -body {
    set folder $::fukumag::output
    set figures [latch::measure latch_n $latch_n [::suite::header $folder $latch_test::seed 1] \
        [file join $latch_test::cases latch_n.spice] $folder]
    set values [latch::waveform [file join $folder latch_waveform.txt] {difference_extracted}]
    puts [tcltest::outputChannel] [format "latch-hand-mismatch: rest %.4g mV, tau_ratio %.4f" \
        [expr {1e3 * [lindex [dict get $values difference_extracted] 0]}] [dict get $figures tau_ratio]]
    list [expr {abs([lindex [dict get $values difference_extracted] 0]) > 0.01}] \
         [expr {abs([dict get $figures tau_ratio] - 1.0) < 0.1}]
} -result {1 1}

# ==============================================================================
# Main
# ==============================================================================

test latch-main-environment {the bench run outside signoff exits non-zero} -setup {
    set saved {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
} -body {
    list [catch {exec tclsh $latch_test::bench latch_n} message] $message
} -cleanup {
    dict for {name value} $saved {
        set ::env($name) $value
    }
} -match glob -result {1 {latch: SIGNOFF_HEADER is not set*}}

test latch-main-usage {a call without a cell fails} -body {
    list [catch {exec tclsh $latch_test::bench} message] $message
} -match glob -result {1 {latch: usage: tclsh benches/latch.tcl CELL}}

test latch-main-nodescription {a cell without a description fails} -setup {
    set folder $::fukumag::output
    file mkdir [file join $folder run]
    set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $latch_test::cases latch_n.spice]
    set ::env(SIGNOFF_DIR)     [file join $folder run]
    set here [pwd]
    cd $folder
} -body {
    list [catch {exec tclsh $latch_test::bench latch_n} message] $message
} -cleanup {
    cd $here
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
} -match glob -result {1 {latch: no description build/spice/latch_n.dict; run make first}}

test latch-main-noschematic {a cell without a schematic fails} -body {
    set folder $::fukumag::output
    file copy [file join $latch_test::cases latch_n.dict] $folder
    set bench::cells $folder
    latch::measure latch_n [bench::description latch_n] h.spice n.spice $folder
} -cleanup {
    set bench::cells $latch_test::cases
} -returnCodes error -match glob -result {*no schematic*run make first*}

test latch-main-ngspice {a netlist that ngspice cannot read fails, and its output is kept} -body {
    set folder $::fukumag::output
    set status [catch {latch::measure latch_n $latch_n \
        [::suite::header $folder] [file join $folder absent.spice] $folder} message]
    list $status [string match {*ngspice failed on latch_balance.spice*absent.spice*} $message] \
         [string match {*absent.spice*} [latch_test::text [file join $folder latch_balance.out]]]
} -result {1 1 1}

set bench::cells $latch_test::cells
