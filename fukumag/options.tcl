# ------------------------------------------------------------------------------
# options.tcl  option lists of the primitives
# ------------------------------------------------------------------------------

namespace eval fukumag::options {}

# Merges "-name value" pairs into the defaults. Every name must be known and
# every required name given.
proc fukumag::options::parse {who arguments defaults {required {}}} {
    set result $defaults
    set given {}
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index 2} {
        set name [lindex $arguments $index]
        if {![string match -* $name]} {
            error "$who: '$name' is not an option"
        }
        set key [string range $name 1 end]
        if {![dict exists $defaults $key]} {
            error "$who: $name is not an option (one of -[join [lsort [dict keys $defaults]] {, -}])"
        }
        if {$key in $given} {
            error "$who: $name is given twice"
        }
        set value [lindex $arguments [expr {$index + 1}]]
        if {$index + 1 >= $count || ([string match -* $value] && [dict exists $defaults [string range $value 1 end]])} {
            error "$who: $name has no value"
        }
        lappend given $key
        dict set result $key $value
    }
    foreach key $required {
        if {[dict get $result $key] eq ""} {
            error "$who: -$key has no value"
        }
    }
    return $result
}

# A cell name that is safe as a file name and a SPICE subcircuit
proc fukumag::options::cellname {who cell} {
    if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
        error "$who: cell name '$cell' must be lower case letters, digits and underscores"
    }
    return $cell
}

# The output folder: build/ below the working folder unless set
proc fukumag::options::folder {} {
    if {[info exists ::fukumag::output]} {
        return $::fukumag::output
    }
    return build
}
