* ring_device: ring schematic with a transistor, which the ring check refuses
.subckt ring_device B
XM1 B B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends ring_device
