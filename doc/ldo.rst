=====================
Capacitor-less LDO
=====================

The LDO regulates VOUT to 1.2 V from a VIN of 1.6 to 1.95 V for loads of 0.1 to 10 mA,
with 49.5 pF of MiM capacitance on chip and no external capacitor. The rows hold for a
load without capacitance of its own. Capacitance beside the load lowers the margin of the
inner loop through Cm2 and PGATE (design review, F2), and enough of it makes the LDO
oscillate, which the probe at VSENSE does not show. It follows the paper
*Design of a high-performance low-dropout linear regulator without an off-chip
capacitor* (sections 1.1 and 1.2). The block is laid out whole from the project's
primitive cells (section 4), and ``signoff run signoff/ldo.toml`` judges its extracted
layout. The figures of section 3 come from the run on the schematic at commit 6aeb612
(2026-12-24), and those of section 4 from the run on the layout at commit 6d4c814,
except where a section names another run.

1. Design
=========

A pfet pair compares the feedback tap VFB with VREF (0.24 V) into an nfet mirror. VFB
sits on the diode side, so the amplifier output A rises with VOUT. The pair's body is
tied to its source, which saves the body effect at 1.6 V and ss -40 °C, where the tail is
left with 0.19 V (scratch .op runs of this schematic).

A drives the pass gate PGATE through the paper's two paths. In path 2, Mn6 feeds the
diode of a 1:4 pfet mirror that sources into PGATE. In path 1, Mn5 steals from the bias
of a 1:4 nfet mirror that sinks from PGATE through an nfet cascode. The bias of path 1
(16 pfet fingers on PB) sets the driver's standing currents, and the sink mirror carries
about 22 µA at tt (scratch .op runs of this schematic). The pass device is a pfet_01v8 finger array of
18 fingers of 20 by 0.15 µm in two rows, 360 µm in all.

The loop is compensated by nested Miller capacitors. Cm1 (2.68 pF) runs from VOUT to A,
and Cm2 (2.06 pF) from VOUT into the cascode's source X, so that its current reaches
PGATE through the cascode while PGATE is not tied to VOUT. With Cm2 straight at PGATE the
gate followed VOUT at 1 MHz and the supply rejection rested on the loop gain alone
(-2.7 to -9.5 dB at 1 MHz, design review R17). Cd (0.41 pF) runs from PGATE to VIN, and
Ca (3.30 pF) from A to VSS.

The cascode's gate VC is a diode of 0.42 by 4 µm fed by one pfet finger from PB and
held by Cvc (1.03 pF of MiM), which keeps X at 0.116 to 0.229 V over the corners, so
that the sink mirror stays in saturation (R22). Without Cvc the cascode's gate follows X
at the inner loop's frequency. Cm2, the cascode, PGATE and the pass device form an inner
loop that the probe at VSENSE does not break (R18), and a second one runs through Cm1,
A and the driver. At 0.1 mA they rang at 7 to 20 MHz and grew into an oscillation with
the driver's first currents (about 1 µA a path). The eightfold driver current gives the
cascode the gm that holds X at those frequencies, and Ca damps the loop through Cm1.
Ca costs supply rejection at 1.6 V (6 pF gave -23.7 dB at ss_cold in scratch runs), so
it is 16 units, where the kick bench decays at every corner and the psrr row holds.

