=============
Design review
=============

The plan was reviewed against the requirements before any design work, and the first
landing of the primitives was measured after it was built. Each fault below is given
with its failing case and the fix or rule adopted for it. The last column gives the
test or run that covers the fault and its state in the project today.

1. Design review of the plan
============================

The findings of the design review of the plan are listed in the following table.
Its cases were worked on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - R1
     - With one Miller capacitor around amplifier, driver and pass device, the loop
       at 0.1 mA has a right-half-plane pole pair near 41 MHz, while the first 0 dB
       crossing (2 MHz) shows 90° of margin.
     - high
     - Nested compensation (Cd, Cc1, Cc2) or the amplifier output as the pass gate,
       chosen in the sizing and reviewed. The tian bench reports the least margin over
       every 0 dB crossing.
     - The tcltest case tian-margins-three, whose loop gain crosses 0 dB three times,
       and the pm row at every corner, both loads and both VIN ends. Met on the
       schematic (least 65.4°, one crossing at every point, doc/ldo.rst section 3); the
       row's item on the layout is open.
   * - R2
     - A driver biased at an inverter threshold carries 33 nA at ff -40 °C 1.6 V, and,
       sized for that corner, draws 270 µA at ss 125 °C 1.95 V.
     - high
     - The standing current is set by bias mirrors and is reported by the sizing at
       both extremes.
     - The iq row at every corner and VIN, and the sizing report. Not built yet.
   * - R3
     - A 260 µm pass gives 281 mV of dropout at ss 125 °C but 379 mV at ss -40 °C, and
       a sweep that starts at 1.6 V never reaches the 1.8 V reference point.
     - high
     - Corner ss_cold is added. The dropout sweep starts at 1.95 V, reads VOUT at
       exactly 1.8 V and fails without that point or the 1 % point. The corner
       crossings run the dropout bench.
     - The dropout row at every corner, and the tcltest cases of a sweep that misses
       1.8 V and of one that never falls 1 % (tests/dropout.test). Met on the
       schematic, worst at ss_cold as the case says (215 mV); the corner crossings and
       the row's item on the layout are open.
   * - R4
     - The paper's step relation predicts 9.3 V of undershoot for the 10 mA step into
       50 pF, where a 1 µs edge gives 76 to 220 mV.
     - high
     - The ramp form ΔV ≈ ΔI·Δt²/(2·Cout·t_edge) sizes the edge rows and is compared
       with the loadstep bench. The paper's relation is kept as the abrupt-step bound
       and compared with a step-edge run.
     - The sizing comparison, at one point for each form. Not built yet.
   * - R5
     - A minimum nfet pull-down sinks 76 to 221 µA. Held on by the output latch when
       CLK stops, it takes PGATE to 0 V and VOUT towards 1.95 V.
     - high
     - The pull-down is current-limited, and ldo_top gets binding rows for both load
       edges with CLK running and for CLK stopped high and low after a droop decision.
       Gating by the evaluation phase was found short and is replaced (case S3).
     - Rows top_undershoot, top_overshoot and top_clkstop. Not built yet.
   * - R6
     - About 300 runs at 4.1 s of model loading each, with a 19.6 s offset ramp and a
       61 s clocked transient, came to about 44 CPU-min before DRC, LVS and extraction.
     - high
     - Mismatch of VOUT at tt only (60 runs), the offset ramp at 100 clocks or fewer
       with 50 ps noise steps, top_fast at 3 µs or less, primitive mismatch at 10
       samples or fewer, and the run count stated in the plan (about 210).
     - The time of each stage of ``make test``, printed by CI on every landing. Built
       for the primitives. The LDO's runs are not built yet.
   * - R7
     - An nfet of W=4 L=1 nf=2 aborts ngspice ("Dsub is negative"), while Magic
       extracts one device per finger.
     - medium
     - The SPICE writer emits one nf=1 device per finger, and no instance carries m=.
     - Set mosrow_n_2x_w2l1 (two fingers of W=2 L=1) and mirror set
       mirror_n_1x4_w4l1 (ten fingers of W=4 L=1) in signoff/primitives.toml, whose
       LVS and benches run the schematic of one device a finger. Fixed.
   * - R8
     - An end dummy with gate and outer side on the rail, beside a shared drain or tail
       diffusion, is extracted with its drain on a signal net and fails the device
       count.
     - medium
     - An end dummy has every terminal on the net that it shares, or stands on its own
       diffusion at the rail. Matched devices get even finger counts.
     - The LVS of the mosrow, mirror and diff-pair sets, whose end dummies have every
       terminal on the source. The latch sets are not built yet.
   * - R9
     - At ss, dropout scales as 1/W (300 mV at 200 µm, 160 mV at 400 µm), so a pass
       wider than about 400 µm still meets 300 mV at half width.
     - medium
     - The sizing predicts dropout at W and W/2 and picks W so that the rows hold and
       W/2 fails, or else the fault is listed as a miss.
     - The pass-width fault run and the sizing report. Not built yet.
   * - R10
     - With Cc = 6.4 pF the margin at tt 0.1 mA is 77.6°, the step shows no overshoot,
       pm_agree has no value, and Cc/4 still leaves 53°.
     - medium
     - The sizing targets 55 to 70° at tt 0.1 mA. The pmstep bench fails when the
       overshoot is below 0.5 % of the step.
     - The pm_agree row, the Miller-capacitor fault run, and a tcltest case with no
       overshoot. Not built yet.
   * - R11
     - With CLK low the comparator has no gain and .noise gives 8.8e4 V at the input.
       With CLK high the integrated noise spans 1.6 to 6.8 mV with the band.
     - medium
     - .noise runs with CLK high at the balanced point (OUTP = OUTN checked),
       integrated to 1/(2·t_int). The bench fails on a non-finite figure or one above
       2 mV, and prints the standard error of the 50 % point, kept under 0.5 mV.
     - The offset row, and tcltest cases of the noise guard. Not built yet.
   * - R12
     - A fresh checkout has no extracted netlist or report before ``signoff run``, so a
       sizing check placed ahead of it cannot run.
     - medium
     - The comparison runs after sign-off and reads build/signoff/ldo/report.json.
     - The order of ``make test``, and a tcltest case with a report that lacks the
       figure. Not built yet.
   * - R13
     - One whole ldo.toml run takes over 20 minutes, so a step holding the layout, clean
       DRC and LVS, every extracted row and four faults cannot fit in three hours.
     - medium
     - The order of work is split into thirteen steps.
     - No test or run. The split is held in the plan's order of work.
   * - R14
     - UGB = gm1/Cc without the divider ratio predicts, at β = 0.5, exactly twice the
       probe's ugf_hz, and 6 dB more loop gain at 1 MHz for PSRR.
     - medium
     - UGB = β·gm1/Cc, with β taken from sizes.tcl.
     - The sizing comparison of ugf_hz. Not built yet.

