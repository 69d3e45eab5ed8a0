# ------------------------------------------------------------------------------
# sizing.test  relations of the LDO's hand sizing against hand values
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing ldo.tcl]
source [file join $root benches offset.tcl]
set sizingcases [file join $root tests cases sizing]

# ==============================================================================
# Relations
# ==============================================================================

test sizing-beta {100 kohm under 96 + 4 kohm: VFB is half of VOUT} -body {
    sizing::beta {top 96e3 droop 4e3 bottom 100e3}
} -result 0.5

# 10 mA at 20 uA/um is 500 um, and 14 % more for the layout
test sizing-pass-width {10 mA at 20 uA/um with a 14 % penalty: 570 um} -body {
    format %.1f [sizing::pass_width 1e-2 20e-6 0.14]
} -result 570.0

# 500 um / 1.25 = 400 um: 25 uA/um at 0.2 V carries exactly 10 mA
test sizing-dropout-exact {400 effective um carry 10 mA where the table gives 25 uA/um, at 0.2 V} -body {
    sizing::dropout 500.0 0.25 1e-2 {0.1 10e-6 0.2 25e-6 0.3 40e-6}
} -result 0.2

test sizing-dropout-between {halfway between two points of the table} -body {
    format %.3f [sizing::dropout 400.0 0.0 1e-2 {0.1 15e-6 0.2 35e-6}]
} -result 0.150

test sizing-dropout-beyond {a width that never carries the current gives no dropout} -body {
    sizing::dropout 10.0 0.0 1e-2 {0.1 15e-6 0.2 35e-6}
} -result {}

test sizing-dropout-half {half the width needs a larger drop} -body {
    set table {0.1 10e-6 0.2 25e-6 0.3 40e-6 0.4 50e-6}
    expr {[sizing::dropout 250.0 0.0 1e-2 $table] > [sizing::dropout 500.0 0.0 1e-2 $table]}
} -result 1

# 10 mA / 50 pF is 2e8 V/s; 50 ns of loop and 1 pF x 0.5 V / 100 uA = 5 ns
test sizing-undershoot-step {10 mA into 50 pF for 55 ns: 11 V} -body {
    format %.2f [sizing::undershoot_step 1e-2 50e-12 2e7 1e-12 0.5 1e-4]
} -result 11.00

# 10 mA x (50 ns)^2 / (2 x 50 pF x 1 us) = 0.25 V
test sizing-ugb {beta 0.5, gm1 50 uS, Cm1 1 pF: 25 Mrad/s} -body {
    sizing::ugb 0.5 50e-6 1e-12
} -result 25000000.0

test sizing-pm-two-pole {UGB at p2 gives 45 degrees, at p2 / sqrt(3) 60} -body {
    list [format %.1f [sizing::pm_two_pole 1e6 1e6]] [format %.1f [sizing::pm_two_pole [expr {1e6 / sqrt(3)}] 1e6]]
} -result {45.0 60.0}

# With gm2 and gmL very large the pole pair is far away, so the loop is an
# integrator that crosses 0 dB at beta gm1 / Cm1 with 90 degrees
test sizing-nested-integrator {a far pole pair leaves 90 degrees at beta gm1 / Cm1} -body {
    set margins [sizing::margins 0.5 50e-6 1.0 1.0 50e-12 1e-12 1e-15]
    list [format %.1f [dict get $margins pm]] [format %.3g [dict get $margins crossing]] [dict get $margins gm]
} -result {90.0 2.5e+07 {}}

# Butterworth pole pair at omega0 = sqrt(gm2 gmL / (CL Cm2)) with Q 0.707:
# Cm2 = 2 gm2 CL / gmL. With gm2 = 100 uS, gmL = 2.5 mS, CL = 50 pF, Cm2 =
# 4 pF, omega0 = 35.4 Mrad/s; Cm1 = 4 gm1 CL / gmL = 4 pF for gm1 = 50 uS
# puts the crossing near 6 Mrad/s with about 63 degrees
test sizing-nested-butterworth {Cm1 = 4 gm1 CL / gmL and Cm2 = 2 gm2 CL / gmL: about 60 degrees} -body {
    set margins [sizing::margins 1.0 50e-6 100e-6 2.5e-3 50e-12 4e-12 4e-12]
    list [expr {[dict get $margins pm] > 55 && [dict get $margins pm] < 70}] [expr {[dict get $margins gm] > 10}]
} -result {1 1}

