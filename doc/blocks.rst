==============
fukumag blocks
==============

The blocks are built from the primitives. The LDO is built (LDO datasheet). The StrongARM
comparator and ldo_top are not, and are listed in ``signoff/pending``. This page holds
the rules that the blocks must keep, fixed before their design so that later steps need
not reopen a signed-off layout.

1. Capacitor-less LDO (``ldo``)
===============================

The LDO follows the paper *Design of a high-performance low-dropout linear regulator
without an off-chip capacitor* (sections 1.1 and 1.2). An error amplifier drives a
pfet_01v8 pass device through the two-path load-transient boost, with Miller
compensation, a PSRR-enhancing zero and an xhigh_po feedback divider. The output
capacitor is 50 pF of cap_mim_m3_1 on chip.

The pins of the LDO are listed below.

=======  ==========================================================================
Pin      Function
=======  ==========================================================================
VIN      supply
VSS      ground
VREF     reference input, ideal in the testbenches
VOUT     pass drain, output capacitor and load
VSENSE   top of the divider, joined to VOUT at the level above (Tian probe point)
PGATE    pass gate, for the droop comparator's pull-down
VDROOP   divider tap slightly above the feedback tap, for the droop comparator
=======  ==========================================================================

The LDO has its own bias generator with start-up, and so a zero-current state. A binding
start-up row must therefore ramp VIN from 0 V with all nodes discharged, fast and slow,
at every corner and both loads, and VOUT must settle within ±3 % of 1.2 V. The same row
runs on ``ldo_top`` with CLK running.

The droop tap VDROOP lies above VREF in steady state by more than the static VOUT error
plus the comparator's offset, both referred to that tap, so that steady load gives no
decision.

2. StrongARM droop comparator (``strongarm``)
=============================================

The comparator is built from the diff-pair and latch primitives. It compares VDROOP with
VREF and, on a droop, pulls PGATE down through a current-limited nfet. Each fresh droop
decision triggers one pull-down pulse of fixed width that ends by itself, whatever the
length of CLK's high phase, and the pulse's charge into PGATE is bounded. A decision held
by a stopped CLK, high or low, never holds PGATE low, because a pass gate at 0 V drives
VOUT towards VIN. The allowed CLK frequency and duty will be stated with the design.

3. ``ldo_top``
==============

``ldo_top`` places ``ldo`` and ``strongarm`` side by side with the pull-down. Its top
bench fails unless a droop gives a decision and a measured pull-down current at PGATE,
including before each stop of CLK, and unless steady load gives neither. A planted fault
that disconnects the pull-down from PGATE must fail that bench.
