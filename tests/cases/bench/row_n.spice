* row_n: a finger row with two end dummies
.subckt row_n D G S B
XD1 S S S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 S G D B sky130_fd_pr__nfet_01v8 W=1 L=0.15
XD2 S S S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends row_n
