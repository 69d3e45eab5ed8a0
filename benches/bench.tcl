# ------------------------------------------------------------------------------
# bench.tcl  what every bench shares: cell, decks, readings, main
# ------------------------------------------------------------------------------

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    if {$root ni $::auto_path} {
        lappend ::auto_path $root
    }

    # Lines of ngspice's output that void a run. ngspice can print an error
    # on the end of the line before it (as in "0.00000e+00Error: no such
    # device"), where it is not a word of its own, so "error:" is looked for
    # anywhere.
    variable failures {^.*(?:\merror\M|error:|aborted|timestep too small|no convergence|iteration limit).*$}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Folder of the cells' SPICE and descriptions, from the project's root
    variable cells {build spice}

    # First line of signoff's values.csv
    variable header row,where,value,unit,netlist
}

package require fukumag
package require csv

# ==============================================================================
# The cell
# ==============================================================================

# The description that the netlist writer put beside the cell's SPICE
proc bench::description {cell} {
    variable cells
    return [fukumag::netlist::read_description [file join {*}$cells $cell.dict] $cell]
}

# Devices of the description in the given roles
proc bench::devices {description roles} {
    set found {}
    foreach device [dict get $description devices] {
        if {[dict get $device role] in $roles} {
            lappend found $device
        }
    }
    return $found
}

# W, L and count of devices that must all be of one size; name says what
# they are in messages
proc bench::size {name devices} {
    if {![llength $devices]} {
        error "the description holds no $name"
    }
    set sizes [lsort -unique [lmap device $devices {list [dict get $device w] [dict get $device l]}]]
    if {[llength [lsort -unique -real -index 0 $sizes]] != 1 || [llength [lsort -unique -real -index 1 $sizes]] != 1} {
        error "the $name differ in W or L ([join $sizes {, }])"
    }
    return [list {*}[lindex $sizes 0] [llength $devices]]
}

# Ports that the cell must have
proc bench::ports {cell description required} {
    set ports [dict get $description ports]
    foreach port $required {
        if {$port ni $ports} {
            error "$cell has no port $port (ports: $ports)"
        }
    }
    return $ports
}

# The device type of a MOS cell, whose every device must be of its model
proc bench::type {cell description} {
    set type [dict get $description type]
    if {$type ni {nfet pfet}} {
        error "$cell holds no nfet_01v8 or pfet_01v8 row"
    }
    set model [dict get $fukumag::mos::kinds $type model]
    foreach device [dict get $description devices] {
        if {[dict get $device model] ne $model} {
            error "device [dict get $device instance] of $cell is a [dict get $device model], not a $model"
        }
    }
    return $type
}

# Refuses a device of any role but those allowed
proc bench::roles {cell description allowed} {
    foreach device [dict get $description devices] {
        if {[dict get $device role] ni $allowed} {
            error "device [dict get $device instance] of $cell has the role '[dict get $device role]', not [join $allowed {, }]"
        }
    }
}

# ==============================================================================
# Decks and runs
# ==============================================================================

proc bench::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The schematic under another name, so that it stands beside the extracted cell
proc bench::rename {cell text} {
    set renamed [regsub -all -line -nocase "^(\\.subckt|\\.ends)(\\s+)$cell\\M" $text "\\1\\2${cell}_schematic"]
    if {$renamed eq $text} {
        error "cannot rename .subckt $cell"
    }
    return $renamed
}

# Writes the cell's schematic, renamed, into folder and returns its path
proc bench::schematic {cell folder} {
    variable cells
    set path [file join {*}$cells $cell.spice]
    set text [fukumag::geom::read_text $path "no schematic $path; run make first"]
    return [write [file join $folder schematic.spice] [rename $cell $text]]
}

# Lines that every deck of a bench starts with
proc bench::preamble {title includes} {
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    return $lines
}

