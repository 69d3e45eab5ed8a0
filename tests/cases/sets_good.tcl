# Two small sets that read and build

mosrow    mosrow_n_2x_w1l015    -type nfet -w 1 -l 0.15 -nf 2 -dummies 1
guardring guardring_n_2x2_w029  -type ntap -box {0 0 2 2} -width 0.29
