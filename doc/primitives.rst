=====================
fukumag primitives
=====================

The primitives are drawn from sky130A mask layers by the Tcl package in ``fukumag/``.
Each one writes its layout and a SPICE subcircuit written from the same parameters.
The parameter sets that are signed off are those of ``primitives/sets.tcl``. The
figures below come from the run ``signoff run signoff/primitives.toml`` of 2026-12-24
on commit 21c0365 (``build/signoff/primitives/spec/values.csv``), unless a section
names another run.

1. Finger row (``mosrow``)
==========================

1.1 Design
----------

A row of nfet_01v8 or pfet_01v8 fingers shares one diffusion. Each source and drain
strip carries a column of diffusion contacts, a local-interconnect strip and an mcon
column, and rises on met1 to a met2 track of its net above the row. Each gate has its
own poly contact pad below the diffusion and falls on met1 to a met2 track of its net
below the row. A net that is both a gate and a diffusion net (end dummies, diode
connections) is joined on met1 beyond the right end of the row. The row stands inside a
closed tap ring, ptap for nfets and ntap in nwell for pfets, whose net is the body B.

Neighbouring fingers share diffusion, so each device finger is turned so that its
shared strip carries the same net. Where both turns are possible, the ends of the row
are sources. End dummies have gate and both diffusions on the net of the strip that they
share, which is the source where possible. The netlist writer emits one ``nf=1`` device
per finger, dummies included, as Magic extracts them.

The finger pitch is the gate length plus 0.29 um, and no less than 0.48 um, where the
poly contact pads set it (L below 0.19 um). ``-contacts 2`` widens each strip to two
columns of contacts (0.63 um between gates), which halves the contact resistance.

1.2 Ports
---------

The ports of a row with one device are listed below.

====  =========================
Port  Function
====  =========================
D     drain track (met2)
G     gate track (met2)
S     source track (met2)
B     body, the guard ring (met1)
====  =========================

1.3 Parameters
--------------

The parameters and their bounds are listed below. A value outside its bound is refused
before anything is drawn.

===============  =========================================  ========================
Parameter        Meaning                                    Bound
===============  =========================================  ========================
``-type``        nfet or pfet                               nfet_01v8, pfet_01v8
``-w``           finger width, um                           0.42 to 20 (LU.2, LU.3)
``-l``           gate length, um                            0.15 to 100
``-nf``          device fingers                             1 or more
``-dummies``     dummies at each end                        0 or more
``-fingers``     finger list, in place of -nf and -dummies  devices and end dummies
``-devices``     nets d, g and s of each device name        every terminal named
``-contacts``    columns of contacts in each strip          1 to 4
``-ring_width``  guard-ring width, um                       0.29 or more
===============  =========================================  ========================

1.4 Drain current after extraction
----------------------------------

The row's datasheet figure is the drain current of the extracted row (parasitics
"rc") against the schematic's, both at abs(VGS) = abs(VDS) = VIN, as a percentage. It is
measured by ``benches/rowid.tcl`` at every corner. The limit is ±10 %. The test point
is full drive, where the series resistance of the row costs the most. Magic extracts
185 ohm for each n+ diffusion contact and 585 ohm for each p+ one, so a narrow
short-channel finger loses several percent there. 10 % is the on-resistance penalty
that a 300 mV dropout budget affords, the bound planned for the pass device's finger
array.

The results per set are given in the following table.

======================  =====  ========  ======  ==============  ===========  ======
Set                     Type   W/L (um)  Cuts    Worst (corner)  Range        Margin
======================  =====  ========  ======  ==============  ===========  ======
mosrow_n_2x_w2l1        nfet   2 / 1     1 col   -2.48 % (ff)    -2.48 -1.20  7.52
mosrow_n_8x_w1l015      nfet   1 / 0.15  2 col   -8.31 % (ff)    -8.31 -5.32  1.69
mosrow_p_4x_w3l05       pfet   3 / 0.5   1 col   -5.56 % (ff)    -5.56 -3.13  4.44
mosrow_p_3x_w042l015    pfet   0.42/0.15 2 col   -8.36 % (ff)    -8.36 -5.42  1.64
======================  =====  ========  ======  ==============  ===========  ======

With one column of contacts, the two short-channel sets lost 10.5 % (nfet) and 13.6 %
(pfet) at ff, in a sign-off run of the same day before ``-contacts`` existed, which is
why they are drawn with two.

1.5 Hand check
--------------

``benches/rowid_hand.tcl`` runs after sign-off. It counts the contacts of one strip of
mosrow_n_2x_w2l1 (six diffusion contacts and five mcons, 32.7 ohm), puts that resistance
into each source and into the shared drain of a two-finger schematic, and simulates the
loss at tt. The run of ``make test`` on 2026-12-24 gave -1.42 % by hand against
-1.86 % extracted, a ratio of 1.31. The check fails outside a ratio of 0.67 to 1.5,
and on a swapped sign.

2. Guard ring (``guardring``)
=============================

2.1 Design
----------

A closed tap ring is drawn around a box, with a continuous local-interconnect and met1
ring over it joined by mcons. Contacts run in four bars that stop short of the corners,
so the tap encloses each bar's ends by the whole ring width. An ntap ring is drawn in an
nwell that covers the ring and everything inside it. The ring's net is one port,
labelled on met1.

2.2 Parameters
--------------

The parameters and their bounds are listed below.

=========  ===================================  ================================
Parameter  Meaning                              Bound
=========  ===================================  ================================
``-type``  ptap or ntap                         ptap, ntap
``-box``   inner edge of the tap, x1 y1 x2 y2   0.27 um wide (ptap), 0.84 (ntap)
``-width`` ring width, um                       0.29 or more, in 10 nm steps
``-net``   name of the ring's port              a net name, default B
=========  ===================================  ================================

2.3 Sign-off
------------

The box must also leave a met1 hole of at least 0.14 um² inside the ring (m1.7). A
0.27 um box in a 0.29 um ring leaves 0.073 um², which the kit's KLayout deck refuses
in a probe run outside CI, so such a box is refused before drawing.

The four ring sets are clean in the kit's KLayout deck and in Magic's full rules.
signoff's LVS fails every analog cell whose schematic holds no device, so the rings'
LVS items stand in ``signoff/pending`` with a reason that starts with 'tool:'. In their
place ``make check-rings`` extracts each ring's GDS with Magic and requires one node per
schematic port, named as the port, and no device.