test sizing-nested-quarter {a quarter of Cm1 loses margin} -body {
    set full [dict get [sizing::margins 1.0 50e-6 100e-6 2.5e-3 50e-12 4e-12 4e-12] pm]
    set quarter [dict get [sizing::margins 1.0 50e-6 100e-6 2.5e-3 50e-12 1e-12 4e-12] pm]
    expr {$quarter < $full - 20}
} -result 1

test sizing-nested-none {a loop that never reaches 0 dB fails} -body {
    sizing::margins 1.0 1e-15 100e-6 2.5e-3 50e-12 4e-12 4e-12
} -returnCodes error -match glob -result {*never crosses 0 dB*}

# ==============================================================================
# Supply rejection
# ==============================================================================

test sizing-csolve {a complex 2 by 2 system, with a row swap for the pivot} -body {
    set x [sizing::csolve {{{0.0 0.0} {1.0 0.0}} {{2.0 0.0} {0.0 1.0}}} {{1.0 0.0} {2.0 1.0}}]
    lmap value [concat {*}$x] {format %.6g $value}
} -result {1 0 1 0}

test sizing-csolve-singular {a singular system fails} -body {
    sizing::csolve {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}} {{1.0 0.0} {1.0 0.0}}
} -returnCodes error -match glob -result {*singular*}

test sizing-injection-corner {at gm_D / Cve the injection is gm_E / sqrt 2, leading by 45 degrees} -body {
    lassign [sizing::injection 1e6 2e-6 1e-6 1e-12] re im
    list [format %.4g [expr {hypot($re, $im)}]] [format %.1f [expr {atan2($im, $re) * 180 / acos(-1)}]]
} -result {1.414e-06 45.0}

test sizing-injection-far {far above the corner the injection is gm_E, far below it vanishes} -body {
    list [format %.4g [lindex [sizing::injection 1e9 2e-6 1e-6 1e-12] 0]] \
        [expr {[sizing::cabs [sizing::injection 1e3 2e-6 1e-6 1e-12]] < 1e-8}]
} -result {2e-06 1}

# Beta multiplier with ideal devices: PB follows VIN exactly
test sizing-bias-tracking-ideal {without output conductance PB tracks VIN} -body {
    format %.6f [sizing::bias_tracking {40e-6 0.0} {40e-6 0.0} {100e-6 0.0} 22e3]
} -result 0.000000

test sizing-bias-tracking-sense {the wide nfet's output conductance leaves PB short of VIN, more with more of it} -body {
    set less [sizing::bias_tracking {40e-6 0.0} {40e-6 0.0} {100e-6 1e-6} 22e3]
    set more [sizing::bias_tracking {40e-6 0.0} {40e-6 0.0} {100e-6 2e-6} 22e3]
    list [expr {$less > 0}] [expr {$more > $less}]
} -result {1 1}

# A small network with every element named, no loop and the gate on VIN
proc ::suite::network {args} {
    return [dict merge [dict create \
        beta 0.2 gm1 0.0 go1 1e-6 ca 1e-12 cm1 1e-12 cm2 1e-12 cout 1e-15 \
        gm6 1e-5 gm5 1e-5 gm8 1e-5 cp8 1e-15 gm7d 1e-5 cn7 1e-15 mirror 4 pull 4 \
        g9 1e3 g7 1e-6 gmc 1e-4 gdsc 1e-6 cx 1e-15 cup 0.0 cgd 0.0 cg0 0.0 \
        gmp 1e-2 gdsp 1e-3 gload 1e-3 track 0.0 gmbias 0.0 gmfeed 0.0 gmvc 1e-5 cvc 1e-12 \
        gme 0.0 gmd 1e-6 cve 1e-12 inject {0.0 0.0}] $args]
}

test sizing-supply-follow {a gate that follows VIN leaves gds over gds and the load} -body {
    format %.4f [sizing::cabs [sizing::supply_gain 1e3 [::suite::network]]]
} -result 0.5000

test sizing-supply-loop {a loop lowers the supply gain} -body {
    set open [sizing::cabs [sizing::supply_gain 1e5 [::suite::network g9 1e-6]]]
    set closed [sizing::cabs [sizing::supply_gain 1e5 [::suite::network g9 1e-6 gm1 1e-4]]]
    expr {$closed < $open / 2}
} -result 1

test sizing-supply-track {PB falling short of VIN moves VOUT, by a part whose sign follows the track} -body {
    set base [sizing::supply_gain 1e3 [::suite::network gmbias 1e-4 track 0.0 g9 1e-6]]
    set up [sizing::csub [sizing::supply_gain 1e3 [::suite::network gmbias 1e-4 track 0.01 g9 1e-6]] $base]
    set down [sizing::csub [sizing::supply_gain 1e3 [::suite::network gmbias 1e-4 track -0.01 g9 1e-6]] $base]
    list [expr {[sizing::cabs $up] > 1e-6}] [expr {[sizing::cabs [sizing::csub $up [sizing::cmul $down {-1.0 0.0}]]] < 1e-12}] \
        [expr {[lindex $up 0] * [lindex $down 0] < 0}]
} -result {1 1 1}

