# Garbled: a cell name with capitals and a hyphen
mosrow    mosrow_n_2x_w1l015    -type nfet -w 1 -l 0.15 -nf 2
mosrow    Mosrow-P-2x           -type pfet -w 1 -l 0.15 -nf 2
