=====================
fukumag primitives
=====================

The primitives are drawn from sky130A mask layers by the Tcl package in ``fukumag/``.
Each one writes its layout and a SPICE subcircuit written from the same parameters.
The parameter sets that are signed off are those of ``primitives/sets.tcl``. Each
section names the run that made its figures.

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
columns of contacts (0.63 um between gates). For a W = 1 um nfet this cuts the strip's
contact resistance to 0.57 of one column's, not to half, because the two columns hold
six diffusion contacts and two mcons against three and two; the diffusion term from the
middle of the wider strip to the gate grows 1.88 times at the same time (section 1.5).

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

The results per set of the sign-off run of 2026-12-24 (``make test`` at commit
7de7a81, whose layouts this text describes) are given in the following table.

======================  =====  ===========  ======  ==============  ===========  ======
Set                     Type   W/L (um)     Cuts    Worst (corner)  Range        Margin
======================  =====  ===========  ======  ==============  ===========  ======
mosrow_n_2x_w2l1        nfet   2 / 1        1 col   -2.48 % (ff)    -2.48 -1.20  7.52
mosrow_n_8x_w1l015      nfet   1 / 0.15     2 col   -8.31 % (ff)    -8.31 -5.32  1.69
mosrow_p_4x_w3l05       pfet   3 / 0.5      1 col   -5.56 % (ff)    -5.56 -3.13  4.44
mosrow_p_3x_w042l015    pfet   0.42 / 0.15  2 col   -8.36 % (ff)    -8.36 -5.42  1.64
======================  =====  ===========  ======  ==============  ===========  ======

With one column of contacts, the two short-channel sets lost 10.5 % (nfet) and 13.6 %
(pfet) at ff, in a sign-off run of the same day before ``-contacts`` existed, which is
why they are drawn with two.

1.5 Hand check
--------------

``benches/rowid_hand.tcl`` runs after sign-off, on every finger-row set. From the row's
plan it counts the cuts of each strip and computes the strip's resistance from the kit's
published resistance values (SkyWater SKY130 PDK documentation, parasitic layout
extraction, resistance values): 185 ohm for each n+ diffusion contact, 585 ohm for each
p+ one, 9.3 ohm for each mcon and 4.5 ohm for each via. Each finger side adds the
diffusion from the middle of its strip to the gate edge, at 120 ohm/sq (n+) or 197
ohm/sq (p+), which is how Magic measures the diffusion term. A schematic deck puts these
resistances between each net and each finger, neighbouring fingers sharing the strip
between them, and ngspice gives its loss at tt. The check fails where the extracted loss
over the hand loss lies outside 0.75 to 1.33, so a hand figure of half or double the
computed one puts every set past a bound by 0.23 or more; a swapped sign fails too.

The drain path of each set is given in the following table, extracted (Magic, parasitics
"rc", netlists of the sign-off run of 2026-12-24 at commit 7de7a81) beside the hand
figure. The strip term runs from the D pin to the node where the diffusion resistors of
the strip meet, and so holds the contacts, mcons, via and a short met2 track; the
diffusion term runs from that node to one finger.

======================  ==================  ========  =========  ==========  =========
Set                     Cuts (licon, mcon)  Strip     Strip      Diffusion   Diffusion
                                            hand      extracted  hand        extracted
======================  ==================  ========  =========  ==========  =========
mosrow_n_2x_w2l1        6, 5                37.2 ohm  39.2 ohm   8.40 ohm    8.40 ohm
mosrow_n_8x_w1l015      6, 2                40.0 ohm  43.2 ohm   37.2 ohm    37.2 ohm
mosrow_p_4x_w3l05       8, 8                78.8 ohm  80.2 ohm   9.19 ohm    9.19 ohm
mosrow_p_3x_w042l015    2, 1                306 ohm   see below  145 ohm     see below
======================  ==================  ========  =========  ==========  =========

For mosrow_n_8x_w1l015 the row is read from the one drain strip that Magic left as a
star; the others it reduced to triangles. For
mosrow_p_3x_w042l015 every drain strip was reduced to a triangle, so the terms cannot
be read apart, and only the loss is compared.

The losses at tt of the run of ``make test`` on 2026-12-24 (commit 7de7a81 with this
hand check) are given in the following table.

======================  ========  =========  =====
Set                     Hand      Extracted  Ratio
======================  ========  =========  =====
mosrow_n_2x_w2l1        -1.960 %  -1.861 %   0.95
mosrow_n_8x_w1l015      -6.807 %  -7.025 %   1.03
mosrow_p_4x_w3l05       -4.312 %  -4.215 %   0.98
mosrow_p_3x_w042l015    -7.946 %  -6.915 %   0.87
======================  ========  =========  =====

The narrow pfet lies furthest from one; why was not studied.

2. Guard ring (``guardring``)
=============================

2.1 Design
----------

A closed tap ring is drawn around a box, with a continuous local-interconnect and met1
ring over it joined by mcons. An ntap ring is drawn in an nwell that covers the ring and
everything inside it. The ring's net is one port, labelled on met1.