# The project's network at tt and 10 mA
proc ::suite::tt_network {} {
    set inputs [sizing::inputs]
    set sizes [dict get $inputs sizes]
    set scale [expr {[sizing::bias_current [dict get $sizes bias] tt 1.0] / [dict get $sizes bias current]}]
    set scaled [sizing::scaled $sizes $scale]
    set amplifier [sizing::amplifier_figures $scaled tt 1.8]
    set point [sizing::pass_point $scaled tt 1e-2]
    return [sizing::network $scaled [sizing::beta [dict get $sizes divider]] $amplifier $point tt]
}

test sizing-psrr-enhancer {at tt the enhancer betters the 1 MHz figure, a quarter of it less, its sign swapped not at all} -body {
    set network [::suite::tt_network]
    set omega [expr {2 * acos(-1) * 1e6}]
    set full [sizing::psrr_db $omega $network 1.0]
    set quarter [sizing::psrr_db $omega $network 0.25]
    set none [sizing::psrr_db $omega $network 0.0]
    set swapped [sizing::psrr_db $omega $network -1.0]
    list [expr {$full < $quarter}] [expr {$quarter < $none}] [expr {$swapped > $none}]
} -result {1 1 1}

# Load ramps into the network, with the loop off unless a test turns it on
proc ::suite::ramp_network {args} {
    return [::suite::network gm1 0.0 gmp 0.0 gdsp 0.0 gload 1e-12 cm1 0.0 cm2 0.0 cout 50e-12 {*}$args]
}

test sizing-ramp-capacitor {a ramp of 10 uA over 1 us into 50 pF alone falls 100 mV by its end and on} -body {
    set network [::suite::ramp_network]
    lassign [sizing::ramp_dip $network 1e-5 1e-6 1000] dip at
    list [format %.3f [expr {$dip - 2 * 1e-5 * 1e-6 / 50e-12}]] [format %.3g $at]
} -result {0.100 3e-06}

test sizing-ramp-conductance {with 1 mS at VOUT the dip settles at the step over it} -body {
    lassign [sizing::ramp_dip [::suite::ramp_network gload 1e-3] 1e-5 1e-6 1000] dip at
    format %.4f $dip
} -result 0.0100

test sizing-ramp-sense {a longer edge dips less where the loop answers, and a loop dips less than none} -body {
    set network [::suite::ramp_network gload 1e-3]
    set looped [::suite::ramp_network gload 1e-3 gm1 1e-4 g9 1e-6 gmp 1e-2]
    list [expr {[lindex [sizing::ramp_dip $looped 1e-3 1e-6 1000] 0] < [lindex [sizing::ramp_dip $looped 1e-3 1e-7 1000] 0]}] \
        [expr {[lindex [sizing::ramp_dip $looped 1e-5 1e-6 1000] 0] < [lindex [sizing::ramp_dip $network 1e-5 1e-6 1000] 0]}]
} -result {1 1}

# 8 uA of bias, 8 of tail, 5 of Mp8 and Mp9, 2 of Mn7d's bias, 0.2 of the
# enhancer, 0.5 of the pull-up and 5 of the divider
test sizing-quiescent {Mp9's current is counted once and Mn7d's bias as 2 i5: 28.7 uA} -body {
    format %.1f [expr {1e6 * [sizing::quiescent 8e-6 8e-6 1e-6 4 1e-6 0.2e-6 0.5e-6 5e-6]}]
} -result 28.7

test sizing-pullup-scaled {a pull-up four times the longest table's length carries a quarter of its current} -body {
    source [file join $root sizing devices_lookup.tcl]
    set long [sizing::pullup 0.42 8 2 tt]
    set table [sizing::pullup 0.42 2 2 tt]
    expr {abs($long * 4 - $table) < 1e-15 && $table > 0}
} -result 1

test sizing-cell {an option of a drawn cell, and a missing cell or option fails} -body {
    set cells {mosrow ldo_start_pull {-type pfet -w 0.42 -l 8}}
    list [sizing::cell $cells ldo_start_pull -l] \
        [catch {sizing::cell $cells ldo_start_pull -nf} message] $message \
        [catch {sizing::cell $cells ldo_tail -l} message] $message
} -result {8 1 {sizing: cell ldo_start_pull gives no -nf} 1 {sizing: the sizes file draws no cell ldo_tail}}