# The extracted cell and its schematic, each port on the node that nodes
# gives it; an @ in a node stands for the copy's name
proc bench::instances {cell ports nodes} {
    set lines {}
    foreach {copy subckt} [list extracted $cell schematic ${cell}_schematic] {
        set connect {}
        foreach port $ports {
            if {![dict exists $nodes $port]} {
                error "port $port of $cell is not [join [dict keys $nodes] {, }]"
            }
            lappend connect [string map [list @ $copy] [dict get $nodes $port]]
        }
        lappend lines "x$copy [join $connect] $subckt"
    }
    return $lines
}

# The control section that ends every deck, one thread a run
proc bench::control {args} {
    return [list ".control" "set num_threads=1" {*}$args ".endc" ".end" ""]
}

# Runs a deck in folder under name, keeping its output, and returns the output
proc bench::simulate {folder name text} {
    set deck [write [file join $folder $name.spice] $text]
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    write [file join $folder $name.out] $output
    if {$failed} {
        error "ngspice failed on $name.spice: [string range $output end-600 end]"
    }
    return $output
}

# ==============================================================================
# Readings
# ==============================================================================

# A number that is neither NaN nor infinite
proc bench::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}]
}

# Mean and spread (largest less least) of a record's VOUT over the window
# that ends slack before a time; what names that time in the error
proc bench::window {record before window slack least what} {
    set values {}
    foreach time [dict get $record time] value [dict get $record vout] {
        if {$time >= $before - $window - $slack && $time < $before - $slack} {
            lappend values $value
        }
    }
    if {[llength $values] < $least} {
        error [format "the record holds %d samples in the %.6g us before %s, fewer than %d" \
            [llength $values] [expr {1e6 * $window}] $what $least]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [list [expr {$sum / [llength $values]}] $spread]
}

# Values printed by ngspice as "name = value", each printed once and finite,
# in the order of names. Any failure line of the run fails first.
proc bench::readings {output names} {
    variable failures
    set errors [regexp -all -inline -line -nocase $failures $output]
    if {[llength $errors]} {
        error "ngspice reported: [string trim [lindex $errors 0]]"
    }
    set values {}
    foreach name $names {
        set quoted [regsub -all {[][\\^$.|?*+(){}]} $name {\\&}]
        set found [regexp -all -inline -line -nocase "^\\s*$quoted\\s*=\\s*(\\S+)\\s*\$" $output]
        if {[llength $found] != 2} {
            error "ngspice printed $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            error "$name '$value' is not a number"
        }
        lappend values $value
    }
    return $values
}

# ==============================================================================
# Files that ngspice's wrdata writes
# ==============================================================================

# Lines of numbers, each with its line number, from a wrdata file. A first
# line that does not start with a number is the header naming the columns
# (set wr_vecnames), returned apart; a field that is not a number fails.
proc bench::lines {path kind} {
    variable number
    set text [fukumag::geom::read_text $path "no $kind $path"]
    set header {}
    set rows {}
    set line 0
    foreach row [split $text \n] {
        incr line
        if {[string trim $row] eq ""} continue
        set fields [regexp -all -inline {\S+} $row]
        if {![llength $rows] && ![llength $header] && ![regexp $number [lindex $fields 0]]} {
            set header $fields
            continue
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "line $line of $path holds '$field', which is not a number"
            }
        }
        lappend rows [list $line [lmap field $fields {expr {double($field)}}]]
    }
    return [list $header $rows]
}

# Rows of a wrdata file without a header: count numbers a line, named by
# columns in messages, at least least rows. Each row is its line number and
# its numbers.
proc bench::rows {path kind count columns least} {
    lassign [lines $path $kind] header rows
    if {[llength $header]} {
        error "$path starts with a header, '$header', and not with $columns"
    }
    set found {}
    foreach row $rows {
        lassign $row line values
        if {[llength $values] != $count} {
            error "line $line of $path holds [llength $values] fields, not $columns: '[join $values]'"
        }
        lappend found [list $line {*}$values]
    }
    if {[llength $found] < $least} {
        error "$path holds [llength $found] points, fewer than $least"
    }
    return $found
}