2. Second review of the plan
============================

A second review of the plan found the four cases in the following table by reading
the plan, and nothing was simulated. Each case leaves ldo or ldo_top unable to work
as intended, so each is rated high. Every case concerns a part that is not built
yet, and the rule adopted is listed with it and in the block descriptions
(doc/blocks.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Rule adopted
     - Cover and state
   * - S1
     - No bench powers the LDO up, so a bias generator that never starts passes every
       row.
     - high
     - A binding start-up row. VIN is ramped from 0 V with every node discharged, with
       a fast and a slow ramp, at every corner and both loads, and VOUT must settle
       within ±3 %. The same row runs on ldo_top with CLK running.
     - The startup row of signoff/ldo.toml on ldo, 16 runs, met on the schematic
       (-0.03 % at worst). On ldo_top it is not built yet (fukumag:top:startup).
   * - S2
     - A droop comparator that never acts passes every binding ldo_top row.
     - high
     - The top bench fails unless a droop gives a decision and a measured pull-down
       current at PGATE, before each CLK stop as well, and a steady load gives none. A
       disconnected pull-down is a planted fault.
     - Not built yet, listed in signoff/pending (fukumag:top:droop_action,
       fukumag:fault:pulldown_open).
   * - S3
     - A pull-down gated by the evaluation phase stays on when CLK stops high.
     - high
     - Each fresh droop decision fires a fixed-width pulse that ends by itself,
       independent of the high time of CLK, with its charge into PGATE bounded. The
       allowed CLK frequency and duty cycle are stated.
     - Not built yet, listed in signoff/pending (fukumag:top:pulse).
   * - S4
     - The ldo cell gives the comparator neither the divider tap nor a threshold.
     - high
     - Before the LDO layout, the ldo cell gets a pin for a divider tap slightly above
       the feedback tap, which the comparator compares with VREF. The offset between
       the taps must exceed the static VOUT error plus the comparator's offset, both
       referred to that tap.
     - The VDROOP pin, one divider segment above VFB, and the droop_gap row of
       signoff/ldo.toml (VDROOP at least 13 mV above VREF), met on the schematic
       (23.9 mV). The comparator's side is open with the comparator (H8).

3. Review of the first landing
==============================

The first landing of the finger row and the guard ring was measured on a clean clone,
with 24 random parameter sets drawn within the documented bounds and run through
signoff's DRC and LVS, and its rows were re-simulated. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - L1
     - The primitives' run ends in SIGNOFF OPEN, because signoff's LVS refuses a
       bare guard-ring cell, which holds no device.
     - high
     - Each guard-ring set is drawn around a finger row (``-device``), nfet in a ptap
       ring and pfet in an ntap ring, with the ring as its body. A set at the
       narrowest box for the least device is added. The stand-in ring check is
       removed, since signoff's LVS now judges the ring's net and pin.
     - signoff's LVS on five ring sets, and tcltest cases on bare rings. Fixed.
   * - L2
     - Around a 0.27 x 0.6 um box with a 0.29 um ptap ring, the top and bottom
       contact bars shrink to 50 nm and carry no contact, so the ring taps on two
       sides only.
     - medium
     - The bars of the shorter sides run into the corners, the others stop a
       contact space short of them, and a box whose longer side cannot hold one
       contact is refused with its least size.
     - tcltest cases that count the contacts on each side of the written GDS, and a
       refusal just past the least side. Fixed.
   * - L3
     - The finger row's hand check leaves out the via and the diffusion term, sits
       31 % below the extracted loss, and would pass a hand figure half as large.
     - medium
     - The hand model counts every term with the kit's published values, runs on a
       pfet set and a two-column set as well, and its bounds fail half and double.
     - tcltest cases of half, double and opposite-sign hand figures on each of the
       four finger-row sets, and the hand check in ``make test`` (ratios 0.87 to
       1.03 at tt, bounds 0.75 to 1.33). Fixed.
   * - L4
     - The datasheet says that a second contact column halves the contact
       resistance, where it gives 0.57 of one column and nearly doubles the
       diffusion term.
     - low
     - The extracted terms are given per set, with the diffusion term measured from
       the middle of the strip.
     - Datasheet of the primitives, section 1.5, with the run that made the
       figures. Fixed.
   * - L5
     - A sets file with one bad line is refused without naming the set.
     - low
     - The message names the file, line and cell.
     - tcltest cases of a bad value and a bad device. Fixed.
   * - L6
     - The README lists test folders that do not exist.
     - low
     - The folders are listed as they stand.
     - README section 4. Fixed.

4. Findings while building the matched primitives
=================================================

The mirror and the differential pair were measured through signoff's DRC, LVS and
their benches while they were built. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - M1
     - An A B B A pair of two units a device in one row puts A at both ends, beside
       both end dummies. GA carried 2.0 % (tt) to 2.2 % (ff) more capacitance than GB.
     - medium
     - One row places blocks of A B B A B A A B, with A at one end and B at the
       other, and needs a multiple of 8 fingers a device. ``-nf 4`` is placed in two
       rows, A B above B A.
     - The netcap rows of every pair (limit 1.5 %), and tcltest cases of the refusal
       and of the ends of every accepted placement. Fixed.
   * - M2
     - The offset sigma of one extracted pair over 10 mismatch samples read 0.44 of
       the Pelgrom estimate for the pfet set: the first pair in each of the 10 runs
       drew offsets of one sign, while 12 copies in one run gave 1.3.
     - medium
     - Each sample holds eight copies of the extracted pair, and the row is the mean
       over the samples of their rms offset over the estimate (80 pairs).
     - The sigma row of every pair, and tcltest cases of the rms over the copies.
       Fixed.
   * - M3
     - With a common mode of 0.9 V (nfet) and 0.6 V (pfet), the ideal tail of the
       offset bench pulled S up to 0.16 V below ground and 0.33 V above vdd at
       ss_cold, forward-biasing source junctions.
     - low
     - The common mode is 1.2 V for nfet and 0.15 V for pfet. The bench reads the
       tail's headroom back and fails where S stands beyond its rail.
     - tcltest cases just past the rail on each pair. Fixed.
   * - M4
     - The finger row stacked its met2 tracks in name order, so the drain nets of a
       pair would have seen unequal stubs and neighbours.
     - medium
     - Matched rows place their tracks from the row outwards as S, DA, DB, S (and
       S, GA, GB, S below), with every matched stub reaching the outer track of its
       pair and one via a strip on its own track.
     - tcltest cases of track order, stub length and via counts, and the netcap rows.
       Fixed.

5. Findings while building the finger array and the latch
=========================================================

The finger array and the latch were measured through signoff's DRC, LVS and their
benches while they were built. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - F1
     - The on-resistance penalty of every finger-array set exceeds 10 %: 18.2 % (tt)
       and 22.2 % (ff) for the 520 um pass set with three columns of contacts.
     - high
     - None found. The kit's contact resistance and Magic's diffusion term alone give
       about 14 % at L = 0.15 um for any finger width. Three attempts at one, two and
       four columns are recorded.
     - The ron rows, out of reach in ``signoff/pending``. Open. The LDO's sizing must
       budget the extracted on-resistance.
   * - F2
     - Magic's rc extraction gives each finger's gate one node, so the extracted gate
       resistance is 2.0 to 2.8 times the distributed hand figure.
     - low
     - The extracted resistance is also held to the one-node figure, which it meets
       within 9 %.
     - The gate_r rows pending with a 'tool:' reason, the gate_lumped rows, and the
       tcltest of two contacts a finger. Open at the tool.
   * - F3
     - With three or more columns of contacts, the source strap of a small array
       started right of the first source strip's via, which left that strip open (LVS).
     - high
     - Each strap covers every via of its net as well as running into its spine.
     - signoff's LVS of every set, and of twelve attempt sets in a scratch run. Fixed.
   * - F4
     - A latch in two rows carries 1.9 % more capacitance on QA than on QB, because the
       links of the two outputs beyond the row end have different neighbours.
     - low
     - None yet. The signed-off latch sets are in one row.
     - A probe with the netcap bench. Open.
   * - F5
     - The finger width bound of 20 um was assumed to keep every finger within the
       latch-up tap distance, and was not checked.
     - medium
     - Every primitive with a guard ring measures the distance from its diffusion to
       the nearest tap contact on the drawn layout and refuses one beyond 15 um.
     - tcltest cases of the distance on a known square, in both orders, just past the
       bound, without contacts, and a finger array refused at 27 um. Fixed.

6. Findings while building the passive primitives and the structure check
=========================================================================

The MiM array, the resistor and the structure check were measured through signoff's
DRC, LVS, benches and faults while they were built. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - P1
     - The extracted MiM arrays exceed their schematics by 5 to 7 % at tt, with the
       cause not known.
     - low
     - None yet. The capacitance row's bounds (0.8 to 1.25 of nominal) allow it beside
       the kit's cap corners.
     - The cap rows at every corner. Open.
   * - P2
     - The resistor is extracted with "c", so the li joins and met1 pads carry no
       resistance in the extracted netlist, and the halves differ from their
       schematics only through the model's voltage term.
     - low
     - None. Magic's resistance extraction can fail on a cell without a MOS.
     - The ratio and half rows. Open at the tool.
   * - P3
     - A resistor of the kit generator's least length (0.50 um) leaves a 0.34 um body,
       which Magic's resistor width rule flags.
     - low
     - The least length is 0.51 um.
     - A tcltest refusal just below it. Fixed.
   * - P4
     - The structure check sorts fingers by x, so a row of vertical fingers would be
       misread, and it does not require a ptap to stand outside nwell.
     - low
     - None. No primitive draws either.
     - Open.

7. Review of the hand sizing
============================

The hand sizing (sizing/ldo.tcl on blocks/ldo/sizes.tcl and the device tables) was
worked through at the locked corners in tclsh and with small ngspice decks on the kit's
models, among them a loop model that keeps the sizing's gm, ro and capacitances as ideal
elements around the kit's pass device (16 fingers of 20 by 0.15 µm), 49.45 pF and the
divider, and the faults found are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - H1
     - The dropout is read from the pass's linear table at \|VGS\| = 1.6 V, but at the
       dropout point VIN is only 1.188 V plus the dropout. At ss -40 °C the 320 µm pass
       carries 11.4 mA (10 mA with the 14 % penalty) at 175 mV with \|VGS\| = 1.6 V, and
       needs 262 mV with its gate at 0 V and VIN = 1.188 V + Vdo. A dc sweep of VIN down
       from 1.95 V at 11.4 mA, with a transistor-level error amplifier, reaches the 1 %
       point at 266 mV where the sizing predicts 175 mV. That leaves 34 mV against
       300 mV and misses the 250 mV aim.
     - medium
     - Solve for the dropout with the pass at \|VGS\| = 1.188 V + Vdo less the least
       PGATE level of the driver, and characterise the pass at that gate drive rather
       than at the corner's VIN. Choose W for the 250 mV aim on that figure.
     - The dropout row at ss_cold, and the sizing comparison of dropout_mv. Fixed in the
       sizing, which scales the table's current by the overdrive at the dropout point
       (266 mV at 320 µm, as the sweep gave) and sizes the pass at 360 µm for 244 mV
       with the penalty. The schematic gives 215 mV at ss_cold and the comparison at tt
       holds (sizing report, section 10).
   * - H2
     - The ramp relation takes its response time as 1/BW with BW = β·gm1/Cm1, the outer
       loop's unity-gain frequency (8.75 Mrad/s at tt), and predicts 1553 mV at tt and
       3404 mV at ss_cold for the 1 µs edge, and 24.9 V for an abrupt step, more than
       VOUT itself. The loop model undershoots 13.5 to 20.3 mV for the 1 µs edge at the
       four corners with an ideal cascode, 32 to 40 mV with a 100 µS cascode (ss_cold,
       ss), and 113 to 155 mV for a 1 ns edge, because Cm1 and Cm2 return the slope of
       VOUT to the amplifier output and PGATE within the edge.
     - high
     - Size the edge rows from the closed-loop output impedance of the nested loop along
       the ramp, for example by a linear model of the sized loop, and keep the paper's
       relation only as the bound of an abrupt step, with the bandwidth of the path that
       first answers the load.
     - The sizing comparison with the loadstep bench and with a step-edge run (R4).
       The ramp form is now the small-signal network of the PSRR relation at 0.1 mA
       with the load's ramp into VOUT, marched in time: 26, 38, 25 and 19 mV at tt, ss,
       ss_cold and ff for the 1 µs edge against 27.0, 35.3, 23.5 and 19.4 mV on the
       loadstep bench at 1.6 V (run at commit c0bac17), and make compare-sizing holds it
       at tt within 0.7 to 1.4 (0.97). For the 100 ns edge it gives 199 to 645 mV
       against 63 to 105 mV, because the load at the dip is ten times the light load.
       The slew bench (benches/slew.tcl, make slew, run at commit a7e8254) measures
       the driver's current into PGATE at tt and VIN 1.6 V. The driver sinks at most
       3.0 µA on the 1 µs edge and 16.7 µA on the 100 ns edge, against the sizing's
       Isr of 64 µA, so the slew term does not act on the specified edges. On a 10 ns
       step-edge run it sinks 85.6 µA, most of it fed by Cm2 through the cascode,
       since Mn7 carries at most 30.2 µA, and VOUT undershoots 214 mV, 6.5 ns after
       the start of the step. The abrupt-step relation gives 52.3 V at the design's
       Isr (56.7 V at half, 50.1 V at twice) and 51.1 V at the measured current. Its
       loop term dI / (Cout BW) alone is 47.9 V, so no slew current brings it near
       the run. It lies 244 times above the run, outside the factor of 2 of make
       check-slew, which is listed as a miss. The relation stands only as a bound
       that does not describe this design, and the ramp form sizes the edge rows.
       Open in part until that miss is resolved.
   * - H3
     - An undershoot needs PGATE to fall, but the slew term uses the boosted pull-up,
       mirror × boost × i6 = 16 µA at tt and 10.7 µA at ss_cold. While PGATE falls, Mp9
       can only drop its 4 µA, and Mn7 sinks at most pull times the bias of Mn7d, which the iq
       sum puts at (1 + pull)·i5 = 3 µA, so 6 µA at tt and 4.0 µA at ss_cold. Cpar also
       leaves out Cd (0.5 pF) and the pass's overlap, so the gate's 0.44 V swing at
       ss_cold takes 96 ns where the sizing uses 13 ns. With a 100 µS cascode the loop
       model undershoots 182 mV for the 100 ns edge at ss with the 6.6 µA pull-down and
       158 mV with the 17.6 µA of the table.
     - medium
     - Take Isr in the direction of each edge (the pull-down's limit for the undershoot,
       the boosted pull-up for the overshoot), and Cpar as every capacitance at PGATE,
       Cd included.
     - The step-edge run of R4 and the loadstep bench at ss. Fixed in the sizing, which now takes Isr as pull times the whole bias of
       Mn7d and adds Cd to Cpar. The relation itself stays open (H2).
   * - H4
     - The loop gain is the nested-Miller form with Cm2 joined straight from VOUT to
       PGATE, while Cm2 reaches PGATE through a cascode that sizes.tcl does not size.
       With an ideal cascode the capacitance at PGATE (about 0.8 pF) takes the place of
       Cm2 in the s² term, and the loop model's least gain margin at ss and 0.1 mA is
       20.3 dB where the sizing predicts 8.0 dB. A cascode of 48 µS (4 µA at gm/ID 12)
       adds a pole at 2.5 MHz beside the crossing near 1.4 MHz and leaves 4.8 dB at ss,
       7.5 dB at tt and 9.7 dB at ff (0.1 mA) against the project's own 10 dB row. At
       100 µS the margin is 13.3 dB, and a 1 ns load step undershoots 752 to 940 mV at
       ss_cold and ss, against 113 to 155 mV with an ideal cascode.
     - high
     - Give the cascode its size and bias in sizes.tcl and count its current in iq.
       Read the margins on a loop gain that holds the PGATE capacitance and the
       cascode's pole gm_cas/Cm2, or on an .ac run of the loop model. The loop model
       needs about 100 µS at ss for 10 dB.
     - The pm row, and the gain-margin row of the project's own configuration, at
       every corner and both loads. The schematic has no cascode (Cm2 straight to
       PGATE, as the sizing's loop gain has it) and meets both rows (least 65.4° and
       12.0 dB). Fixed.
   * - H5
     - The PSRR relation puts the enhancing pfet's 60 µS between VIN and PGATE as a
       conductance, which ties the gate to VIN, and leaves out the inner Miller loop
       that also drives PGATE. At 1 MHz and 10 mA the loop model gives -25.4 dB at tt and
       -21.7 dB at ss_cold without the enhancer, -2.1 and +1.1 dB with 60 µS injected
       from VIN as a pfet's transconductance, and -17.7 and -13.8 dB with 60 µS as a
       conductance, where the sizing predicts -9.3 and -6.9 dB. An injected current of
       either sign from 2 µS up makes the figure worse, so a smaller enhancer improves
       PSRR and the planted fault that shrinks it cannot fail the psrr row.
     - high
     - Derive the supply path from the nodal equations of the whole loop with the
       enhancer as a transconductance, and size the enhancing network (its gm and any
       coupling capacitor) so that it cancels the residual at 1 MHz in phase and
       magnitude. Check that a smaller enhancer worsens the figure before the fault is
       written, or else list the fault as a miss.
     - The psrr row at every corner, psrr_agree, and the run of the PSRR-zero fault.
       The relation is now a nodal solution of seven nodes with the enhancer as a
       transconductance into the cascode's source and PB's shortfall from VIN (sizing
       report, section 5). It gives -37.3 dB at tt against -40.4 dB on the schematic at
       1.95 V, inside the 6 dB bound of make compare-sizing, and -44.0 dB at 1.6 V lies
       6.7 dB from it. A quarter of the enhancer worsens the figure in both, and
       psrr_zero is caught (section 10). psrr_agree stays open (no psrrcheck bench).
       Closed.
   * - H6
     - The enhancing pfet drives its standing current into PGATE, and neither the PGATE
       balance nor iq counts it. At the driver's gm/ID of 12 it needs 5 µA for 60 µS
       (2.0 µA at the greatest gm/ID of the table at tt). With the bias of Mn7d at 3 µA
       as in the iq sum, Mn7 sinks at most 6 µA, so the balance 4·i6 + 5 µA =
       2·(3 µA - i5) leaves i6 = i5 = 0.17 µA. The loop model's margin at 0.1 mA then
       falls from 69.4° to 37.3° at tt and to 36.1° at ss, and to 62.3° at tt with 2 µA.
     - high
     - Bias the enhancer from the bias mirrors, add its current to the bias of Mn7d
       (i5 + (mirror·i6 + Ie)/pull) and to iq, and report the driver's standing current
       with it.
     - The pm and iq rows at every corner. The enhancer is now a 0.42 by 2 µm pfet
       (2 µS), whose current the sizing counts in iq, and the schematic meets both
       rows. Fixed.
   * - H7
     - At L = 0.5 µm and gm/ID 12, Mn5 and Mn6 carry 1 µA on 0.17 µm, below the kit's
       least nfet_01v8 width of 0.42 µm, so they cannot be drawn. At 0.42 µm the same
       current gives gm/ID 16.2 at tt and 20.5 at ss_cold, which moves gm2 and C1.
     - medium
     - Take a longer L (0.60 µm at L = 2 µm and gm/ID 12) or refit gm2 at the least
       width, and make the sizing refuse a device below the kit's least width.
     - A tcltest case of the sizing with a device below 0.42 µm, which must fail, and
       the DRC of the driver. Fixed in the sizing: the driver is at L = 2 um, and the sizing refuses a device
       below 0.42 um (tcltest sizing-least-width, sizing-narrow-driver).
   * - H8
     - The droop comparator's pair is an nfet pair (W = 4 µm, L = 0.15 µm, 8 fingers)
       that compares VDROOP (0.265 V) with VREF (0.24 V). One finger on each side at
       those gate levels, with the sources at 0 V and the drains at 0.8 V, carries
       7.1 pA at ss -40 °C, 1.3 nA at tt and 19 nA at ss 125 °C. Eight fingers give
       57 pA and 10 nA, where moving 10 fF by 0.9 V in 300 ps takes 30 µA, so the latch
       cannot decide even with no drop across the tail.
     - high
     - A pfet input pair with its tail at VIN (\|VGS\| near 1.2 V at ss_cold and 1.6 V of
       VIN), with the tap margin recomputed on the pfet's matching constant (3σ of
       11.3 mV, still inside the 25 mV gap). A VREF and tap high enough for an nfet pair
       are ruled out by the error amplifier's headroom at ss_cold.
     - The offset and cmp_speed rows, and the top bench. Open.
   * - H9
     - The tap lies 25 mV above VFB, so the comparator decides only once VOUT has fallen
       113 mV, and a sure decision beyond 3σ of its offset needs 160 mV. For the 1 µs
       edges of the binding top rows the loop model undershoots 13.5 to 20.3 mV with an
       ideal cascode and 32 to 40 mV with a 100 µS cascode, so no decision is made and
       the top bench fails by its own rule (S2) that each droop must give one.
     - medium
     - State the threshold at VOUT and hold it against the droop of each edge that the
       top bench uses. The droop case of the top bench needs a faster or larger step,
       because the least gap that the tap margin allows (13.9 mV at the tap, 63 mV at
       VOUT) still lies above the 1 µs droop.
     - The droop and steady-load cases of the top bench. Open.

