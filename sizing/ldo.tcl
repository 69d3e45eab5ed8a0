# ------------------------------------------------------------------------------
# ldo.tcl  hand sizing of the capacitor-less LDO
# ------------------------------------------------------------------------------
# Usage: tclsh sizing/ldo.tcl [OUTPUT]   (default doc/sizing.rst)

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]

    # Load steps of the specification: 0.1 to 10 mA, with 1 us and 100 ns edges
    variable light 1e-4
    variable heavy 1e-2
    variable edges {1e-6 1e-7}

    # The divider's lower half (xhigh_po) at each corner over its value at
    # tt, from the resistor bench on resistor_8x_w069l8 in the sign-off run
    # of 2026-12-24 (100.92 kohm at tt, 115.90 at ss, 116.02 at ss_cold,
    # 85.78 at ff)
    variable resistance [dict create tt 1.0 ss 1.14844 ss_cold 1.14962 ff 0.84998]

    # The kit's least width of nfet_01v8 and pfet_01v8, um
    variable least_width 0.42

    # Gate overlap capacitance to source and to drain, each, in F per um of
    # width, which the tables' intrinsic cgg leaves out (sizing/characterise.spice)
    variable overlap [dict create nfet 0.25e-15 pfet 0.07e-15]

    # Aims that leave room for extraction and mismatch
    variable aims [dict create psrr_db -31 vout_pct 1.5 dropout_mv 250 gm_db 10 pm_low 55 pm_high 70]

    # The lowest VIN, at which the iq row is compared with the schematic
    variable vin_low 1.6

    # Schematic figures at tt, written by sizing/compare.tcl -record
    variable schematic [file join $root sizing schematic.csv]

    # The slew bench's figures at tt, written by benches/slew.tcl -record.
    # Its 10 ns edge is the step-edge run, which the abrupt-step relation
    # must meet within a factor of 2 either way.
    variable slew [file join $root sizing slew.csv]
    variable step_edge 1e-8
    variable step_bound {0.5 2.0}
}

source [file join $sizing::root sizing schematic.tcl]
# benches/slew.tcl sources this file for its check, and would run its own
# main again if it were sourced back
if {![namespace exists ::slew]} {
    source [file join $sizing::root benches slew.tcl]
}

# ==============================================================================
# Inputs
# ==============================================================================

# Rows and corners of a limits file, through python3's tomllib and tcllib's json
proc sizing::limits {path} {
    package require json
    if {![file readable $path]} {
        error "sizing: cannot read $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path} text]} {
        error "sizing: $path is not TOML: [lindex [split $text \n] end]"
    }
    set data [json::json2dict $text]
    if {![dict exists $data corner] || ![dict exists $data spec]} {
        error "sizing: $path has no corners or no rows"
    }
    set rows [dict create]
    foreach row [dict get $data spec] {
        dict set rows [dict get $row name] $row
    }
    set corners [dict create]
    foreach corner [dict get $data corner] {
        dict set corners [dict get $corner name] $corner
    }
    return [dict create rows $rows corners $corners]
}

# The sizes file, which must give every size that the relations use
proc sizing::sizes {path} {
    if {![file readable $path]} {
        error "sizing: cannot read $path"
    }
    namespace eval ::sizes {}
    uplevel #0 [list source $path]
    set sizes [dict create]
    foreach name {vref divider cout pass pair load tail driver cm1 cm2 cd ca cvc psrr bias startup comparator cells} {
        if {![info exists ::sizes::$name]} {
            error "sizing: $path gives no $name"
        }
        dict set sizes $name [set ::sizes::$name]
    }
    foreach key {type l finger fingers penalty} {
        if {![dict exists $sizes pass $key]} {
            error "sizing: $path gives no pass $key"
        }
    }
    return $sizes
}

# An option of a cell in the sizes file's cells list
proc sizing::cell {cells name option} {
    foreach {primitive cell options} $cells {
        if {$cell eq $name} {
            if {![dict exists $options $option]} {
                error "sizing: cell $name gives no $option"
            }
            return [dict get $options $option]
        }
    }
    error "sizing: the sizes file draws no cell $name"
}

# ==============================================================================
# Relations
# ==============================================================================

# Feedback factor of the divider at the VFB tap
proc sizing::beta {divider} {
    dict with divider {}
    return [expr {double($bottom) / ($top + $droop + $bottom)}]
}

# Pass width that carries the current at a drain-source drop, from the drain
# current per um at that drop, less the layout's on-resistance penalty
proc sizing::pass_width {current per_um penalty} {
    return [expr {$current / $per_um * (1.0 + $penalty)}]
}

# Triode current at the dropout point against the table's. The table holds
# abs(VGS) at the corner's VIN, while at the dropout point the gate is at VSS
# and VIN is only VOUT plus the drop, so the current at each drop is scaled
# by the overdrive less half the drop, as the square law has it in triode.
proc sizing::drive_scale {vds drive} {
    dict with drive {}
    set lower [expr {$vout + $vds - $vth - $vds / 2.0}]
    set upper [expr {$supply - $vth - $vds / 2.0}]
    if {$upper <= 0} {
        error [format "sizing: the table's gate drive (%.3f V over a threshold of %.3f V) leaves no overdrive at a drop of %.3f V" \
            $supply $vth $vds]
    }
    return [expr {max(0.0, $lower / $upper)}]
}

# Dropout of a pass of width W: the least drop on the linear table at which
# W / (1 + penalty) um carries the current, with the table's current scaled
# to the gate drive at the dropout point when drive (vth, supply, vout) is
# given. Returns "" past the table's end.
proc sizing::dropout {width penalty current table {drive ""}} {
    set effective [expr {$width / (1.0 + $penalty)}]
    set previous ""
    foreach {vds per_um} $table {
        set scale [expr {$drive eq "" ? 1.0 : [drive_scale $vds $drive]}]
        set carried [expr {$per_um * $scale * $effective}]
        if {$carried >= $current} {
            if {$previous eq ""} {
                return $vds
            }
            lassign $previous lastvds lastcarried
            return [expr {$lastvds + ($vds - $lastvds) * ($current - $lastcarried) / ($carried - $lastcarried)}]
        }
        set previous [list $vds $carried]
    }
    return ""
}

# Gate drive of the pass at the 1 % point of the dropout row at a corner
proc sizing::drive {corner length} {
    set vth [dict get [devices::at_vgs pfet $length $corner 1.0] vth]
    return [dict create vth $vth supply [dict get $::devices::corners $corner vdd] vout [expr {0.99 * 1.2}]]
}

# Undershoot for an abrupt step, as the capacitor-less LDO paper gives it
# (section 1.1): the output capacitor alone carries the step until the loop
# answers and the gate has slewed
proc sizing::undershoot_step {step cout bandwidth cgate swing slew} {
    return [expr {$step / $cout * (1.0 / $bandwidth + $cgate * $swing / $slew)}]
}

# Unity-gain frequency of the loop in rad/s
proc sizing::ugb {beta gm1 cm1} {
    return [expr {$beta * $gm1 / $cm1}]
}

# Two-pole phase margin in degrees
proc sizing::pm_two_pole {ugb p2} {
    variable pi
    return [expr {90.0 - atan($ugb / $p2) * 180.0 / $pi}]
}

# Loop gain of the nested-Miller loop at omega, as a complex {re im}: the
# outer capacitor sets the integrator, and the driver's gm2 with the inner
# capacitor and the pass's gmL with the output capacitor set the pole pair
# (the opamp performance lecture, chapter 3, on three-stage amplifiers)
proc sizing::nested {omega beta gm1 gm2 gml cl cm1 cm2} {
    set are [expr {1.0 - $omega * $omega * $cl * $cm2 / ($gm2 * $gml)}]
    set aim [expr {$omega * $cm2 / $gm2}]
    set numerator [expr {$beta * $gm1 / $cm1}]
    # beta gm1 / (j omega cm1) / (are + j aim)
    set dre [expr {-$aim * $omega}]
    set dim [expr {$are * $omega}]
    set norm [expr {$dre * $dre + $dim * $dim}]
    return [list [expr {$numerator * $dre / $norm}] [expr {-$numerator * $dim / $norm}]]
}

# Phase margin and gain margin of the nested-Miller loop, from a sweep of
# omega on a fixed grid: the least margin over every 0 dB crossing, the
# least gain margin over every -180 degree crossing, and the first crossing
proc sizing::margins {beta gm1 gm2 gml cl cm1 cm2} {
    variable pi
    set pm ""
    set gm ""
    set crossing ""
    set previous ""
    for {set step 0} {$step <= 4000} {incr step} {
        set omega [expr {1e3 * pow(10.0, $step / 500.0)}]
        lassign [nested $omega $beta $gm1 $gm2 $gml $cl $cm1 $cm2] re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$phase > 0} {
            set phase [expr {$phase - 360.0}]
        }
        if {$previous ne ""} {
            lassign $previous lastomega lastmagnitude lastphase
            if {($lastmagnitude - 1.0) * ($magnitude - 1.0) <= 0 && $lastmagnitude != $magnitude} {
                set margin [expr {180.0 + $phase}]
                if {$pm eq "" || $margin < $pm} {
                    set pm $margin
                }
                if {$crossing eq ""} {
                    set crossing $omega
                }
            }
            if {($lastphase + 180.0) * ($phase + 180.0) <= 0 && $lastphase != $phase} {
                set margin [expr {-20.0 * log10($magnitude)}]
                if {$gm eq "" || $margin < $gm} {
                    set gm $margin
                }
            }
        }
        set previous [list $omega $magnitude $phase]
    }
    if {$pm eq ""} {
        error "sizing: the loop gain never crosses 0 dB between 1 krad/s and 10 Grad/s"
    }
    return [dict create pm $pm gm $gm crossing $crossing]
}