# 50 uS x 40 uS x 1 Mohm / (0.1 pF + 1.9 pF) = 2 mS / 2 pF = 1e9 rad/s
test sizing-pgb {gm1 gm6 ro7 / (C1 + Cc)} -body {
    sizing::pgb 50e-6 40e-6 1e6 0.1e-12 1.9e-12
} -result 1000000000.0

test sizing-vout-error {a loop gain of 1000 and 3 mV over 0.6 V: 0.6 %} -body {
    format %.3f [sizing::vout_error 1000.0 -3e-3 0.6]
} -result 0.600

test sizing-offset-sigma {the sizing's Pelgrom sigma equals the offset bench's for nfet and pfet} -body {
    list [expr {abs([sizing::offset_sigma nfet 4 0.15 8] - [offset::pelgrom nfet 4 0.15 8]) < 1e-12}] \
         [expr {abs([sizing::offset_sigma pfet 2 1 1] - [offset::pelgrom pfet 2 1 1]) < 1e-12}]
} -result {1 1}

test sizing-extremes-order {the least and greatest are found in either order} -body {
    list [sizing::extremes {tt 2.0 ss 1.0 ff 3.0}] [sizing::extremes {ff 3.0 ss 1.0 tt 2.0}]
} -result {{{ss 1.0} {ff 3.0}} {{ss 1.0} {ff 3.0}}}

test sizing-extremes-empty {no figures cannot be compared} -body {
    sizing::extremes {}
} -returnCodes error -match glob -result {*no figures*}

# ==============================================================================
# Inputs
# ==============================================================================

test sizing-limits {the locked file's rows and corners, in its order} -body {
    set limits [sizing::limits [file join $root signoff ldo.limits.toml]]
    list [dict keys [dict get $limits corners]] [dict get $limits rows pm min] [dict get $limits rows iq max]
} -result {{tt ss ss_cold ff} 45 100}

test sizing-limits-nocorner {a limits file without corners fails} -body {
    sizing::limits [file join $sizingcases nocorner.toml]
} -returnCodes error -match glob -result {*no corners*}

test sizing-limits-garbled {a garbled limits file fails} -body {
    sizing::limits [file join $sizingcases garbled.toml]
} -returnCodes error -match glob -result {*is not TOML*}

test sizing-limits-missing {a missing limits file fails} -body {
    sizing::limits [file join $sizingcases absent.toml]
} -returnCodes error -match glob -result {*cannot read*}

test sizing-sizes-nopass {a sizes file without the pass width fails} -body {
    catch {namespace delete ::sizes}
    sizing::sizes [file join $sizingcases nopass.tcl]
} -returnCodes error -match glob -result {*gives no pass finger*}

test sizing-sizes {the project's sizes file gives every size} -body {
    catch {namespace delete ::sizes}
    dict keys [sizing::sizes [file join $root blocks ldo sizes.tcl]]
} -result {vref divider cout pass pair load tail driver cm1 cm2 cd ca cvc psrr bias startup comparator cells}

# ==============================================================================
# The whole sizing
# ==============================================================================

test sizing-report {the sizing on the committed tables writes every section and names its generator first} -body {
    source [file join $root sizing devices_lookup.tcl]
    catch {namespace delete ::sizes}
    set output [file join $::fukumag::output sizing.rst]
    sizing::main [list $output]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    list [string match {.. Generated by sizing/ldo.tcl*} $text] \
        [llength [regexp -all -inline -line {^[0-9]+\. [A-Z].*$} $text]]
} -result {1 10}

test sizing-report-schematic {the last section compares hand and schematic and names the run} -body {
    source [file join $root sizing devices_lookup.tcl]
    catch {namespace delete ::sizes}
    set output [file join $::fukumag::output sizing.rst]
    sizing::main [list $output]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    set last [string range $text [string first "10. Hand and schematic at tt" $text] end]
    list [string match "*signoff run signoff/ldo.toml recorded in sizing/schematic.csv*" [string map {\n " "} $last]] \
        [regexp -all -line {^(PM|UGF|dropout|iq|PSRR) at } $last]
} -result {1 5}

test sizing-report-noschematic {a missing record of the schematic fails the report} -setup {
    set saved $sizing::schematic
    set sizing::schematic [file join $sizingcases absent.csv]
} -body {
    source [file join $root sizing devices_lookup.tcl]
    catch {namespace delete ::sizes}
    sizing::main [list [file join $::fukumag::output sizing.rst]]
} -cleanup {
    set sizing::schematic $saved
} -returnCodes error -match glob -result {*cannot read*absent.csv*}

