# Garbled: an unbalanced brace in the second set
mosrow    mosrow_n_2x_w1l015    -type nfet -w 1 -l 0.15 -nf 2
guardring guardring_p_4x3_w041  -type ptap -box {0 0 4 3 -width 0.41
