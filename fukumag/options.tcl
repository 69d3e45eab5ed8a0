# ------------------------------------------------------------------------------
# options.tcl  option lists of the primitives
# ------------------------------------------------------------------------------

namespace eval fukumag::options {}

# Merges "-name value" pairs into the defaults. Every name must be known and
# every required name given.
proc fukumag::options::parse {who arguments defaults {required {}}} {
    if {[llength $arguments] % 2} {
        error "$who: [lindex $arguments end] has no value"
    }
    set result $defaults
    foreach {name value} $arguments {
        if {![string match -* $name]} {
            error "$who: '$name' is not an option"
        }
        set key [string range $name 1 end]
        if {![dict exists $defaults $key]} {
            error "$who: $name is not an option (one of -[join [lsort [dict keys $defaults]] {, -}])"
        }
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
