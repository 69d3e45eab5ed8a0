# ------------------------------------------------------------------------------
# mosrow.tcl  finger row with end dummies inside its guard ring
# ------------------------------------------------------------------------------

namespace eval fukumag {}

proc fukumag::mosrow {cell args} {
    set who mosrow
    fukumag::options::cellname $who $cell
    set options [fukumag::options::parse $who $args [dict create \
        type "" w "" l "" nf "" dummies 1 fingers "" devices "" contacts 1 ring_width 0.41] {type w l}]
    set type [dict get $options type]
    fukumag::mos::kind $who $type
    set ringwidth [fukumag::ring::width $who -ring_width [dict get $options ring_width]]
    set row [fukumag::mos::row $who $type $options $args]

    set drawn [fukumag::ring::enclose $who $type $row $ringwidth]

    return [fukumag::netlist::write mosrow $cell $type $drawn]
}
