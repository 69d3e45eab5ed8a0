# ------------------------------------------------------------------------------
# rules.tcl  sky130 rule values in nanometres, by rule name
# ------------------------------------------------------------------------------

namespace eval fukumag::rules {
    variable value [dict create]

    # ==========================================================================
    # Diffusion and tap
    # ==========================================================================
    dict set value difftap.1   150   ;# diff or tap width
    dict set value difftap.2   420   ;# diff width of a transistor
    dict set value difftap.3   270   ;# diff or tap spacing
    dict set value difftap.8   180   ;# nwell enclosure of p diff
    dict set value difftap.9   340   ;# n diff spacing to nwell
    dict set value difftap.10  180   ;# nwell enclosure of n tap
    dict set value difftap.11  130   ;# p tap spacing to nwell

    # ==========================================================================
    # Well
    # ==========================================================================
    dict set value nwell.1     840   ;# nwell width
    dict set value nwell.2a   1270   ;# nwell spacing

    # ==========================================================================
    # Poly
    # ==========================================================================
    dict set value poly.1a     150   ;# gate length, nfet_01v8 and pfet_01v8
    dict set value poly.2      210   ;# poly spacing
    dict set value poly.4       75   ;# poly spacing to diff
    dict set value poly.7      250   ;# diff extension past a gate
    dict set value poly.8      130   ;# poly extension past a gate (endcap)

    # ==========================================================================
    # Local interconnect contact
    # ==========================================================================
    dict set value licon.1     170   ;# contact size
    dict set value licon.2     170   ;# contact spacing
    dict set value licon.5a     40   ;# diff enclosure of a contact
    dict set value licon.5c     60   ;# diff enclosure of a contact, one direction
    dict set value licon.7     120   ;# tap enclosure of a contact, one direction
    dict set value licon.8      50   ;# poly enclosure of a contact
    dict set value licon.8a     80   ;# poly enclosure of a contact, one direction
    dict set value licon.11     55   ;# diff contact spacing to gate

    # ==========================================================================
    # Local interconnect
    # ==========================================================================
    dict set value li.1        170   ;# width
    dict set value li.3        170   ;# spacing
    dict set value li.5         80   ;# enclosure of a contact, one direction

    # ==========================================================================
    # li to met1 contact
    # ==========================================================================
    dict set value ct.1        170   ;# mcon size
    dict set value ct.2        190   ;# mcon spacing

    # ==========================================================================
    # Metal 1 and via1
    # ==========================================================================
    dict set value m1.1        140   ;# width
    dict set value m1.2        140   ;# spacing
    dict set value m1.4         30   ;# enclosure of mcon
    dict set value m1.5         60   ;# enclosure of mcon, one direction
    dict set value m1.7     140000   ;# area of a hole, nm2
    dict set value via.1a      150   ;# via1 size
    dict set value via.2       170   ;# via1 spacing
    dict set value via.4a       55   ;# met1 enclosure of via1
    dict set value via.5a       85   ;# met1 enclosure of via1, one direction

    # ==========================================================================
    # Metal 2
    # ==========================================================================
    dict set value m2.1        140   ;# width
    dict set value m2.2        140   ;# spacing
    dict set value m2.4         55   ;# enclosure of via1
    dict set value m2.5         85   ;# enclosure of via1, one direction
    dict set value m2.3b       280   ;# spacing to metal2 wider than 3 um

    # ==========================================================================
    # Via2, metal 3, via3, metal 4 and the MiM capacitor
    # ==========================================================================
    dict set value via2.1a     200   ;# via2 size
    dict set value via2.2      200   ;# via2 spacing
    dict set value via2.4       40   ;# met2 enclosure of via2
    dict set value via2.4a      85   ;# met2 enclosure of via2, one direction
    dict set value m3.1        300   ;# metal3 width
    dict set value m3.2        300   ;# metal3 spacing
    dict set value m3.4         65   ;# met3 enclosure of via2
    dict set value m3.6     240000   ;# metal3 area, nm2
    dict set value via3.1      200   ;# via3 size
    dict set value via3.2      200   ;# via3 spacing
    dict set value via3.4       60   ;# met3 enclosure of via3
    dict set value via3.5       90   ;# met3 enclosure of via3, one direction
    dict set value m4.1        300   ;# metal4 width
    dict set value m4.2        300   ;# metal4 spacing
    dict set value m4.3         65   ;# met4 enclosure of via3
    dict set value m4.4a    240000   ;# metal4 area, nm2
    dict set value via3.c      320   ;# via3 with its metal enclosure, least width
    dict set value capm.1     1000   ;# MiM cap width
    dict set value capm.2a     840   ;# MiM cap spacing
    dict set value capm.3      140   ;# metal3 enclosure of a MiM cap
    dict set value capm.4       80   ;# MiM cap enclosure of its contact
    dict set value capm.5       80   ;# MiM cap spacing to via3

    # ==========================================================================
    # Latch-up and current
    # ==========================================================================
    dict set value lu.2      15000   ;# diffusion distance to a tap contact (LU.2, LU.3)

    # No electromigration figure was found in the kit's documentation, so
    # straps and vias are held to conservative DC figures (uA per um of metal
    # width, uA per via1)
    dict set value em.metal   1000   ;# met1 and met2, uA per um of width
    dict set value em.via1     100   ;# uA per via1 cut
    dict set value em.via2     100   ;# uA per via2 cut
    dict set value em.via3     100   ;# uA per via3 cut

    # ==========================================================================
    # Wiring capacitance to the substrate over field, from Magic's extraction
    # rules for sky130A (aF per um2 of area, aF per um of edge)
    # ==========================================================================
    dict set value cap.metal1.area    25.78
    dict set value cap.metal1.fringe  40.57
    dict set value cap.metal2.area    17.5
    dict set value cap.metal2.fringe  37.76
    dict set value cap.metal3.area    12.37
    dict set value cap.metal3.fringe  40.99
    dict set value cap.metal4.area     8.42
    dict set value cap.metal4.fringe  36.68

    # ==========================================================================
    # Manufacturing grid
    # ==========================================================================
    dict set value grid          5

    # ==========================================================================
    # Poly resistor
    # ==========================================================================
    dict set value licon.1c   2000   ;# slot contact length on a poly resistor
    dict set value poly.9      480   ;# poly resistor spacing to poly, diff or tap
    dict set value m1.6      83000   ;# met1 area, nm2
}

proc fukumag::rules::get {name} {
    variable value
    if {![dict exists $value $name]} {
        error "rules: no value for rule $name"
    }
    return [dict get $value $name]
}
