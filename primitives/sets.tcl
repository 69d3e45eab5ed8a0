# ------------------------------------------------------------------------------
# sets.tcl  parameter sets signed off in CI
# ------------------------------------------------------------------------------
# One set a line: primitive, cell, options. Cell names carry the set.

# Finger rows
mosrow    mosrow_n_2x_w2l1        -type nfet -w 2    -l 1    -nf 2  -dummies 1
mosrow    mosrow_n_8x_w1l015      -type nfet -w 1    -l 0.15 -nf 8  -dummies 2 -contacts 2
mosrow    mosrow_p_4x_w3l05       -type pfet -w 3    -l 0.5  -nf 4  -dummies 1
mosrow    mosrow_p_3x_w042l015    -type pfet -w 0.42 -l 0.15 -nf 3  -dummies 1 -contacts 2

# Guard rings
guardring guardring_p_4x3_w041    -type ptap -box {0 0 4 3}     -width 0.41
guardring guardring_n_6x2_w029    -type ntap -box {0 0 6 2}     -width 0.29
guardring guardring_p_10x8_w100   -type ptap -box {0 0 10 8}    -width 1.0
guardring guardring_n_3x5_w060    -type ntap -box {0 0 3 5}     -width 0.6
