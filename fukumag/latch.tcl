# ------------------------------------------------------------------------------
# latch.tcl  cross-coupled pair in its guard ring
# ------------------------------------------------------------------------------

namespace eval fukumag {}

proc fukumag::latch {cell args} {
    set who latch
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

    # Each output is a drain above the row and a gate below it. The gate
    # tracks stand in the reverse order of the drain tracks, so that the two
    # links beyond the row end span the same tracks.
    set devices [dict create A [dict create d QA g QB s S] B [dict create d QB g QA s S]]
    set lower [expr {$dummies ? {S QB QA S} : {QB QA}}]
    set routing [dict create upper {S QA QB S} lower $lower groups {{QA QB}}]
    set row [fukumag::match::rows $who $type $options $rowfingers $devices $routing {QA QB S}]

    set drawn [fukumag::ring::enclose $who $type $row $ringwidth]
    set result [fukumag::netlist::write latch $cell $type $drawn]
    return [dict merge $result [dict create placement $placement]]
}