# Power-gain-bandwidth of the amplifier and driver: gm1 gm6 ro7 / (C1 + Cc)
# (the notes on optimising the PSRR, section 2)
proc sizing::pgb {gm1 gm6 ro7 c1 cc} {
    return [expr {$gm1 * $gm6 * $ro7 / ($c1 + $cc)}]
}

# Current drawn from VIN: the bias, the tail, Mp8 with Mp9 (mirror i6,
# which Mn7 returns to VSS), Mn7d's bias of 2 i5 (Mn7d and Mn5), the
# enhancer, the start-up pull-up and the divider
proc sizing::quiescent {bias tail i6 mirror i5 enhancer pullup divider} {
    return [expr {$bias + $tail + (1 + $mirror) * $i6 + 2.0 * $i5 + $enhancer + $pullup + $divider}]
}

# Static VOUT error in percent from the loop gain and the pair's offset
proc sizing::vout_error {loopgain offset vref} {
    return [expr {100.0 * (1.0 / $loopgain + abs($offset) / $vref)}]
}

# Pelgrom sigma of a pair's offset in V, for the kit's nfet and pfet
proc sizing::offset_sigma {type w l fingers} {
    if {$type eq "nfet"} {
        set a [expr {3.356e-3 * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    } elseif {$type eq "pfet"} {
        set a 5.856e-3
    } else {
        error "sizing: no matching constant for '$type'"
    }
    return [expr {sqrt(2.0) * $a / sqrt($w * $l * $fingers)}]
}

# The greatest and least of a figure over corners, with the corner of each
proc sizing::extremes {figures} {
    set high ""
    set low ""
    dict for {corner value} $figures {
        if {$high eq "" || $value > [lindex $high 1]} {
            set high [list $corner $value]
        }
        if {$low eq "" || $value < [lindex $low 1]} {
            set low [list $corner $value]
        }
    }
    if {$high eq ""} {
        error "sizing: no figures to compare"
    }
    return [list $low $high]
}

# ==============================================================================
# Supply rejection
# ==============================================================================

# Complex numbers as {re im}
proc sizing::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc sizing::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc sizing::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc sizing::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "sizing: division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc sizing::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Solves the complex system matrix x = rhs by elimination with partial
# pivoting; a singular matrix fails
proc sizing::csolve {matrix rhs} {
    set n [llength $rhs]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {[cabs [lindex $matrix $row $column]] > [cabs [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[cabs [lindex $matrix $pivot $column]] == 0} {
            error "sizing: the small-signal network is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [cdiv [lindex $matrix $row $column] [lindex $matrix $column $column]]
            for {set k $column} {$k < $n} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $column $k]]]
            }
            lset rhs $row [csub [lindex $rhs $row] [cmul $factor [lindex $rhs $column]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [csub $sum [cmul [lindex $matrix $row $k] [lindex $x $k]]]
        }
        lset x $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $x
}

# Current that the enhancer injects into X per volt of ripple: gm_E above the
# corner gm_D / Cve of its gate, where Cve holds VE while VIN moves
proc sizing::injection {omega gme gmd cve} {
    return [cdiv [list 0.0 [expr {$gme * $omega}]] [list [expr {$gmd / $cve}] $omega]]
}

# The small-signal network as real matrices G and C with the nodes A, P8,
# N7, PGATE, X, VOUT and VC: the amplifier output, the diodes of the driver's
# mirrors, the pass gate, the cascode's source and gate, and the output. VIN's
# ripple drives the currents sourceg + j omega sourcec, and the enhancer's
# injection into X comes on top. PB lags VIN by the fraction track, which
# moves the currents of the pfets on it: the bias of N7 and the feed of VC.
# The amplifier's own supply coupling and the junctions are left out.
proc sizing::matrices {network} {
    dict with network {}
    set size 7
    set g [lrepeat $size [lrepeat $size 0.0]]
    set c [lrepeat $size [lrepeat $size 0.0]]
    set sourceg [lrepeat $size 0.0]
    set sourcec [lrepeat $size 0.0]
    lassign {0 1 2 3 4 5 6} a p8 n7 pg x o vc

    # A: the pair's current beta gm1 VOUT into go1, CA and Cm1
    lset g $a $a $go1
    lset c $a $a [expr {$ca + $cm1}]
    lset g $a $o [expr {-$gm1 * $beta}]
    lset c $a $o [expr {-$cm1}]

    # P8: the diode Mp8 from VIN against Mn6, Cp8 to VIN
    lset g $p8 $p8 $gm8
    lset c $p8 $p8 $cp8
    lset g $p8 $a $gm6
    lset sourceg $p8 $gm8
    lset sourcec $p8 $cp8

    # N7: the diode Mn7d against Mn5 and its bias pfet, Cn7 to VSS
    lset g $n7 $n7 $gm7d
    lset c $n7 $n7 $cn7
    lset g $n7 $a $gm5
    lset sourceg $n7 [expr {$gmbias * $track}]

    # PGATE: Mp9 and the pass gate's Cup from VIN, Cgd to VOUT, Cg0 to VSS,
    # and the cascode
    lset g $pg $pg [expr {$g9 + $gdsc}]
    lset c $pg $pg [expr {$cup + $cgd + $cg0}]
    lset g $pg $x [expr {-$gdsc - $gmc}]
    lset g $pg $vc $gmc
    lset c $pg $o [expr {-$cgd}]
    lset g $pg $p8 [expr {$mirror * $gm8}]
    lset sourceg $pg [expr {$g9 + $mirror * $gm8}]
    lset sourcec $pg $cup

    # X: the cascode, the sink Mn7, Cx and Cm2
    lset g $x $pg [expr {-$gdsc}]
    lset g $x $x [expr {$gdsc + $gmc + $g7}]
    lset c $x $x [expr {$cx + $cm2}]
    lset g $x $vc [expr {-$gmc}]
    lset c $x $o [expr {-$cm2}]
    lset g $x $n7 [expr {$pull * $gm7d}]

    # VOUT: the pass device, the load and divider, Cout, Cm1, Cgd and Cm2
    lset g $o $pg $gmp
    lset c $o $pg [expr {-$cgd}]
    lset c $o $x [expr {-$cm2}]
    lset c $o $a [expr {-$cm1}]
    lset g $o $o [expr {$gload + $gdsp}]
    lset c $o $o [expr {$cout + $cm1 + $cgd + $cm2}]
    lset sourceg $o [expr {$gmp + $gdsp}]

    # VC: its diode and Cvc against the feed
    lset g $vc $vc $gmvc
    lset c $vc $vc $cvc
    lset sourceg $vc [expr {$gmfeed * $track}]
    return [dict create g $g c $c sourceg $sourceg sourcec $sourcec x $x output $o]
}

# Closed-loop supply-to-output gain at omega as a complex {re im}
proc sizing::supply_gain {omega network} {
    set matrices [matrices $network]
    dict with matrices {}
    set rows {}
    foreach grow $g crow $c {
        lappend rows [lmap gvalue $grow cvalue $crow {list $gvalue [expr {$omega * $cvalue}]}]
    }
    set rhs [lmap gvalue $sourceg cvalue $sourcec {list $gvalue [expr {$omega * $cvalue}]}]
    lset rhs $x [cadd [lindex $rhs $x] [dict get $network inject]]
    return [lindex [csolve $rows $rhs] $output]
}

# VOUT's deepest dip, {V s}, when a load of step A ramps up over edge s into
# VOUT and then holds, by backward Euler on the network in steps steps an
# edge, over three edges, with the supply quiet
proc sizing::ramp_dip {network step edge steps} {
    set matrices [matrices $network]
    dict with matrices {}
    set h [expr {double($edge) / $steps}]
    set size [llength $g]

    # The inverse of C / h + G, column by column
    set rows {}
    foreach grow $g crow $c {
        lappend rows [lmap gvalue $grow cvalue $crow {list [expr {$cvalue / $h + $gvalue}] 0.0}]
    }
    set inverse [lrepeat $size [lrepeat $size 0.0]]
    for {set column 0} {$column < $size} {incr column} {
        set unit [lrepeat $size {0.0 0.0}]
        lset unit $column {1.0 0.0}
        set solution [csolve $rows $unit]
        for {set row 0} {$row < $size} {incr row} {
            lset inverse $row $column [lindex $solution $row 0]
        }
    }

    set state [lrepeat $size 0.0]
    set dip [list 0.0 0.0]
    for {set index 1} {$index <= 3 * $steps} {incr index} {
        set drive [lmap crow $c {
            set sum 0.0
            foreach cvalue $crow value $state {
                set sum [expr {$sum + $cvalue * $value / $h}]
            }
            set sum
        }]
        lset drive $output [expr {[lindex $drive $output] - $step * min(1.0, $index / double($steps))}]
        set state [lmap irow $inverse {
            set sum 0.0
            foreach ivalue $irow value $drive {
                set sum [expr {$sum + $ivalue * $value}]
            }
            set sum
        }]
        if {[lindex $state $output] < -[lindex $dip 0]} {
            set dip [list [expr {-[lindex $state $output]}] [expr {$index * $h}]]
        }
    }
    return $dip
}

# Fraction of VIN's ripple by which the bias line PB falls short, from the
# beta multiplier's small-signal circuit: the pfet mirror (diode on PB, copy
# into the nfet diode NB) and the wide nfet on NB over the resistor. The
# nodes are PB, NB and the wide nfet's source RS.
proc sizing::bias_tracking {diode copy wide resistor} {
    lassign $diode gmp gdsp
    lassign $copy gmn gdsn
    lassign $wide gmw gdsw
    set rows [list \
        [list [list [expr {$gmp + $gdsp + $gdsw}] 0.0] [list $gmw 0.0] [list [expr {-$gmw - $gdsw}] 0.0]] \
        [list [list $gmp 0.0] [list [expr {$gdsp + $gmn + $gdsn}] 0.0] {0.0 0.0}] \
        [list [list [expr {-$gdsw}] 0.0] [list [expr {-$gmw}] 0.0] [list [expr {$gmw + $gdsw + 1.0 / $resistor}] 0.0]]]
    set rhs [list [list [expr {$gmp + $gdsp}] 0.0] [list [expr {$gmp + $gdsp}] 0.0] {0.0 0.0}]
    set pb [lindex [csolve $rows $rhs] 0 0]
    return [expr {1.0 - $pb}]
}

# PSRR in dB at omega, with the enhancer's transconductance scaled by share
proc sizing::psrr_db {omega network share} {
    dict with network {}
    dict set network inject [injection $omega [expr {$gme * $share}] $gmd $cve]
    return [expr {20.0 * log10([cabs [supply_gain $omega $network]])}]
}

# ==============================================================================
# Devices
# ==============================================================================

# Saturation point of a device where its current per um is the given one,
# interpolated in |VGS| on the table
proc sizing::at_density {type length corner density} {
    set table [dict get $::devices::saturation $type $length $corner]
    set vgs [dict get $table vgs]
    set currents [dict get $table id_per_w]
    for {set index 1} {$index < [llength $vgs]} {incr index} {
        set low [lindex $currents [expr {$index - 1}]]
        set high [lindex $currents $index]
        if {$low <= $density && $density <= $high} {
            set fraction [expr {($density - $low) / ($high - $low)}]
            set v [expr {[lindex $vgs [expr {$index - 1}]] + $fraction * ([lindex $vgs $index] - [lindex $vgs [expr {$index - 1}]])}]
            return [devices::at_vgs $type $length $corner $v]
        }
    }
    error "sizing: $type L = $length at $corner carries no [format %.3g $density] A/um between |VGS| of [lindex $vgs 0] and [lindex $vgs end] V"
}

# Current of a constant-gm bias at a corner: the bias nfet's gm equals
# 1 / R, with its width fixed at tt and R moved by the corner. Bisection on
# the current, a fixed number of steps.
proc sizing::bias_current {bias corner scale} {
    set type [dict get $bias type]
    set length [dict get $bias l]
    set nominal [devices::at $type $length tt [dict get $bias gm_id]]
    set width [expr {[dict get $bias current] / [dict get $nominal id_per_w]}]
    set target [expr {[dict get $bias gm_id] * [dict get $bias current] / $scale}]
    set low [expr {[dict get $bias current] / 20.0}]
    set high [expr {[dict get $bias current] * 20.0}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set point [at_density $type $length $corner [expr {$middle / $width}]]
        set gm [expr {[dict get $point gm_id] * $middle}]
        if {$gm < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Refuses a device narrower than the kit allows
proc sizing::least {name width} {
    variable least_width
    if {$width < $least_width} {
        error [format "sizing: %s comes out %.3f um wide, below the kit's least %.2f um" $name $width $least_width]
    }
    return $width
}

# Width of a device for a current at a gm/ID
proc sizing::width {type length corner gm_id current} {
    return [expr {$current / [dict get [devices::at $type $length $corner $gm_id] id_per_w]}]
}

# The pass device's linear table at a corner as pairs of |VDS| and ID/W
proc sizing::linear_table {corner} {
    if {![dict exists $::devices::linear $corner]} {
        error "sizing: no linear table at corner $corner"
    }
    set linear [dict get $::devices::linear $corner]
    set table {}
    foreach vds [dict get $linear vds] per_um [dict get $linear id_per_w] {
        lappend table $vds $per_um
    }
    return $table
}

# Current of the start-up pull-up, a pfet with its gate on VSS at the lowest
# VIN. Beyond the tables' longest length the current of the longest table
# is scaled by the ratio of the lengths.
proc sizing::pullup {width length longest corner} {
    variable vin_low
    if {$length <= $longest} {
        return [expr {[dict get [devices::at_vgs pfet $length $corner $vin_low] id_per_w] * $width}]
    }
    set point [devices::at_vgs pfet $longest $corner $vin_low]
    return [expr {[dict get $point id_per_w] * $width * $longest / double($length)}]
}

# ==============================================================================
# The sizing
# ==============================================================================

# Pass device: the width for 300 mV at 10 mA at ss_cold, the dropout there
# at W and W/2, and the dropout at tt
proc sizing::pass_figures {pass} {
    variable heavy
    set length [dict get $pass l]
    set width [expr {[dict get $pass finger] * [dict get $pass fingers]}]
    set penalty [dict get $pass penalty]
    set table [linear_table ss_cold]
    set figures [dict create pass_w $width]
    set cold [drive ss_cold $length]
    dict set figures pass_w300 [pass_width $heavy [expr {[devices::linear ss_cold 0.3] * [drive_scale 0.3 $cold]}] $penalty]
    dict set figures dropout [dropout $width $penalty $heavy $table $cold]
    dict set figures dropout_half [dropout [expr {$width / 2.0}] $penalty $heavy $table $cold]

    # The schematic has no wiring, so the dropout compared with it at tt
    # takes no penalty
    dict set figures dropout_tt [dropout $width 0.0 $heavy [linear_table tt] [drive tt $length]]
    return $figures
}

# The sizes at a corner. Every standing current is a mirror of the bias, so
# it moves with the bias by the same scale.
proc sizing::scaled {sizes scale} {
    foreach {device current} {bias current pair current tail current driver i6 driver i5 psrr current} {
        dict set sizes $device $current [expr {[dict get $sizes $device $current] * $scale}]
    }
    return $sizes
}

# Pair, load and driver at a corner. Returns the corner's figures, the
# widths (at tt only, where they are checked against the kit's least), and
# the small-signal values that the later stages use.
proc sizing::amplifier_figures {sizes corner vin} {
    dict with sizes {}
    set pairpoint [devices::at [dict get $pair type] [dict get $pair l] $corner [dict get $pair gm_id]]
    set gm1 [expr {[dict get $pair gm_id] * [dict get $pair current]}]
    set loadpoint [devices::at [dict get $load type] [dict get $load l] $corner [dict get $load gm_id]]

    # Headroom of the pfet pair's tail at VREF, and the pair's own drop
    # to the nfet load's diode
    set figures [dict create \
        tail_headroom [expr {$vin - $vref - [dict get $pairpoint vgs]}] \
        pair_vsd      [expr {$vref + [dict get $pairpoint vgs] - [dict get $loadpoint vgs]}]]
    set ro1 [expr {1.0 / ([dict get $pairpoint gds_id] * [dict get $pair current] + [dict get $loadpoint gds_id] * [dict get $pair current])}]

    # Driver and the mirror into PGATE
    set driverpoint [devices::at nfet [dict get $driver l] $corner [dict get $driver gm_id]]
    set gm6 [expr {[dict get $driver gm_id] * [dict get $driver i6]}]
    set gm5 [expr {[dict get $driver gm_id] * [dict get $driver i5]}]
    set gm2 [expr {[dict get $driver mirror] * $gm6 + [dict get $driver pull] * $gm5}]
    set standing [expr {[dict get $driver mirror] * [dict get $driver i6]}]
    set pgpoint [devices::at pfet [dict get $driver l] $corner [dict get $driver gm_id]]
    set gds9 [expr {[dict get $pgpoint gds_id] * $standing}]
    set gds7 [expr {[dict get $driverpoint gds_id] * $standing}]
    set ro7 [expr {1.0 / ($gds9 + $gds7)}]
    dict set figures gm1 $gm1
    dict set figures gm2 $gm2
    dict set figures ro1 $ro1
    dict set figures ro7 $ro7

    # Widths
    set w6 [expr {[dict get $driver i6] / [dict get $driverpoint id_per_w]}]
    set w5 [expr {[dict get $driver i5] / [dict get $driverpoint id_per_w]}]
    set widths {}
    if {$corner eq "tt"} {
        set pairw [expr {[dict get $pair current] / [dict get $pairpoint id_per_w]}]
        set loadw [expr {[dict get $pair current] / [dict get $loadpoint id_per_w]}]
        foreach {name value} [list Mn6 $w6 Mn5 $w5 "the pair" $pairw "the load" $loadw] {
            least $name $value
        }
        set widths [dict create Mn6 $w6 Mn5 $w5 pair $pairw load $loadw]
    }

    # Driver's input capacitance and the PGB
    set c1 [expr {[dict get $driverpoint cgg_per_w] * ($w6 + $w5)}]
    dict set figures c1 $c1
    dict set figures pgb [pgb $gm1 $gm6 $ro7 $c1 $cm1]

    # The mirrors' diodes: Mp8 carries i6 and Mn7d what Mn5 leaves of 2 i5,
    # each at the driver's gm/ID, with the gates of the diode and its copy
    set w8 [expr {[dict get $driver i6] / [dict get $pgpoint id_per_w]}]
    set mirrors [dict create gm6 $gm6 gm5 $gm5 \
        gm8  [expr {[dict get $driver gm_id] * [dict get $driver i6]}] \
        cp8  [expr {[dict get $pgpoint cgg_per_w] * $w8 * (1 + [dict get $driver mirror])}] \
        gm7d $gm5 \
        cn7  [expr {[dict get $driverpoint cgg_per_w] * $w5 * (1 + [dict get $driver pull])}]]
    return [dict create figures $figures widths $widths mirrors $mirrors \
        gm1 $gm1 gm2 $gm2 ro1 $ro1 ro7 $ro7 gds9 $gds9 gds7 $gds7 standing $standing]
}

# The pass device at a load current, and the output node's conductance:
# the pass device's own, the load's at 1.2 V and the divider's
proc sizing::pass_point {sizes corner current} {
    dict with sizes {}
    set width [expr {[dict get $pass finger] * [dict get $pass fingers]}]
    set point [at_density pfet [dict get $pass l] $corner [expr {$current * (1.0 + [dict get $pass penalty]) / $width}]]
    set gdsp [expr {[dict get $point gds_id] * $current}]
    return [dict create \
        gml   [expr {[dict get $point gm_id] * $current}] \
        gdsp  $gdsp \
        cgate [expr {[dict get $point cgg_per_w] * $width}] \
        vgs   [dict get $point vgs] \
        gout  [expr {$gdsp + $current / 1.2 + 1.0 / ([dict get $divider top] + [dict get $divider droop] + [dict get $divider bottom])}]]
}

# Margins and DC loop gain at a load
proc sizing::loop_figures {sizes beta amplifier point} {
    dict with sizes {}
    set gm1 [dict get $amplifier gm1]
    set gm2 [dict get $amplifier gm2]
    set gml [dict get $point gml]
    set margins [margins $beta $gm1 $gm2 $gml $cout $cm1 $cm2]
    set quarter [margins $beta $gm1 $gm2 $gml $cout [expr {$cm1 / 4.0}] $cm2]
    set u [ugb $beta $gm1 $cm1]
    set figures [dict create \
        rhp_zero    [expr {$gml / $cm2}] \
        gml         $gml \
        cgate       [dict get $point cgate] \
        vgs         [dict get $point vgs] \
        ugb         $u \
        pm_two_pole [pm_two_pole $u [expr {$gml / $cout}]] \
        pm          [dict get $margins pm] \
        gm          [dict get $margins gm] \
        crossing    [dict get $margins crossing] \
        pm_quarter  [dict get $quarter pm]]

    # Loop gain at DC: amplifier, driver into PGATE, pass into the load
    dict set figures loopgain [expr {$beta * $gm1 * [dict get $amplifier ro1] * $gm2 * [dict get $amplifier ro7] * $gml / [dict get $point gout]}]
    return $figures
}

# The supply's small-signal network at a corner and load. In saturation the
# pass gate's intrinsic capacitance goes to VIN, with one overlap to each
# side. The cascode carries the standing current, and its Cgs of two thirds
# of its gate is X's capacitance.
proc sizing::network {sizes beta amplifier point corner} {
    variable overlap
    dict with sizes {}
    set passw [expr {[dict get $pass finger] * [dict get $pass fingers]}]
    set cov [expr {[dict get $overlap [dict get $pass type]] * $passw}]
    set cascw [expr {[cell $cells ldo_casc -w] * [cell $cells ldo_casc -nf]}]
    set cascl [cell $cells ldo_casc -l]
    set standing [dict get $amplifier standing]
    set cascode [at_density nfet $cascl $corner [expr {$standing / $cascw}]]

    # Enhancer E and its diode D, with the widths that the cell draws
    set fingers [cell $cells ldo_enhancer -fingers]
    set unit [cell $cells ldo_enhancer -w]
    set ew [expr {$unit * [llength [lsearch -all -exact $fingers E]]}]
    set dw [expr {$unit * [llength [lsearch -all -exact $fingers D]]}]
    set ie [dict get $psrr current]
    set id [expr {$ie / [dict get $psrr ratio]}]
    set epoint [at_density [dict get $psrr type] [dict get $psrr l] $corner [expr {$ie / $ew}]]
    set dpoint [at_density [dict get $psrr type] [dict get $psrr l] $corner [expr {$id / $dw}]]

    # Beta multiplier at the corner's bias current, and the pfets on PB
    # that carry its ripple into the driver: the bias of N7 and the feed of
    # VC. The VC diode, longer than the tables, is read at L = 2 um with its
    # width scaled by 2 / L.
    set ibias [dict get $bias current]
    set pw [expr {[cell $cells ldo_bias_p -w] * [cell $cells ldo_bias_p -nf]}]
    set pl [cell $cells ldo_bias_p -l]
    set n1w [expr {[cell $cells ldo_bias_n1 -w] * [cell $cells ldo_bias_n1 -nf]}]
    set n2w [expr {[cell $cells ldo_bias_n2 -w] * [cell $cells ldo_bias_n2 -nf]}]
    set nl [cell $cells ldo_bias_n1 -l]
    set small {}
    foreach {type length width} [list pfet $pl $pw nfet $nl $n1w nfet $nl $n2w] {
        set at [at_density $type $length $corner [expr {$ibias / $width}]]
        lappend small [list [expr {[dict get $at gm_id] * $ibias}] [expr {[dict get $at gds_id] * $ibias}]]
    }
    set track [bias_tracking {*}$small [dict get $bias resistor]]
    set ifeed [expr {$ibias * [cell $cells ldo_casc_feed -w] * [cell $cells ldo_casc_feed -nf] / $pw}]
    set feed [at_density pfet [cell $cells ldo_casc_feed -l] $corner [expr {$ifeed / ([cell $cells ldo_casc_feed -w] * [cell $cells ldo_casc_feed -nf])}]]
    set vcw [expr {[cell $cells ldo_casc_diode -w] * [cell $cells ldo_casc_diode -nf] * 2.0 / [cell $cells ldo_casc_diode -l]}]
    set vcpoint [at_density nfet 2 $corner [expr {$ifeed / $vcw}]]
    set ibiasp [expr {2.0 * [dict get $driver i5]}]
    set biasw [expr {[cell $cells ldo_drive_bias -w] * [cell $cells ldo_drive_bias -nf]}]
    set biaspoint [at_density pfet [cell $cells ldo_drive_bias -l] $corner [expr {$ibiasp / $biasw}]]

    set cgate [dict get $point cgate]
    return [dict merge [dict get $amplifier mirrors] [dict create \
        track $track gmbias [expr {[dict get $biaspoint gm_id] * $ibiasp}] \
        gmfeed [expr {[dict get $feed gm_id] * $ifeed}] gmvc [expr {[dict get $vcpoint gm_id] * $ifeed}] cvc $cvc \
        beta $beta gm1 [dict get $amplifier gm1] go1 [expr {1.0 / [dict get $amplifier ro1]}] \
        ca [expr {$ca + [dict get $amplifier figures c1]}] cm1 $cm1 cm2 $cm2 cout $cout \
        mirror [dict get $driver mirror] pull [dict get $driver pull] \
        g9 [dict get $amplifier gds9] g7 [dict get $amplifier gds7] \
        gmc [expr {[dict get $cascode gm_id] * $standing}] \
        gdsc [expr {[dict get $cascode gds_id] * $standing}] \
        cx [expr {2.0 / 3.0 * [dict get $cascode cgg_per_w] * $cascw}] \
        cup [expr {$cgate + $cov + $cd}] cgd $cov cg0 0.0 \
        gmp [dict get $point gml] gdsp [dict get $point gdsp] \
        gload [expr {[dict get $point gout] - [dict get $point gdsp]}] \
        gme [expr {[dict get $epoint gm_id] * $ie}] gmd [expr {[dict get $dpoint gm_id] * $id}] \
        cve [dict get $psrr cve] inject {0.0 0.0}]]
}

# Supply rejection at 1 MHz and a load: with the enhancer, without it, with
# a quarter of it (the psrr_zero fault), and with 0.1 pF from PGATE to VSS
proc sizing::psrr_figures {sizes beta amplifier point corner} {
    variable pi
    set omega [expr {2.0 * $pi * 1e6}]
    set network [network $sizes $beta $amplifier $point $corner]
    set loaded [dict replace $network cg0 0.1e-12]
    return [dict create \
        psrr_db         [psrr_db $omega $network 1.0] \
        psrr_plain_db   [psrr_db $omega $network 0.0] \
        psrr_quarter_db [psrr_db $omega $network 0.25] \
        psrr_cg0_db     [psrr_db $omega $loaded 1.0] \
        psrr_track      [dict get $network track] \
        psrr_gme        [dict get $network gme] \
        psrr_corner     [expr {[dict get $network gmd] / [dict get $network cve] / (2.0 * $pi)}]]
}

# Undershoot at a corner: the paper's bound for an abrupt step, with the
# gate's swing between the loads, and for each edge the dip of the
# small-signal network at 0.1 mA under the load's ramp, its closed-loop
# output impedance with the feed-forward of Cm1 and Cm2
proc sizing::transient_figures {sizes figures network} {
    variable light
    variable heavy
    variable edges
    dict with sizes {}
    set swing [expr {abs([dict get $figures heavy vgs] - [dict get $figures light vgs])}]

    # An undershoot needs PGATE to fall: Mn7 sinks at most pull times the
    # whole bias of Mn7d, and the gate node holds Cd and Cm2 as well
    set slew [expr {[dict get $driver pull] * 2.0 * [dict get $driver i5]}]
    set bandwidth [dict get $figures light ugb]
    set cgate [expr {[dict get $figures heavy cgate] + $cd + $cm2}]
    set step [expr {$heavy - $light}]
    set undershoot [dict create slew $slew swing $swing cpar $cgate bandwidth $bandwidth \
        step $step cout $cout \
        undershoot_loop [expr {$step / $cout / $bandwidth}] \
        undershoot_half [undershoot_step $step $cout $bandwidth $cgate $swing [expr {$slew / 2.0}]] \
        undershoot_step [undershoot_step $step $cout $bandwidth $cgate $swing $slew] \
        undershoot_double [undershoot_step $step $cout $bandwidth $cgate $swing [expr {2.0 * $slew}]]]
    foreach edge $edges {
        lassign [ramp_dip $network $step $edge 1000] dip at
        dict set undershoot undershoot_ramp $edge $dip
        dict set undershoot undershoot_at $edge $at
    }
    return $undershoot
}

# The abrupt-step relation at a corner against the step-edge run of the
# slew bench: the relation at the design's Isr and dVg, and at the run's peak
# sink current and PGATE swing, each over the run's undershoot
proc sizing::step_comparison {figures measured} {
    variable step_edge
    variable step_bound
    if {![dict exists $measured $step_edge]} {
        error "sizing: the slew record holds no run at the [format %g $step_edge] s edge"
    }
    set run [dict get $measured $step_edge]
    set undershoot [expr {[dict get $run undershoot_mv] / 1e3}]
    if {$undershoot <= 0.0} {
        error "sizing: the step-edge run's undershoot is [dict get $run undershoot_mv] mV"
    }
    set relation [dict get $figures undershoot_step]
    set relation_measured [undershoot_step [dict get $figures step] [dict get $figures cout] \
        [dict get $figures bandwidth] [dict get $figures cpar] [dict get $run swing_v] [expr {[dict get $run sink_ua] / 1e6}]]
    set ratio [expr {$relation / $undershoot}]
    lassign $step_bound low high
    return [dict create relation $relation relation_measured $relation_measured undershoot $undershoot \
        ratio $ratio ratio_measured [expr {$relation_measured / $undershoot}] \
        bound $step_bound inside [expr {$ratio >= $low && $ratio <= $high}]]
}

# Quiescent current at 0.1 mA, and the start-up device's current with the
# bias dead. The enhancer's branch carries E's current and its diode's.
proc sizing::current_figures {sizes corner longest standing} {
    dict with sizes {}
    set enhancer [expr {[dict get $psrr current] * (1.0 + 1.0 / [dict get $psrr ratio])}]
    set pullup [pullup [cell $cells ldo_start_pull -w] [cell $cells ldo_start_pull -l] $longest $corner]
    set divided [expr {1.2 / ([dict get $divider top] + [dict get $divider droop] + [dict get $divider bottom])}]
    set iq [quiescent [expr {[dict get $bias branches] * [dict get $bias current]}] [dict get $tail current] \
        [dict get $driver i6] [dict get $driver mirror] [dict get $driver i5] $enhancer $pullup $divided]
    set start [devices::at_vgs [dict get $startup type] [dict get $startup l] $corner [dict get $startup vgs]]
    return [dict create iq $iq standing $standing enhancer $enhancer pullup $pullup \
        startup [expr {[dict get $start id_per_w] * [dict get $startup w]}]]
}

# Static VOUT error from the least loop gain and three sigma of the pair,
# and the droop tap above the feedback tap against that error and the
# comparator's three-sigma offset, both at the tap
proc sizing::accuracy_figures {sizes figures corners} {
    dict with sizes {}
    set pairw [expr {[dict get $pair current] / [dict get [devices::at [dict get $pair type] [dict get $pair l] tt [dict get $pair gm_id]] id_per_w]}]
    set sigma [offset_sigma [dict get $pair type] $pairw [dict get $pair l] 1]
    set gains {}
    foreach corner $corners {
        foreach name {light heavy} {
            lappend gains $corner.$name [dict get $figures corner $corner $name loopgain]
        }
    }
    lassign [extremes $gains] least
    set error [vout_error [lindex $least 1] [expr {3.0 * $sigma}] $vref]
    set accuracy [dict create pair_w $pairw offset_sigma $sigma vout_error $error vout_error_point [lindex $least 0]]

    # Droop tap
    set comparator_sigma [offset_sigma [dict get $comparator type] [dict get $comparator w] [dict get $comparator l] [dict get $comparator fingers]]
    dict set accuracy droop_gap [expr {$vref * [dict get $divider droop] / [dict get $divider bottom]}]
    dict set accuracy droop_need [expr {$error / 100.0 * $vref + 3.0 * $comparator_sigma}]
    return $accuracy
}

proc sizing::compute {sizes limits} {
    variable light
    variable heavy
    variable resistance
    set corners [dict keys [dict get $limits corners]]
    set bias [dict get $sizes bias]
    set cells [dict get $sizes cells]
    set b [beta [dict get $sizes divider]]
    set figures [dict merge [dict create beta $b] [pass_figures [dict get $sizes pass]]]

    # Lengths that the tables lack: the cells' against the longest table
    set longest [tcl::mathfunc::max {*}[dict keys [dict get $::devices::saturation nfet]]]
    dict set figures longest $longest
    dict set figures cell_lengths [dict create load [cell $cells ldo_load -l] \
        driver [cell $cells ldo_drive_n -l] pullup [cell $cells ldo_start_pull -l]]

    # Small-signal, transient and current figures at each corner and load
    foreach corner $corners {
        if {![dict exists $resistance $corner]} {
            error "sizing: no resistor figure for corner $corner"
        }
        set scale [expr {[bias_current $bias $corner [dict get $resistance $corner]] / [dict get $bias current]}]
        set scaled [scaled $sizes $scale]
        set amplifier [amplifier_figures $scaled $corner [dict get $limits corners $corner vdd]]
        set results [dict merge [dict create bias_scale $scale] [dict get $amplifier figures]]
        foreach current [list $light $heavy] name {light heavy} {
            set point [pass_point $scaled $corner $current]
            dict set results $name [loop_figures $scaled $b $amplifier $point]
            dict set networks $name [network $scaled $b $amplifier $point $corner]
        }
        dict set results heavy [dict merge [dict get $results heavy] \
            [psrr_figures $scaled $b $amplifier $point $corner]]
        set results [dict merge $results [transient_figures $scaled $results [dict get $networks light]]]
        set results [dict merge $results [current_figures $scaled $corner $longest [dict get $amplifier standing]]]
        dict set figures corner $corner $results
        if {$corner eq "tt"} {
            dict set figures widths [dict get $amplifier widths]
        }
    }

    # Output accuracy and droop tap
    return [dict merge $figures [accuracy_figures $sizes $figures $corners]]
}

# The figures at tt that are compared with the schematic, in sign-off's
# units: PM (deg) and UGF (Hz) at 0.1 mA, dropout (mV), iq at 0.1 mA (uA)
# the PSRR at 1 MHz and 10 mA (dB) and the undershoot for the 1 us edge (mV)
proc sizing::at_tt {figures} {
    variable pi
    if {![dict exists $figures corner tt]} {
        error "sizing: the figures hold no corner tt"
    }
    set dropout [dict get $figures dropout_tt]
    if {$dropout eq ""} {
        error "sizing: the dropout at tt lies beyond the linear table"
    }
    set light [dict get $figures corner tt light]
    return [dict create \
        pm      [dict get $light pm] \
        ugf     [expr {[dict get $light ugb] / (2.0 * $pi)}] \
        dropout [expr {$dropout * 1000.0}] \
        iq      [expr {[dict get $figures corner tt iq] * 1e6}] \
        psrr    [dict get $figures corner tt heavy psrr_db] \
        undershoot [expr {[dict get $figures corner tt undershoot_ramp 1e-6] * 1e3}]]
}

# ==============================================================================
# Report
# ==============================================================================

# A table in the datasheet's style from a header and rows of cells
proc sizing::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    lappend lines [string trimright [format $format {*}$header]] $rule
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule ""
    return $lines
}

# Limit of a row of the specification
proc sizing::bound {limits row key} {
    if {![dict exists $limits rows $row $key]} {
        error "sizing: the specification's row $row has no $key"
    }
    return [dict get $limits rows $row $key]
}

# Limits of the binding rows
proc sizing::bounds {limits} {
    return [dict create \
        pm         [bound $limits pm min] \
        dropout    [bound $limits dropout max] \
        undershoot [bound $limits undershoot max] \
        psrr       [bound $limits psrr max] \
        vout       [bound $limits vout max] \
        iq         [bound $limits iq max]]
}

# Section 1, the design
proc sizing::report_design {figures sizes} {
    set lines [list "1. Design" "=========" "" \
        "The LDO regulates VOUT to 1.2 V from VIN of 1.6 to 1.95 V with a pfet_01v8 pass device" \
        "and [format %.1f [expr {[dict get $sizes cout] * 1e12}]] pF of MiM at the output. A pfet pair compares VFB with VREF" \
        "([dict get $sizes vref] V) into an nfet mirror. The amplifier output drives two paths into the pass gate: Mn6" \
        "into a mirror of 1:[dict get $sizes driver mirror] (path 2), and Mn5, which steals the bias of the mirror" \
        "that pulls PGATE down (path 1), as the capacitor-less LDO paper has them (section 1.1). The" \
        "bias mirror of path 1 sets the driver's standing currents, and path 1 sinks through an nfet" \
        "cascode whose gate is a long diode fed from PB, decoupled by Cvc." \
        "Every other standing current is a mirror of a beta multiplier (a 1:4 nfet pair under a 1:1" \
        "pfet mirror, with [format %.1f [expr {[dict get $sizes bias resistor] / 1e3}]] kohm of xhigh_po) at [format %.1f [expr {[dict get $sizes bias current] * 1e6}]] uA a side. Its start-up nfet is" \
        "turned on by a weak pfet pull-up and turned off by a sense nfet once NB rises." ""]
    dict with sizes divider {}
    lappend lines \
        "The loop is compensated by nested Miller capacitors. Cm1 ([format %.2f [expr {[dict get $sizes cm1] * 1e12}]] pF) runs from VOUT to" \
        "the amplifier output, Cm2 ([format %.2f [expr {[dict get $sizes cm2] * 1e12}]] pF) from VOUT into the source of the nfet cascode through which" \
        "Mn7 sinks from PGATE, Cd ([format %.2f [expr {[dict get $sizes cd] * 1e12}]] pF) from PGATE to VIN, and Ca ([format %.2f [expr {[dict get $sizes ca] * 1e12}]] pF) from the amplifier" \
        "output to VSS. The PSRR-enhancing pfet E carries [format %.2f [expr {[dict get $sizes psrr current] * 1e6}]] uA from VIN into the cascode's" \
        "source, mirrored 1:[dict get $sizes psrr ratio] from a diode on an nfet sink, with their gate held by Cve" \
        "([format %.2f [expr {[dict get $sizes psrr cve] * 1e12}]] pF). The divider is [expr {round(($top + $droop + $bottom) / $droop)}] equal xhigh_po segments" \
        "of [format %.1f [expr {$droop / 1e3}]] kohm, [expr {round($top / $droop)}] above VDROOP, one between VDROOP and VFB and [expr {round($bottom / $droop)}] below VFB, for a" \
        "feedback factor of [format %.3f [dict get $figures beta]]." ""
    return $lines
}

# Section 1, the predicted worst figure of each binding row
proc sizing::report_binding {figures corners bounds} {
    variable edges
    variable aims
    set pmlimit [dict get $bounds pm]
    set dropoutlimit [dict get $bounds dropout]
    set undershootlimit [dict get $bounds undershoot]
    set psrrlimit [dict get $bounds psrr]
    set voutlimit [dict get $bounds vout]
    set iqlimit [dict get $bounds iq]
    foreach corner $corners {
        foreach name {light heavy} {
            lappend pms $corner.$name [dict get $figures corner $corner $name pm]
            set g [dict get $figures corner $corner $name gm]
            if {$g ne ""} {
                lappend gms $corner.$name $g
            }
        }
        lappend unders $corner [expr {1000.0 * [dict get $figures corner $corner undershoot_ramp [lindex $edges 0]]}]
        lappend psrrs $corner [dict get $figures corner $corner heavy psrr_db]
        lappend iqs $corner [expr {1e6 * [dict get $figures corner $corner iq]}]
    }
    set pmleast [lindex [extremes $pms] 0]
    set gmleast [lindex [extremes $gms] 0]
    set underworst [lindex [extremes $unders] 1]
    set psrrworst [lindex [extremes $psrrs] 1]
    set iqworst [lindex [extremes $iqs] 1]
    set d [dict get $figures dropout]
    set error [dict get $figures vout_error]
    set rows [list \
        [list pm [format "%.1f deg (%s)" [lindex $pmleast 1] [lindex $pmleast 0]] "$pmlimit deg or more" [format %.1f [expr {[lindex $pmleast 1] - $pmlimit}]]] \
        [list "gain margin (own row)" [format "%.1f dB (%s)" [lindex $gmleast 1] [lindex $gmleast 0]] "[dict get $aims gm_db] dB or more" [format %.1f [expr {[lindex $gmleast 1] - [dict get $aims gm_db]}]]] \
        [list undershoot [format "%.0f mV (%s)" [lindex $underworst 1] [lindex $underworst 0]] "$undershootlimit mV or less" [format %.0f [expr {$undershootlimit - [lindex $underworst 1]}]]] \
        [list psrr [format "%.1f dB (%s)" [lindex $psrrworst 1] [lindex $psrrworst 0]] "$psrrlimit dB or less" [format %.1f [expr {$psrrlimit - [lindex $psrrworst 1]}]]] \
        [list "vout, vout_mc" [format "%.2f %% (static)" $error] "$voutlimit % or less" [format %.2f [expr {$voutlimit - $error}]]] \
        [list dropout [expr {$d eq "" ? "beyond the table" : [format "%.0f mV (ss_cold)" [expr {$d * 1000}]]}] "$dropoutlimit mV or less" [expr {$d eq "" ? "-" : [format %.0f [expr {$dropoutlimit - $d * 1000}]]}]] \
        [list iq [format "%.1f uA (%s)" [lindex $iqworst 1] [lindex $iqworst 0]] "$iqlimit uA or less" [format %.1f [expr {$iqlimit - [lindex $iqworst 1]}]]]]
    set lines [list "The predicted worst figure of each binding row is given in the following table, beside" \
        "the specification's limit. A negative margin is a predicted miss." ""]
    lappend lines {*}[table {Row Predicted Limit Margin} $rows]
    lappend lines \
        "The nested-Miller topology of the paper is kept. The amplifier output as the pass gate" \
        "was set aside because a Miller capacitor at the gate lets the gate follow VOUT instead" \
        "of VIN, which costs both the margin and the rejection at 0.1 mA (design review, R15)." \
        "Cm2 reaches PGATE through a cascode, so that the gate is not tied to VOUT (R17). Section 3" \
        "still counts Cm2 at the gate, a first-order stand-in. Sections 4 and 5 solve the cascoded" \
        "gate." \
        "The margins are read on the three-pole estimate" \
        "of section 3 at every 0 dB and every -180 degree crossing, because the margin at the" \
        "first crossing can hide a resonance (R16)." ""
    set misses [lmap row $rows {expr {[string is double -strict [lindex $row 3]] && [lindex $row 3] < 0 ? [lindex $row 0] : [continue]}}]
    if {[llength $misses]} {
        lappend lines "By these first-order relations the rows [join $misses {, }] are predicted to miss. They stay" \
            "open in signoff/pending until the schematic's benches measure them." ""
    }
    return $lines
}

# Section 2, the pass device
proc sizing::report_pass {figures sizes bounds} {
    variable aims
    set dropoutlimit [dict get $bounds dropout]
    set lines [list "2. Pass device" "==============" "" \
        "The dropout is worst at ss_cold, where the pfet's threshold is highest. The pass width" \
        "is read from the pfet's current per um at the drop, less the extracted on-resistance" \
        "penalty of the finger array ([format %.0f [expr {[dict get $sizes pass penalty] * 100}]] % at ss_cold, the primitives' datasheet, section 6.4)." \
        "The table holds abs(VGS) at the corner's VIN, while at the dropout point the gate is at VSS" \
        "and VIN is only VOUT (1 % below 1.2 V) and the drop. The table's current is therefore scaled" \
        "by the overdrive less half the drop at the dropout point against the table's, as the square" \
        "law has it in triode, with the threshold of the pfet's table at L = [dict get $sizes pass l] um. The dropout at tt is" \
        "read in the same way without the penalty, because the schematic that it is compared with" \
        "has no wiring. The figures are given in the following table." ""]
    set rows {}
    lappend rows [list "width for $dropoutlimit mV at 10 mA" [format "%.0f um" [dict get $figures pass_w300]] "" ""]
    set d [dict get $figures dropout]
    set dh [dict get $figures dropout_half]
    lappend rows [list "dropout at [format %.0f [dict get $figures pass_w]] um, ss_cold" \
        [expr {$d eq "" ? "beyond the table" : [format "%.0f mV" [expr {$d * 1000}]]}] \
        "$dropoutlimit mV (aim [dict get $aims dropout_mv])" \
        [expr {$d eq "" ? "-" : [format "%.0f mV" [expr {$dropoutlimit - $d * 1000}]]}]]
    set dt [dict get $figures dropout_tt]
    lappend rows [list "dropout at [format %.0f [dict get $figures pass_w]] um, tt" \
        [expr {$dt eq "" ? "beyond the table" : [format "%.0f mV" [expr {$dt * 1000}]]}] \
        "$dropoutlimit mV" \
        [expr {$dt eq "" ? "-" : [format "%.0f mV" [expr {$dropoutlimit - $dt * 1000}]]}]]
    lappend rows [list "dropout at half width" \
        [expr {$dh eq "" ? "above 500 mV" : [format "%.0f mV" [expr {$dh * 1000}]]}] \
        "above $dropoutlimit mV, so that the fault is caught" ""]
    lappend lines {*}[table {Figure Predicted Limit Margin} $rows]
    return $lines
}

# Section 3, stability
proc sizing::report_stability {figures sizes corners bounds} {
    variable pi
    variable aims
    set pmlimit [dict get $bounds pm]
    set lines [list "3. Stability" "============" "" \
        "The unity-gain frequency is beta gm1 / Cm1. The two-pole margin is 90 degrees less" \
        "atan(UGB / p2), with p2 = gmL / Cout, and the nested-Miller margin is read on the" \
        "three-pole loop gain beta gm1 / (s Cm1) / (1 + s Cm2 / gm2 + s^2 Cout Cm2 / (gm2 gmL)) at" \
        "every 0 dB crossing, with the gain margin at every -180 degree crossing (the opamp" \
        "performance lecture, chapter 3, on phase margin and gain margin). The aim at tt and" \
        "0.1 mA is [dict get $aims pm_low] to [dict get $aims pm_high] degrees, and Cm1 / 4 must fall below $pmlimit." ""]
    set zeros {}
    foreach corner $corners {
        lappend zeros $corner [dict get $figures corner $corner light rhp_zero]
    }
    set zero [lindex [extremes $zeros] 0]
    lappend lines \
        "Cm2 at the gate would place a right-half-plane zero at gmL / Cm2, [format %.0f [expr {[lindex $zero 1] / (2 * $pi) / 1e6}]] MHz at the lowest" \
        "([lindex $zero 0], 0.1 mA). The cascode in front of Cm2 blocks its feed-forward current, and the three-pole form leaves the zero out."
    set lengths [dict get $figures cell_lengths]
    set longest [dict get $figures longest]
    if {[dict get $lengths load] > $longest || [dict get $lengths driver] > $longest} {
        set drawn [lsort -unique -real [list [dict get $lengths load] [dict get $lengths driver]]]
        set read [lsort -unique -real [list [dict get $sizes load l] [dict get $sizes driver l]]]
        lappend lines \
            "The cells draw the load, Mn5 and Mn6 at L = [join $drawn { and }] um, beyond the tables' longest" \
            "length of $longest um, so they are read at the length that blocks/ldo/sizes.tcl gives" \
            "them (L = [join $read { and }] um)."
    }
    lappend lines "The figures are given in the following table." ""
    set rows {}
    foreach corner $corners {
        foreach name {light heavy} load {0.1 10} {
            set f [dict get $figures corner $corner $name]
            set gm [dict get $f gm]
            lappend rows [list $corner "$load mA" \
                [format %.2f [expr {[dict get $f ugb] / (2 * $pi) / 1e6}]] \
                [format %.1f [dict get $f pm_two_pole]] \
                [format %.1f [dict get $f pm]] \
                [expr {$gm eq "" ? "none" : [format %.1f $gm]}] \
                [format %.1f [dict get $f pm_quarter]] \
                [format %.1f [expr {[dict get $f pm] - $pmlimit}]]]
        }
    }
    lappend lines {*}[table {Corner Load "UGB (MHz)" "PM two-pole" "PM nested" "GM (dB)" "PM at Cm1/4" "Margin"} $rows]
    return $lines
}

# A paragraph as lines of at most 92 characters
proc sizing::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 92} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# Section 4, the load transient
proc sizing::report_transient {figures corners bounds measured} {
    variable edges
    variable step_edge
    set undershootlimit [dict get $bounds undershoot]
    set lines [list "4. Load transient" "=================" "" \
        "The capacitor-less LDO paper (section 1.1) bounds the undershoot of an abrupt step by" \
        "dI / Cout (1 / BW + Cpar dVg / Isr). For an undershoot PGATE must fall, so Isr is the" \
        "most that Mn7 can sink, pull times the whole bias of Mn7d, and Cpar holds every" \
        "capacitance at PGATE: the pass gate, Cd and Cm2, counted at the gate. BW is the outer" \
        "loop's unity-gain frequency at 0.1 mA. The relation is given in the following table at the" \
        "design's Isr, at half of it and at twice it. The loop term dI / (Cout BW) does not depend" \
        "on Isr and alone exceeds VOUT, because Cout is the MiM capacitor on chip, so the relation" \
        "does not describe this design." ""]
    set rows {}
    foreach corner $corners {
        set f [dict get $figures corner $corner]
        lappend rows [list $corner \
            [format %.0f [expr {[dict get $f slew] * 1e6}]] \
            [format %.2f [expr {[dict get $f cpar] * 1e12}]] \
            [format %.2f [dict get $f swing]] \
            [format %.1f [dict get $f undershoot_loop]] \
            [format %.1f [dict get $f undershoot_half]] \
            [format %.1f [dict get $f undershoot_step]] \
            [format %.1f [dict get $f undershoot_double]]]
    }
    lappend lines {*}[table {Corner "Isr (uA)" "Cpar (pF)" "dVg (V)" "Loop term (V)" "Isr / 2 (V)" "Isr (V)" "2 Isr (V)"} $rows]

    # Ramps
    lappend lines \
        "The loop answers a ramp of load long before that bound, so the ramps are taken from the" \
        "closed-loop output impedance instead: the small-signal network of section 5 at 0.1 mA, with" \
        "the load's ramp into VOUT and the supply quiet, marched by backward Euler in 1000 steps an" \
        "edge over three edges. Cm1 and Cm2 feed VOUT's fall forward to A and through the cascode to" \
        "PGATE, so the pass device answers within tens of ns, and the dip is deepest there, while" \
        "the load has risen by only a few per cent of the step. The network keeps the pass device's" \
        "small-signal figures at 0.1 mA, which holds for the 1 us edge. On the 100 ns edge the load" \
        "at the dip is ten times larger and the pass device's gm with it, so the figure is a bound" \
        "far above the bench's. The figures are given in the following table, against" \
        "$undershootlimit mV for the 1 us edge (the 100 ns edge is a stretch row of 100 mV on ldo_top)." ""
    set rows {}
    foreach corner $corners {
        set f [dict get $figures corner $corner]
        set ramp [dict get $f undershoot_ramp]
        set at [dict get $f undershoot_at]
        lappend rows [list $corner \
            [format "%.0f at %.0f ns" [expr {[dict get $ramp [lindex $edges 0]] * 1000}] [expr {[dict get $at [lindex $edges 0]] * 1e9}]] \
            [format "%.0f at %.0f ns" [expr {[dict get $ramp [lindex $edges 1]] * 1000}] [expr {[dict get $at [lindex $edges 1]] * 1e9}]] \
            [format %.0f [expr {$undershootlimit - [dict get $ramp [lindex $edges 0]] * 1000}]]]
    }
    lappend lines {*}[table {Corner "1 us (mV)" "100 ns (mV)" "Margin (mV)"} $rows]

    # Measured slew current
    lappend lines {*}[wrap "The driver's current into PGATE is measured by the slew bench (benches/slew.tcl, run by make slew) on the schematic at tt and VIN 1.6 V, on the loadstep bench's circuit. It sums the drain currents of the source mirror's output fingers and of the cascode, whose drains are on PGATE, and saves the current of Mn7 beside them. The peak sink current and Mn7's peak are taken between the rising step and the falling one, the peak source current after the falling step, and each time and the dip's are counted from the start of the step. The 10 ns edge is the step-edge run, with a time step of 1 ns. The figures of the run at commit [dict get $measured commit], recorded in sizing/slew.csv, are given in the following table."] ""
    set rows {}
    foreach edge [lsort -real -decreasing [lsearch -all -inline -not -exact [dict keys $measured] commit]] {
        set run [dict get $measured $edge]
        lappend rows [list [format "%.0f ns" [expr {$edge * 1e9}]] \
            [format %.1f [dict get $run sink_ua]] [format %.1f [dict get $run sink_ns]] \
            [format %.1f [dict get $run pull_ua]] \
            [format %.1f [dict get $run source_ua]] [format %.1f [dict get $run source_ns]] \
            [format %.3f [dict get $run swing_v]] \
            [format "%.1f at %.1f ns" [dict get $run undershoot_mv] [dict get $run undershoot_ns]] \
            [format %.1f [dict get $run overshoot_mv]]]
    }
    lappend lines {*}[table {Edge "Sink (uA)" "At (ns)" "Mn7 (uA)" "Source (uA)" "At (ns)" "PGATE swing (V)" "Undershoot (mV)" "Overshoot (mV)"} $rows]

    # Relation against the step-edge run
    set f [dict get $figures corner tt]
    set comparison [step_comparison $f $measured]
    set step [dict get $measured $step_edge]
    lassign [dict get $comparison bound] low high
    set text [format "The design's Isr at tt is %.0f uA. On the 1 us and 100 ns edges the driver sinks at most %.1f and %.1f uA, far from its slew limit." \
        [expr {[dict get $f slew] * 1e6}] [dict get $measured [lindex $edges 0] sink_ua] [dict get $measured [lindex $edges 1] sink_ua]]
    append text [format " On the 10 ns edge it sinks %.1f uA, while Mn7 carries at most %.1f uA with its standing current, so most of the cascode's current is what Cm2 feeds from VOUT's fall through the cascode's source X into PGATE." \
        [dict get $step sink_ua] [dict get $step pull_ua]]
    append text [format " At the design's Isr and dVg the relation gives %.1f V, and at the run's peak sink current and PGATE swing %.1f V, against the run's undershoot of %.0f mV, a ratio of %.0f." \
        [dict get $comparison relation] [dict get $comparison relation_measured] [expr {[dict get $comparison undershoot] * 1e3}] [dict get $comparison ratio]]
    append text [format " The loop answers through the Miller feed-forward, and the dip falls %.1f ns after the start of the step, where 1 / BW is %.0f ns. The relation is therefore a bound and does not predict the undershoot of this design." \
        [dict get $step undershoot_ns] [expr {1e9 / [dict get $f bandwidth]}]]
    if {[dict get $comparison inside]} {
        append text " The ratio lies within the bound of $low to $high of make check-slew."
    } else {
        append text " The ratio lies outside the bound of $low to $high, so make check-slew fails on this run, and the miss is listed in signoff/pending."
    }
    lappend lines {*}[wrap $text] ""
    return $lines
}

# Section 5, supply rejection
proc sizing::report_rejection {figures corners bounds} {
    variable aims
    set psrrlimit [dict get $bounds psrr]
    set lines [list "5. Supply rejection" "===================" "" \
        "The supply's path to VOUT at 1 MHz and 10 mA is solved as a small-signal network of seven" \
        "nodes: the amplifier output, the diodes of the driver's two mirrors, PGATE, the cascode's" \
        "source X, VOUT and the cascode's gate VC. The pass device converts the part of VIN's" \
        "ripple that PGATE does not follow into current, less its gds times VIN - VOUT, and PGATE" \
        "must therefore move by (1 + gds / gm) of the ripple for none to reach VOUT. PGATE sees VIN" \
        "through Mp9, the pass gate's intrinsic capacitance and one overlap (Cup), and Cd, and VOUT" \
        "through the other overlap (Cgd). The cascode joins it to X, where Cm2 ties X to VOUT and the" \
        "sink Mn7 pulls. The bias line PB falls short of VIN by the fraction of the table below," \
        "which the beta multiplier's output conductances set, so that the pfets on PB, the bias of" \
        "N7 and the feed of VC, move the sink and the cascode's gate with the ripple." "" \
        "The PSRR-enhancing pfet E places a zero against this path, as the capacitor-less LDO paper" \
        "does with its transistor's gm (section 1.2). E mirrors the diode D, and Cve holds their gate" \
        "VE to VSS above gm_D / (2 pi Cve). Above that corner E injects gm_E times the ripple into X," \
        "and near it the injection leads the ripple, which supplies the capacitive part of the" \
        "current that cancels the path. The cascode carries the current to PGATE. Below the corner" \
        "VE follows VIN and nothing is injected, so the low-frequency rejection and E's standing" \
        "current do not depend on VIN." "" \
        "The amplifier's own supply coupling and the junction capacitances are left out. The" \
        "relation is compared with the schematic at tt in section 10. The figures are given in the" \
        "following table, against $psrrlimit dB (aim [dict get $aims psrr_db] dB), without E, with a quarter of it (the" \
        "psrr_zero fault), with it, and with it and 0.1 pF from PGATE to VSS." ""]
    set rows {}
    foreach corner $corners {
        set f [dict get $figures corner $corner heavy]
        lappend rows [list $corner \
            [format %.1f [expr {[dict get $f psrr_gme] * 1e6}]] \
            [format %.2f [expr {[dict get $f psrr_corner] / 1e6}]] \
            [format %.2f [expr {[dict get $f psrr_track] * 100}]] \
            [format %.1f [dict get $f psrr_plain_db]] \
            [format %.1f [dict get $f psrr_quarter_db]] \
            [format %.1f [dict get $f psrr_db]] \
            [format %.1f [dict get $f psrr_cg0_db]] \
            [format %.1f [expr {$psrrlimit - [dict get $f psrr_db]}]]]
    }
    lappend lines {*}[table {Corner "gm_E (uS)" "Corner (MHz)" "PB short (%)" "No E (dB)" "E / 4 (dB)" "PSRR (dB)" "0.1 pF (dB)" "Margin (dB)"} $rows]
    return $lines
}

# Section 6, the power-gain-bandwidth
proc sizing::report_pgb {figures corners} {
    variable pi
    set lines [list "6. Power-gain-bandwidth" "=======================" "" \
        "The amplifier and driver's PGB is gm1 gm6 ro7 / (C1 + Cm1) (the notes on optimising the" \
        "PSRR, section 2). The figures are given in the following table." ""]
    set rows {}
    foreach corner $corners {
        set f [dict get $figures corner $corner]
        lappend rows [list $corner [format %.1f [expr {[dict get $f gm1] * 1e6}]] \
            [format %.0f [expr {[dict get $f ro7] / 1e3}]] \
            [format %.3f [expr {[dict get $f c1] * 1e12}]] \
            [format %.1f [expr {[dict get $f pgb] / (2 * $pi) / 1e6}]]]
    }
    lappend lines {*}[table {Corner "gm1 (uS)" "ro7 (kohm)" "C1 (pF)" "PGB (MHz)"} $rows]
    return $lines
}

# Section 7, quiescent and standing currents
proc sizing::report_currents {figures sizes corners bounds} {
    variable vin_low
    set iqlimit [dict get $bounds iq]
    set pullw [cell [dict get $sizes cells] ldo_start_pull -w]
    set pulll [dict get $figures cell_lengths pullup]
    set lines [list "7. Quiescent and standing currents" "==================================" "" \
        "Every standing current is a mirror of the beta multiplier. Its nfet's gm follows 1 / R" \
        "over the corners, the constant-gm property of the 1:4 pair, with the bias current of" \
        "[format %.1f [expr {[dict get $sizes bias current] * 1e6}]] uA a side taken at tt. The resistor's corner ratios are those of resistor_8x_w069l8" \
        "on the resistor bench, not of the bias resistor's own segments. The locked corners hold" \
        "the driver's extremes at ff -40 C and ss 125 C. The supply moves the mirrors only through" \
        "their output resistance, which these figures leave out." "" \
        "Iq is the current drawn from VIN at 0.1 mA: both branches of the bias, the tail, Mp8 and" \
        "Mp9, the bias of Mn7d, the PSRR-enhancing pfet, the start-up pull-up and the divider." \
        "Mp9's current leaves PGATE through Mn7, so it is counted once, and the bias of Mn7d" \
        "(2 i5) carries Mn5 as well. The enhancer's branch, E and its diode, draws" \
        "[format %.2f [expr {[dict get $figures corner tt enhancer] * 1e6}]] uA at tt. The pull-up ([format %.2f $pullw] by $pulll um) has its gate on VSS"]
    if {$pulll > [dict get $figures longest]} {
        lappend lines "at VIN = $vin_low V, and its current is that of the [dict get $figures longest] um table at that drive scaled" \
            "by [dict get $figures longest] / $pulll, because the tables stop at [dict get $figures longest] um."
    } else {
        lappend lines "at VIN = $vin_low V."
    }
    lappend lines "The figures at 0.1 mA are given in the following table, against $iqlimit uA." ""
    set rows {}
    foreach corner $corners {
        set f [dict get $figures corner $corner]
        lappend rows [list $corner [format %.2f [dict get $f bias_scale]] \
            [format %.1f [expr {[dict get $f standing] * 1e6}]] \
            [format %.2f [expr {[dict get $f pullup] * 1e6}]] \
            [format %.1f [expr {[dict get $f iq] * 1e6}]] \
            [format %.1f [expr {$iqlimit - [dict get $f iq] * 1e6}]]]
    }
    lappend lines {*}[table {Corner "Bias scale" "Standing (uA)" "Pull-up (uA)" "Iq (uA)" "Margin (uA)"} $rows]
    return $lines
}

# Section 8, output accuracy
proc sizing::report_accuracy {figures sizes bounds} {
    variable aims
    set voutlimit [dict get $bounds vout]
    set error [dict get $figures vout_error]
    return [list "8. Output accuracy" "==================" "" \
        "The static VOUT error is the inverse of the least loop gain ([dict get $figures vout_error_point]) and three sigma of" \
        "the pair's Pelgrom offset ([format %.2f [expr {[dict get $figures offset_sigma] * 1e3}]] mV a sigma for" \
        "[format %.1f [dict get $figures pair_w]] um by [dict get $sizes pair l] um), over VREF: [format %.2f $error] %, against $voutlimit % (aim" \
        "[dict get $aims vout_pct] %), a margin of [format %.2f [expr {$voutlimit - $error}]] %." ""]
}

# Section 9, start-up and the droop tap
proc sizing::report_startup {figures sizes corners} {
    set lines [list "9. Start-up and droop tap" "=========================" "" \
        "The start-up device's current with the bias dead and its gate at [dict get $sizes startup vgs] V is given for every" \
        "corner in the following table." ""]
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [format %.2f [expr {[dict get $figures corner $corner startup] * 1e6}]]]
    }
    lappend lines {*}[table {Corner "Start-up (uA)"} $rows]
    lappend lines \
        "VDROOP stands [format %.1f [expr {[dict get $figures droop_gap] * 1e3}]] mV above VFB at regulation. The static error at the tap and" \
        "three sigma of the comparator's pair come to [format %.1f [expr {[dict get $figures droop_need] * 1e3}]] mV, a margin of" \
        "[format %.1f [expr {([dict get $figures droop_gap] - [dict get $figures droop_need]) * 1e3}]] mV." ""
    return $lines
}

# Section 10, hand and schematic at tt
proc sizing::report_schematic {figures schematic} {
    set results [compare::judge [at_tt $figures] $schematic]
    set lines [list "10. Hand and schematic at tt" "============================" "" \
        "The hand figures at tt are compared in the following table with the schematic run of" \
        "$compare::run recorded in sizing/schematic.csv. The ratio is hand" \
        "over schematic and the difference is hand less schematic. The bounds are those of" \
        "sizing/compare.tcl, which catch a factor of 2 either way, a phase margin of the wrong" \
        "sign and a supply gain of twice or half the schematic's. The PSRR is compared at VIN 1.95 V," \
        "because the hand's pass device comes from the tables at a VSD of 0.6 V, and at VIN 1.6 V its" \
        "VSD of 0.4 V lies near the triode edge, where those tables do not hold." ""]
    set rows [lmap result $results {compare::cells $result}]
    lappend lines {*}[table {Figure Hand Schematic "Ratio or difference" Bound} $rows]
    set outside [compare::outside $results]
    if {[llength $outside] == 1} {
        lappend lines "The [lindex $outside 0] lies outside its bound, so sizing/compare.tcl fails on this run." ""
    } elseif {[llength $outside] > 1} {
        lappend lines "The [join [lrange $outside 0 end-1] {, }] and [lindex $outside end] lie outside their bounds, so" \
            "sizing/compare.tcl fails on this run." ""
    } else {
        lappend lines "Every figure lies within its bound." ""
    }
    return $lines
}

proc sizing::report {figures limits sizes schematic measured} {
    set corners [dict keys [dict get $limits corners]]
    set bounds [bounds $limits]
    set lines [list \
        ".. Generated by sizing/ldo.tcl from sizing/devices.tcl, blocks/ldo/sizes.tcl, signoff/ldo.limits.toml, sizing/schematic.csv and sizing/slew.csv; do not edit." \
        "" "============" "LDO sizing" "============" ""]
    lappend lines {*}[report_design $figures $sizes]
    lappend lines {*}[report_binding $figures $corners $bounds]
    lappend lines {*}[report_pass $figures $sizes $bounds]
    lappend lines {*}[report_stability $figures $sizes $corners $bounds]
    lappend lines {*}[report_transient $figures $corners $bounds $measured]
    lappend lines {*}[report_rejection $figures $corners $bounds]
    lappend lines {*}[report_pgb $figures $corners]
    lappend lines {*}[report_currents $figures $sizes $corners $bounds]
    lappend lines {*}[report_accuracy $figures $sizes $bounds]
    lappend lines {*}[report_startup $figures $sizes $corners]
    lappend lines {*}[report_schematic $figures $schematic]
    return $lines
}

# ==============================================================================
# Main
# ==============================================================================

# Tables, limits and sizes of the project
proc sizing::inputs {} {
    variable root
    foreach script {devices.tcl devices_lookup.tcl} {
        set path [file join $root sizing $script]
        if {[file exists $path]} {
            uplevel #0 [list source $path]
        }
    }
    if {![info exists ::devices::saturation]} {
        error "sizing: sizing/devices.tcl defines no device table"
    }
    set limits [limits [file join $root signoff ldo.limits.toml]]
    set sizes [sizes [file join $root blocks ldo sizes.tcl]]
    return [dict create limits $limits sizes $sizes]
}

proc sizing::main {arguments} {
    variable root
    set output [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root doc sizing.rst]}]
    set inputs [inputs]
    set limits [dict get $inputs limits]
    set sizes [dict get $inputs sizes]
    set figures [compute $sizes $limits]
    variable schematic
    variable slew
    set recorded [compare::schematic $schematic]
    set measured [slew::recorded $slew]
    set channel [open $output.tmp w]
    puts -nonewline $channel [join [report $figures $limits $sizes $recorded $measured] \n]
    close $channel
    file rename -force $output.tmp $output
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "ldo.tcl"} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