Contacts run in four bars, one on each side, along the middle of the ring. The bars of
the two shorter sides run into the corners, ending 0.12 um inside the tap's outer edge
(licon.7) or at the bar's own outer edge, whichever is nearer the box. The bars of the
longer sides stop 0.17 um short of them (licon.2). A box whose longer side cannot then
hold one 0.17 um contact is refused, so every side of every ring carries at least one
contact. In a 0.29 um ring the longer side must be 0.39 um or more. Around a 0.27 x
0.6 um box the written GDS holds two contacts above the box, two below it and one on
each side.

In a ring whose width is an odd multiple of 5 nm the middle is off the grid, so the
contacts, li and met1 are placed 2.5 nm nearer the box. Across a 0.295 um ring the tap
then encloses the contacts by 0.06 um on the inner side and 0.065 um on the outer side,
no less than across a 0.29 um ring, and licon.7 is met along the ring.

With ``-device``, a finger row of nfets (ptap ring) or pfets (ntap ring) is drawn in the
box, centred on it to the 5 nm grid, with the ring as its body. The device options are
those of the finger row (section 1.3) without ``-type`` and ``-ring_width``. The box must
hold the row with 0.4 um clearance on every side, or it is refused with the least box
that would. The ports are then the row's ports followed by the ring's net.

2.2 Parameters
--------------

The parameters and their bounds are listed below.

===========  ===================================  ==================================
Parameter    Meaning                              Bound
===========  ===================================  ==================================
``-type``    ptap or ntap                         ptap, ntap
``-box``     inner edge of the tap, x1 y1 x2 y2   0.27 um wide (ptap), 0.84 (ntap)
``-width``   ring width, um                       0.29 or more
``-net``     name of the ring's port              a net name, default B
``-device``  options of a finger row in the box   the row and 0.4 um fit in the box
===========  ===================================  ==================================

The box must also leave a met1 hole of at least 0.14 um² inside the ring (m1.7). A
0.27 um box in a 0.29 um ring leaves 0.073 um², which the kit's KLayout deck refused
in a probe run outside CI, so such a box is refused before drawing.

2.3 Sign-off
------------

Every guard-ring set in ``primitives/sets.tcl`` holds a device row, so signoff's LVS
judges the ring's net and pin as the row's body. The sets keep a spread of tap type, box
and ring width, and one set is the narrowest box that holds the least device (one
finger, W = 0.42 um, L = 0.15 um, in a 1.55 x 3.26 um box inside a 0.29 um ptap ring). One set
has a ring, box and device of odd multiples of 5 nm, so that the ring's off-grid middle
is signed off.

The sets are listed in the following table.

======================  ====  =============  ========  =====================================
Set                     Tap   Box (um)       Width     Device
======================  ====  =============  ========  =====================================
guardring_p_4x4_w041    ptap  4 x 4          0.41      nfet W 0.42, L 0.15, 2 fingers, 1 dummy
guardring_n_6x4_w029    ntap  6 x 4          0.29      pfet W 0.5, L 0.15, 2 fingers, 1 dummy
guardring_p_10x8_w100   ptap  10 x 8         1.0       nfet W 2, L 0.5, 4 fingers, 1 dummy
guardring_n_3x5_w060    ntap  3 x 5          0.6       pfet W 1, L 0.15, 2 fingers
guardring_p_5x5_w0295   ptap  5.005 x 4.505  0.295     nfet W 1.005, L 0.155, 2 fingers, 1 dummy
guardring_p_min_w029    ptap  1.55 x 3.26    0.29      nfet W 0.42, L 0.15, 1 finger
======================  ====  =============  ========  =====================================

Bare rings, which signoff's LVS cannot judge, are covered by the tcltest cases of
``tests/primitives.test``. They draw rings at the least box, width and m1.7 hole, and
count the contacts on each side of the written GDS. Bare rings are not in the sign-off
run. A probe run of ``signoff run --only drc`` outside CI on 2026-12-24 found seven of
them clean: ptap 0.27 x 0.6, 0.39 x 0.39 and 0.27 x 0.52 um in a 0.29 um ring,
0.27 x 0.27 um in a 0.41 um ring and 0.6 x 0.27 um in a 1 um ring, and ntap 0.84 x
0.84 um in a 0.29 um ring and 5 x 0.84 um in a 0.6 um ring.

3. Current mirror (``mirror``)
==============================

3.1 Design
----------

The mirror places its two branches, A and B, on finger rows in units of two fingers
that share their drain (source, drain, source), so that every device finger sees the
same diffusion on both sides. A unit of the ratio is ``-nf`` fingers, so branch A holds
``ratio A x nf / 2`` units and branch B ``ratio B x nf / 2``. The units are placed so
that the centroid of A and the centroid of B both stand at the middle of the array. In
one row the sequence is a palindrome, with the fewer units spread evenly from the ends
inwards and an odd unit in the middle (B B A B B for 1:4 at ``-nf 2``, A B B A for 1:1
at ``-nf 4``). With ``-rows 2`` the second row is the mirror image of the first (A B
above B A), so that the centroids also coincide between the rows. End dummies have every
terminal on the source, which they share.

