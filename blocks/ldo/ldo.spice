* ------------------------------------------------------------------------------
* ldo.spice  capacitor-less LDO, wired from its primitive cells
* ------------------------------------------------------------------------------
* The cells are written by blocks/ldo/layout.tcl from blocks/ldo/sizes.tcl into
* build/ldo/spice/. Devices are sky130_fd_pr 1.8 V models.

* ==============================================================================
* Bias generator and start-up
* ==============================================================================

* Beta multiplier: a 1:4 nfet pair with the resistor under the wide side and a
* 1:1 pfet mirror. PB carries the pfet gates of every bias mirror and NB the
* nfet gates. With no current, the weak pull-up holds SU high and the start-up
* device pulls PB down; once NB rises, the sense device pulls SU low.
.subckt ldo_bias VIN VSS PB NB
Xmirror PB NB PB VIN VIN ldo_bias_p
Xdiode  NB NB VSS VSS ldo_bias_n1
Xwide   PB NB RS VSS ldo_bias_n2
Xres    RS VSS VSS ldo_bias_r
Xpull   SU VSS VIN VIN ldo_start_pull
Xsense  SU NB VSS VSS ldo_start_sense
Xstart  PB SU VSS VSS ldo_start
.ends ldo_bias

* ==============================================================================
* Error amplifier
* ==============================================================================

* VFB on the diode side, so that A rises with VOUT. The pair's body is its
* source, which saves its body effect at 1.6 V.
.subckt ldo_amp VIN VSS PB VREF VFB A
Xtail TAIL PB VIN VIN ldo_tail
Xpair X1 A VFB VREF TAIL TAIL ldo_pair
Xload X1 A X1 VSS VSS ldo_load
.ends ldo_amp

* ==============================================================================
* Two-path driver of the pass gate
* ==============================================================================

* Path 2: Mn6 into the diode of a 1:4 pfet mirror that sources into PGATE.
* Path 1: Mn5 steals from the bias of a 1:4 nfet mirror that sinks from PGATE
* through the cascode. Cm2 enters at the cascode's source X, so that its
* current reaches PGATE while PGATE is not tied to VOUT. The cascode's gate
* VC is a long diode fed from PB, which holds X above the sink mirror's
* saturation voltage, and Cvc holds VC still, so that the cascode's gate does
* not follow X at the inner loop's frequency.
.subckt ldo_driver VIN VSS PB A PGATE X
Xmn6    P8 A VSS VSS ldo_drive_n
Xsource P8 PGATE P8 VIN VIN ldo_drive_p
Xbias   N7 PB VIN VIN ldo_drive_bias
Xmn5    N7 A VSS VSS ldo_drive_n
Xsink   N7 X N7 VSS VSS ldo_pull
Xcasc   PGATE VC X VSS ldo_casc
Xfeed   VC PB VIN VIN ldo_casc_feed
Xdiode  VC VC VSS VSS ldo_casc_diode
Xcvc    VC VSS VSS ldo_cvc
.ends ldo_driver

* ==============================================================================
* PSRR-enhancing network
* ==============================================================================

* E injects gm_E times the supply ripple into the cascode's source X, and the
* cascode carries it to PGATE, so that the pass gate moves by the extra part
* of the ripple that the pass device's gds and the bias line PB need (design
* review, R23 and section 10). E mirrors the diode D, whose current the sink
* sets from NB, so E's current does not follow VIN. Cve holds their gate VE
* to VSS above gm_D / (2 pi Cve), about 0.8 MHz at tt. Below that corner VE
* follows VIN and nothing is injected, and near it the injection leads the
* ripple.
.subckt ldo_psrr VIN VSS NB X
Xenhance VE VIN X VIN ldo_enhancer
Xsink    VE NB VSS VSS ldo_enh_sink
Xcve     VE VSS VSS ldo_cve
.ends ldo_psrr

* ==============================================================================
* LDO
* ==============================================================================

.subckt ldo VIN VSS VREF VOUT VSENSE PGATE VDROOP
Xbias    VIN VSS PB NB ldo_bias
Xamp     VIN VSS PB VREF VFB A ldo_amp
Xdriver  VIN VSS PB A PGATE X ldo_driver
Xpsrr    VIN VSS NB X ldo_psrr
Xpass    VOUT PGATE VIN VIN ldo_pass
Xdivider VSENSE VDROOP VFB VSS VSS ldo_divider
Xcm1     A VOUT VSS ldo_cm1
Xcm2     X VOUT VSS ldo_cm2
Xcd      PGATE VIN VSS ldo_cd
Xca      A VSS VSS ldo_ca
Xcout    VOUT VSS VSS ldo_cout
.ends ldo
