* resistor_8x_w069l8: the schematic that fukumag::resistor writes for -width 0.69 -length 8 -segments 8 -taps {M half} -dummies 1
.subckt resistor_8x_w069l8 A M B SUB
XD1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR2 J1 J2 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR3 J2 J3 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR4 J3 M SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR5 M J5 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR6 J5 J6 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR7 J6 J7 SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XR8 J7 B SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
XD2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 L=8
.ends resistor_8x_w069l8
