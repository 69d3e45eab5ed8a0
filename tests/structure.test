# ------------------------------------------------------------------------------
# structure.test  guard ring, end dummy and centroid check
# ------------------------------------------------------------------------------

if {[info commands ::suite::fresh] eq ""} {
    source [file join [file dirname [file normalize [info script]]] support.tcl]
}
namespace import -force ::tcltest::*

namespace eval structure_test {
    variable check  [file join $::suite::root checks structure.py]

    # The check and the mutations run in a plain Python with KLayout's
    # module, because each start of KLayout itself takes about 2 s; the
    # clean run of every set goes through KLayout, as make check-structure
    # runs it.
    variable python python3
    variable mutate [file join $::suite::tests mutate.py]
    variable sets   [file join $::suite::root primitives sets.tcl]
    variable cases  [file join $::suite::cases structure]

    variable primitives {mosrow guardring mirror diffpair latch fingers}

    # Units of two fingers with both centroids at the middle
    variable balanced {A B B A B A A B}
    variable devices  {A {d DA g G s S} B {d DB g G s S}}
}

# ==============================================================================
# Running the check
# ==============================================================================

# Exit status and output of one run over the given files. The output goes
# through a file, because exec adds its own line to the output of a command
# that exits non-zero.
proc structure_test::run {args} {
    variable check
    variable python
    return [outcome [list $python $check {*}$args]]
}

# The same run inside KLayout
proc structure_test::run_klayout {args} {
    variable check
    return [outcome [list klayout -b -r $check -rd files=[join $args]]]
}

proc structure_test::outcome {command} {
    set log [file join $::fukumag::output structure.log]
    set status [catch {exec {*}$command > $log 2>@1} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "structure: [lindex $command 0] did not run: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status [bytes $log]]
}

# Exit status, the kind of each line (check, note or error) and the last line
proc structure_test::verdict {args} {
    lassign [run {*}$args] status output
    set lines [split [string trimright $output \n] \n]
    set kinds {}
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^\S+: (\w+): } $line -> kind]} {
            error "structure: line '$line' is not a finding, note or error"
        }
        if {$kind ni {note error} && ![regexp { at \(-?[0-9]+\.[0-9]{3}, -?[0-9]+\.[0-9]{3}\) um$} $line]} {
            error "structure: finding '$line' names no place"
        }
        lappend kinds $kind
    }
    return [list $status $kinds [lindex $lines end]]
}

proc structure_test::output {args} {
    return [lindex [run {*}$args] 1]
}

# ==============================================================================
# Drawing and breaking cells
# ==============================================================================

proc structure_test::gds {cell} {
    return [file join $::fukumag::output layout $cell.gds]
}

proc structure_test::mirror {type {cell c}} {
    fukumag::mirror $cell -type $type -w 1 -l 0.5 -nf 2 -ratio {1 4}
    return [gds $cell]
}

# A row of two devices from units of two fingers, with a dummy at the ends
# given
proc structure_test::row {units {ends {left right}}} {
    variable devices
    set fingers {}
    if {"left" in $ends} {
        lappend fingers dummy
    }
    foreach unit $units {
        lappend fingers $unit $unit
    }
    if {"right" in $ends} {
        lappend fingers dummy
    }
    fukumag::mosrow c -type nfet -w 1 -l 0.5 -fingers $fingers -devices $devices
    return [gds c]
}

# The cell at source with the mutation steps applied, as a new file
proc structure_test::mutate {source steps} {
    variable mutate
    set target [file join $::fukumag::output mutant.gds]
    variable python
    exec $python $mutate $source $target $steps 2>@1
    return $target
}

# Every parameter set of the MOS primitives, drawn and checked in one run on
# first use. Returns the sets, the exit status and the output.
proc structure_test::clean {} {
    variable sets
    variable primitives
    variable clean
    if {![info exists clean]} {
        set chosen {}
        foreach set [fukumag::sets::read $sets] {
            if {[dict get $set primitive] in $primitives} {
                lappend chosen $set
            }
        }
        fukumag::sets::build $chosen
        set paths {}
        foreach set $chosen {
            lappend paths [gds [dict get $set cell]]
        }
        set clean [list $chosen {*}[run_klayout {*}$paths]]
    }
    return $clean
}

