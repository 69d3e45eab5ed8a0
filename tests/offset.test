# ------------------------------------------------------------------------------
# offset.test  differential pair offset bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches offset.tcl]

namespace eval offset_test {
    variable cases  [file join $::root tests cases offset]
    variable bench  [file join $::root benches offset.tcl]

    # Monte Carlo check
    variable copies 40
    variable seed   1

    # Folder of the cells, put back at the end of the file
    variable cells $::bench::cells
}

set bench::cells $offset_test::cases

proc offset_test::text {name} {
    variable cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Scratch project root holding the schematic and description of cell
proc offset_test::project {folder cell} {
    variable cases
    file mkdir [file join $folder build spice] [file join $folder run]
    foreach suffix {.spice .dict} {
        file copy [file join $cases $cell$suffix] [file join $folder build spice]
    }
}

proc offset_test::figures {output} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The description with key of device instance set to value
proc offset_test::change {description instance key value} {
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

set pair_n [bench::description pair_n]

# ==============================================================================
# Description
# ==============================================================================

test offset-describe-nfet {nfet pair: ports, type and size of one device} -body {
    offset::describe pair_n $pair_n
} -result {ports {DA DB GA GB S B} type nfet w 2 l 0.5 fingers 2}

test offset-describe-pfet {pfet pair: ports, type and size of one device} -body {
    offset::describe pair_p [bench::description pair_p]
} -result {ports {DA DB GA GB S B} type pfet w 3 l 1 fingers 2}

test offset-describe-swapped {a finger counts with its drain on either side} -body {
    set description [offset_test::change $pair_n XB2 nets {S GB DB B}]
    list [dict get [offset::describe pair_n $description] fingers] \
         [dict get [offset::describe pair_n [offset_test::change $description XA1 nets {S GA DA B}]] fingers]
} -result {2 2}

foreach port {DA DB GA GB S B} {
    test offset-describe-no$port "a description without port $port fails" -body {
        offset::describe pair_n [dict replace $pair_n ports [lsearch -all -inline -not -exact {DA DB GA GB S B} $port]]
    } -returnCodes error -match glob -result "*has no port $port *"
}

foreach {name instance key value pattern} {
    width-a    XA2  w      3                                {*fingers of device A of pair_n differ in W or L*}
    width-b    XB2  w      3                                {*fingers of device B of pair_n differ in W or L*}
    length-a   XA2  l      0.6                              {*fingers of device A of pair_n differ in W or L*}
    length-b   XB2  l      0.6                              {*fingers of device B of pair_n differ in W or L*}
    mixed      XD2  model  sky130_fd_pr__pfet_01v8          {*device XD2 of pair_n is a sky130_fd_pr__pfet_01v8, not a sky130_fd_pr__nfet_01v8*}
    model      XD2  model  sky130_fd_pr__nfet_01v8_lvt      {*device XD2 of pair_n is a sky130_fd_pr__nfet_01v8_lvt*}
    stray      XB2  nets   {DA GB S B}                      {*device XB2 of role B is on DA GB S, not on DB GB S*}
    gate       XA1  nets   {DA GB S B}                      {*device XA1 of role A is on DA GB S, not on DA GA S*}
    dummy      XD1  nets   {S GA S B}                       {*device XD1 of role dummy is on S GA S*}
    body       XA1  nets   {DA GA S S}                      {*device XA1 has its body on S*}
    terminals  XA1  nets   {DA GA S}                        {*device XA1 is on the nets {DA GA S}, not on a drain*}
    role       XD1  role   M                                {*device XD1 of pair_n has the role 'M', not dummy, A, B*}
} {
    test offset-describe-$name "description case $name fails" -body {
        set description [offset_test::change $pair_n $instance $key $value]
        if {$description eq $pair_n} {
            error "case $name does not change the description"
        }
        offset::describe pair_n $description
    } -returnCodes error -match glob -result $pattern
}

foreach {name device pattern} {
    count-a  {instance XA3 role A model sky130_fd_pr__nfet_01v8 nets {DA GA S B} w 2 l 0.5}
             {*device A has 3 fingers*B 2 of*}
    count-b  {instance XB3 role B model sky130_fd_pr__nfet_01v8 nets {DB GB S B} w 2 l 0.5}
             {*device A has 2 fingers*B 3 of*}
    element  {instance XR1 role segment model sky130_fd_pr__res_xhigh_po_0p35 nets {DA S B} w 0.35 l 1}
             {*device XR1 of pair_n is a sky130_fd_pr__res_xhigh_po_0p35, not a sky130_fd_pr__nfet_01v8*}
} {
    test offset-describe-$name "description case $name fails" -body {
        set description $pair_n
        dict lappend description devices $device
        offset::describe pair_n $description
    } -returnCodes error -match glob -result $pattern
}

test offset-describe-nodevice {a pair without device B fails} -body {
    set devices [lsearch -all -inline -not -glob [dict get $pair_n devices] {* role B *}]
    offset::describe pair_n [dict replace $pair_n devices $devices]
} -returnCodes error -match glob -result {*holds no fingers of device B of pair_n*}

test offset-describe-type {a description of neither nfet nor pfet fails} -body {
    offset::describe pair_n [dict replace $pair_n type {}]
} -returnCodes error -match glob -result {*pair_n holds no nfet_01v8 or pfet_01v8 row*}

# Description files, read as the bench reads them
test offset-describe-continuation {a device entry over two lines is read} -body {
    dict get [offset::describe pair_n_continued [bench::description pair_n_continued]] fingers
} -result 2

foreach {name file pattern} {
    nosubckt    other       {*is of cell pair_n, not pair_n_other*}
    noends      cut         {*pair_n_cut.dict is not a Tcl dict*}
    short       short       {*holds the device 'instance XD2 role dummy nets {S S S B}', not a dict of instance role model nets w l*}
    nowidth     nowidth     {*holds the device 'instance XA1 role A * nets {DA GA S B} l 0.5', not a dict of*}
    nolength    nolength    {*holds the device 'instance XA1 role A * nets {DA GA S B} w 2', not a dict of*}
    garbled     garbled     {*gives device XA1 w = '2x', not a size in um*}
    zero        zero        {*gives device XA1 w = '0', not a size in um*}
    novalue     novalue     {*holds the device 'instance XA1 role A * l 0.5 w', not a dict of*}
    multiplier  multiplier  {*holds the device 'instance XA1 role A * l 0.5 m 2', not a dict of*}
} {
    test offset-describe-$name "description file pair_n_$file fails" -body {
        offset::describe pair_n_$file [bench::description pair_n_$file]
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# Estimate and bias
# ==============================================================================

# nfet W=2 L=0.5: 3.356 mV um x 1.12 x 1.0875 x 1.055 = 4.3124 mV um
test offset-pelgrom-nfet {nfet W=2 L=0.5, two fingers a device} -body {
    format %.4f [expr {1e3 * [offset::pelgrom nfet 2 0.5 2]}]
} -result 4.3124

# pfet W=3 L=1: 5.856 mV um / sqrt(3 um2)
test offset-pelgrom-pfet {pfet W=3 L=1, two fingers a device} -body {
    format %.4f [expr {1e3 * [offset::pelgrom pfet 3 1 2]}]
} -result 3.3810

test offset-pelgrom-single {one finger a device gives sqrt(2) times the finger's sigma} -body {
    format %.4f [expr {1e3 * [offset::pelgrom pfet 1 1 1]}]
} -result 8.2816

test offset-pelgrom-fingers {four fingers a device halve the sigma of one} -body {
    format %.4f [expr {[offset::pelgrom nfet 1 0.15 1] / [offset::pelgrom nfet 1 0.15 4]}]
} -result 2.0000

test offset-pelgrom-type {an unknown type fails} -body {
    offset::pelgrom nmos 1 1 1
} -returnCodes error -match glob -result {*no matching constant for 'nmos'*}

test offset-bias-nfet {nfet: 10 uA a square a device, 0.3 V across each load, 1.2 V common mode} -body {
    dict map {key value} [offset::bias nfet 2 0.5 2] {format %.6g $value}
} -result {tail 0.00016 load 3750 common 1.2}

test offset-bias-pfet {pfet: 3 uA a square a device, 0.3 V across each load, 0.15 V common mode} -body {
    dict map {key value} [offset::bias pfet 3 1 2] {format %.6g $value}
} -result {tail 3.6e-05 load 16666.7 common 0.15}

# ==============================================================================
# Deck
# ==============================================================================

test offset-deck-nfet {nfet: tail from S to ground, loads from the supply, body at ground} -body {
    set deck [offset::deck pair_n [offset::describe pair_n $pair_n] h.spice n.spice s.spice]
    list [regexp -line {^itail_extracted s_extracted 0 0.00016$} $deck] \
         [regexp -line {^rda_extracted supply da_extracted 3750$} $deck] \
         [regexp -line {^rdb_schematic supply db_schematic 3750$} $deck] \
         [regexp -line {^vcommon_schematic ga_schematic 0 1.2$} $deck] \
         [regexp -line {^xextracted da_extracted db_extracted ga_extracted gb_extracted s_extracted 0 pair_n$} $deck] \
         [regexp -line {^xschematic da_schematic db_schematic ga_schematic gb_schematic s_schematic 0 pair_n_schematic$} $deck]
} -result {1 1 1 1 1 1}

test offset-deck-pfet {pfet: tail from the supply into S, loads to ground, body at the supply} -body {
    set deck [offset::deck pair_p [offset::describe pair_p [bench::description pair_p]] h.spice n.spice s.spice]
    list [regexp -line {^itail_extracted supply s_extracted 3.6e-05$} $deck] \
         [regexp -line {^rda_extracted 0 da_extracted 16666.7$} $deck] \
         [regexp -line {^vcommon_extracted ga_extracted 0 0.15$} $deck] \
         [regexp -line {^xextracted da_extracted db_extracted ga_extracted gb_extracted s_extracted supply pair_p$} $deck]
} -result {1 1 1 1}

# GB = VCM - 1000 (V(DA) - V(DB)), for either type
test offset-deck-servo {the servo drives GB from GA against the output difference} -body {
    set deck [offset::deck pair_n [offset::describe pair_n $pair_n] h.spice n.spice s.spice]
    list [regexp -line {^eservo_extracted gb_extracted ga_extracted da_extracted db_extracted -1000$} $deck] \
         [regexp -line {^let vos_schematic = v\(ga_schematic\) - v\(gb_schematic\)$} $deck] \
         [regexp -line {^let balance_schematic = v\(da_schematic\) - v\(db_schematic\)$} $deck] \
         [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1 1}

test offset-deck-order {ports follow the description's order} -body {
    set found [offset::describe pair_n [dict replace $pair_n ports {B S GB GA DB DA}]]
    regexp -line {^xextracted 0 s_extracted gb_extracted ga_extracted db_extracted da_extracted pair_n$} \
        [offset::deck pair_n $found h.spice n.spice s.spice]
} -result 1

test offset-deck-badport {a port other than DA, DB, GA, GB, S, B fails} -body {
    set found [offset::describe pair_n [dict replace $pair_n ports {DA DB GA GB S B X}]]
    offset::deck pair_n $found h.spice n.spice s.spice
} -returnCodes error -match glob -result {*port X of pair_n*}

test offset-deck-headroom {the headroom read back is S for nfet and vdd less S for pfet} -body {
    set nfet [offset::deck pair_n [offset::describe pair_n $pair_n] h.spice n.spice s.spice]
    set pfet [offset::deck pair_p [offset::describe pair_p [bench::description pair_p]] h.spice n.spice s.spice]
    list [regexp -line {^let headroom_extracted = v\(s_extracted\)$} $nfet] \
         [regexp -line {^let headroom_schematic = v\(supply\) - v\(s_schematic\)$} $pfet]
} -result {1 1}

test offset-deck-copies {the deck holds eight extracted pairs and one schematic pair, the extracted first} -body {
    set deck [offset::deck pair_n [offset::describe pair_n $pair_n] h.spice n.spice s.spice]
    list [regexp -all -line {^x\S+ .* pair_n$} $deck] [regexp -all -line {^x\S+ .* pair_n_schematic$} $deck] \
        [lindex [regexp -all -inline -line {^x\S+} $deck] 0] [llength [offset::suffixes]]
} -result {8 1 xextracted 9}

# ==============================================================================
# Result
# ==============================================================================

test offset-offsets-good {both offsets are read} -body {
    offset::offsets [offset_test::text good.out] {extracted schematic}
} -result {-9.99474e-04 -9.09273e-14}

foreach {name pattern} {
    missing           {*printed vos_extracted 0 times*}
    twice             {*printed vos_extracted 2 times*}
    nan               {*vos_extracted 'nan' is not a number*}
    garbled           {*vos_extracted '-9.99#74e-04' is not a number*}
    error             {*ngspice reported: Error: unknown subckt*}
    extracted_apart   {*extracted pair is not balanced, V(DA) - V(DB) = 1.01 mV*}
    schematic_apart   {*schematic pair is not balanced, V(DA) - V(DB) = -1.01 mV*}
} {
    test offset-offsets-$name "output case $name fails" -body {
        offset::offsets [offset_test::text $name.out] {extracted schematic}
    } -returnCodes error -match glob -result $pattern
}

# Good output with one pair's tail headroom replaced
proc offset_test::headroom {suffix value} {
    regsub -line "^headroom_$suffix = .*\$" [offset_test::text good.out] "headroom_$suffix = $value"
}

foreach {suffix value pass} {
    extracted  -1.0e-06  0
    schematic  -1.0e-06  0
    extracted   0.0      1
    schematic   1.0e-06  1
} {
    test offset-headroom-$suffix-$value "a $suffix tail node $value V inside its rail [expr {$pass ? {passes} : {fails}}]" -body {
        set status [catch {offset::offsets [offset_test::headroom $suffix $value] {extracted schematic}} message]
        list [expr {!$status}] [string match "*tail node of the $suffix pair stands 0.001 mV beyond its rail*" $message]
    } -result [list $pass [expr {!$pass}]]
}

test offset-offsets-empty {empty output fails} -body {
    offset::offsets "" {extracted schematic}
} -returnCodes error -match glob -result {*printed vos_extracted 0 times*}

test offset-offsets-inside {outputs 0.99 mV apart, either way, are balanced} -body {
    offset::offsets [offset_test::text inside.out] {extracted schematic}
} -result {-2.50000e-03 1.50000e-03}

test offset-figures {offsets in mV, normalised by the estimate, tail in uA} -body {
    dict map {key value} [offset::figures {-2.0e-3 1.0e-4} 4.0e-3 1.6e-4] {format %.6g $value}
} -result {vos_mv -2 vos_schematic_mv 0.1 sigma_pelgrom_mv 4 vos_norm -0.5 vos_rms_norm 0.5 itail_ua 160}

test offset-figures-rms {the rms is taken over the extracted pair and its copies, not the schematic's} -body {
    format %.6g [dict get [offset::figures {3.0e-3 1.0 -4.0e-3 0.0 0.0} 1.0e-3 1.6e-4] vos_rms_norm]
} -result 2.5

test offset-figures-rms-order {the rms does not depend on which copy holds the larger offset} -body {
    list [format %.6g [dict get [offset::figures {1.0e-3 0.0 -3.0e-3} 1.0e-3 1.6e-4] vos_rms_norm]] \
         [format %.6g [dict get [offset::figures {-3.0e-3 0.0 1.0e-3} 1.0e-3 1.6e-4] vos_rms_norm]]
} -result {2.23607 2.23607}

# ==============================================================================
# Hand checks in ngspice
# ==============================================================================

# With the gate of A 1 mV above GA, GB must sit 1 mV above GA to balance,
# so vos = V(GA) - V(GB) = -1 mV. The unshifted schematic beside it is the
# identical pair.
test offset-hand-nfet {nfet: 1 mV on the gate of A reads -1 mV, the plain pair under 1 uV} -setup {
    set folder $::fukumag::output
    offset_test::project $folder pair_n
    set ::env(SIGNOFF_HEADER)  [::suite::header $folder]
    set ::env(SIGNOFF_NETLIST) [file join $offset_test::cases pair_n_shifted.spice]
    set ::env(SIGNOFF_DIR)     [file join $folder run]
    set here [pwd]
    cd $folder
} -body {
    set figures [offset_test::figures [exec tclsh $offset_test::bench pair_n]]
    list [expr {abs([dict get $figures vos_mv] + 1.0) < 0.02}] \
         [expr {abs([dict get $figures vos_schematic_mv]) < 1e-3}] \
         [dict get $figures itail_ua] \
         [file exists [file join $folder run offset.spice]] \
         [file exists [file join $folder run offset.out]]
} -cleanup {
    cd $here
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
} -result {1 1 160 1 1}

test offset-hand-pfet {pfet: 1 mV on the gate of A reads -1 mV, the plain pair under 1 uV} -body {
    set folder $::fukumag::output
    set figures [offset::measure pair_p [bench::description pair_p] \
        [::suite::header $folder] [file join $offset_test::cases pair_p_shifted.spice] $folder]
    list [expr {abs([dict get $figures vos_mv] + 1.0) < 0.02}] \
         [expr {abs([dict get $figures vos_schematic_mv]) < 1e-3}]
} -result {1 1}

test offset-hand-unbalanced {a pair that the servo cannot balance fails} -body {
    set folder $::fukumag::output
    offset::measure pair_n $pair_n \
        [::suite::header $folder] [file join $offset_test::cases pair_n_one_sided.spice] $folder
} -returnCodes error -match glob -result {*extracted pair is not balanced*}

# ==============================================================================
# Monte Carlo against the estimate
# ==============================================================================

# Copies of the nfet pair, each drawing its own thresholds, in one operating
# point. Their rms offset must lie within 0.7 to 1.4 of the estimate.
test offset-monte-carlo {rms offset of 40 mismatched nfet pairs against the Pelgrom estimate} -body {
    set folder $::fukumag::output
    set found [offset::describe pair_n $pair_n]
    dict with found {}
    set bias [offset::bias $type $w $l $fingers]

    set header [::suite::header $folder $offset_test::seed 1]
    set lines [bench::preamble "offset monte carlo pair_n" [list $header [file join $offset_test::cases pair_n.spice]]]
    lappend lines "vsupply supply 0 {vdd}"
    set suffixes {}
    for {set copy 1} {$copy <= $offset_test::copies} {incr copy} {
        lappend suffixes copy$copy
        lappend lines {*}[offset::pair copy$copy pair_n $ports $type $bias]
    }
    lappend lines {*}[bench::control "op" {*}[offset::probes $suffixes $type]]

    set offsets [offset::offsets [bench::simulate $folder monte_carlo [join $lines \n]] $suffixes]
    set sum 0.0
    foreach vos $offsets {
        set sum [expr {$sum + $vos * $vos}]
    }
    set ratio [expr {sqrt($sum / [llength $offsets]) / [offset::pelgrom $type $w $l $fingers]}]
    puts [tcltest::outputChannel] [format "offset-monte-carlo: rms / estimate = %.4f" $ratio]
    list [llength [lsort -unique -real $offsets]] [expr {$ratio >= 0.7 && $ratio <= 1.4}]
} -result {40 1}

# ==============================================================================
# Main
# ==============================================================================

test offset-main-environment {the bench run outside signoff exits non-zero} -setup {
    set saved {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
} -body {
    list [catch {exec tclsh $offset_test::bench pair_n} message] $message
} -cleanup {
    dict for {name value} $saved {
        set ::env($name) $value
    }
} -match glob -result {1 {offset: SIGNOFF_HEADER is not set*}}

test offset-main-usage {a call without a cell fails} -body {
    list [catch {exec tclsh $offset_test::bench} message] $message
} -match glob -result {1 {offset: usage: tclsh benches/offset.tcl CELL}}

test offset-main-nodescription {a cell without a description fails} -setup {
    set folder $::fukumag::output
    file mkdir [file join $folder run]
    set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $offset_test::cases pair_n.spice]
    set ::env(SIGNOFF_DIR)     [file join $folder run]
    set here [pwd]
    cd $folder
} -body {
    list [catch {exec tclsh $offset_test::bench pair_n} message] $message
} -cleanup {
    cd $here
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
} -match glob -result {1 {offset: no description build/spice/pair_n.dict; run make first}}

test offset-main-noschematic {a cell without a schematic fails} -body {
    set folder $::fukumag::output
    file copy [file join $offset_test::cases pair_n.dict] $folder
    set bench::cells $folder
    offset::measure pair_n [bench::description pair_n] h.spice n.spice $folder
} -cleanup {
    set bench::cells $offset_test::cases
} -returnCodes error -match glob -result {*no schematic*run make first*}

test offset-main-ngspice {a netlist that ngspice cannot read fails, and its output is kept} -body {
    set folder $::fukumag::output
    set status [catch {offset::measure pair_n $pair_n \
        [::suite::header $folder] [file join $folder absent.spice] $folder} message]
    list $status [string match {*ngspice failed on offset.spice*absent.spice*} $message] \
         [string match {*absent.spice*} [offset_test::text [file join $folder offset.out]]]
} -result {1 1 1}

set bench::cells $offset_test::cells