The bias generator is a beta multiplier, a 1:4 nfet pair under a 1:1 pfet mirror with
22 kΩ of xhigh_po, sized for about 4 µA. It has a zero-current state. A weak pfet (0.42 by
8 µm) holds the node SU high while NB is low, so the start-up nfet pulls the pfet gate
line PB down. Once NB rises, a sense nfet pulls SU to 27 mV or less at every corner (in
scratch .op runs of this schematic with the kit's models), so the start-up device is
off while the bias runs.

The PSRR-enhancing network injects a current that follows VIN's ripple into the cascode's
source X, which the cascode carries to PGATE. At 1 MHz PGATE must move by more than the
ripple, by the pass device's gds over its gm, and the bias line PB falls short of VIN by
1 to 2 %, which moves the sink under the cascode. The injection makes up both. It comes
from the pfet E (4 fingers of 0.5 by 2 µm), which mirrors a diode D (2 fingers) fed by an
nfet of 0.42 by 7 µm on NB, so E carries about 0.5 µA whatever VIN is. Cve (0.62 pF of
MiM) holds their gate VE to VSS above about 0.8 MHz. Below that corner VE follows VIN
and E injects nothing; above it E injects its gm (6 to 8 µS) times the ripple, and near
it the injection also leads the ripple. This is the paper's zero set by a transistor's gm
(section 1.2), placed at X because a current into PGATE of either sign, or a capacitor to
PGATE, worsened the rejection (design review, R20 and R23). The hand relation is in the
sizing report, section 5.

The feedback divider is 50 equal xhigh_po segments of 2.85 by 6.7 µm (4.8 kΩ each):
39 from VSENSE to VDROOP, one from VDROOP to VFB and 10 below VFB. The feedback factor is
0.2, and VDROOP stands 24 mV above VFB. Wide and long segments keep the divider's
mismatch small (section 4).

The pins are listed below.

=======  ==========================================================================
Pin      Function
=======  ==========================================================================
VIN      supply
VSS      ground
VREF     reference input, 0.24 V, ideal in the testbenches
VOUT     pass drain, output capacitor and load
VSENSE   top of the divider, joined to VOUT at the level above (Tian probe point)
PGATE    pass gate, for the droop comparator's pull-down
VDROOP   divider tap one segment above VFB, for the droop comparator
=======  ==========================================================================

2. Cells
========

``blocks/ldo/ldo.spice`` wires the sub-blocks ``ldo_bias``, ``ldo_amp``,
``ldo_driver`` and ``ldo_psrr``, the pass device, the divider and the capacitors.
Each device stands in a primitive cell written by ``blocks/ldo/layout.tcl`` from the
``cells`` list of ``blocks/ldo/sizes.tcl`` (``make ldo``). Every cell keeps one
``nf=1`` device a finger, end dummies included, as Magic extracts it from the layout. The
cells are listed in the following table, with W per finger and L in µm.

===============  ========  ==========================  ================================
Cell             Kind      Size                        Use
===============  ========  ==========================  ================================
ldo_bias_p       mirror    pfet 4 × 2 / 2 a side, 1:1  bias generator's pfet mirror
ldo_bias_n1      mosrow    nfet 2 × 1 / 2              bias generator's diode
ldo_bias_n2      mosrow    nfet 8 × 1 / 2              bias generator's wide side
ldo_bias_r       resistor  2 × 0.35 / 1.5 xhigh_po     bias resistor
ldo_start_pull   mosrow    pfet 1 × 0.42 / 8           start-up pull-up of SU
ldo_start_sense  mosrow    nfet 1 × 2 / 0.5            start-up sense
ldo_start        mosrow    nfet 1 × 1 / 2              start-up device
ldo_tail         mosrow    pfet 8 × 2 / 2              amplifier tail, 8 µA at tt
ldo_pair         diffpair  pfet 8 × 3.2 / 2 a side     amplifier pair
ldo_load         mirror    nfet 8 × 1 / 4 a side, 1:1  amplifier load
ldo_drive_n      mosrow    nfet 4 × 1 / 4              Mn5 and Mn6, one instance each
ldo_drive_p      mirror    pfet 2 × 4 / 2, 1:4         path 2 into PGATE
ldo_drive_bias   mosrow    pfet 16 × 2 / 2             bias of path 1
ldo_pull         mirror    nfet 2 × 0.5 / 2, 1:4       path 1, into X
ldo_casc         mosrow    nfet 16 × 2 / 0.5           cascode from X to PGATE
ldo_casc_feed    mosrow    pfet 1 × 2 / 2              feed of the cascode's diode
ldo_casc_diode   mosrow    nfet 1 × 0.42 / 4           diode of the cascode's gate VC
ldo_enhancer     mosrow    pfet 6 × 0.5 / 2            E (4 fingers) and its diode D (2)
ldo_enh_sink     mosrow    nfet 1 × 0.42 / 7           sink of D from NB
ldo_pass         fingers   pfet 18 × 20 / 0.15         pass device
ldo_divider      resistor  50 × 2.85 / 6.7 xhigh_po    divider with VDROOP and VFB taps
ldo_cm1          mimcap    1 × 13 units of 10 × 10     Cm1
ldo_cm2          mimcap    2 × 5 units of 10 × 10      Cm2
ldo_cd           mimcap    1 × 2 units of 10 × 10      Cd
ldo_cvc          mimcap    1 × 5 units of 10 × 10      Cvc on VC
ldo_cve          mimcap    1 × 3 units of 10 × 10      Cve on VE
ldo_ca           mimcap    2 × 8 units of 10 × 10      Ca
ldo_cout         mimcap    15 × 16 units of 10 × 10    output capacitor
===============  ========  ==========================  ================================

3. Figures on the schematic
===========================

The rows held to the schematic are given in the following table, each with its worst
figure over the corners of the specification (tt; ss 125 °C; ss -40 °C; ff -40 °C) and
the points of the row. The gain margin, droop gap, start-up and loop-break rows are the
project's own (``signoff/ldo.toml``). Since the layout was built, signoff judges the
extracted layout only, and its figures are given in section 4.

============  =====================  =============================  ==========================
Row           Limit                  Worst on the schematic         Where
============  =====================  =============================  ==========================
pm            45 deg or more         81.4 deg                       ff, 10 mA, 1.95 V
gain_margin   10 dB or more          17.2 dB                        ff, 0.1 mA, 1.95 V
psrr          -25 dB or less         -38.2 dB                       ff, 1.95 V
vout          within ±3 %            +0.33 %                        ss, 0.1 mA, 1.95 V
vout_mc       within ±3 %            +1.78 %                        tt, 60 samples
dropout       300 mV or less         217 mV                         ss_cold
iq            100 µA or less         74.5 µA                        ss, 1.95 V
droop_gap     13 mV or more          24.4 mV                        ss_cold, 10 mA, 1.95 V
startup       within ±3 %            +0.32 %                        ss, 0.1 mA
kick          0.5 or less            0.41                           ff, 1.95 V
pm_loopbreak  within ±2 deg          +0.004 deg                     tt, 0.1 mA, 1.8 V
============  =====================  =============================  ==========================

The loop's figures at every point are given in the following table. The unity-gain
frequency is the lowest 0 dB crossing, and every point has one crossing.

=======  ======  =====  ========  =======  =========  ==========  =======
Corner   Load    VIN    PM (deg)  GM (dB)  UGF (kHz)  VOUT error  Iq (µA)
=======  ======  =====  ========  =======  =========  ==========  =======
tt       0.1 mA  1.6    82.4      18.3     658        +0.18 %     66.0
tt       0.1 mA  1.95   82.3      18.1     688        +0.19 %     70.3
tt       10 mA   1.6    82.1      23.7     653        +0.18 %
tt       10 mA   1.95   82.1      23.6     684        +0.18 %
ss       0.1 mA  1.6    82.7      18.7     503        +0.32 %     70.8
ss       0.1 mA  1.95   82.6      18.5     521        +0.33 %     74.5
ss       10 mA   1.6    82.2      24.5     498        +0.31 %
ss       10 mA   1.95   82.5      24.6     518        +0.32 %
ss_cold  0.1 mA  1.6    83.0      21.1     498        +0.12 %     44.6
ss_cold  0.1 mA  1.95   82.8      20.5     528        +0.12 %     48.4
ss_cold  10 mA   1.6    82.7      25.0     494        +0.11 %
ss_cold  10 mA   1.95   82.6      24.6     526        +0.11 %
ff       0.1 mA  1.6    81.7      17.7     895        +0.13 %     64.7
ff       0.1 mA  1.95   81.5      17.2     949        +0.13 %     69.8
ff       10 mA   1.6    81.4      22.7     888        +0.13 %
ff       10 mA   1.95   81.4      22.3     943        +0.13 %
=======  ======  =====  ========  =======  =========  ==========  =======

The supply rejection at 10 mA and the kick's decay at 0.1 mA are given in the following
table. The 100 kHz and 10 MHz points are printed by the psrr bench for this page. The
stretch row of -40 dB at 1 MHz is met at six of the eight points.

=======  =====  ==============  ===========  ============  =============
Corner   VIN    100 kHz (dB)    1 MHz (dB)   10 MHz (dB)   Kick decay
=======  =====  ==============  ===========  ============  =============
tt       1.6    -46.0           -44.0        -17.7         0.24
tt       1.95   -48.1           -40.4        -21.5         0.26
ss       1.6    -42.1           -38.6        -16.0         0.17
ss       1.95   -45.2           -46.1        -22.5         0.17
ss_cold  1.6    -43.8           -40.5        -18.3         0.17
ss_cold  1.95   -47.1           -41.0        -22.5         0.18
ff       1.6    -50.6           -41.5        -17.7         0.38
ff       1.95   -51.1           -38.2        -20.3         0.41
=======  =====  ==============  ===========  ============  =============

The enhancing network's share is given in the following table, from runs of the psrr
bench through ``signoff sim signoff/ldo.toml psrr --schematic`` on this schematic with
the network's pfet left out of ``ldo.spice`` and with the psrr_zero fault's cell (E with
one finger). Both are copies outside the product. Without the network the row holds at
-26.5 dB, so the project holds the figure that the whole design reaches, -38 dB at every
corner and both VIN ends, as a goal of ``signoff/ldo.toml``, now judged on the layout. The earlier network, a pfet
from VIN into PGATE with its gate on NB, gave 10 to 16 dB more at 100 kHz and 1.95 V
(-56.6 to -66.9 dB) and 3.5 to 12 dB less at 1 MHz.

=======  =====  =================  ==================  ===========
Corner   VIN    Without E (dB)     E of 1 finger (dB)  Design (dB)
=======  =====  =================  ==================  ===========
tt       1.6    -28.5              -30.8               -44.0
tt       1.95   -30.7              -33.5               -40.4
ss       1.6    -26.5              -28.4               -38.6
ss       1.95   -29.8              -32.8               -46.1
ss_cold  1.6    -26.6              -28.6               -40.5
ss_cold  1.95   -30.8              -34.2               -41.0
ff       1.6    -29.9              -32.0               -41.5
ff       1.95   -31.9              -34.1               -38.2
=======  =====  =================  ==================  ===========

The rejection is sensitive to capacitance from PGATE to VSS, which the layout adds. In runs
of the psrr deck with a capacitor added there (scratch copies of the decks of this run),
0.1 pF gave -34.3 dB at worst (ss, 1.6 V) and 0.3 pF gave -29.0 dB. The layout's budget
is therefore 0.1 pF. The hand relation (sizing report, section 5) moves by less than 1 dB
for 0.1 pF and does not hold this sensitivity.

The load steps of 0.1 to 10 mA and back are given in the following table, with 1 µs
edges for the rows and with 100 ns edges for this page (the stretch row of 100 mV with
100 ns edges belongs to ldo_top). The undershoot is deepest 30 ns into the 1 µs edge
and 15 ns into the 100 ns edge, where the load has risen by 3 and 15 % of the step:
Cm1 and Cm2 carry VOUT's fall to the amplifier output and, through the cascode, to PGATE,
so the pass device answers within tens of ns. The overshoot peaks at the end of the
falling edge.

=======  =====  ================  ===============  ================  ===============
Corner   VIN    Under, 1 µs (mV)  Over, 1 µs (mV)  Under, 100 ns     Over, 100 ns
=======  =====  ================  ===============  ================  ===============
tt       1.6    27.0              18.8             83.4              72.6
tt       1.95   26.3              18.1             81.3              69.6
ss       1.6    35.3              26.9             105.4             96.0
ss       1.95   34.8              26.2             103.7             92.1
ss_cold  1.6    23.5              16.9             72.6              68.4
ss_cold  1.95   22.6              16.0             70.0              64.4
ff       1.6    19.4              13.4             64.7              56.1
ff       1.95   18.6              12.7             63.0              53.8
=======  =====  ================  ===============  ================  ===============

The figures of this table come from the run at commit c0bac17, whose other figures equal
those of the run at 6aeb612. The loadstep bench of that run read VOUT on a 5 ns grid and
let the time step grow to 20 ns on the 1 µs edge. The grid read the 100 ns dip a few mV
shallow, and the 20 ns step the 1 µs dip: on the layout at ss, the 1 µs dip reads about a
tenth deeper with the bench's present bound of 5 ns (section 4).

The dropout at 10 mA is 170 mV at tt, 173 mV at ss, 217 mV at ss_cold and 168 mV at ff.
The eightfold driver current raised the quiescent current from 31 µA to 74 µA at worst,
and the margins rose from 65 to 70° to 81 to 83°, above the 55 to 70° that the sizing
aims at. Scratch Tian runs with Cm2 behind the cascode and no Ca gave 82 to 83° at
10 mA already, so the rise comes with the cascode. The kick and
gain-margin figures of a copy with Cm2 of 6.18 pF behind the cascode and no Ca (outside
the product) show what Ca prevents: its kick grows (decay 1.38 at ss_cold, 1.6 V, kept as
a case of ``tests/kick.test``).

The planted faults of this block were caught on the schematic in the same run: pass_half
by the dropout row (294 to 366 mV), miller_quarter by the pm row (25.7 to 41.8 deg) and
psrr_zero by the project's PSRR goal (-28.4 dB at ss, 1.6 V). Their outcome on the layout
is given in section 4.

4. Layout
=========

``blocks/ldo/layout.tcl`` draws every cell of ``blocks/ldo/sizes.tcl`` and places and
routes the block in Magic (``make ldo``). The placement and the routing come from
``blocks/ldo/floorplan.tcl``, a plan in plain Tcl that ``tests/floorplan.test`` checks
without drawing. The cells stand in one column, from the driver and its capacitors at the
foot, through the bias generator and the divider, to the amplifier and its compensation
capacitors at the top. Each compensation capacitor stands beside the cells of its node.
The pfet pair and its mirror load stand inside a ptap ring of their own, 198 µm from the
pass device, and the divider stands below the amplifier's tail, 11 µm from the ring. Every port of a cell is carried on met2
to a vertical met1 spine of its net in a channel beside the column. The pass device stands
beside the foot of the channel, with its gate line 3 µm long from the PGATE spine, and
the output capacitor lies below both.

.. figure:: plots/floorplan.png

   Floorplan of the LDO, drawn by ``make floorplan`` from the built GDS. The column of
   cells and the channel are at the top, the pass device at the right of the channel's
   foot, and the output capacitor below.

The block measures 1.164e5 µm² in its bounding box, most of it the output capacitor's
183 × 174 µm and the empty area beside the column. The pins are labelled ports on metal,
and the inner nets carry labels on their spines, so the benches' nodesets find VFB and A
on the extracted netlist.

===========  ======  ==========================================================
Pin          Layer   Place
===========  ======  ==========================================================
VIN          met3    over the top 12 µm of the pass device's source strap
VSS          met3    strap beside the output capacitor, joined to its bottom
                     plate and guard ring
VREF         met1    top of its spine
VOUT         met4    the VOUT strap where it leaves the pass device's drain
VSENSE       met2    pad 1.5 µm beside the VOUT pin, on its own line to the divider
PGATE        met2    the gate line to the pass device
VDROOP       met1    top of its spine
===========  ======  ==========================================================

The straps that carry the load current are listed in the following table. They are held
to 1 mA per µm of width, the project's figure for met1 and met2 in the absence of one in
the kit's documentation, and its vias to 100 µA a cut. 10 mA therefore needs 10 µm and
100 cuts. The cut counts are Magic's, counted in the GDS by KLayout.

======  ========================================  ===========  ==========================
Net     Strap                                     Width (µm)   Cuts
======  ========================================  ===========  ==========================
VIN     pass source strap (met2), pin pad (met3)  10.0         644 via2 under the pin pad
VOUT    pass drain strap (met2), met3 and met4    10.0         2323 via2 and 2323 via3
        over it, met4 down to the capacitor
VSS     met3 strap beside the output capacitor    11.25        its bottom plate is met3
======  ========================================  ===========  ==========================

VSENSE is a line of its own from beside the VOUT pin to the divider, joined to VOUT only
at the level above. Wire resistance is not extracted (signoff's parasitics are "c"). A
scratch rc extraction of the block gave 103,002 resistors, some of about 1e15 Ω across
the MiM plates, which the benches cannot run in CI's time. By hand, the source strap
drops at most 0.26 Ω × 10 mA = 2.6 mV (met2 at 0.125 Ω a square, 41 µm of 10 µm strap
fed from one end, its current spread along it), against 83 mV of margin in the dropout
row.

PGATE's extracted wiring capacitance to VSS is 6.88 fF, against the 0.1 pF that the PSRR
relation budgets (the project's row pgate_cap). The hand figure of its routed lines and
spine over the substrate, from Magic's area and fringe values, is 8.32 fF. The extracted
figure is 0.83 times the hand figure (row pgate_cap_hand, 0.5 to 2). Its wiring to VIN
is 57.6 fF and to VOUT 19.7 fF.

The rows on the extracted layout are given in the following table, with the worst figure
over the four corners and the points of each row, from the run at commit b59b3b9. Every
row is met at the four corners. At 125 °C with the resistors at their low corner the
quiescent current exceeds 100 µA, with ff and with ss transistors (``signoff/pending``,
fukumag:crossings).

============  =====================  ==================  ==================================
Row           Limit                  Worst on layout     Where
============  =====================  ==================  ==================================
pm            45 deg or more         80.4 deg            ff, 10 mA, 1.95 V
gain_margin   10 dB or more          16.5 dB             ff, 0.1 mA, 1.95 V
psrr          -25 dB or less         -27.3 dB            ss, 1.6 V
vout          within ±3 %            +0.33 %             ss, 0.1 mA, 1.95 V
vout_mc       within ±3 %            +2.00 %             tt, 60 samples
dropout       300 mV or less         217 mV              ss_cold
iq            100 µA or less         74.5 µA             ss, 1.95 V
undershoot    250 mV or less         42.1 mV             ss, 1.6 V
overshoot     250 mV or less         31.2 mV             ss, 1.6 V
droop_gap     13 mV or more          24.4 mV             ss_cold, 10 mA, 1.6 V
startup       within ±3 %            +0.32 %             ss, 0.1 mA, 1 µs
kick          0.5 or less            0.34                ff, 1.95 V
pm_loopbreak  within ±2 deg          +0.005 deg          tt, 0.1 mA, 1.8 V
pgate_cap     100 fF or less         6.88 fF             one extraction
============  =====================  ==================  ==================================

The PSRR at 1 MHz is given in the following table for each corner and VIN. The layout
loses 2.0 to 13.6 dB against the schematic, and misses the project's goal of -38 dB at
every point and the stretch row of -40 dB.

=======  =====  =================  ===============
Corner   VIN    Schematic (dB)     Layout (dB)
=======  =====  =================  ===============
tt       1.6    -44.0              -31.4
tt       1.95   -40.4              -35.5
ss       1.6    -38.6              -27.3
ss       1.95   -46.1              -32.5
ss_cold  1.6    -40.5              -28.7
ss_cold  1.95   -41.0              -35.5
ff       1.6    -41.5              -33.2
ff       1.95   -38.2              -36.2
=======  =====  =================  ===============

The loss lies on the bias lines. In the deck of the first extraction at ss and 1.6 V
(-21.7 dB), copies with wiring capacitors removed (scratch runs outside the product) gave
-35.0 dB without any wiring capacitor, -33.8 dB without those on PB and NB alone, and
-21.7 to -22.2 dB without those on VOUT, PGATE, VIN or the driver's inner nets. PB biases
the tail, the driver's bias pfet and the cascode's feed from VIN, so it must follow VIN at
1 MHz, and NB must stay on VSS. 21 fF between the two spines, which ran side by side, and
21 fF from PB to the substrate let PB fall behind VIN by 0.03 rad, and the driver's bias
current carried the error into PGATE four times over. The channel now runs each bias line
beside its own rail, and PB's spine lies on an nwell of VIN inside an ntap ring, which
took the worst figure from -21.7 to -25.3 dB and then to -27.2 dB (-27.3 dB with the
divider beside the amplifier). The remaining 5.9 fF
between PB and NB lies mostly inside the bias mirror, whose PB and NB tracks are
neighbours. In the same scratch deck, 3 pF from PB to VIN with 3 pF from NB to VSS gave
-36.2 dB, and 10 pF from PB to VIN alone -39.4 dB, while 3 pF from PB to VIN left the
schematic at -38.5 dB. Such bypass capacitors change the schematic and are left to the
next design step.

The load steps on the layout are given in the following table, from the run at commit
b59b3b9, whose other figures equal those of the run at 6d4c814. The loadstep bench reads
VOUT on ngspice's own time points, with a time step of at most 5 ns on both edges.

=======  =====  ================  ===============  ================  ===============
Corner   VIN    Under, 1 µs (mV)  Over, 1 µs (mV)  Under, 100 ns     Over, 100 ns
=======  =====  ================  ===============  ================  ===============
tt       1.6    31.0              22.1             96.4              82.5
tt       1.95   30.3              21.3             93.8              79.1
ss       1.6    42.1              31.2             127.6             109.1
ss       1.95   41.3              30.5             125.4             104.7
ss_cold  1.6    26.7              19.6             82.6              77.2
ss_cold  1.95   25.9              18.7             79.2              72.7
ff       1.6    23.3              16.3             78.2              63.6
ff       1.95   22.7              15.5             77.0              61.1
=======  =====  ================  ===============  ================  ===============

The planted faults and their outcome on the layout are listed below. Each fault's patch is
applied to a copy, the block is rebuilt with ``make ldo``, and the named check is run.

==============  =======================================  ===============================
Fault           Patch                                    Caught by
==============  =======================================  ===============================
pass_half       one row of 9 fingers, 180 µm             dropout: 294 to 366 mV
miller_quarter  Cm1 drawn with 3 of its 13 units         pm: 19.8 to 38.6 deg
psrr_zero       E drawn with one finger of its four      psrr: -23.2 dB (ss, 1.6 V)
divider_open    the divider's VFB tap left unrouted      lvs: VFB holds no divider end
==============  =======================================  ===============================

``make check-structure`` runs the structure check on the LDO's own cells beside the
primitives' sets. The 19 MOS cells pass it, and the ten cells without a MOS row (the
capacitors, resistors and the amplifier's ring) hold nothing for it to check.

5. Benches
==========

The benches are plain ngspice decks in ``benches/``. signoff supplies the models, the
corner and the cell, and runs each deck at every point of its rows. They are listed in
the following table.

==========  ==================================================  ============================
Bench       Analysis                                            Figures
==========  ==================================================  ============================
dc          .op with a resistive load of 1.2 V / iload          vout_err_pct, iq_ua,
                                                                droop_gap_mv
dropout     .tran of VIN from 1.95 V down at 1 mV/µs, 120 Ω     dropout_mv, vout_ref
tian        two .ac runs, Tian probe between VOUT and VSENSE,   pm_deg, gm_db, ugf_hz,
            500 points a decade                                 crossings
psrr        .ac on VIN at 10 mA, VSENSE on VOUT                 psrr_1meg_db, psrr_100k_db,
                                                                psrr_10meg_db
loadstep    .tran of a load stepped from 0.1 to 10 mA at 5 µs     undershoot_mv, overshoot_mv,
            and back at 35 µs, 1 µs edges (100 ns for the own     undershoot_ns, overshoot_ns
            rows)
kick        .tran at 0.1 mA from the operating point, a 20 µA   decay_ratio, peaks,
            pulse of 15 ns from VOUT to ground                  ring_mhz, free_ratio
startup     .tran with uic, VIN ramped from 0 V in {ramp}       startup_err_pct
loopbreak   Tian probe beside a loop broken by 1 MH and 1 F     pm_diff_deg, ugf_ratio
==========  ==================================================  ============================

The dropout bench reads VOUT at exactly 1.8 V, where its ramp has a corner, and the
dropout where VOUT has fallen 1 % below that figure. It fails when either point is
missing. It sweeps on a slow transient because a .dc sweep of this cell lands on a false
solution of the kit's xhigh_po model, in which a divider segment holds hundreds of volts
and the model's voltage coefficient turns its resistance negative. On the clean part of
such a sweep the two methods agree within 0.1 mV (ff, 182.8 against 182.9 mV, in
scratch runs of the same deck with ngspice and the earlier pass of 320 µm).

The tian bench's post, ``benches/tian.tcl``, takes the margin at every 0 dB crossing of
the loop gain with the phase unwrapped from the lowest frequency, and reports the least,
and the least gain margin over every crossing of the negative real axis. It refuses a
sweep whose phase moves by more than 15° between two points, a loop whose real part is
negative at the lowest frequency, a loop gain above 1 at the top of the sweep, and a
sweep whose phase rises by more than 90° across a peak of the gain, since such a loop has
poles in the right half-plane and its margins mean nothing (R19). With
no crossing of -180° it reports the gain at the top of the sweep as a bound and says so
(``gm_bound = 1``). The loopbreak bench checks the probe against a second method, a copy
of the LDO whose VSENSE is fed from VOUT through 1 MH and driven through 1 F. The two
agree within 0.04° and 0.02 % in unity-gain frequency at tt and 0.1 mA.

The kick bench's post, ``benches/kick.tcl``, takes VOUT's level over the 0.25 µs before
the kick, counts the peaks of the deviation after it that stand above 20 µV and 5 % of
the first, and prints the third over the first (decay_ratio). Where the ring dies before
a third peak it prints the largest deviation over the last 0.5 µs over the first. It
fails a level that is not settled, a kick that moves VOUT by less than 0.5 mV, and a
ring still open at the end of the run. The project's own row holds decay_ratio to 0.5 or
less at every corner and both VIN ends.

The loadstep bench's post, ``benches/loadstep.tcl``, finds each step on the load current
(the last sample at the old level before the load passes midway), takes VOUT's mean over
the 2 µs before it as the level, and fails when VOUT spans more than 0.5 mV there. The
undershoot is that level less VOUT's least value until the falling step, and the
overshoot VOUT's greatest value after the falling step less its level. A step after which
VOUT moves further the wrong way than the right way is refused, as is a load that never
steps. The hand sizing's ramp form (sizing report, section 4) is the second method: 26 mV
at tt against 27.0 mV for the 1 µs edge.

The slew bench, ``benches/slew.tcl``, is run by ``make slew`` outside signoff. It runs the
loadstep bench's circuit on the schematic at tt and VIN 1.6 V with 1 µs, 100 ns and 10 ns
edges, the last on a window of 35 µs with a time step of 1 ns, and saves the drain
currents of the driver's source mirror and cascode, whose drains are on PGATE, and of the
pull-down Mn7. Its measure takes the peak net current out of PGATE between the rising
and the falling step, the peak into PGATE after the falling step, and PGATE's swing
between the settled levels. It fails on a driver that never drives PGATE the expected way,
on a PGATE that has not settled, and on a missing or garbled column. It names the devices
from the cells' descriptions and so runs on the schematic only. In the run at commit
a7e8254 the driver sinks at most 3.0, 16.7 and 85.6 µA on the 1 µs, 100 ns and 10 ns
edges, against the sizing's slew current of 64 µA, and VOUT undershoots 27.0, 85.5 and
214 mV. The 10 ns step is the step-edge run of the paper's abrupt-step relation, which
gives 52.3 V for it (sizing report, section 4). The bench reads ngspice's own time points,
so its 85.5 mV for the 100 ns edge lies 2.1 mV deeper than the 83.4 mV that the loadstep
bench of run c0bac17 read on its 5 ns grid.

The start-up bench ramps VIN from 0 V in 1 µs and in 100 µs with every node at 0 V, at
both loads, and reads VOUT over the last 10 µs of a run that lasts the ramp and 60 µs
more.

6. Plots
========

The plots are drawn by ``make plots`` (``doc/plots/plots.tcl``, outside CI) with gnuplot
from the wrdata of the psrr, tian and loadstep benches on the schematic, run through
``signoff sim``. Each SVG names the commit of its run in its first line.

.. figure:: plots/psrr.svg

   PSRR against frequency at 10 mA and VIN 1.6 V, at tt, ss and ff.

.. figure:: plots/loop.svg

   Loop gain and phase by the Tian probe at tt and VIN 1.6 V, at 0.1 and 10 mA.

.. figure:: plots/loadstep.svg

   VOUT and the load on the step of 0.1 to 10 mA and back with 1 µs edges, at tt and
   VIN 1.6 V.

7. Open items
=============

The pmstep and psrrcheck benches are not built, so their rows stay open and the block is
not signed off. The layout misses the project's PSRR goal and the stretch rows of PSRR
and of the 100 ns load step (section 4). The wire resistance of the layout is not
extracted.

The hand sizing meets the extracted layout at tt within every bound of
``make compare-sizing``: its PSRR lies 1.8 dB below the layout's -35.5 dB at 1.95 V and
its undershoot is 0.85 times the layout's 31.0 mV. It meets the schematic within 3.1 dB
in PSRR at tt and 1.95 V, where it is compared, and lies 6.7 dB above it at 1.6 V. It
leaves out the amplifier's own supply coupling and the junctions, and it does not hold
the sensitivity to PGATE's capacitance to VSS. Its ramp form holds the 1 µs edge and
lies three to six times above the bench for the 100 ns edge. The paper's abrupt-step
relation lies 244 times above the undershoot of the 10 ns step-edge run, outside the
factor of 2 that ``make check-slew`` allows (H2).
