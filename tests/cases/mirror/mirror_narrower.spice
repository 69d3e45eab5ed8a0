* mirror_narrower: nfet 1:2 mirror, branch B fingers W=3.92
.subckt mirror_narrower DA DB G S B
XD1 S S S B sky130_fd_pr__nfet_01v8 W=4 L=1
XM1 S G DB B sky130_fd_pr__nfet_01v8 W=3.92 L=1
XM2 DA G S B sky130_fd_pr__nfet_01v8 W=4 L=1
XM3 DB G S B sky130_fd_pr__nfet_01v8 W=3.92 L=1
XD2 S S S B sky130_fd_pr__nfet_01v8 W=4 L=1
.ends mirror_narrower
