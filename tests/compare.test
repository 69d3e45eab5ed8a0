# ------------------------------------------------------------------------------
# compare.test  hand sizing against the schematic's figures
# ------------------------------------------------------------------------------

if {[info commands ::suite::refusal] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing compare.tcl]
set comparecases [file join $root tests cases compare]

# Schematic figures of good.csv, and hand figures that equal them
set schematicbase {pm 69.0492 ugf 654336.0 dropout 185.952 iq 27.634903479 psrr -40.35942 undershoot 27.0479}

# Figures outside their bounds when the hand differs from the schematic in
# one figure: by a ratio, or for pm and psrr by a difference in degrees or dB
proc ::suite::outside_with {figure change} {
    set schematic $::schematicbase
    set hand $schematic
    if {$figure in {pm psrr}} {
        dict set hand $figure [expr {[dict get $schematic $figure] + $change}]
    } else {
        dict set hand $figure [expr {[dict get $schematic $figure] * $change}]
    }
    return [compare::outside [compare::judge $hand $schematic]]
}

# ==============================================================================
# Bounds
# ==============================================================================

test compare-equal {hand equal to the schematic lies within every bound} -body {
    compare::outside [compare::judge $schematicbase $schematicbase]
} -result {}

foreach figure {ugf dropout iq undershoot} {
    test compare-$figure-low "a ratio of 0.701 for $figure lies within, 0.699 outside" -body {
        list [::suite::outside_with $figure 0.701] [::suite::outside_with $figure 0.699]
    } -result [list {} $figure]

    test compare-$figure-high "a ratio of 1.399 for $figure lies within, 1.401 outside" -body {
        list [::suite::outside_with $figure 1.399] [::suite::outside_with $figure 1.401]
    } -result [list {} $figure]

    test compare-$figure-factor "half and twice the schematic's $figure both lie outside" -body {
        list [::suite::outside_with $figure 0.5] [::suite::outside_with $figure 2.0]
    } -result [list $figure $figure]
}

test compare-pm-low {a hand margin 14.9 degrees below lies within, 15.1 below outside} -body {
    list [::suite::outside_with pm -14.9] [::suite::outside_with pm -15.1]
} -result {{} pm}

test compare-pm-high {a hand margin 14.9 degrees above lies within, 15.1 above outside} -body {
    list [::suite::outside_with pm 14.9] [::suite::outside_with pm 15.1]
} -result {{} pm}

test compare-pm-sign {a phase margin of the wrong sign on either side lies outside} -body {
    set hand [dict replace $schematicbase pm -69.0492]
    set swapped [dict replace $schematicbase pm -69.0492]
    list [compare::outside [compare::judge $hand $schematicbase]] \
        [compare::outside [compare::judge $schematicbase $swapped]]
} -result {pm pm}

test compare-psrr-low {a hand PSRR 5.9 dB below lies within, 6.1 below outside} -body {
    list [::suite::outside_with psrr -5.9] [::suite::outside_with psrr -6.1]
} -result {{} psrr}

test compare-psrr-high {a hand PSRR 5.9 dB above lies within, 6.1 above outside} -body {
    list [::suite::outside_with psrr 5.9] [::suite::outside_with psrr 6.1]
} -result {{} psrr}

test compare-psrr-sign {a supply gain in dB of the wrong sign on either side lies outside} -body {
    set swapped [dict replace $schematicbase psrr 40.35942]
    list [compare::outside [compare::judge $swapped $schematicbase]] \
        [compare::outside [compare::judge $schematicbase $swapped]]
} -result {psrr psrr}

test compare-ratio-sign {a ratio of the wrong sign lies outside} -body {
    ::suite::outside_with iq -1.0
} -result iq

test compare-measure {the ratio is hand over schematic and the difference hand less schematic} -body {
    set results [compare::judge {pm 60 ugf 2e5 dropout 100 iq 30 psrr -30 undershoot 40} {pm 70 ugf 1e5 dropout 200 iq 30 psrr -35 undershoot 20}]
    lmap result $results {list [dict get $result figure] [dict get $result kind] [dict get $result measure]}
} -result {{pm difference -10.0} {ugf ratio 2.0} {dropout ratio 0.5} {iq ratio 1.0} {psrr difference 5.0} {undershoot ratio 2.0}}

test compare-zero {a schematic figure of zero gives no ratio and fails} -body {
    compare::judge $schematicbase [dict replace $schematicbase ugf 0.0]
} -returnCodes error -match glob -result {*ugf is zero*}

test compare-no-hand {a hand figure that is missing or not a number fails} -body {
    list [catch {compare::judge [dict remove $schematicbase iq] $schematicbase} message] $message \
        [catch {compare::judge [dict replace $schematicbase iq ""] $schematicbase} message] $message
} -result {1 {compare: no hand figure for iq} 1 {compare: no hand figure for iq}}

test compare-cells {the table shows kHz, a signed difference in its unit and both bounds} -body {
    lmap result [compare::judge $schematicbase $schematicbase] {compare::cells $result}
} -result {{{PM at 0.1 mA (deg)} 69.0 69.0 {+0.0 deg} {-15 to +15 deg}} {{UGF at 0.1 mA (kHz)} 654 654 1.00 {0.70 to 1.40}} {{dropout at 10 mA (mV)} 186 186 1.00 {0.70 to 1.40}} {{iq at 0.1 mA (uA)} 27.6 27.6 1.00 {0.70 to 1.40}} {{PSRR at 1 MHz (dB)} -40.4 -40.4 {+0.0 dB} {-6 to +6 dB}} {{undershoot, 1 us (mV)} 27.0 27.0 1.00 {0.70 to 1.40}}}

# ==============================================================================
# Schematic figures
# ==============================================================================

