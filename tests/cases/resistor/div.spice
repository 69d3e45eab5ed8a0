* div: the schematic that fukumag::resistor writes for -width 0.69 -length 2 -segments 2 -taps {M half}
.subckt div A M B SUB
XD1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 L=2
XR1 A M SUB sky130_fd_pr__res_xhigh_po_0p69 L=2
XR2 M B SUB sky130_fd_pr__res_xhigh_po_0p69 L=2
XD2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 L=2
.ends div