8. Findings while building the LDO schematic
============================================

The faults found while the schematic was built and held to its rows are listed in the
following table. The runs are signoff's, on the schematic, unless a case names scratch
decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - D1
     - A .dc sweep of VIN for the dropout follows a false branch at ff from 1.815 V down
       to 1.425 V, with VOUT 0.25 V below VIN and VFB near -984 V. The kit's xhigh_po
       body resistance falls with the segment voltage and turns negative far outside
       its range, and under signoff's simulator mode the sweep lands there after gmin
       stepping. The same deck run without that mode stays on the true branch. An .op
       of the tian bench at ss, 0.1 mA and 1.95 V landed on the same kind of solution
       once, and its post failed with no 0 dB crossing.
     - high
     - The dropout bench sweeps VIN on a slow transient (1 mV/µs) with a corner of its
       ramp at exactly 1.8 V, so each time step starts beside the last point. Every
       bench that starts from an operating point sets nodesets on VOUT, VSENSE, VFB and
       VDROOP, which are released before the solution. The divider's segments are long
       (6.7 µm), which raises the voltage at which the model turns.
     - The dropout row at every corner, with the figure within 0.1 mV of the clean .dc
       sweep at ff (scratch runs), and every point of the tian bench. Fixed.
   * - D2
     - With 50 segments of 0.69 by 1.6 µm, the divider's mismatch (the kit gives 4.6 %
       of body resistance over the square root of W·L) set most of the VOUT spread: a
       sigma of 1.33 % and a worst sample of -3.6 % against the vout_mc row's ±3 %.
     - high
     - Segments of 2.85 by 6.7 µm, about seventeen times the area, for a sigma of
       0.76 % and a worst sample of 1.91 %. The amplifier's load was lengthened to
       L = 4 µm at the same time.
     - The vout_mc row, 60 samples at tt. Met on the schematic.
   * - D3
     - A pfet of 0.42 by 20 µm as the start-up pull-up stops ngspice at ss ("Pclm is not
       positive" in the kit's bin), so no run at that corner can start.
     - medium
     - The pull-up is 0.42 by 8 µm.
     - Every run at ss and ss_cold. Fixed.
   * - D4
     - With Cm1 at 2.0 pF the least gain margin is 9.1 to 9.5 dB at ss and 0.1 mA
       (scratch Tian runs of an earlier schematic with plain devices), below the
       project's own 10 dB. Widening Mn5 and Mn6 or changing Cm2 or Cd moves it by
       under 0.4 dB, because the light-load output pole sets it.
     - high
     - Cm1 of 13 units (2.68 pF), for 12.0 dB at ss and 69.0° at tt and 0.1 mA, within
       the 55 to 70° aim. The sizing's cascode in front of Cm2 is left out (H4).
     - The pm and gain_margin rows, and the miller_quarter fault. Met on the schematic.
   * - D5
     - A trial .ac deck of the supply path gives -2.9 dB at 1 MHz and 10 mA at ss_cold,
       -3.0 dB at ss and -6.1 dB at tt against -25 dB, with the gate's ripple 1.1 to
       2.0 dB above VIN's.
       The enhancer here is a 0.42 by 2 µm pfet, kept small after H5.
     - high
     - Cm2 moved behind a cascode (R17, section 9), and the enhancing network injects
       into the cascode's source (R20, R23, section 10).
     - The psrr row by the psrr bench: -38.2 dB at worst on the schematic at commit
       6aeb612. Fixed.
   * - D6
     - The start-up sense device (1 by 1 µm) leaves SU at 0.39 V at ff, -40 °C and
       1.95 V, against 0.03 to 0.11 V at the other corners, so the start-up nfet stands
       near its threshold there while the bias runs.
     - low
     - The sense device is 2 by 0.5 µm, which holds SU at 27 mV or less at every corner
       and both VIN ends (scratch .op runs with the kit's models).
     - The startup and iq rows at every corner. Fixed.
   * - D7
     - The pass device of 320 µm gives 235 mV at ss_cold on the schematic and 266 mV by
       the sizing with the layout's 14 % penalty, above the 250 mV aim.
     - medium
     - The pass is 18 fingers of 20 µm (360 µm): 215 mV on the schematic, 244 mV by the
       sizing. The pass_half fault draws one row of 9 fingers with straps for 5 mA,
       because one row cannot hold straps for 10 mA.
     - The dropout row and the pass_half fault. Met on the schematic.

9. Review of the compensation through a cascode
===============================================

The findings of the review of the supply rejection (R17) and of its change (R18 to R22)
are listed in the following table with what covers them. The runs named are signoff's,
on the schematic at commit 9626e7f, unless a case names scratch decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - R17
     - With Cm2 from VOUT straight to PGATE the supply rejection at 1 MHz and 10 mA is
       -2.7 to -9.5 dB against -25 dB, because the gate follows VOUT.
     - high
     - Cm2 runs into the source X of an nfet cascode in the driver's sink path, and
       reaches PGATE through it.
     - The psrr row at every corner and both VIN ends: -26.5 dB at worst (ss_cold,
       1.6 V). Met on the schematic.
   * - R18
     - Cm2, the cascode, PGATE and the pass device form an inner loop that rings or
       oscillates at 0.1 mA. With the driver's first currents (about 1 µA a path) every
       Cm2 from 0.1 to 12 pF rang at 7 to 20 MHz in scratch runs, and the ring grew; a
       second loop through Cm1, the amplifier output and the driver rang with it.
     - high
     - The driver's currents are eight times higher, for the cascode's gm, with Mn5, Mn6
       and path 2's mirror sized for them. Cm2 is 2.06 pF. Ca (3.30 pF) from the
       amplifier output to VSS damps the loop through Cm1, at a cost in supply rejection
       at 1.6 V. Cvc holds the cascode's gate.
     - The kick row at every corner and both VIN ends (0.40 at worst), the pm and
       gain_margin rows at 0.1 mA (81.5 deg and 17.2 dB at worst), the startup row, and
       the kick case of a copy with 6.18 pF and no Ca (decay 1.38). Met on the schematic.
   * - R19
     - The Tian post would report 70.6 deg and a 99 dB gain margin on a loop whose gain
       peaks at -0.7 dB while its phase rises by 130 deg.
     - high
     - The post fails a sweep whose phase rises by more than 90 deg across a peak of the
       gain, and the kick bench holds the ringing in the time domain.
     - tcltest cases of tests/tian.test (the reviewer's shape, rises of 91, 89 and 80 deg,
       right- and left-half-plane pairs) and the kick row. Fixed.
   * - R20
     - The enhancer as built (pfet from VIN into PGATE, gate on NB) worsens the
       rejection at 1.95 V and does nothing at 1.6 V.
     - high
     - The enhancer is a pfet E from VIN into the cascode's source X, mirrored from a
       diode on an nfet sink, with its gate held to VSS by Cve above about 0.8 MHz, so
       that its current does not follow VIN and its injection is gm_E times the ripple.
     - The psrr row at every corner and both VIN ends (-38.2 dB at worst at commit
       6aeb612), the project's PSRR goal of -38 dB, and the psrr_zero fault (E of one
       finger: -28.4 dB). Fixed.
   * - R21
     - 0.1 pF from PGATE to VSS costs 3 to 5 dB of rejection at 1 MHz.
     - medium
     - The layout's budget is 0.1 pF from PGATE to VSS: -34.3 dB at worst in runs of the
       psrr deck with that capacitor added, and -29.0 dB with 0.3 pF (section 10). The
       layout routes PGATE short and over VIN.
     - The psrr row after extraction, listed in signoff/pending. Open.
   * - R22
     - A cascode gate on 0.75 V leaves the sink mirror 35 mV at ss_cold and 1.6 V.
     - medium
     - The cascode's gate is a diode of 0.42 by 4 µm fed from PB, which keeps X at
       0.116 to 0.229 V over the corners (scratch .op runs).
     - The dropout row at ss_cold (216 mV) and the psrr row at 1.6 V. Met on the
       schematic.

10. The PSRR-enhancing network
==============================

A scratch study on the schematic at commit 313fdac found where a current that follows
VIN improves the rejection at 1 MHz and 10 mA. An ideal current injected at X, solved for
the value that nulls VOUT at every corner and both VIN ends, needed 3.9 to 7.8 µA/V in
phase with the ripple and 1.7 to 4.4 µA/V leading it by 90°. At PGATE the 90° part had
the wrong sign. The real part comes mostly from the bias line PB, which falls short of
VIN by 1 to 2 % and moves the sink under the cascode, and from the pass device's gds. A
capacitance from VIN to X alone (R23) gave at most 1.7 dB at 1.6 V. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - R23
     - The current that cancels the supply path at 1 MHz is best injected at the
       cascode's source X. With the design as it stood, 0.1 to 0.3 pF from VIN to X
       improved 1.95 V by 3 to 16 dB but 1.6 V by 0.5 to 1.4 dB (-27.0 to -27.9 dB at
       ss_cold, scratch runs).
     - high
     - The injection is a transconductance with a capacitive lead: E's gm above the
       corner gm_D / (2 pi Cve) of its held gate. E carries 0.5 µA and gives 6 to 8 µS.
       The corner was set by the sink's length and Cve in runs of the psrr bench
       (sink of 0.42 by 5 to 10 µm, Cve of 1 to 10 units): 0.42 by 7 µm and 3 units
       gave the least worst figure.
     - The psrr row: -38.2 to -46.1 dB over the corners and both VIN ends, against
       -26.5 dB before. The gain margin at 0.1 mA (17.2 dB) and the kick row (0.41) did
       not move. Fixed.
   * - R24
     - With the enhancer's new node the operating point of the dc bench at ss, 1.95 V,
       0.1 mA and of one in 30 mismatch samples went through gmin stepping to the
       false solution of the xhigh_po divider (VFB at -244 V, VOUT at 2.02 V), or to an
       overflow that ngspice reports as an error.
     - high
     - Every LDO bench sets PGATE and the amplifier output A beside regulation as well
       (PGATE at VIN - 0.8 V less 40 V/A of load, A at 0.8 V), so that Newton converges
       without gmin stepping. The nodeset on VDROOP named an inner net that does not
       exist and was ignored; it is now the top-level net.
     - No run of this schematic's benches uses gmin stepping, and the 60 mismatch
       samples converge. A in the layout needs a label (issue of the layout).
   * - R25
     - Sign-off's goals check cannot catch a fault ("fails = 'goals' is not a check that
       can catch a fault").
     - medium
     - The fault names the project's own check of the same goal as its command (make
       check-psrr-goal, which fails and prints "psrr goal missed").
     - The psrr_zero fault: -28.4 dB against the goal of -38 dB. Caught. Since the layout
       was built, the fault fails the psrr row itself (-23.1 dB at ss, 1.6 V), and the
       project's check was removed.