The diffusion tracks on met2 above a row are, from the row outwards, S, DA, DB and S, so
that each drain track has a source track on one side and the other drain track on the
other. Every drain strip rises on met1 to the outer drain track, whether its own track
is the inner or the outer one, so the stubs of DA and DB have one length and cross the
same tracks. Each drain strip carries one via to its own track. The gate tracks below the
row are G and, where there are dummies, S. In two rows the upper row is drawn mirrored
about the outer source track, which both rows share, and DA, DB and G are joined between
the rows by met1 links beyond the right end. The links of DA and DB run between the same
tracks.

The diode connection of branch A is not made in the cell, so that a cascode or a
start-up device can be placed by the block that uses it.

3.2 Ports
---------

The ports are listed below.

====  ==============================================
Port  Function
====  ==============================================
DA    drain of branch A (met2)
DB    drain of branch B (met2)
G     common gate (met2)
S     common source (met2)
B     body, the guard ring (met1)
====  ==============================================

3.3 Parameters
--------------

The parameters and their bounds are listed below. The bounds of the finger row
(section 1.3) also hold for ``-type``, ``-w``, ``-l``, ``-dummies``, ``-contacts`` and
``-ring_width``.

===============  =========================================  ==============================
Parameter        Meaning                                    Bound
===============  =========================================  ==============================
``-nf``          fingers of one unit of the ratio           2 or more, even
``-ratio``       units of branch A and of branch B          two whole numbers, 1 or more
``-rows``        rows of the array                          1 or 2
===============  =========================================  ==============================

A ratio that cannot share a centroid is refused with both unit counts named. In one row
the two counts must not both be odd (1:1 at ``-nf 2`` is refused, and ``-nf 4`` or two
rows place it). In two rows each count must be even.

3.4 Output current
------------------

The row's figure is the output current of the extracted mirror (parasitics "rc")
against the ratio times the input current, as a percentage, measured by
``benches/mirror.tcl`` at every corner. Branch A is diode-connected by the bench and fed
10 uA for each square of its W/L (nfet) or 3 uA (pfet), and DB is held at the gate
voltage, so that both drains stand at the same voltage. The schematic gives 0 % at every
corner. The limit is ±1 %, which is below one sigma of the random error of every set
(0.95 % for mirror_n_1x4_w4l1 by the Pelgrom estimate of section 4.5 with gm/ID of about
6.5 /V), so the layout's systematic part stays the smaller one.

The results of the sign-off run of 2026-12-24 (``make test`` on the commit that adds
this section) are given in the following table.

========================  =====  ========  ======  ====  ==============  ======
Set                       Type   W/L (um)  Ratio   Rows  Worst (corner)  Margin
========================  =====  ========  ======  ====  ==============  ======
mirror_n_1x4_w4l1         nfet   4 / 1     1:4     1     +0.19 % (ff)    0.81
mirror_n_1x1_w2l05_quad   nfet   2 / 0.5   1:1     2     -0.001 % (ff)   1.00
mirror_p_1x2_w3l1         pfet   3 / 1     1:2     1     +0.35 % (ff)    0.65
========================  =====  ========  ======  ====  ==============  ======

mirror_n_1x4_w4l1 holds the nfet size W = 4 um, L = 1 um that the kit's model cannot
simulate as one device of two fingers, so its schematic has one device per finger.

The hand checks of the bench are tcltest cases (``tests/mirror.test``): a 1:2 mirror of
equal fingers gives a ratio of 2 and an error of 0.0 %, and one whose B fingers are 2 %
wider or narrower gives +1.97 % or -1.97 %, which must lie between 1.7 and 2.3 % with
its sign.

4. Differential pair (``diffpair``)
===================================

4.1 Design
----------

The pair places devices A and B in two-finger units with a shared source, as the mirror
does. In one row the units follow blocks of A B B A B A A B, so that A stands at one end
of the row and B at the other. Each gate then has one end dummy beside it. In two rows
the first row alternates A B A B and the second is its mirror image. The centroids of A
and B coincide at the middle of the array in both cases.

An A B B A row of two units a device (``-nf 4``) is refused, and ``-nf 4`` is placed in
two rows instead. In such a row both end units are A, so only GA has the end dummies and
the source's poly beside it. In a probe during design (``signoff sim`` of the netcap
bench, 2026-12-24), GA of a one-row ``-nf 4`` nfet pair carried 2.0 % (tt) to 2.2 % (ff)
more capacitance than GB, where the limit of section 4.6 is 1.5 %.

The tracks above the row are S, DA, DB and S, and below it S, GA, GB and S, from the row
outwards. The stubs of DA and DB reach the outer drain track, and those of GA and GB the
outer gate track, as in the mirror.

4.2 Ports
---------

The ports are listed below.

====  ==============================================
Port  Function
====  ==============================================
DA    drain of device A (met2)
DB    drain of device B (met2)
GA    gate of device A (met2)
GB    gate of device B (met2)
S     common source (met2)
B     body, the guard ring (met1)
====  ==============================================

4.3 Parameters
--------------

The parameters and their bounds are listed below. The bounds of the finger row
(section 1.3) also hold for ``-type``, ``-w``, ``-l``, ``-dummies``, ``-contacts`` and
``-ring_width``.