# Columns of a wrdata file written with a header (set wr_vecnames) as a dict
# of name to values: the scale, which must rise, and each of names, which the
# header must name once
proc bench::columns {path kind scale names least} {
    lassign [lines $path $kind] header rows
    if {[lindex $header 0] ne $scale} {
        error "the $kind $path does not start with a header naming $scale"
    }
    set columns [dict create $scale 0]
    foreach name $names {
        set found [lsearch -all -exact $header $name]
        if {[llength $found] != 1} {
            error "the $kind $path names $name [llength $found] times, not once"
        }
        dict set columns $name [lindex $found 0]
    }
    set values [dict create]
    dict for {name column} $columns {
        dict set values $name {}
    }
    set previous -Inf
    foreach row $rows {
        lassign $row line numbers
        if {[llength $numbers] != [llength $header]} {
            error "line $line of the $kind $path holds [llength $numbers] values for [llength $header] columns"
        }
        set at [lindex $numbers 0]
        if {$at <= $previous} {
            error "$scale falls or stands still at line $line of the $kind $path"
        }
        set previous $at
        dict for {name column} $columns {
            dict lappend values $name [lindex $numbers $column]
        }
    }
    if {[llength $rows] < $least} {
        error "the $kind $path holds [llength $rows] samples, fewer than $least"
    }
    return $values
}

# ==============================================================================
# Signoff's figures
# ==============================================================================

# Every line of a values file that signoff writes (spec/values.csv) as
# {row where value unit netlist}. Comment lines may stand only above the
# header.
proc bench::values {path} {
    variable header
    set text [fukumag::geom::read_text $path "cannot read $path; run signoff first"]
    set lines [split [string trimright $text] \n]
    set number 1
    while {[llength $lines] && [string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr number
    }
    if {[lindex $lines 0] ne $header} {
        error "$path does not start with sign-off's header $header"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        incr number
        # csv::split reads an unclosed quote as text, so quotes are counted first
        if {[regexp -all {"} $line] % 2 || [catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "cannot parse line $number of $path: '$line'"
        }
        lappend records $fields
    }
    return $records
}

# The value of one row at one point in records of a values file, which must
# stand there once, in its unit and as a number; netlist, where given, picks
# the records of that netlist
proc bench::figure {records path row where unit {netlist ""}} {
    set found [lsearch -all -inline -exact -index 0 $records $row]
    set found [lsearch -all -inline -exact -index 1 $found $where]
    if {$netlist ne ""} {
        set found [lsearch -all -inline -exact -index 4 $found $netlist]
    }
    set named [string trim "$netlist $row"]
    if {[llength $found] == 0} {
        error "$path holds no $named at '$where'"
    }
    if {[llength $found] > 1} {
        error "$path holds the $named at '$where' [llength $found] times"
    }
    lassign [lindex $found 0] -> -> value written
    if {$written ne $unit} {
        error "$row at '$where' in $path is in '$written', not $unit"
    }
    if {![finite $value]} {
        error "$row at '$where' in $path is '$value', not a number"
    }
    return $value
}

# ==============================================================================
# Main
# ==============================================================================

# A script's own run: true when the file that calls this was started by tclsh
proc bench::invoked {} {
    return [expr {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]}]
}

# Runs a bench or post: prints the figures that the script returns, one
# "name = value" a line, or its error on stderr with exit status 1
proc bench::main {who script} {
    if {[catch {uplevel #0 $script} figures]} {
        puts stderr "$who: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# The figures of a command bench: measure is called with the cell named by
# the one argument, its description, signoff's header and netlist, and the
# run folder
proc bench::command {measure arguments usage} {
    if {[llength $arguments] != 1} {
        error "usage: $usage"
    }
    set cell [lindex $arguments 0]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run this bench through signoff"
        }
    }
    return [{*}$measure $cell [description $cell] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR)]
}

# The path that a post reads: its one argument, or name in signoff's run
# folder
proc bench::path {arguments usage name} {
    if {[llength $arguments] > 1} {
        error "usage: $usage"
    }
    if {[llength $arguments]} {
        return [lindex $arguments 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set and no path is given; run this post through signoff"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}
