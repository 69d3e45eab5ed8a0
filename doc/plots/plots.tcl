# ------------------------------------------------------------------------------
# plots.tcl  the LDO datasheet's plots, drawn by gnuplot
# ------------------------------------------------------------------------------
# Usage: tclsh doc/plots/plots.tcl   (make plots)
# Runs the psrr, tian and loadstep benches on the schematic through signoff
# sim into build/plots, writes doc/plots/*.svg and prints their sizes in bytes.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches bench.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build plots]
    variable output [file join $root doc plots]
    variable pi [expr {acos(-1)}]

    # Corners of the PSRR plot and VIN of every plot
    variable corners {tt ss ff}
    variable vin 1.6

    # An SVG above this many bytes is refused
    variable largest 100000
}

# ==============================================================================
# Runs
# ==============================================================================

proc plots::simulate {} {
    variable root
    variable build
    file delete -force $build
    file mkdir $build
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    foreach {name benches corner} {ac {psrr tian} {} step {loadstep} tt} {
        set command [list signoff sim signoff/ldo.toml {*}$benches --schematic --out [file join $build $name]]
        if {$corner ne ""} {
            lappend command --corner $corner
        }
        if {[catch {exec -ignorestderr {*}$command > [file join $build $name.log] 2>@1} message]} {
            error "plots: $command failed: $message; see [file join $build $name.log]"
        }
    }
    return $commit
}

# The folder of one bench's run at a point
proc plots::run {name bench point} {
    variable build
    set folder [file join $build $name spec $bench $point]
    if {![file isdirectory $folder]} {
        error "plots: no run of $bench at $point in [file join $build $name]"
    }
    return $folder
}

# ==============================================================================
# Data
# ==============================================================================

# Writes rows of numbers, one line each, for gnuplot
proc plots::table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# PSRR against frequency at each corner
proc plots::psrr_data {} {
    variable corners
    variable vin
    variable build
    set files {}
    foreach corner $corners {
        set path [file join [run ac psrr ${corner}_vdd_$vin] psrr.dat]
        set rows [lmap row [bench::rows $path "psrr file" 2 "frequency and dB" 100] {lrange $row 1 2}]
        lappend files $corner [table [file join $build psrr_$corner.txt] $rows]
    }
    return $files
}

# Loop gain in dB and phase in degrees, unwrapped from the lowest frequency,
# at both loads at tt
proc plots::loop_data {} {
    variable vin
    variable build
    variable pi
    set files {}
    foreach load {0.0001 0.01} {
        set path [file join [run ac tian tt_iload_${load}_vdd_$vin] tian.dat]
        set rows {}
        set previous ""
        set turns 0
        set index 0
        foreach row [bench::rows $path "tian file" 3 "frequency, real and imaginary" 100] {
            lassign $row line frequency re im
            set phase [expr {atan2($im, $re) * 180.0 / $pi}]
            if {$previous ne ""} {
                while {$phase + 360.0 * $turns - $previous > 180.0} {incr turns -1}
                while {$phase + 360.0 * $turns - $previous < -180.0} {incr turns}
            }
            set phase [expr {$phase + 360.0 * $turns}]
            set previous $phase

            # The sweep's 500 points a decade are thinned to 50 for the SVG
            if {[incr index] % 10 == 1} {
                lappend rows [list $frequency [expr {20.0 * log10(hypot($re, $im))}] $phase]
            }
        }
        lappend files $load [table [file join $build loop_$load.txt] $rows]
    }
    return $files
}

