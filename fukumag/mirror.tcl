# ------------------------------------------------------------------------------
# mirror.tcl  common-centroid current mirror in its guard ring
# ------------------------------------------------------------------------------

namespace eval fukumag {}

proc fukumag::mirror {cell args} {
    set who mirror
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        type "" w "" l "" nf 4 ratio {1 1} dummies 1 rows 1 contacts 1 ring_width 0.41] {type w l}]
    set type [dict get $options type]
    fukumag::mos::kind $who $type
    fukumag::mos::size $who $type [dict get $options w] [dict get $options l]
    set nf [fukumag::match::fingers $who -nf [dict get $options nf]]
    lassign [fukumag::match::ratio $who [dict get $options ratio]] unitsA unitsB
    set dummies [fukumag::mos::count $who -dummies [dict get $options dummies] 0]
    set rows [fukumag::mos::count $who -rows [dict get $options rows] 1]
    set ringwidth [fukumag::ring::width $who -ring_width [dict get $options ring_width]]

    # Units of two fingers: nf / 2 for each unit of the ratio
    set countA [expr {$unitsA * $nf / 2}]
    set countB [expr {$unitsB * $nf / 2}]
    set placement [fukumag::match::centroid $who $countA $countB $rows]
    set rowfingers {}
    foreach units $placement {
        lappend rowfingers [fukumag::match::row $units $dummies]
    }

    # Both branches' drain tracks between two source tracks, so that each sees
    # a source track on one side and the other branch on the other
    set devices [dict create A [dict create d DA g G s S] B [dict create d DB g G s S]]
    set lower [expr {$dummies ? {G S} : {G}}]
    set routing [dict create upper {S DA DB S} lower $lower groups {{DA DB}}]
    set row [fukumag::match::rows $who $type $options $rowfingers $devices $routing {DA DB G S}]

    set drawn [fukumag::ring::enclose $who $type $row $ringwidth]
    set result [fukumag::netlist::write mirror $cell $type $drawn]
    return [dict merge $result [dict create placement $placement]]
}