test compare-read {the schematic figures at tt, 0.1 mA and 1.6 V, and the PSRR at 1.95 V, among other points} -body {
    compare::schematic [file join $comparecases good.csv]
} -result {pm 69.0492 ugf 654336.0 dropout 185.952 iq 27.634903479 psrr -40.35942 undershoot 27.0479}

test compare-read-extracted {the layout's figures are read where the netlist is named, and not the schematic's beside them} -body {
    list [compare::schematic [file join $comparecases extracted.csv] layout] \
        [catch {compare::schematic [file join $comparecases extracted.csv]} message] \
        [string match "*holds no schematic ugf*" $message]
} -result {{pm 81.6151 ugf 626000.0 dropout 169.551 iq 66.044207198 psrr -35.26976 undershoot 30.8342} 1 1}

test compare-record-layout {the layout's figures are not recorded as the schematic's} -body {
    set path [file join [::suite::fresh] schematic.csv]
    list [catch {compare::run [dict create values [file join $comparecases extracted.csv] record $path netlist layout] \
        $schematicbase} message] $message [file exists $path]
} -result {1 {compare: -record keeps schematic figures only} 0}

test compare-read-layout {a point on another netlist is not a schematic figure} -body {
    list [catch {compare::schematic [file join $comparecases layout.csv]} message] \
        [string match "*layout.csv holds no schematic iq at 'tt iload=0.0001 vdd=1.6'" $message] \
        [dict get [compare::schematic [file join $comparecases both.csv]] iq]
} -result {1 1 27.634903479}

foreach {name pattern} {
    missing   {*cannot read*}
    empty     {*does not start with sign-off's header*}
    header    {*does not start with sign-off's header*}
    garbled   {*cannot parse line 5 of*}
    unclosed  {*cannot parse line 13 of*}
    comment   {*cannot parse line 3 of*}
    notnumber {*iq at 'tt iload=0.0001 vdd=1.6'*is 'fail', not a number}
    nan       {*dropout at 'tt'*is 'nan', not a number}
    norow     {*holds no schematic ugf at 'tt iload=0.0001 vdd=1.6'}
    nopoint   {*holds no schematic pm at 'tt iload=0.0001 vdd=1.6'}
    twice     {*holds the schematic dropout at 'tt' 2 times}
    unit      {*is in 'MHz', not Hz}
    nopsrr    {*holds no schematic psrr at 'tt vdd=1.95'}
    psrrunit  {*psrr at 'tt vdd=1.95'*is in 'deg', not dB}
    noundershoot {*holds no schematic undershoot at 'tt vdd=1.6'}
} {
    test compare-read-$name "values file $name.csv fails" -body {
        compare::schematic [file join $comparecases $name.csv]
    } -returnCodes error -match glob -result $pattern
}

# ==============================================================================
# Record and command line
# ==============================================================================

test compare-record {the record says it is generated and from which run, and reads back alike} -body {
    set path [file join [::suite::fresh] schematic.csv]
    set figures [compare::schematic [file join $comparecases good.csv]]
    compare::record $figures $path values.csv
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    list [string match "# Generated by sizing/compare.tcl*signoff run signoff/ldo.toml*" $first] \
        [expr {[compare::schematic $path] eq $figures}]
} -result {1 1}

test compare-record-incomplete {figures without one of the six cannot be recorded} -body {
    compare::record [dict remove $schematicbase ugf] [file join [::suite::fresh] schematic.csv] values.csv
} -returnCodes error -match glob -result {*no schematic ugf*}

test compare-arguments {the default file, a given file, -record and -netlist} -body {
    list [compare::arguments {}] [compare::arguments {-record out.csv in.csv}] \
        [compare::arguments {-netlist layout in.csv}]
} -result {{values build/signoff/ldo/spec/values.csv record {} netlist schematic} {values in.csv record out.csv netlist schematic} {values in.csv record {} netlist layout}}

foreach {name arguments pattern} {
    record-alone  {-record}          {*-record needs a file}
    unknown       {-quiet in.csv}    {*unknown option -quiet}
    two           {a.csv b.csv}      {*one values file at most, not 2}
    netlist-other {-netlist pex a.csv} {*-netlist 'pex' is neither schematic nor layout}
    netlist-alone {-netlist}         {*-netlist '' is neither schematic nor layout}
} {
    test compare-arguments-$name "arguments '$arguments' fail" -body {
        compare::arguments $arguments
    } -returnCodes error -match glob -result $pattern
}

test compare-run {the table marks the figures outside and the record holds the run's figures} -body {
    set path [file join [::suite::fresh] schematic.csv]
    set hand [dict replace $schematicbase ugf [expr {2 * [dict get $schematicbase ugf]}]]
    set outcome [compare::run [dict create values [file join $comparecases good.csv] record $path netlist schematic] $hand]
    list [dict get $outcome outside] [llength [dict get $outcome lines]] \
        [llength [lsearch -all [dict get $outcome lines] *outside]] \
        [compare::schematic $path]
} -result {ugf 7 1 {pm 69.0492 ugf 654336.0 dropout 185.952 iq 27.634903479 psrr -40.35942 undershoot 27.0479}}

# The command line on the project's own hand figures
test compare-exit-far {half the schematic's iq and twice its UGF exit non-zero, naming both} -body {
    list [catch {exec tclsh [file join $root sizing compare.tcl] [file join $comparecases far.csv]} message] \
        [string match "*disagree at tt for*ugf*iq*" $message]
} -result {1 1}

test compare-exit-missing {a missing values file exits non-zero} -body {
    list [catch {exec tclsh [file join $root sizing compare.tcl] [file join $comparecases missing.csv]} message] \
        [string match "*cannot read*missing.csv*" $message]
} -result {1 1}