test sizing-at-tt {the compared figures at tt in sign-off's units, from the figures themselves} -body {
    source [file join $root sizing devices_lookup.tcl]
    catch {namespace delete ::sizes}
    set sizes [sizing::sizes [file join $root blocks ldo sizes.tcl]]
    set figures [sizing::compute $sizes [sizing::limits [file join $root signoff ldo.limits.toml]]]
    set tt [sizing::at_tt $figures]
    set light [dict get $figures corner tt light]
    list [dict keys $tt] \
        [expr {[dict get $tt pm] == [dict get $light pm]}] \
        [expr {abs([dict get $tt ugf] * 2 * acos(-1) - [dict get $light ugb]) < 1e-6}] \
        [expr {abs([dict get $tt dropout] - 1000 * [sizing::dropout 360.0 0.0 1e-2 [sizing::linear_table tt] [sizing::drive tt 0.15]]) < 1e-9}] \
        [expr {abs([dict get $tt iq] - 1e6 * [dict get $figures corner tt iq]) < 1e-9}] \
        [expr {[dict get $tt psrr] == [dict get $figures corner tt heavy psrr_db]}] \
        [expr {[dict get $tt undershoot] == 1e3 * [dict get $figures corner tt undershoot_ramp 1e-6]}]
} -result {{pm ugf dropout iq psrr undershoot} 1 1 1 1 1 1}

test sizing-at-tt-nocorner {figures without tt cannot be compared} -body {
    sizing::at_tt {corner {ss {}}}
} -returnCodes error -match glob -result {*no corner tt*}

test sizing-linear-table-nocorner {a corner without a linear table fails} -body {
    source [file join $root sizing devices_lookup.tcl]
    sizing::linear_table nocorner
} -returnCodes error -match glob -result {*no linear table at corner nocorner*}

test sizing-dropout-table {the committed pass of 360 um stays under 300 mV at ss_cold and its half does not} -body {
    source [file join $root sizing devices_lookup.tcl]
    set table [sizing::linear_table ss_cold]
    set drive [sizing::drive ss_cold 0.15]
    set full [sizing::dropout 360.0 0.14 1e-2 $table $drive]
    set half [sizing::dropout 180.0 0.14 1e-2 $table $drive]
    list [expr {$full < 0.3}] [expr {$half eq "" || $half > 0.3}]
} -result {1 1}

test sizing-drive-scale {overdrive less half the drop, at the dropout point over the table's} -body {
    format %.4f [sizing::drive_scale 0.2 {vth 0.8 supply 1.8 vout 1.2}]
} -result [format %.4f [expr {(1.4 - 0.8 - 0.1) / (1.8 - 0.8 - 0.1)}]]

test sizing-drive-scale-sense {a lower gate drive needs a larger drop for the same current} -body {
    set table {0.1 15e-6 0.2 35e-6 0.3 55e-6 0.4 75e-6}
    set plain [sizing::dropout 400.0 0.0 1e-2 $table]
    set scaled [sizing::dropout 400.0 0.0 1e-2 $table {vth 0.8 supply 1.8 vout 1.188}]
    expr {$scaled > $plain}
} -result 1

test sizing-drive-scale-none {a table without overdrive fails} -body {
    sizing::drive_scale 0.2 {vth 1.9 supply 1.8 vout 1.2}
} -returnCodes error -match glob -result {*leaves no overdrive*}

test sizing-drive-scale-floor {no current below the threshold at the dropout point} -body {
    sizing::drive_scale 0.1 {vth 1.3 supply 1.8 vout 1.0}
} -result 0.0

test sizing-least-width {a device 5 nm below the kit's least width is refused, one at it is not} -body {
    list [catch {sizing::least Mn6 0.415} message] $message [sizing::least Mn6 0.42]
} -result {1 {sizing: Mn6 comes out 0.415 um wide, below the kit's least 0.42 um} 0.42}

test sizing-narrow-driver {the sizes with the driver at L = 0.5 um and 1 uA put Mn5 below the least width} -body {
    source [file join $root sizing devices_lookup.tcl]
    catch {namespace delete ::sizes}
    set sizes [sizing::sizes [file join $root blocks ldo sizes.tcl]]
    dict set sizes driver l 0.5
    dict set sizes driver i5 1e-6
    sizing::compute $sizes [sizing::limits [file join $root signoff ldo.limits.toml]]
} -returnCodes error -match glob -result {*below the kit's least 0.42 um*}