===========  ==================================  =========================================
Parameter    Meaning                             Bound
===========  ==================================  =========================================
``-nf``      fingers of each device              a multiple of 8 in one row, of 4 in two
``-rows``    rows of the array                   1 or 2
===========  ==================================  =========================================

4.4 Systematic offset
---------------------

The row's figure is the input offset of the extracted pair (parasitics "rc"), the
differential input V(GA) - V(GB) that balances the outputs, measured by
``benches/offset.tcl`` at every corner. The bench drives the pair from an ideal tail of
20 uA for each square of one device's W/L (nfet) or 6 uA (pfet), with equal load
resistors that drop 0.3 V each, and finds the balance with a servo on GB. The common
mode is 1.2 V for nfet and 0.15 V for pfet, so that the tail node stays inside the rails
at ss_cold, and the bench fails if it does not. The schematic gives below 1 nV. The limit
is ±0.1 mV, a tenth of the random offset sigma of the best-matched set (0.92 mV for
diffpair_n_8x_w4l1), so that an asymmetric wire shows while mismatch stays the larger
error.

The results of the same run are given in the following table.

==========================  =====  ========  =====  ====  =====================  ======
Set                         Type   W/L (um)  nf     Rows  Worst (corner)         Margin
==========================  =====  ========  =====  ====  =====================  ======
diffpair_n_4x_w1l05_quad    nfet   1 / 0.5   4      2     -0.0007 mV (ss)        0.099
diffpair_n_8x_w4l1          nfet   4 / 1     8      1     +0.0064 mV (ss_cold)   0.094
diffpair_p_8x_w2l05         pfet   2 / 0.5   8      1     -0.060 mV (ss)         0.040
==========================  =====  ========  =====  ====  =====================  ======

The pfet pair's offset is ten times that of the nfet pairs. Its cause was not studied.

The hand checks of the bench are tcltest cases (``tests/offset.test``): a pair whose
gate A is fed through a 1 mV source inside the cell reads -0.9995 mV (nfet and pfet),
which must lie within 2 % of -1 mV, and an identical pair reads below 1 uV.

4.5 Mismatch
------------

