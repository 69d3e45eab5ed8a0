# ------------------------------------------------------------------------------
# ringnet.tcl  ring net check of device-free cells
# ------------------------------------------------------------------------------
# Run in Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/ringnet.tcl [-build FOLDER] CELL...

namespace eval ringnet {
    # Well layers that join tap pieces, erased before the piece count
    variable wells pwell,nwell,dnwell,isosub,photo

    # Keywords of a .ext file that this check reads
    variable keywords {
        timestamp version tech style scale resistclasses parameters
        node substrate port attr equiv cap subcap device fet use merge
    }

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable empty ringnet_empty
    variable serial 0
}

# A count with its noun, "1 node" or "2 nodes"
proc ringnet::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

# ==============================================================================
# GDS stream
# ==============================================================================

# Walks the GDS records. Returns the structure names, or an error that says
# where the stream breaks.
proc ringnet::stream {path} {
    if {![file isfile $path]} {
        error "no GDS $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set names {}
    set open 0
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "GDS record header cut short at byte $offset"
        }
        binary scan $data "@${offset}Sucucu" length type kind
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "GDS record of length $length at byte $offset is broken"
        }
        if {$type > 0x3b || $kind > 6} {
            error [format "GDS record type 0x%02x data type %d at byte %d is unknown" $type $kind $offset]
        }
        if {$offset == 0 && $type != 0x00} {
            error "GDS does not begin with a HEADER record"
        }
        switch -- $type {
            5 {
                if {$open} {error "GDS structure begins inside another at byte $offset"}
                set open 1
            }
            6 {
                set text [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
                lappend names [string trimright $text "\0"]
            }
            7 {
                if {!$open} {error "GDS structure ends without a beginning at byte $offset"}
                set open 0
            }
            4 {
                set ended 1
                set offset [expr {$offset + $length}]
                break
            }
        }
        set offset [expr {$offset + $length}]
    }
    if {!$ended} {
        error "GDS has no ENDLIB record"
    }

    # Padding after ENDLIB must be zeros
    if {[string trimright [string range $data $offset end] "\0"] ne ""} {
        error "GDS holds data after its ENDLIB record"
    }
    return $names
}

# ==============================================================================
# Schematic
# ==============================================================================

