# Garbled: a primitive that the library does not have
mosrow    mosrow_n_2x_w1l015    -type nfet -w 1 -l 0.15 -nf 2
capacitor capacitor_10x10       -w 10 -l 10