The enhancing network's share and the budget of capacitance at PGATE are given in the
LDO datasheet, section 3.

11. Fresh review of the schematic before layout
===============================================

One fresh reviewer got only the requirements, the plan, the LDO's netlist, its cells'
netlists, the sizes file and the sign-off corners' model headers, and worked concrete
cases on the kit's models in ngspice with sign-off's start-up settings. The schematic was
that of commit 6aeb612. The findings are listed in the following table with the run that
covers each, or its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - F1
     - Operating points land on false solutions of the xhigh_po divider (a divider node
       at hundreds of volts): an ideal 10 mA sink at tt 1.8 V gave VOUT = -51.9 V, and a
       .dc sweep of VIN from 1.95 V jumped into such states at tt, ss_cold and ff, which
       would report 467 mV of dropout at ss_cold. 3 of 33 plain operating points failed
       with nodesets on VOUT, VFB, VDROOP, A, X and PGATE.
     - high
     - Every bench of the project sets PGATE and A beside regulation (R24) and converges
       without gmin stepping; the dropout bench sweeps VIN by a slow transient, not by
       .dc. A check in each bench that VOUT, VSENSE and VDROOP lie within 0 to VIN is
       not built.
     - The runs of signoff run signoff/ldo.toml at 6aeb612 and c0bac17, where no bench
       took gmin stepping and every figure is sane. The bench check stays open
       (signoff/pending, fukumag:review:F1).
   * - F2
     - The loop broken at the pass gate, which opens the inner loop through Cm2, the
       cascode and PGATE as well, has 35.5 to 38.3 deg of margin at 0.1 mA and 27.4 to
       44.9 deg at 10 mA (ss_cold, 1.95 V: 27.4 deg at 94 MHz), where the Tian probe at
       VSENSE reports 81.6 to 83.1 deg. A 1 mA kick at ss_cold, 1.95 V and 10 mA rings
       PGATE at about 96 MHz. A copy with 10 kohm in series with Cm2 oscillated while the
       probe at VSENSE still reported 83 deg. The bound on Cm2 of the plan, checked at
       0.1 mA, gives 0.72 pF at tt and 10 mA against 2.06 pF. With a capacitor from
       VOUT to VSS beside the load, the probe at the gate read 22.1 deg with 50 pF and
       -0.4 deg with 500 pF (extracted layout, ff, 1.95 V, 0.1 mA; runs filed with the
       finding).
     - high
     - Cascode and sink currents that follow the load (a replica of the pass current),
       and PGATE as a pin of its own joined at the level above, so that a bench can break
       the loop there. Neither is built; larger Cd or Cm2 trades the light-load margin
       for the heavy one.
     - Open (fukumag:review:F2): the margin at the gate at both loads and the kick at
       10 mA as rows of the project's own.
   * - F3
     - The sink mirror under the cascode is in triode at every corner: VDS - VDSAT is
       -127 mV at ss_cold to -278 mV at ss, with X at 0.12 to 0.23 V, and its ratio comes
       out at 2.4 in place of 4 at tt, 1.6 V, 0.1 mA.
     - medium
     - The sink devices sized for VDSAT of 0.1 V or less (about ten times the W / L at
       the same ratio). Not built.
     - Open (fukumag:review:F3): VDS - VDSAT of every device in the dc bench.
   * - F4
     - The phase margin of 82.4 deg at tt and 0.1 mA gives no overshoot on a small VREF
       step, so the pm_agree row's method cannot read it.
     - medium
     - A lower outer-loop margin (a smaller Cm1 or Ca), with the miller_quarter fault
       checked again. Not built.
     - Open, with the pmstep bench (ldo:spec:pm_agree).
   * - F5
     - At start-up VOUT follows VIN while the amplifier is off: 1.599 V and 1.949 V for
       1 µs ramps at 0.1 mA, 1.29 to 1.39 V for 100 µs ramps, though every case settles
       within 3 %.
     - medium
     - PGATE held at VIN until the bias is up, or a soft start of VREF. Not built.
     - Open (fukumag:review:F5): a peak-VOUT figure of the startup bench with a limit of
       the project's own.
   * - F6
     - VDROOP is 0.22 of VOUT, so the comparator acts only below 1.091 V, a droop of
       109 mV, and with its 3-sigma offset of 15 mV the threshold spreads over about 16
       to 206 mV, while the 1 µs steps dip 19 to 35 mV.
     - medium
     - The tap chosen from the row it serves (about 50 mV at VOUT), with an offset of
       5 mV or less at the tap. Not built.
     - Open with ldo_top (fukumag:review:F6).
   * - F7
     - The enhancer betters the rejection by 6.4 to 15.6 dB at every corner, both VIN ends
       and both loads, at a cost of at most 1.1 dB at 20 to 40 MHz. The sizes file as
       the reviewer got it still described the earlier enhancer, and the netlist's
       comment gave its corner as 0.4 MHz where gm_D / (2 pi Cve) is about 0.9 MHz.
     - low
     - The sizes file gives the network's current, ratio and Cve, and the comment says
       0.8 MHz at tt, the hand figure.
     - The psrr row and the project's PSRR goal. Fixed.
   * - F8
     - With the pass width halved the dropout at ff is 301 mV, one past the limit, and
       376 mV at ss_cold, where the pass_half fault is caught.
     - low
     - None needed.
     - The pass_half fault. No change.

The reviewer's runs agreed with the sign-off runs on the rows that it held: iq 44.6 to
74.5 µA, VOUT error 0.11 to 0.33 %, 30 mismatch samples from -1.33 to +1.78 %, dropout by
a slow ramp 179 to 230 mV, undershoot 20 to 37 mV and overshoot 14 to 28 mV for the 1 µs
steps, the kick's decay at every corner, and the miller_quarter fault caught at 14 of 16
points. It did not run extracted netlists, corner crossings, mismatch outside tt, the
Fourier PSRR, ldo_top, noise, or any of its fixes.