# Returns a dict: ports of the cell's .subckt (or the key missing), and
# problems, a list of reasons
proc ringnet::schematic {path cell} {
    if {![file isfile $path]} {
        return [dict create problems [list "no schematic $path"]]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set result [dict create]
    set problems {}
    set devices {}
    set inside ""
    set number 0
    foreach line $lines {
        incr number
        set first [string tolower [string index $line 0]]
        if {$line eq "" || $first eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {[string is alpha $first]} {
            lappend devices [lindex $words 0]
        } elseif {$keyword eq ".subckt" && [llength $words] < 2} {
            lappend problems "schematic line $number is not understood: $line"
        } elseif {$keyword eq ".subckt"} {
            if {$inside ne ""} {
                lappend problems "schematic nests .subckt [lindex $words 1] in $inside"
            }
            set inside [lindex $words 1]
            if {[string equal -nocase $inside $cell]} {
                if {[dict exists $result ports]} {
                    lappend problems "schematic has two .subckt lines for $cell"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || [string equal -nocase $word params:]} {
                        break
                    }
                    lappend ports $word
                }
                dict set result ports $ports
            }
        } elseif {$keyword eq ".ends"} {
            if {$inside eq ""} {
                lappend problems "schematic has .ends without .subckt"
            }
            set inside ""
        } elseif {$keyword ne ".end"} {
            lappend problems "schematic line $number is not understood: $line"
        }
    }
    if {$inside ne ""} {
        lappend problems "schematic .subckt $inside has no .ends"
    }
    if {[llength $devices]} {
        lappend problems "schematic holds [count [llength $devices] {device line}] ([join $devices {, }])"
    }
    if {![dict exists $result ports]} {
        lappend problems "schematic has no .subckt line for $cell"
        return [dict create problems $problems]
    }
    dict set result problems $problems
    return $result
}

# ==============================================================================
# Extraction
# ==============================================================================

# Reads a .ext file. Returns a dict: nodes (name and layer pairs), ports
# (names), devices, uses (lines) and problems.
proc ringnet::extraction {path} {
    variable keywords
    set result [dict create nodes {} ports {} devices {} uses {} problems {}]
    if {![file isfile $path]} {
        dict lappend result problems "no extraction $path"
        return $result
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set keyword [lindex [regexp -inline {^\S+} $line] 0]
        if {$keyword ni $keywords} {
            dict lappend result problems "extraction line $number is not understood: $line"
            continue
        }
        switch -- $keyword {
            node - substrate {
                if {![regexp {^\S+ "([^"]+)" \S+ \S+ -?\d+ -?\d+ (\S+)} $line -> name layer]} {
                    dict lappend result problems "extraction line $number is not understood: $line"
                    continue
                }

                # The substrate line without a layer is the bulk that every
                # extraction has, so it is no node of the cell.
                if {$keyword eq "substrate" && $layer eq "space"} {
                    continue
                }
                dict lappend result nodes [list $name $layer]
            }
            port {
                if {![regexp {^port "([^"]+)" \d+ -?\d+ -?\d+ -?\d+ -?\d+ \S+$} $line -> name]} {
                    dict lappend result problems "extraction line $number is not understood: $line"
                    continue
                }
                dict lappend result ports $name
            }
            device - fet {
                dict lappend result devices $line
            }
            use - merge {
                dict lappend result uses $line
            }
        }
    }
    return $result
}

# ==============================================================================
# Pieces without the wells
# ==============================================================================

# Removes the wells and every net reached from a port label from the loaded
# cell, and returns the paint layers left over. Extraction joins tap pieces
# through the well and the substrate, so a ring cut in two is still one node
# there. This count sees the cut.
proc ringnet::pieces {box ports} {
    variable wells
    ::magic::select clear
    ::magic::box values {*}$box
    ::magic::erase $wells

    set problems {}
    foreach port [lsort -unique $ports] {
        if {[::magic::goto $port] eq ""} {
            lappend problems "port $port has no label in the layout"
            continue
        }
        ::magic::select clear
        ::magic::select net
        if {[lindex [::magic::what -list] 0] eq ""} {
            lappend problems "port $port labels no paint"
            continue
        }
        ::magic::delete
        ::magic::select clear
    }

    ::magic::box values {*}$box
    ::magic::select area
    set left [lindex [::magic::what -list] 0]
    ::magic::select clear
    if {[llength $left]} {
        lappend problems "paint not joined to a port except through a well ([join [lsort -unique $left] {, }])"
    }
    return $problems
}

# ==============================================================================
# One cell
# ==============================================================================

# Magic has no clock command, so a counter keeps scratch folders apart
proc ringnet::scratch {} {
    variable serial
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base ringnet.[pid].[incr serial]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Drops cells from Magic's memory without the save prompt
proc ringnet::forget {cells} {
    variable empty
    ::magic::load $empty -silent
    foreach cell $cells {
        if {$cell ne $empty && $cell ne "(UNNAMED)"} {
            ::magic::cellname delete $cell -noprompt
        }
    }
}

# Reads the GDS into Magic and extracts it. Returns a dict: problems, and
# the extraction when there was one.
proc ringnet::layout {gds cell} {
    if {[catch {stream $gds} names]} {
        return [dict create problems [list $names]]
    }
    if {$cell ni $names} {
        return [dict create problems [list "GDS holds no structure $cell (only [join $names {, }])"]]
    }

    # Drop a cell of the same name first, so that gds read does not merge
    # the stream into a drawing still held in memory.
    if {[::magic::cellname list exists $cell] ne "0"} {
        forget [list $cell]
    }
    set before [::magic::cellname list allcells]
    set grid [::magic::tech lambda]
    set folder [scratch]
    set here [pwd]
    set result [dict create problems {}]
    try {
        ::magic::gds read $gds
        if {[::magic::tech lambda] ne $grid} {
            dict lappend result problems \
                "reading the GDS changed Magic's grid from $grid to [::magic::tech lambda]"
        }
        if {$cell ni [::magic::cellname list allcells]} {
            dict lappend result problems "Magic read no cell $cell from the GDS"
            return $result
        }
        ::magic::load $cell
        ::magic::select top cell
        set box [::magic::box values]
        ::magic::select clear

        cd $folder
        ::magic::extract all
        cd $here
        set extracted [extraction [file join $folder $cell.ext]]
        dict set result extracted $extracted
        dict lappend result problems {*}[dict get $extracted problems]
        set devices [dict get $extracted devices]
        if {[llength $devices]} {
            set models [lsort -unique [lmap line $devices {lindex $line 2}]]
            dict lappend result problems "layout holds [count [llength $devices] device] ([join $models {, }])"
        }
        if {[llength [dict get $extracted uses]]} {
            dict lappend result problems "layout holds subcells, which this check does not follow"
        }
        dict lappend result problems {*}[pieces $box [dict get $extracted ports]]
    } finally {
        cd $here
        set added {}
        foreach name [::magic::cellname list allcells] {
            if {$name ni $before} {
                lappend added $name
            }
        }
        forget $added
        file delete -force $folder
    }
    return $result
}

# Returns "pass", or "FAIL" and the reasons
proc ringnet::check {gds schematic cell} {
    if {[catch {judge $gds $schematic $cell} problems]} {
        set problems [list "check crashed: $problems"]
    }
    if {[llength $problems] == 0} {
        return pass
    }
    return "FAIL [join $problems {; }]"
}

proc ringnet::judge {gds schematic cell} {
    set wanted [schematic $schematic $cell]
    set found [layout $gds $cell]
    set problems [concat [dict get $wanted problems] [dict get $found problems]]
    if {![dict exists $wanted ports] || ![dict exists $found extracted]} {
        return $problems
    }

    # Nodes against the schematic ports
    set ports [dict get $wanted ports]
    set nodes [dict get $found extracted nodes]
    set labels [dict get $found extracted ports]
    if {[llength $nodes] != [llength $ports]} {
        lappend problems \
            "layout has [count [llength $nodes] node] for [count [llength $ports] {schematic port}]"
    }
    foreach node $nodes {
        lassign $node name layer
        if {$name ni $labels} {
            lappend problems "node $name on $layer carries no port label"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        lappend problems "schematic names a port twice ($ports)"
    }
    if {[lsort -unique $labels] ne [lsort -unique $ports]} {
        lappend problems "layout ports ([join [lsort -unique $labels] {, }]) differ from schematic ports ([join $ports {, }])"
    }
    return $problems
}

# ==============================================================================
# Command line
# ==============================================================================

# Every outcome ends in exit, because an error that escapes a script run by
# Magic leaves Magic with status 0.
proc ringnet::main {arguments} {
    variable root
    set build [file join $root build]
    if {[lindex $arguments 0] eq "-build"} {
        set build [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        puts "ringnet: FAIL, no cell given"
        return 1
    }

    set failed 0
    foreach cell $arguments {
        set verdict [check [file join $build layout $cell.gds] [file join $build spice $cell.spice] $cell]
        puts "ringnet $cell: $verdict"
        if {$verdict ne "pass"} {
            incr failed
        }
    }
    set total [llength $arguments]
    if {$failed} {
        puts "ringnet: FAIL, $failed of $total cells fail"
        return 1
    }
    puts "ringnet: pass, $total of $total cells"
    return 0
}

# Words after this script on Magic's command line. Called is 0 when the
# file is sourced by another script, such as the tests.
proc ringnet::commandline {script} {
    set index 0
    foreach word $::argv {
        incr index
        if {[file normalize $word] eq [file normalize $script]} {
            return [list 1 [lrange $::argv $index end]]
        }
    }
    return [list 0 {}]
}

lassign [ringnet::commandline [info script]] ringnet::called ringnet::arguments
if {$ringnet::called} {
    if {[catch {ringnet::main $ringnet::arguments} ringnet::status]} {
        puts "ringnet: FAIL, crashed: $ringnet::status"
        exit 1
    }
    exit $ringnet::status
}
