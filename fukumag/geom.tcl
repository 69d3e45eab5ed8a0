# ------------------------------------------------------------------------------
# geom.tcl  shapes in nanometres, contacts, ports, cell output
# ------------------------------------------------------------------------------

namespace eval fukumag::geom {}

# ==============================================================================
# Units
# ==============================================================================

# Microns to nanometres, refused off the 5 nm grid
proc fukumag::geom::nm {microns} {
    set value [expr {round($microns * 1000.0)}]
    if {abs($value - $microns * 1000.0) > 0.01} {
        error "geom: $microns um is not on the 1 nm grid"
    }
    if {$value % [fukumag::rules::get grid] != 0} {
        error "geom: $microns um is not on the 5 nm manufacturing grid"
    }
    return $value
}

# Nanometres to Magic's internal units of 5 nm
proc fukumag::geom::internal {args} {
    set grid [fukumag::rules::get grid]
    set values {}
    foreach value $args {
        if {$value % $grid} {
            error "geom: $value nm is off the 5 nm grid"
        }
        lappend values [expr {$value / $grid}]i
    }
    return $values
}

# Round up to the manufacturing grid
proc fukumag::geom::ceilgrid {nanometres} {
    set grid [fukumag::rules::get grid]
    return [expr {int(ceil(double($nanometres) / $grid)) * $grid}]
}

# ==============================================================================
# Shapes
# ==============================================================================

# A shape is {layer x1 y1 x2 y2}, corners in nm
proc fukumag::geom::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    return [list $layer $x1 $y1 $x2 $y2]
}

# Rectangle around a centre
proc fukumag::geom::centred {layer cx cy width height} {
    set hx [expr {$width / 2}]
    set hy [expr {$height / 2}]
    if {$width % 2 || $height % 2} {
        error "geom: centred $layer box of $width x $height nm has an odd size"
    }
    return [rect $layer [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]]
}

proc fukumag::geom::bbox {shapes} {
    set first 1
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$first} {
            lassign [list $x1 $y1 $x2 $y2] left bottom right top
            set first 0
            continue
        }
        set left   [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right  [expr {max($right, $x2)}]
        set top    [expr {max($top, $y2)}]
    }
    if {$first} {
        error "geom: bounding box of no shapes"
    }
    return [list $left $bottom $right $top]
}

# Shapes moved by dx, dy; a port keeps its name ahead of the shape
proc fukumag::geom::shift {shapes dx dy} {
    set moved {}
    foreach shape $shapes {
        lassign [lrange $shape end-4 end] layer x1 y1 x2 y2
        lappend moved [list {*}[lrange $shape 0 end-5] $layer \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

# Round down to the manufacturing grid
proc fukumag::geom::floorgrid {nanometres} {
    set grid [fukumag::rules::get grid]
    return [expr {int(floor(double($nanometres) / $grid)) * $grid}]
}

# ==============================================================================
# Via stacks
# ==============================================================================

# mcon on li with its met1 pad, met1 grown by m1.5 along y
proc fukumag::geom::mcon {cx cy} {
    set cut [fukumag::rules::get ct.1]
    set pad [expr {$cut + 2 * [fukumag::rules::get m1.4]}]
    set long [expr {$cut + 2 * [fukumag::rules::get m1.5]}]
    return [list \
        [centred viali  $cx $cy $cut $cut] \
        [centred metal1 $cx $cy $pad $long]]
}

# via1 with met1 and met2 pads; met2 grown by m2.5 along x, met1 along y
proc fukumag::geom::via1 {cx cy} {
    set cut [fukumag::rules::get via.1a]
    set side [expr {$cut + 2 * [fukumag::rules::get via.4a]}]
    set long1 [expr {$cut + 2 * [fukumag::rules::get via.5a]}]
    set long2 [expr {$cut + 2 * [fukumag::rules::get m2.5]}]
    return [list \
        [centred via1   $cx $cy $side $side] \
        [centred metal1 $cx $cy $side $long1] \
        [centred metal2 $cx $cy $long2 $side]]
}

# ==============================================================================
# Cell output
# ==============================================================================

# Paints shapes and ports into a fresh Magic cell, then writes CELL.mag and
# CELL.gds into folder/layout, and the netlist and the description into
# folder/spice. All views are written into a scratch folder first and renamed
# together, so a failed build leaves no half-written or mismatched view.
proc fukumag::geom::write_views {cell shapes ports netlist description folder} {
    if {[catch {::magic::tech name}]} {
        error "geom: $cell must be drawn inside Magic"
    }
    set targets [dict create \
        $cell.mag   [file join $folder layout $cell.mag] \
        $cell.gds   [file join $folder layout $cell.gds] \
        $cell.spice [file join $folder spice $cell.spice] \
        $cell.dict  [file join $folder spice $cell.dict]]
    dict for {name target} $targets {
        if {[file isdirectory $target]} {
            error "geom: $target is a folder, so $cell cannot be written"
        }
    }
    set scratch [file join $folder .$cell.[pid].tmp]
    file delete -force $scratch
    file mkdir $scratch

    set status [catch {
        # Drop an earlier drawing of the same name, so that Magic neither keeps
        # its paint nor complains of its timestamp on save
        if {[::magic::cellname list exists $cell] ne "0"} {
            ::magic::load fukumag_blank -silent
            ::magic::cellname delete $cell
        }
        ::magic::load $cell -silent
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            ::magic::box values {*}[internal $x1 $y1 $x2 $y2]
            ::magic::paint $layer
        }
        set index 0
        foreach port $ports {
            lassign $port name layer x1 y1 x2 y2
            incr index
            ::magic::box values {*}[internal $x1 $y1 $x2 $y2]
            ::magic::label $name c $layer
            ::magic::select area label
            ::magic::port make $index
            ::magic::select clear
        }
        ::magic::box values 0 0 0 0
        set here [pwd]
        cd $scratch
        set written [catch {
            ::magic::save $cell
            ::magic::gds write $cell
        } message options]
        cd $here
        if {$written} {
            return -options $options $message
        }
        foreach {name text} [list $cell.spice $netlist $cell.dict $description] {
            set channel [open [file join $scratch $name] w]
            puts -nonewline $channel $text
            close $channel
        }
        dict for {name target} $targets {
            if {![file isfile [file join $scratch $name]]} {
                error "geom: Magic wrote no $name"
            }
        }
    } message options]
    if {$status} {
        file delete -force $scratch
        return -options $options $message
    }
    dict for {name target} $targets {
        file mkdir [file dirname $target]
        file rename -force [file join $scratch $name] $target
    }
    file delete -force $scratch
    return [dict values $targets]
}

# The text of a file; absent is the message when it cannot be read
proc fukumag::geom::read_text {path absent} {
    if {![file isfile $path] || ![file readable $path]} {
        error $absent
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes text to a file through a scratch name and a rename
proc fukumag::geom::write_text {path text} {
    if {[file isdirectory $path]} {
        error "geom: $path is a folder"
    }
    file mkdir [file dirname $path]
    set scratch $path.[pid].tmp
    set channel [open $scratch w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $scratch $path
    return $path
}
