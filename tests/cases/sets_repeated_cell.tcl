# Garbled: one cell name used by two sets
mosrow    mosrow_n_2x_w1l015    -type nfet -w 1 -l 0.15 -nf 2
mosrow    mosrow_n_2x_w1l015    -type nfet -w 2 -l 0.15 -nf 2
