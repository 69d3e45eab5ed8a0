# ------------------------------------------------------------------------------
# diffpair.tcl  interdigitated differential pair in its guard ring
# ------------------------------------------------------------------------------

namespace eval fukumag {}

proc fukumag::diffpair {cell args} {
    set who diffpair
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        type "" w "" l "" nf 8 dummies 1 rows 1 contacts 1 ring_width 0.41] {type w l}]
    set type [dict get $options type]
    fukumag::mos::kind $who $type
    fukumag::mos::size $who $type [dict get $options w] [dict get $options l]
    set nf [fukumag::match::fingers $who -nf [dict get $options nf]]
    set dummies [fukumag::mos::count $who -dummies [dict get $options dummies] 0]
    set rows [fukumag::mos::count $who -rows [dict get $options rows] 1]
    set ringwidth [fukumag::ring::width $who -ring_width [dict get $options ring_width]]
    set placement [fukumag::match::pair $who [expr {$nf / 2}] $rows]
    set rowfingers {}
    foreach units $placement {
        lappend rowfingers [fukumag::match::row $units $dummies]
    }

    # Drain tracks between two source tracks, gate tracks likewise
    set devices [dict create A [dict create d DA g GA s S] B [dict create d DB g GB s S]]
    set lower [expr {$dummies ? {S GA GB S} : {GA GB}}]
    set routing [dict create upper {S DA DB S} lower $lower groups {{DA DB} {GA GB}}]
    set row [fukumag::match::rows $who $type $options $rowfingers $devices $routing {DA DB GA GB S}]

    set drawn [fukumag::ring::enclose $who $type $row $ringwidth]
    set result [fukumag::netlist::write diffpair $cell $type $drawn]
    return [dict merge $result [dict create placement $placement]]
}
