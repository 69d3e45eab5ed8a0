# ------------------------------------------------------------------------------
# sizes.tcl  chosen sizes of the capacitor-less LDO
# ------------------------------------------------------------------------------
# Currents in A, lengths and widths in um, capacitances in F, resistances in ohm.
# The electrical figures are the hand sizing's; the cells at the end draw them.

namespace eval sizes {
    # Reference and divider (VSENSE, top, VDROOP, droop, VFB, bottom, VSS).
    # VREF is low because the pfet pair needs |VGS| of 1.25 V at ss_cold
    # and 1.6 V of VIN, and its tail must keep 0.1 V.
    variable vref    0.24
    variable divider [dict create top 187.2e3 droop 4.8e3 bottom 48e3]

    # Output capacitor: the MiM array of set mimcap_ldo_15x16_w10
    variable cout 49.45e-12

    # Pass device: a finger array of two rows of 9 fingers of 20 um, and the
    # extracted on-resistance penalty of its kind at ss_cold (the signed-off
    # pass set fingers_p_pass_2x13_w20 has 13 a row)
    variable pass [dict create type pfet l 0.15 finger 20 fingers 18 penalty 0.14]

    # Error amplifier: pfet pair, nfet mirror load, pfet tail
    variable pair  [dict create type pfet l 2 gm_id 14 current 4e-6]
    variable load  [dict create type nfet l 2 gm_id 10]
    variable tail  [dict create type pfet l 2 current 8e-6]

    # Driver. Path 2: Mn6 on the amplifier output into the diode Mp8,
    # mirrored 1:mirror by Mp9 into PGATE. Path 1: Mn5 on the amplifier
    # output steals from the bias current (2 i5) of the diode Mn7d, which Mn7
    # mirrors 1:pull through the cascode into PGATE. The bias mirror sets the
    # standing currents. They are eight times those of the first schematic,
    # because the cascode's gm must hold its source X low at the inner loop's
    # 10 to 20 MHz at 0.1 mA (design review R18).
    variable driver [dict create l 2 gm_id 12 i6 8e-6 mirror 4 i5 8e-6 pull 4 boost 4]

    # Nested Miller compensation: outer Cm1 from VOUT to the amplifier
    # output, inner Cm2 from VOUT into the cascode's source X, Cd from PGATE
    # to VIN, and Ca from the amplifier output to VSS, which damps the loop
    # through Cm1 and the driver at 0.1 mA
    variable cm1 2.68e-12
    variable cm2 2.06e-12
    variable cd  0.41e-12
    variable ca  3.30e-12

    # The cascode's gate VC is held by Cvc against the ripple that its feed
    # carries
    variable cvc 1.03e-12

    # PSRR-enhancing network: the pfet E carries current from VIN into the
    # cascode's source X and mirrors the diode D (ratio E:D), whose current
    # an nfet on NB sets, and Cve holds their gate VE
    variable psrr [dict create type pfet l 2 current 0.5e-6 ratio 2 cve 0.62e-12]

    # Bias generator (beta multiplier, xhigh_po resistor) and its start-up
    variable bias    [dict create type nfet l 2 gm_id 16 resistor 22e3 current 4e-6 branches 2]
    variable startup [dict create type nfet l 2 w 1 vgs 1.0]

    # Droop comparator's input pair, for the droop tap's margin
    variable comparator [dict create type nfet l 0.15 w 4 fingers 8]

    # ==========================================================================
    # Cells
    # ==========================================================================

    # Primitive, cell and options of every cell that the LDO places
    variable cells {
        mirror   ldo_bias_p      {-type pfet -w 2    -l 2    -nf 4 -ratio {1 1} -dummies 1}
        mosrow   ldo_bias_n1     {-type nfet -w 1    -l 2    -nf 2 -dummies 1}
        mosrow   ldo_bias_n2     {-type nfet -w 1    -l 2    -nf 8 -dummies 1}
        resistor ldo_bias_r      {-width 0.35 -length 1.5 -segments 2 -dummies 1}
        mosrow   ldo_start_pull  {-type pfet -w 0.42 -l 8    -nf 1 -dummies 1}
        mosrow   ldo_start_sense {-type nfet -w 2    -l 0.5  -nf 1 -dummies 1}
        mosrow   ldo_start       {-type nfet -w 1    -l 2    -nf 1 -dummies 1}
        mosrow   ldo_tail        {-type pfet -w 2    -l 2    -nf 8 -dummies 1}
        diffpair ldo_pair        {-type pfet -w 3.2  -l 2    -nf 8 -dummies 1}
        mirror   ldo_load        {-type nfet -w 1    -l 4    -nf 8 -ratio {1 1} -dummies 1}
        mosrow   ldo_drive_n     {-type nfet -w 1    -l 4    -nf 4 -dummies 1}
        mirror   ldo_drive_p     {-type pfet -w 4    -l 2    -nf 2 -ratio {1 4} -dummies 1}
        mosrow   ldo_drive_bias  {-type pfet -w 2    -l 2    -nf 16 -dummies 1}
        mirror   ldo_pull        {-type nfet -w 0.5  -l 2    -nf 2 -ratio {1 4} -dummies 1}
        mosrow   ldo_casc        {-type nfet -w 2    -l 0.5  -nf 16 -dummies 1}
        mosrow   ldo_casc_feed   {-type pfet -w 2    -l 2    -nf 1 -dummies 1}
        mosrow   ldo_casc_diode  {-type nfet -w 0.42 -l 4    -nf 1 -dummies 1}
        mosrow   ldo_enhancer    {-type pfet -w 0.5  -l 2    -fingers {dummy E E D D E E dummy} -devices {D {d VE g VE s VIN} E {d X g VE s VIN}}}
        mosrow   ldo_enh_sink    {-type nfet -w 0.42 -l 7    -nf 1 -dummies 1}
        fingers  ldo_pass        {-type pfet -w 20   -l 0.15 -nf 9 -rows 2 -current 10 -contacts 3}
        resistor ldo_divider     {-width 2.85 -length 6.7 -segments 50 -taps {VDROOP 39 VFB 40} -dummies 1}
        mimcap   ldo_cm1         {-w 10 -l 10 -rows 1  -cols 13 -dummies 0}
        mimcap   ldo_cm2         {-w 10 -l 10 -rows 2  -cols 5  -dummies 0}
        mimcap   ldo_cd          {-w 10 -l 10 -rows 1  -cols 2  -dummies 0}
        mimcap   ldo_cvc         {-w 10 -l 10 -rows 1  -cols 5  -dummies 0}
        mimcap   ldo_cve         {-w 10 -l 10 -rows 1  -cols 3  -dummies 0}
        mimcap   ldo_ca          {-w 10 -l 10 -rows 2  -cols 8  -dummies 0}
        mimcap   ldo_cout        {-w 10 -l 10 -rows 15 -cols 16 -dummies 0}
    }
}
