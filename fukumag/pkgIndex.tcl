# ------------------------------------------------------------------------------
# pkgIndex.tcl  package index of fukumag
# ------------------------------------------------------------------------------

package ifneeded fukumag 0.1 [list apply {{folder} {
    foreach file {rules geom route mos match guardring netlist options mosrow mirror diffpair latch fingers mimcap resistor sets} {
        uplevel #0 [list source [file join $folder $file.tcl]]
    }
    package provide fukumag 0.1
}} $dir]
