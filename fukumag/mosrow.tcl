# ------------------------------------------------------------------------------
# mosrow.tcl  finger row with end dummies inside its guard ring
# ------------------------------------------------------------------------------

namespace eval fukumag {}

proc fukumag::mosrow {cell args} {
    set who mosrow
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        type "" w "" l "" nf "" dummies 1 fingers "" devices "" contacts 1 ring_width 0.41] {type w l}]

    # Checks
    set type [dict get $options type]
    set kind [fukumag::mos::kind $who $type]
    lassign [fukumag::mos::size $who $type [dict get $options w] [dict get $options l]] wnm lnm
    set ringwidth [fukumag::ring::width $who -ring_width [dict get $options ring_width]]
    set contacts [fukumag::mos::count $who -contacts [dict get $options contacts] 1]
    if {$contacts > 4} {
        error "$who: -contacts $contacts is above 4 columns of cuts"
    }
    if {[dict get $options fingers] ne ""} {
        if {[dict get $options nf] ne ""} {
            error "$who: give -nf or -fingers, not both"
        }
        if {"-dummies" in $args} {
            error "$who: -dummies goes with -nf; with -fingers, dummies are named in the list"
        }
        set fingers [dict get $options fingers]
        set devices [dict get $options devices]
        if {$devices eq ""} {
            set devices [dict create M [dict create d D g G s S]]
        }
        if {[catch {dict size $devices}] || [llength $devices] % 2} {
            error "$who: -devices '$devices' is not a list of names and nets"
        }
    } else {
        set nf [fukumag::mos::count $who -nf [dict get $options nf] 1]
        set dummies [fukumag::mos::count $who -dummies [dict get $options dummies] 0]
        set devices [dict create M [dict create d D g G s S]]
        set fingers [concat [lrepeat $dummies dummy] [lrepeat $nf M] [lrepeat $dummies dummy]]
    }
    set row [fukumag::mos::orient $who $fingers $devices]
    set ringtype [expr {$type eq "nfet" ? "ptap" : "ntap"}]

    # Ports: device nets in order of first use, then the body
    set ports {}
    dict for {name nets} $devices {
        foreach terminal {d g s} {
            set net [dict get $nets $terminal]
            if {$net ni $ports} {lappend ports $net}
        }
    }
    if {"B" in $ports} {
        error "$who: net B is the body and cannot be a device terminal"
    }

    # Draw
    set plan [fukumag::mos::plan $type $wnm $lnm $row $contacts]
    set shapes [dict get $plan shapes]
    lassign [fukumag::geom::bbox $shapes] x1 y1 x2 y2
    set gap $fukumag::ring::clearance
    set box [list [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]]
    set ring [fukumag::ring::plan $ringtype $box $ringwidth B]
    set all [concat [dict get $ring shapes] $shapes]
    set labels {}
    foreach net $ports {
        lappend labels [list $net metal2 {*}[lrange [dict get $plan tracks $net] 1 end]]
    }
    lappend labels [dict get $ring port]
    lappend ports B

    # Netlist
    set devicelist {}
    set counter 0
    set dummycounter 0
    foreach finger $row {
        lassign $finger name d g s
        if {$name eq "dummy"} {
            set instance D[incr dummycounter]
        } else {
            set instance M[incr counter]
        }
        lappend devicelist [dict create name $instance model [dict get $kind model] \
            d $d g $g s $s b B w $wnm l $lnm]
    }
    set folder [fukumag::options::folder]
    fukumag::geom::write_views $cell $all $labels \
        [fukumag::netlist::subckt $cell $ports $devicelist] $folder
    return [dict create cell $cell bbox [dict get $ring outer] pins $ports devices $devicelist]
}