Each finger of the kit's nfet_01v8 and pfet_01v8 draws its own threshold shift in a
mismatch sample, with sigma A / sqrt(W L). A is 3.356 mV um for nfet, multiplied by
(0.064 / L + 0.992)(0.245 / W + 0.965)(0.056 / (W L) + 0.999), and 5.856 mV um for pfet
(``models_global.spice`` and the device subcircuits of ``models_fet.spice`` in the
kit's combined continuous models). The Pelgrom estimate of the pair's offset sigma is
sqrt(2) times that of one finger over sqrt(nf).

The row's figure is the rms offset of the extracted pair over the estimate, at tt, taken
over 10 mismatch samples of signoff with eight copies of the extracted pair in each
sample (80 pairs in all). One pair a sample would give its sigma only to about 24 %, and
in a probe run during design the first pair of each of the 10 samples of the pfet set
drew offsets of one sign, which put its sigma at 0.44 of the estimate, while 12 copies
in one run gave 1.3. The bounds are 0.7 and 1.4, so that an estimate of half or of twice
the right size fails.

The results of the same run are given in the following table.

==========================  ================  ============
Set                         Estimate (sigma)  rms/estimate
==========================  ================  ============
diffpair_n_4x_w1l05_quad    5.05 mV           1.02
diffpair_n_8x_w4l1          0.92 mV           0.91
diffpair_p_8x_w2l05         2.93 mV           1.14
==========================  ================  ============

The estimate is also compared with a second simulation in ``tests/offset.test``: 40
copies of a schematic nfet pair (W = 2 um, L = 0.5 um, two fingers a device) in one
mismatch run of ngspice (seed 1) give an rms offset of 1.013 times the estimate, which
must lie between 0.7 and 1.4.

4.6 Matched-net capacitance
---------------------------

The capacitance of each matched net is measured by ``benches/netcap.tcl`` on the
extracted cell at every corner. S and B stand at the body rail, every other port at
vdd / 2, and each port in turn is driven with 1 V at 1 MHz while the others are held, so
that the figure is the net's whole capacitance to everything else. The row is the
difference of the pair over its mean, for DA and DB of every pair and of every mirror
with equal branches, and for GA and GB of every pair. The limit is ±1.5 %, which the
one-row ``-nf 4`` pair of section 4.1 failed with 2.0 to 2.2 %.

The capacitances at tt (``signoff sim`` of each netcap bench on 2026-12-24) and the
worst difference over the corners (the sign-off run) are given in the following table.

==========================  ========  ========  =================  ========  ========  =================
Set                         DA (fF)   DB (fF)   Worst (corner)     GA (fF)   GB (fF)   Worst (corner)
==========================  ========  ========  =================  ========  ========  =================
mirror_n_1x1_w2l05_quad     9.79      9.74      +0.51 % (ss_cold)  -         -         -
diffpair_n_4x_w1l05_quad    7.07      7.01      +0.77 % (ss_cold)  20.26     20.37     -0.55 % (ss)
diffpair_n_8x_w4l1          29.12     29.18     -0.27 % (ff)       209.75    209.81    -0.03 % (ff)
diffpair_p_8x_w2l05         12.39     12.41     -0.13 % (ff)       41.30     41.32     -0.06 % (ss_cold)
==========================  ========  ========  =================  ========  ========  =================

The mirrors with unequal branches (1:4 and 1:2) have no matched drains, so their
drain capacitances are not compared. The hand checks of the bench are tcltest cases
(``tests/netcap.test``): a cell of capacitors alone gives 12.000 and 17.000 fF as
computed, and on one nfet finger the AC figure (0.770 fF) agrees within 5 % with a
charge measurement of a 10 mV step (0.770 fF).

5. Latch (``latch``)
====================

5.1 Design
----------

The latch is a cross-coupled pair of one device type: device A has its drain on QA and
its gate on QB, device B the reverse, and both share the source S. It is placed as the
differential pair is (section 4.1), in blocks of A B B A B A A B in one row or A B A B
over its mirror image in two rows, with end dummies on the source. The drain tracks
above the row are S, QA, QB and S from the row outwards, and the gate tracks below it
are S, QB, QA and S, in the reverse order, so that the links that join each output's
drain and gate tracks beyond the row end span the same tracks. Each output has the same
number of vias, and its stubs reach the same track.

The ports are QA, QB, S and B. The parameters are those of the differential pair
(section 4.3).

A latch in two rows has its outputs joined between the rows by further links beyond
the row end. In a probe during design (``signoff sim`` of the netcap bench on
``-nf 4 -rows 2``, W = 0.5 um, L = 0.15 um, 2026-12-24), QA carried 1.9 % more
capacitance than QB, because the links of the two outputs have different neighbours
at the end of the row. The signed-off sets are all in one row, and the two-row latch is
not signed off.

5.2 Regeneration
----------------

The row's figure is the regeneration time constant of the extracted latch over the hand
estimate C / gm at its balanced point, measured by ``benches/latch.tcl`` at every
corner. The bench feeds each output from an ideal current source (10 uA for each square
of one device's W/L for nfet, 3 uA for pfet), lets the latch rest, parts the outputs by
2 mV with a short charge pulse, and times the growth of their difference from 10 to
100 mV, where it must be exponential (the time constants of the two halves agree within
20 %). The hand estimate takes gm less gds of one device from the schematic's operating
point and C from an AC measurement of the extracted output nodes driven in antiphase.
The bounds are 0.7 and 1.4, so that an estimate of half or twice the right size fails.

The results of the sign-off run of 2026-12-24 on the commit that adds this section are
given in the following table, with the time constants at tt.

======================  =====  ========  ==  =========  ==========  =========  ===================
Set                     Type   W/L (um)  nf  tau (ps)   schematic   C (fF)     tau/hand, worst
======================  =====  ========  ==  =========  ==========  =========  ===================
latch_n_16x_w05l015     nfet   0.5/0.15  16  20.6       7.5         51.8       1.087 (ff)
latch_n_8x_w1l015       nfet   1 / 0.15  8   14.9       7.1         41.1       1.030 (ff)
latch_p_8x_w2l015       pfet   2 / 0.15  8   34.8       18.6        51.0       1.023 (ff)
======================  =====  ========  ==  =========  ==========  =========  ===================

The layout's wiring doubles to triples the time constant of these small latches over
their schematics, which a comparator built on them must budget. The ratio sits a few
percent above 1 because gm is read inside the model's own source and drain resistance.

The capacitances of QA and QB differ by 0.25 % or less over every set and corner in the
same run (limit 1.5 %, as in section 4.6).

6. Finger array (``fingers``)
=============================

6.1 Design
----------

The finger array is the pass device: many fingers of one device in one or more rows,
without dummies, inside its guard ring. Every finger has a poly contact at each end of
its gate, and the contacts of each row are joined by met1 gate bars above and below the
row. The bars of all rows are joined by met1 links beyond both ends. Every source and
drain strip carries its diffusion contacts, li and mcons over its whole length, with
met1 over it as wide as a via1's pad.

Drain and source leave on met2 straps across the fingers, alternately source and drain,
one pair for each 4 um of finger width. Each strap holds a column of via1 at every strip
of its net. The source straps run into a met2 spine beyond the left end, and the drain
straps into one beyond the right end. Between two rows a tap bar (tap, contacts and li,
joined to the ring on both sides) keeps every finger near a tap.

The straps are sized for the rated current (``-current``). A strap carries the row's
current over the pairs of straps, and its width is that current at 1 mA for each um of
width, no less than 0.26 um. Each spine is as wide as the whole current at the same
figure. No electromigration figure was found in the kit's documentation, so 1 mA/um is
taken for met1 and met2 as a DC figure chosen on the low side, and each via1 is held to
0.1 mA. A current whose straps
do not fit across the fingers with 0.28 um between them (m2.3b) is refused, with the
advice to add rows.

6.2 Tap distance
----------------

The layout's tap distance is checked on the drawn geometry for every primitive that has
a guard ring. The distance from each point of device diffusion, on a 0.5 um grid, to the
nearest tap contact area must not exceed 15 um (LU.2 for n diffusion to a p tap, LU.3 for
p diffusion to an n tap) less the grid's half diagonal and a contact width, 14.48 um.
A layout beyond it is refused before anything is written. For the finger array, whose
finger width is bounded only by this check, 26 um fingers in a long row stand 14.04 um
from a tap contact and are drawn, and 27 um fingers are refused at 14.54 um. The 20 um
finger bound of the other primitives stands 11.04 um from a tap contact in the pass set.

6.3 Ports and parameters
------------------------

The ports are D, G, S and B. The parameters are listed below.

===============  =========================================  ============================
Parameter        Meaning                                    Bound
===============  =========================================  ============================
``-type``        nfet or pfet                               nfet_01v8, pfet_01v8
``-w``           finger width, um                           0.42, and the tap distance
``-l``           gate length, um                            0.15 to 100
``-nf``          fingers in each row                        1 or more
``-rows``        rows                                       1 or more
``-contacts``    columns of contacts in each strip          1 to 4
``-current``     rated current, mA                          above 0, straps must fit
``-ring_width``  guard-ring width, um                       0.29 or more
===============  =========================================  ============================

The sets are listed below.

=========================  =====  =========  ===========  ========  =======  ====================
Set                        Type   W/L (um)   Fingers      Width     Current  Straps
=========================  =====  =========  ===========  ========  =======  ====================
fingers_p_4x_w4l015        pfet   4 / 0.15   4 x 1 row    16 um     0.5 mA   2 of 0.5 um
fingers_n_8x_w8l015        nfet   8 / 0.15   8 x 1 row    64 um     2 mA     4 of 1 um
fingers_p_pass_2x13_w20    pfet   20 / 0.15  13 x 2 rows  520 um    10 mA    10 of 1 um a row
=========================  =====  =========  ===========  ========  =======  ====================

All three have three columns of contacts in each strip (section 6.4).

6.4 On-resistance
-----------------

The row's figure is the on-resistance of the extracted array over the schematic's, less
one, at abs(VGS) = VIN and abs(VDS) = 50 mV, measured by ``benches/ron.tcl`` at every corner.
The limit is 10 %. No set meets it, and each row stands in ``signoff/pending`` as out of
reach, with three recorded attempts at one, two and four columns of contacts
(``signoff/attempts``).

Each strip carries the current of the two fingers beside it through its own contacts,
so a finger sees twice its strip's contact resistance on each side. With the kit's
585 ohm for each p+ contact and the diffusion that Magic counts from the middle of the
strip to the gate (section 1.5), a 20 um pfet finger at L = 0.15 um (167 ohm at tt)
carries about 23 ohm of contact and diffusion resistance with three columns, about 14 %,
and both terms fall with width as the finger's own resistance does, so no width or
number of fingers brings the penalty under 10 %. An nfet has a third of the pfet's
on-resistance for the same contacts, and fares worse.

The results of the sign-off run of 2026-12-24 on the commit that adds this section are
given in the following table.

=========================  ============  ============  =================  ====================
Set                        Ron at tt     Schematic     Penalty, tt        Penalty, worst
=========================  ============  ============  =================  ====================
fingers_p_4x_w4l015        247.9 ohm     215.2 ohm     15.2 %             18.5 % (ff)
fingers_n_8x_w8l015        16.26 ohm     12.28 ohm     32.4 %             59.1 % (ff)
fingers_p_pass_2x13_w20    7.59 ohm      6.42 ohm      18.2 %             22.2 % (ff)
=========================  ============  ============  =================  ====================

The attempts ran with ``signoff sim`` on a scratch copy of the project (2026-12-24). They
are given at tt and ff in the following table, with the signed-off three columns beside
them.

=========================  ===============  ===============  ===============  ===============
Set                        1 column         2 columns        3 columns        4 columns
=========================  ===============  ===============  ===============  ===============
fingers_p_4x_w4l015        25.9 / 31.6 %    18.2 / 22.2 %    15.2 / 18.5 %    15.4 / 18.7 %
fingers_n_8x_w8l015        42.7 / 77.9 %    49.8 / 91.1 %    32.4 / 59.1 %    35.4 / 64.6 %
fingers_p_pass_2x13_w20    39.0 / 46.7 %    28.9 / 35.2 %    18.2 / 22.2 %    18.7 / 22.8 %
=========================  ===============  ===============  ===============  ===============

Why the nfet set loses more with two columns than with one was not studied.

6.5 Gate resistance and capacitance
-----------------------------------

``benches/gate.tcl`` drives the gate with 1 V at 1 MHz, with the array at the bias of
section 6.4, and reads the series resistance and capacitance from the impedance. The
hand figures are the poly of each finger with the distributed-gate factor for contacts
at both ends (a twelfth of the line's 48.2 ohm/sq, plus half of one 152 ohm poly
contact, the kit's published values) over the number of fingers, and the kit's Cgg of
one finger at the same bias, from its own AC run, times the fingers. The bounds of both
ratios are 0.7 and 1.4.

Magic's rc extraction gives each finger's gate one node, which the poly reaches from
both ends, so it extracts a quarter of the line and not the distributed twelfth. The
extracted resistance is therefore 2.0 to 2.8 times the distributed hand figure, and the
resistance rows stand in ``signoff/pending`` as a limitation of the extraction. A second
row holds the extracted resistance to the one-node figure (a quarter of the line and the
same contacts), which it meets within 9 %. A finger contacted at one end only would read
four times that figure, and the tcltest case ``fingers-gates-both-ends`` counts two poly
contacts for each finger in the written GDS.

The results of the same run are given in the following table, at tt.

=========================  ========  ===========  ===========  ========  ===========  =========
Set                        R (ohm)   Distributed  One node     C (pF)    Hand C (pF)  C ratio
=========================  ========  ===========  ===========  ========  ===========  =========
fingers_p_4x_w4l015        91.1      45.8         99.3         0.0270    0.0217       1.25
fingers_n_8x_w8l015        84.2      36.3         89.8         0.108     0.0969       1.12
fingers_p_pass_2x13_w20    65.1      23.5         64.7         0.757     0.704        1.07
=========================  ========  ===========  ===========  ========  ===========  =========

For the pass set, the physical gate resistance (the distributed figure, 23.5 ohm) and
capacitance (0.76 pF) put the gate's own pole above 8 GHz, far beyond the loop's
crossover. The extracted capacitance includes the gate bars and links, which the hand
figure leaves out.

7. MiM capacitor array (``mimcap``)
===================================

7.1 Design
----------

The array holds rows and columns of equal cap_mim_m3_1 units, 1.4 um apart, over one
met3 bottom plate that reaches 1.5 um beyond the outermost units. Each unit's top plate
rises through a field of MiM contacts to a met4 pad, and the pads of the active units
are one met4 sheet. With ``-dummies 1`` a ring of dummy units surrounds the active
ones. A dummy's top plate drops through a via3 in the gap on its outer side to the
bottom plate, so each dummy stands with both plates on BOT. The via stands at the middle
of the unit's side, or 2.5 nm below or left of it where the unit's width or length is an
odd multiple of 5 nm and the middle is off the grid. A ptap ring around the
bottom plate is the port SUB, which takes the bottom plate's capacitance to the
substrate.

The ports are TOP (met4), BOT (met3) and SUB (the ring, met1). The emitted subcircuit has
one cap_mim_m3_1 instance for each unit, top plate first, and one for each dummy with
both plates on BOT.

7.2 Parameters
--------------

The parameters are listed below.

===============  ===================================  =====================================
Parameter        Meaning                              Bound
===============  ===================================  =====================================
``-w``, ``-l``   unit size, um                        2 to 30, the kit's cap_mim_m3_1 range
``-rows``        rows of active units                 1 or more
``-cols``        columns of active units              1 or more
``-dummies``     ring of dummy units                  0 or 1
``-ring_width``  guard-ring width, um                 0.29 or more
===============  ===================================  =====================================

7.3 Capacitance
---------------

The row's figure is the extracted capacitance between TOP and BOT (parasitics "c",
since Magic's resistance extraction can fail on a cell without a MOS) over the nominal
value of the units, 2 fF/um2 over (W + 0.15 um)(L + 0.15 um) each (the kit's
``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` at the nominal corner), measured by
``benches/mimcap.tcl`` at every corner with 1 V at 1 MHz. The bounds are 0.8 and 1.25.
The kit's cap corners move a unit's capacitance by about +16 % and -14 % (5 um units;
+14 and -13 % at 10 um), and the array's plates and sheet add 5 to 7 % at tt over the
schematic, so the bounds hold the array near its nominal value while they allow the
process.

The results of the sign-off run of 2026-12-24 on the commit that adds this section are
given in the following table, with the capacitances to the substrate at tt.

======================  =========  ==========  =========  =========  ==================  =========  ==========
Set                     Units      Nominal     tt         Schematic  Ratio, worst        BOT-SUB    TOP-SUB
======================  =========  ==========  =========  =========  ==================  =========  ==========
mimcap_4x4_w5           16 + 20    0.849 pF    0.907 pF   0.849 pF   1.225 (ss)          36.0 fF    0.25 fF
mimcap_8x8_w10          64 + 36    13.19 pF    13.90 pF   13.19 pF   1.190 (ss)          214 fF     0.58 fF
mimcap_ldo_15x16_w10    240        49.45 pF    52.07 pF   49.45 pF   1.189 (ss)          446 fF     22.2 fF
mimcap_4x4_w9995l7495   16 + 20    2.482 pF    2.624 pF   2.482 pF   1.197 (ss)          73.6 fF    0.25 fF
======================  =========  ==========  =========  =========  ==================  =========  ==========

The LDO's output capacitor has no dummy ring, since its value and not its matching
matters. Why the extracted array exceeds its schematic by 5 to 7 % was not studied.

The units of mimcap_4x4_w9995l7495 are 9.995 x 7.495 um, odd multiples of 5 nm on both
sides, so its dummies' vias stand 2.5 nm off the middle of their units. Its figures are
those of the sign-off run of 2026-12-24 on the commit that adds the set. A single unit of
2.895 x 2.39 um in a dummy ring is drawn clean in DRC and LVS, but in a sign-off run of
the same day it missed the row. Its ratio, computed from the bench's ngspice output, was
1.299 at ss and ss_cold, and the bench gave no figure because the unit's TOP, covered by
the bottom plate, has no capacitance to SUB.

The hand checks of the bench are tcltest cases (``tests/mimcap.test``): the nominal
value of 16 units of 5 um is 0.84872 pF by hand, as the kit's subcircuit gives at tt,
and a cell of capacitors alone (1 pF, 0.1 pF and 2 fF) reads back within 0.1 %.

8. Poly resistor (``resistor``)
===============================

8.1 Design
----------

The resistor is a string of equal xhigh_po segments side by side, 0.48 um apart, each
with the kit's slot contact area (2.16 um) at both ends, joined end to end alternately
at the top and the bottom on li. Dummy segments stand at both ends of the string, with
both ends tied to the guard ring on li. The ends of the string (A and B) and the taps
are brought out on met1 pads. The guard ring is the port SUB.

The emitted subcircuit has one fixed-width xhigh_po instance for each segment, between
its two joins, with SUB as its body, and one for each dummy with every terminal on SUB.
Magic extracts each segment's length as the drawn body plus 0.16 um, and ``-length`` is
that model length.

8.2 Parameters
--------------

The parameters are listed below.

================  ===========================================  ===============================
Parameter         Meaning                                      Bound
================  ===========================================  ===============================
``-width``        segment width, um                            0.35, 0.69, 1.41, 2.85 or 5.73
``-length``       model length of a segment, um                0.51 or more
``-segments``     segments in series                           1 or more
``-taps``         names and positions (segments from A)        inside the string; ``half``
                                                               needs an even count
``-dummies``      dummy segments at each end                   0 or more
``-ring_width``   guard-ring width, um                         0.29 or more
================  ===========================================  ===============================

The least length is 0.51 um, not the kit generator's 0.50, because a 0.50 um model
length leaves a 0.34 um body that Magic's resistor width rule flags.

8.3 Ratio and halves
--------------------

``benches/resistor.tcl`` drives 1 V across A and B, extracted (parasitics "c", since
Magic's resistance extraction can fail on a cell without a MOS, so the li and met1
wiring carry no resistance in the extracted netlist) and schematic side by side, at every
corner. The rows are the tap's share of the voltage, within 0.4975 to 0.5025, and each
half against its schematic, within 1 %. The divider's share of the voltage moves VOUT
one for one, and 0.5 % is a third of the ±1.5 % VOUT budget.

The results of the sign-off run of 2026-12-24 on the commit that adds this section are
given in the following table, with each half's value at tt and over the corners.

======================  ====================  =========  ======================  ===============
Set                     Segments              Ratio      Lower half, tt          Halves, corners
======================  ====================  =========  ======================  ===============
resistor_8x_w069l8      8 of 0.69 x 8 um      0.50007    100.92 kohm             85.8 to 116.0
resistor_2x_w035l051    2 of 0.35 x 0.51 um   0.50012    3.538 kohm              3.01 to 4.06
resistor_4x_w141l4      4 of 1.41 x 4 um      0.50006    11.909 kohm             10.12 to 13.68
======================  ====================  =========  ======================  ===============

resistor_8x_w069l8 is the LDO's divider, two halves of about 100 kohm. The ratio differs
from 0.5 by the model's voltage term, which depends on which end of a segment faces the
higher voltage. The halves differ from their schematics by 0.025 % or less.

The hand check of a segment is a tcltest case (``tests/resistor.test``): 2000 ohm/sq
times its squares plus two ends of 188.2 ohm um over (W + 1.41 um) each (the kit's
``parameters_res_nom.spice`` and ``models_resistors.spice``), against the schematic's
segment simulated at tt, within 0.7 to 1.4. The three sets give 1.08, 1.12 and 1.02.

9. Structure check
==================

``make check-structure`` runs ``checks/structure.py`` in KLayout over the GDS of every
primitive cell. For each MOS group (a diffusion that poly crosses) it requires a closed
tap ring of the right type around it (ptap for nfets, ntap in nwell for pfets), closed
on the tap layer itself, so that li or met1 over a gap does not close it. In a row whose
fingers belong to two or more devices (a mirror's branches, a pair's devices, a latch's
outputs), it requires a dummy at both ends, a finger whose gate is on the net of both
its diffusions, and it requires the centroids of the devices' fingers over the whole
cell to lie less than one finger pitch apart. The nets come from KLayout's connectivity
of the drawn layers. Every finding is printed with the cell and its place, and the check
exits non-zero on any finding and on a file that it cannot read. Cells without a MOS
group (the MiM arrays and resistors) pass with a note.

The sign-off configuration plants two faults, each a patch in ``tests/faults/``: one
draws the mirrors without the tap of their rings, and one draws the pairs without the
right end dummy of their first row. The structure check must report each, and the
sign-off run of 2026-12-24 on the commit that adds this section found both
(``faults``, 2 of 2). The pair with two dummies at each end keeps one, so only the pairs
with one dummy are reported.

Its tcltest cases (``tests/structure.test``) draw clean cells with the library and break
their GDS with ``tests/mutate.py``: a gap of 5 nm in the tap on each side in turn, a
U-shaped ring, a tap cut across while li and met1 still join it, rings of the wrong type,
an end dummy missing on the left and on the right, a centroid one finger off in each
direction, and missing, truncated and garbled files. Each must fail, and the clean cells
of every primitive must pass.
