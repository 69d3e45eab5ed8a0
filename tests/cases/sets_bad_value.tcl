# Reads cleanly, but the second set has a gate length below the minimum
mosrow    mosrow_n_2x_w1l015    -type nfet -w 1 -l 0.15 -nf 2
mosrow    mosrow_n_2x_w1l010    -type nfet -w 1 -l 0.10 -nf 2
