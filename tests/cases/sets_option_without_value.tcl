# Garbled: the last option of the second set has no value
mosrow    mosrow_n_2x_w1l015    -type nfet -w 1 -l 0.15 -nf 2
mosrow    mosrow_p_2x_w1l015    -type pfet -w 1 -l 0.15 -nf