proc structure_test::write {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

proc structure_test::bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Values of Python expressions from the check's own functions, one a line,
# or the error that an expression raised. Finger is the check's Finger, and
# names turns a list of centroid misses into pairs of identities.
proc structure_test::evaluate {expressions} {
    variable check
    set folder $::fukumag::output
    write [file join $folder expressions.txt] [join $expressions \n]\n
    set lines [list \
        "import importlib.util" \
        "spec = importlib.util.spec_from_file_location('structure', r'$check')" \
        "structure = importlib.util.module_from_spec(spec)" \
        "spec.loader.exec_module(structure)" \
        "Finger = structure.Finger" \
        "def names(misses):" \
        "    return \[structure.describe(a) + ' | ' + structure.describe(b) for a, b, squared in misses\]" \
        "for text in open(r'[file join $folder expressions.txt]').read().splitlines():" \
        "    try:" \
        "        value = eval(text)" \
        "    except Exception as problem:" \
        "        value = 'error: %s' % problem" \
        "    print(str(value).replace('\\n', ' '))"]
    set path [write [file join $folder units.py] [join $lines \n]\n]
    variable python
    if {[catch {exec $python $path 2>@1} output]} {
        error "structure: units did not run: $output"
    }
    set values [split [string trimright $output \n] \n]
    if {[llength $values] != [llength $expressions]} {
        error "structure: [llength $expressions] expressions gave [llength $values] lines: $output"
    }
    return $values
}

# Values of one table of unit cases, all evaluated in one run on first use
proc structure_test::unit {name} {
    variable units
    variable values
    if {![info exists values]} {
        set expressions {}
        foreach {unit description lines expected} $units {
            lappend expressions {*}$lines
        }
        set all [evaluate $expressions]
        set values [dict create]
        foreach {unit description lines expected} $units {
            dict set values $unit [lrange $all 0 [llength $lines]-1]
            set all [lrange $all [llength $lines] end]
        }
    }
    return [dict get $values $name]
}

# ==============================================================================
# Clean cells
# ==============================================================================

test structure-clean-all {every parameter set of a MOS primitive passes in one run} -body {
    lassign [structure_test::clean] chosen status output
    set last [lindex [split [string trim $output] \n] end]
    list $status [expr {$last eq "structure: [llength $chosen] cells, 0 findings" ? "every cell" : $last}]
} -result {0 {every cell}}

foreach name $structure_test::primitives {
    test structure-clean-$name "no line names a $name set" -body {
        lassign [structure_test::clean] chosen status output
        set cells {}
        foreach set $chosen {
            if {[dict get $set primitive] eq $name} {
                lappend cells [dict get $set cell]
            }
        }
        set lines {}
        foreach line [split $output \n] {
            if {[lindex [split $line :] 0] in $cells} {
                lappend lines $line
            }
        }
        list [llength $cells] $lines
    } -match glob -result {[1-9]* {}}
}

test structure-clean-bare-ring {a ring without devices passes with a note} -body {
    fukumag::guardring c -type ptap -box {0 0 4 4}
    structure_test::verdict [structure_test::gds c]
} -result {0 note {structure: 1 cells, 0 findings}}

test structure-clean-rewritten {a cell rewritten by the mutation helper with nothing cut passes} -body {
    structure_test::verdict [structure_test::mutate [structure_test::mirror nfet] "cut left 0 tap"]
} -result {0 {} {structure: 1 cells, 0 findings}}

test structure-clean-single-device {one device without dummies is not matched and passes} -body {
    fukumag::mosrow c -type nfet -w 1 -l 0.5 -nf 4 -dummies 0
    structure_test::verdict [structure_test::gds c]
} -result {0 {} {structure: 1 cells, 0 findings}}

# ==============================================================================
# Rings
# ==============================================================================

foreach side {left right bottom top} {
    test structure-ring-gap-$side "a 5 nm gap in the tap on the $side side fails" -body {
        structure_test::verdict [structure_test::mutate [structure_test::mirror nfet] "cut $side 5 tap"]
    } -result {1 ring {structure: 1 cells, 1 findings}}
}

test structure-ring-open-side {a U-shaped ring fails} -body {
    structure_test::verdict [structure_test::mutate [structure_test::mirror nfet] \
        "side top tap licon li mcon met1"]
} -result {1 ring {structure: 1 cells, 1 findings}}

test structure-ring-bridged {tap cut across under whole li and met1 fails} -body {
    structure_test::verdict [structure_test::mutate [structure_test::mirror nfet] "cut left 500 tap licon"]
} -result {1 ring {structure: 1 cells, 1 findings}}

test structure-ring-ptap-pfet {a ptap ring around pfets fails} -body {
    structure_test::verdict [structure_test::mutate [structure_test::mirror pfet] "move nsdm psdm"]
} -result {1 ring {structure: 1 cells, 1 findings}}

test structure-ring-ntap-nfet {an ntap ring in nwell around nfets fails} -body {
    structure_test::verdict [structure_test::mutate [structure_test::mirror nfet] "move psdm nsdm; well"]
} -result {1 ring {structure: 1 cells, 1 findings}}

test structure-ring-ntap-nfet-message {the finding names the group, the missing ring and the place} -body {
    structure_test::output [structure_test::mutate [structure_test::mirror nfet] "move psdm nsdm; well"]
} -match regexp -result {(?n)^c: ring: nfet group has no closed ptap ring around it at \([0-9.]+, [0-9.]+\) um$}

test structure-ring-rows {a gap below the lower of two rows fails that row only} -body {
    fukumag::fingers c -type nfet -w 2 -l 0.15 -nf 4 -rows 2 -current 1
    set output [structure_test::output [structure_test::mutate [structure_test::gds c] "cut bottom 5 tap"]]
    regexp -line {^c: ring: .* at \(([0-9.]+), ([0-9.]+)\) um$} $output -> x lower
    fukumag::fingers c -type nfet -w 2 -l 0.15 -nf 4 -rows 2 -current 1
    set output [structure_test::output [structure_test::mutate [structure_test::gds c] "cut top 5 tap"]]
    regexp -line {^c: ring: .* at \(([0-9.]+), ([0-9.]+)\) um$} $output -> x upper
    list [expr {$lower < $upper}] [lindex [split [string trim $output] \n] end]
} -result {1 {structure: 1 cells, 1 findings}}

# ==============================================================================
# Devices and fingers
# ==============================================================================

test structure-device-no-well {pfets without their nwell are neither device type and fail} -body {
    structure_test::verdict [structure_test::mutate [structure_test::mirror pfet] "drop nwell"]
} -result {1 device {structure: 1 cells, 1 findings}}

test structure-device-implant {nfets under psdm are neither device type and fail} -body {
    structure_test::verdict [structure_test::mutate [structure_test::mirror nfet] "move nsdm psdm"]
} -result {1 device {structure: 1 cells, 1 findings}}

test structure-finger-notch {a gate that stops halfway across its diffusion fails} -body {
    fukumag::mosrow c -type nfet -w 1 -l 0.5 -nf 4 -dummies 1
    structure_test::verdict [structure_test::mutate [structure_test::gds c] "notch 2"]
} -result {1 finger {structure: 1 cells, 1 findings}}

# ==============================================================================
# End dummies
# ==============================================================================

foreach side {left right} {
    test structure-dummies-trim-$side "a mirror without its $side dummy fails" -body {
        structure_test::verdict [structure_test::mutate [structure_test::mirror nfet] "trim $side"]
    } -result {1 dummies {structure: 1 cells, 1 findings}}

    test structure-dummies-list-$side "a row drawn without its $side dummy fails" -body {
        set ends [lsearch -all -inline -not {left right} $side]
        structure_test::verdict [structure_test::row $structure_test::balanced $ends]
    } -result {1 dummies {structure: 1 cells, 1 findings}}

    test structure-dummies-message-$side "the finding names the $side end" -body {
        structure_test::output [structure_test::mutate [structure_test::mirror nfet] "trim $side"]
    } -match glob -result "*c: dummies: $side end finger of a matched row is not a dummy (gate G, diffusion DB and S) at (*"
}

# ==============================================================================
# Centroids
# ==============================================================================

test structure-centroid-balanced {A B B A B A A B passes} -body {
    structure_test::verdict [structure_test::row $structure_test::balanced]
} -result {0 {} {structure: 1 cells, 0 findings}}

# Swapping the two units at one end puts the centroids exactly one pitch
# apart, the least distance that fails
test structure-centroid-right {B A B A B A A B, A one finger right of B, fails} -body {
    structure_test::verdict [structure_test::row {B A B A B A A B}]
} -result {1 centroid {structure: 1 cells, 1 findings}}

test structure-centroid-left {B A A B A B A B, A one finger left of B, fails} -body {
    structure_test::verdict [structure_test::row {B A A B A B A B}]
} -result {1 centroid {structure: 1 cells, 1 findings}}

test structure-centroid-message {the finding gives the distance and the pitch} -body {
    structure_test::output [structure_test::row {B A B A B A A B}]
} -match regexp -result {(?n)^c: centroid: centroid of gate G, diffusion DA and S stands 0\.780 um from that of gate G, diffusion DB and S at \([0-9.]+, [0-9.]+\) um, not within the finger pitch of 0\.780 um at \([0-9.]+, [0-9.]+\) um$}

# ==============================================================================
# Files the check cannot read
# ==============================================================================

test structure-file-missing {a missing file fails} -body {
    structure_test::verdict [file join $::fukumag::output absent.gds]
} -result {2 error {structure: 0 cells, 0 findings, 1 files not checked}}

test structure-file-truncated {the first half of a GDS fails} -body {
    set bytes [structure_test::bytes [structure_test::mirror nfet]]
    set path [structure_test::write [file join $::fukumag::output half.gds] \
        [string range $bytes 0 [expr {[string length $bytes] / 2 - 1}]]]
    structure_test::verdict $path
} -result {2 error {structure: 0 cells, 0 findings, 1 files not checked}}

test structure-file-truncated-end {a GDS without its last record fails} -body {
    set bytes [structure_test::bytes [structure_test::mirror nfet]]
    set path [structure_test::write [file join $::fukumag::output short.gds] [string range $bytes 0 end-4]]
    structure_test::output $path
} -match glob -result {*error: * (no ENDLIB record)*}

test structure-file-junk {a GDS followed by other data fails} -body {
    set bytes [structure_test::bytes [structure_test::mirror nfet]]
    set path [structure_test::write [file join $::fukumag::output junk.gds] "${bytes}not layout"]
    structure_test::verdict $path
} -result {2 error {structure: 0 cells, 0 findings, 1 files not checked}}

test structure-file-padded {a GDS padded with zero bytes passes} -body {
    set bytes [structure_test::bytes [structure_test::mirror nfet]]
    set path [structure_test::write [file join $::fukumag::output padded.gds] \
        "$bytes[string repeat \x00 2048]"]
    structure_test::verdict $path
} -result {0 {} {structure: 1 cells, 0 findings}}

test structure-file-text {text that is not GDS fails} -body {
    structure_test::output [file join $structure_test::cases text.gdsii]
} -match glob -result {*text.gdsii: error: is not a GDS stream file*}

test structure-file-empty {a GDS without a cell fails} -body {
    structure_test::verdict [file join $structure_test::cases empty.gdsii]
} -result {2 error {structure: 0 cells, 0 findings, 1 files not checked}}

test structure-file-two-tops {a GDS with two top cells fails} -body {
    structure_test::output [file join $structure_test::cases two_tops.gdsii]
} -match glob -result {*two_tops.gdsii: error: holds 2 top cells, not one*}

test structure-file-none {a run without files fails} -body {
    lindex [structure_test::run] 0
} -result 2

test structure-file-mixed {a clean cell beside a missing file still fails} -body {
    structure_test::verdict [structure_test::mirror nfet] [file join $::fukumag::output absent.gds]
} -result {2 error {structure: 1 cells, 0 findings, 1 files not checked}}

test structure-file-two-cells {a clean cell beside a broken one fails with one finding} -body {
    set clean [structure_test::mirror pfet clean]
    set broken [structure_test::mutate [structure_test::mirror nfet] "cut left 5 tap"]
    set output [structure_test::output $clean $broken]
    list {*}[structure_test::verdict $clean $broken] [regexp -all -line {^clean: } $output]
} -result {1 ring {structure: 2 cells, 1 findings} 0}

# ==============================================================================
# Units
# ==============================================================================

# Name, description, Python expressions and their values, with positions
# in database units
set structure_test::units {
    dummy {a dummy has its gate on both diffusions} {
        {structure.is_dummy(Finger(0, 0, 'S', 'S', 'S'))}
        {structure.is_dummy(Finger(0, 0, 'G', 'S', 'S'))}
        {structure.is_dummy(Finger(0, 0, 'S', 'S', 'D'))}
        {structure.is_dummy(Finger(0, 0, 'S', 'D', 'S'))}
    } {True False False False}

    identity {identity is the gate and the set of both diffusions} {
        {structure.identity(Finger(0, 0, 'G', 'S', 'DA')) == structure.identity(Finger(5, 0, 'G', 'DA', 'S'))}
        {structure.identity(Finger(0, 0, 'G', 'S', 'DA')) == structure.identity(Finger(0, 0, 'G', 'S', 'DB'))}
        {structure.identity(Finger(0, 0, 'GA', 'S', 'D')) == structure.identity(Finger(0, 0, 'GB', 'S', 'D'))}
        {structure.describe(structure.identity(Finger(0, 0, 'G', 'S', 'DA')))}
    } {True False False {gate G, diffusion DA and S}}

    matched {a row is matched by two identities besides its dummies} {
        {structure.is_matched([Finger(0, 0, 'S', 'S', 'S'), Finger(1, 0, 'G', 'S', 'D'), Finger(2, 0, 'G', 'D', 'S')])}
        {structure.is_matched([Finger(0, 0, 'G', 'S', 'DA'), Finger(1, 0, 'G', 'S', 'DB')])}
        {structure.is_matched([Finger(0, 0, 'S', 'S', 'S'), Finger(1, 0, 'D', 'D', 'D')])}
        {structure.is_matched([])}
    } {False True False False}

    ends {bare ends are found by x, whatever the order given} {
        {[side for side, finger in structure.bare_ends([Finger(0, 0, 'S', 'S', 'S'), Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DB'), Finger(30, 0, 'S', 'S', 'S')])]}
        {[side for side, finger in structure.bare_ends([Finger(0, 0, 'S', 'S', 'S'), Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DB')])]}
        {[side for side, finger in structure.bare_ends([Finger(20, 0, 'G', 'S', 'DB'), Finger(10, 0, 'G', 'S', 'DA'), Finger(0, 0, 'S', 'S', 'S')])]}
        {[side for side, finger in structure.bare_ends([Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DB'), Finger(30, 0, 'S', 'S', 'S')])]}
        {[side for side, finger in structure.bare_ends([Finger(30, 0, 'S', 'S', 'S'), Finger(20, 0, 'G', 'S', 'DB'), Finger(10, 0, 'G', 'S', 'DA')])]}
        {[side for side, finger in structure.bare_ends([Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DB')])]}
        {[side for side, finger in structure.bare_ends([Finger(0, 0, 'G', 'S', 'D'), Finger(1, 0, 'G', 'D', 'S')])]}
    } {{[]} {['right']} {['right']} {['left']} {['left']} {['left', 'right']} {[]}}

    spacing {the least gate spacing, with the lesser first and last} {
        {structure.least_spacing([Finger(x, 0, 'G', 'S', 'D') for x in (0, 10, 15)])}
        {structure.least_spacing([Finger(x, 0, 'G', 'S', 'D') for x in (0, 5, 15)])}
        {structure.least_spacing([Finger(x, 0, 'G', 'S', 'D') for x in (15, 0, 10)])}
        {structure.least_spacing([Finger(0, 0, 'G', 'S', 'D')])}
    } {5 5 5 {error: a gate spacing needs two fingers, not 1}}

    pitch {the pitch is the least spacing of the matched rows only} {
        {structure.finger_pitch([[Finger(x, 0, 'G', 'S', 'DA' if x % 40 else 'DB') for x in (0, 20, 40, 60)], [Finger(x, 0, 'G', 'S', 'DA' if x % 20 else 'DB') for x in (0, 10, 20, 30)]])}
        {structure.finger_pitch([[Finger(x, 0, 'G', 'S', 'DA' if x % 20 else 'DB') for x in (0, 10, 20, 30)], [Finger(x, 0, 'G', 'S', 'DA' if x % 40 else 'DB') for x in (0, 20, 40, 60)]])}
        {structure.finger_pitch([[Finger(x, 0, 'G', 'S', 'D') for x in (0, 3, 6)], [Finger(x, 0, 'G', 'S', 'DA' if x % 40 else 'DB') for x in (0, 20, 40, 60)]])}
        {structure.finger_pitch([[Finger(x, 0, 'G', 'S', 'DA' if x % 40 else 'DB') for x in (0, 20, 40, 60)], [Finger(x, 0, 'G', 'S', 'D') for x in (0, 3, 6)]])}
        {structure.finger_pitch([[Finger(0, 0, 'G', 'S', 'D'), Finger(5, 0, 'G', 'D', 'S')]])}
    } {10 10 20 20 {error: no matched row}}

    centroid-limit {centroids one pitch apart fail, just under one pitch pass} {
        {names(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DB'), Finger(30, 0, 'G', 'S', 'DB')], 20))}
        {names(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DB'), Finger(30, 0, 'G', 'S', 'DB')], 21))}
        {names(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DB'), Finger(30, 0, 'G', 'S', 'DB')], 19))}
    } {{['gate G, diffusion DA and S | gate G, diffusion DB and S']} {[]} {['gate G, diffusion DA and S | gate G, diffusion DB and S']}}

    centroid-orders {A left of B and B left of A, given in either order, both fail} {
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(10, 0, 'G', 'S', 'DB')], 10))}
        {len(structure.centroid_misses([Finger(10, 0, 'G', 'S', 'DB'), Finger(0, 0, 'G', 'S', 'DA')], 10))}
        {len(structure.centroid_misses([Finger(10, 0, 'G', 'S', 'DA'), Finger(0, 0, 'G', 'S', 'DB')], 10))}
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DB'), Finger(10, 0, 'G', 'S', 'DA')], 10))}
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(10, 0, 'G', 'S', 'DB')], 11))}
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DB'), Finger(10, 0, 'G', 'S', 'DA')], 11))}
    } {1 1 1 1 0 0}

    centroid-y {centroids apart in y only, in either order} {
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(0, 30, 'G', 'S', 'DB')], 30))}
        {len(structure.centroid_misses([Finger(0, 30, 'G', 'S', 'DB'), Finger(0, 0, 'G', 'S', 'DA')], 30))}
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(0, 30, 'G', 'S', 'DB')], 31))}
    } {1 1 0}

    centroid-diagonal {3 and 4 apart make 5, against a pitch of 5 and of 6} {
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(3, 4, 'G', 'S', 'DB')], 5))}
        {len(structure.centroid_misses([Finger(0, 0, 'G', 'S', 'DA'), Finger(3, 4, 'G', 'S', 'DB')], 6))}
    } {1 0}

    centroid-third {only the pair that stands apart is named, wherever it is listed} {
        {names(structure.centroid_misses([Finger(0, 0, 'GA', 'S', 'D'), Finger(4, 0, 'GB', 'S', 'D'), Finger(12, 0, 'GC', 'S', 'D')], 10))}
        {names(structure.centroid_misses([Finger(12, 0, 'GC', 'S', 'D'), Finger(4, 0, 'GB', 'S', 'D'), Finger(0, 0, 'GA', 'S', 'D')], 10))}
    } {{['gate GA, diffusion D and S | gate GC, diffusion D and S']} {['gate GA, diffusion D and S | gate GC, diffusion D and S']}}

    centroid-dummies {dummies do not move a centroid} {
        {len(structure.centroid_misses([Finger(0, 0, 'S', 'S', 'S'), Finger(10, 0, 'G', 'S', 'DA'), Finger(10, 0, 'G', 'S', 'DB')], 1))}
        {sorted(float(x) for x, y in structure.centroids([Finger(-90, 0, 'S', 'S', 'S'), Finger(10, 0, 'G', 'S', 'DA'), Finger(20, 0, 'G', 'S', 'DA')]).values())}
    } {0 {[15.0]}}

    stream {the record chain must end in ENDLIB, with zero padding only} {
        {structure.stream_problem(b'\x00\x06\x00\x02\x02\x58' + b'\x00\x04\x04\x00')}
        {structure.stream_problem(b'\x00\x06\x00\x02\x02\x58' + b'\x00\x04\x04\x00' + bytes(10))}
        {structure.stream_problem(b'\x00\x06\x00\x02\x02\x58' + b'\x00\x04\x04\x00' + b'x')}
        {structure.stream_problem(b'\x00\x06\x00\x02\x02\x58')}
        {structure.stream_problem(b'\x00\x06\x00\x02\x02\x58' + b'\x00\x02')}
        {structure.stream_problem(b'\x00\x06\x00\x02\x02\x58' + b'\x00\x08\x04\x00')}
        {structure.stream_problem(b'text')}
    } {None None {holds data after its ENDLIB record} {is cut short (no ENDLIB record)} {ends inside a record header at byte 6} {has a record of 8 bytes at byte 6 of 10} {is not a GDS stream file (no HEADER record)}}
}

foreach {name description expressions expected} $structure_test::units {
    test structure-unit-$name $description -body {
        structure_test::unit $name
    } -result $expected
}