# VOUT and the load against time on the 1 us step at tt
proc plots::step_data {} {
    variable vin
    variable build
    set path [file join [run step loadstep tt_vdd_$vin] loadstep.dat]
    set columns [bench::columns $path "load-step file" time {v(vout) i(vload)} 100]

    # A point is kept where VOUT has moved 0.2 mV or the load 0.2 mA since the
    # last kept point, or 0.5 us has passed, so that the SVG stays small
    set rows {}
    set kept ""
    foreach time [dict get $columns time] vout [dict get $columns v(vout)] load [dict get $columns i(vload)] {
        if {$kept eq "" || abs($vout - [lindex $kept 1]) > 0.2e-3 || abs($load - [lindex $kept 2]) > 0.2e-3
                || $time - [lindex $kept 0] > 0.5e-6} {
            set kept [list $time $vout $load]
            lappend rows [list [expr {$time * 1e6}] $vout [expr {$load * 1e3}]]
        }
    }
    return [table [file join $build step.txt] $rows]
}

# ==============================================================================
# Drawing
# ==============================================================================

# Runs gnuplot on a script and gives the SVG a first line that names its
# generator and run
proc plots::draw {name script commit} {
    variable build
    variable output
    variable largest
    set svg [file join $output $name.svg]
    set path [file join $build $name.gp]
    set channel [open $path w]
    puts $channel "set terminal svg size 640,400 font 'sans,11'"
    puts $channel "set output '[file join $build $name.svg]'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "plots: gnuplot failed on $path: $message"
    }
    set channel [open [file join $build $name.svg] r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string match {<\?xml*} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set text "<!-- Generated by doc/plots/plots.tcl (make plots) from signoff sim of signoff/ldo.toml on the schematic at commit $commit; do not edit. -->\n[join $lines \n]"
    if {[string length $text] > $largest} {
        error "plots: $name.svg would be [string length $text] bytes, above $largest"
    }
    set channel [open $svg w]
    puts -nonewline $channel $text
    close $channel
    return $svg
}

proc plots::main {} {
    variable vin
    set commit [simulate]
    set psrr [psrr_data]
    set lines {}
    foreach {corner file} $psrr {
        lappend lines "'$file' using 1:2 with lines lw 2 title '$corner'"
    }
    set drawn [dict create]
    dict set drawn psrr [draw psrr [join [list \
        "set title 'PSRR at 10 mA, VIN $vin V'" \
        "set logscale x" "set format x '10^{%L}'" "set grid" \
        "set xlabel 'Frequency (Hz)'" "set ylabel 'VOUT / VIN (dB)'" \
        "set key bottom right" \
        "plot [join $lines {, }]"] \n] $commit]

    set loop [loop_data]
    dict set drawn loop [draw loop [join [list \
        "set title 'Loop gain by the Tian probe at tt, VIN $vin V'" \
        "set logscale x" "set format x '10^{%L}'" "set grid" \
        "set xlabel 'Frequency (Hz)'" "set ylabel 'Gain (dB)'" "set y2label 'Phase (deg)'" \
        "set ytics nomirror" "set y2tics" "set xrange \[1e3:1e8\]" "set yrange \[-60:100\]" \
        "set key top right" \
        "plot '[dict get $loop 0.0001]' using 1:2 with lines lw 2 title 'gain, 0.1 mA', \
'[dict get $loop 0.01]' using 1:2 with lines lw 2 title 'gain, 10 mA', \
'[dict get $loop 0.0001]' using 1:3 axes x1y2 with lines dt 2 title 'phase, 0.1 mA', \
'[dict get $loop 0.01]' using 1:3 axes x1y2 with lines dt 2 title 'phase, 10 mA'"] \n] $commit]

    set step [step_data]
    dict set drawn loadstep [draw loadstep [join [list \
        "set title 'Load step of 0.1 to 10 mA with 1 us edges at tt, VIN $vin V'" \
        "set grid" "set xlabel 'Time (us)'" "set ylabel 'VOUT (V)'" "set y2label 'Load (mA)'" \
        "set ytics nomirror" "set y2tics" "set xrange \[3:45\]" \
        "set key bottom right" \
        "plot '$step' using 1:2 with lines lw 2 title 'VOUT', '$step' using 1:3 axes x1y2 with lines dt 2 title 'load'"] \n] $commit]
    return [dict map {name svg} $drawn {file size $svg}]
}

if {[bench::invoked]} {
    bench::main plots {plots::main}
}
