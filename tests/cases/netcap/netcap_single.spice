* netcap_single: one nfet finger on DA, DB left open, standing in for an extracted 1:1 mirror
.subckt netcap_single DA DB G S B
XM1 DA G S B sky130_fd_pr__nfet_01v8 W=2 L=0.5
.ends netcap_single
