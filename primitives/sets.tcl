# ------------------------------------------------------------------------------
# sets.tcl  parameter sets signed off in CI
# ------------------------------------------------------------------------------
# One set a line: primitive, cell, options. Cell names carry the set.

# Finger rows
mosrow    mosrow_n_2x_w2l1        -type nfet -w 2    -l 1    -nf 2  -dummies 1
mosrow    mosrow_n_8x_w1l015      -type nfet -w 1    -l 0.15 -nf 8  -dummies 2 -contacts 2
mosrow    mosrow_p_4x_w3l05       -type pfet -w 3    -l 0.5  -nf 4  -dummies 1
mosrow    mosrow_p_3x_w042l015    -type pfet -w 0.42 -l 0.15 -nf 3  -dummies 1 -contacts 2

# Guard rings, each around a device row as its body
guardring guardring_p_4x4_w041    -type ptap -box {0 0 4 4}       -width 0.41 -device {-w 0.42 -l 0.15 -nf 2 -dummies 1}
guardring guardring_n_6x4_w029    -type ntap -box {0 0 6 4}       -width 0.29 -device {-w 0.5 -l 0.15 -nf 2 -dummies 1}
guardring guardring_p_10x8_w100   -type ptap -box {0 0 10 8}      -width 1.0  -device {-w 2 -l 0.5 -nf 4 -dummies 1 -contacts 2}
guardring guardring_n_3x5_w060    -type ntap -box {0 0 3 5}       -width 0.6  -device {-w 1 -l 0.15 -nf 2 -dummies 0}
guardring guardring_p_5x5_w0295   -type ptap -box {0 0 5.005 4.505} -width 0.295 -device {-w 1.005 -l 0.155 -nf 2 -dummies 1}

# Narrowest box around the least device: one finger, W = 0.42, L = 0.15
guardring guardring_p_min_w029    -type ptap -box {0 0 1.55 3.26} -width 0.29 -device {-w 0.42 -l 0.15 -nf 1 -dummies 0}

# Current mirrors: ratio in units of nf fingers, branch A first
mirror    mirror_n_1x4_w4l1       -type nfet -w 4    -l 1    -nf 2  -ratio {1 4} -dummies 1
mirror    mirror_n_1x1_w2l05_quad -type nfet -w 2    -l 0.5  -nf 4  -ratio {1 1} -dummies 1 -rows 2
mirror    mirror_p_1x2_w3l1       -type pfet -w 3    -l 1    -nf 2  -ratio {1 2} -dummies 1

# Differential pairs: nf fingers for each device
diffpair  diffpair_n_4x_w1l05_quad -type nfet -w 1   -l 0.5  -nf 4  -dummies 1 -rows 2
diffpair  diffpair_n_8x_w4l1      -type nfet -w 4    -l 1    -nf 8  -dummies 2
diffpair  diffpair_p_8x_w2l05     -type pfet -w 2    -l 0.5  -nf 8  -dummies 1

# Latches: cross-coupled pairs, nf fingers for each device
latch     latch_n_16x_w05l015     -type nfet -w 0.5  -l 0.15 -nf 16 -dummies 1
latch     latch_n_8x_w1l015       -type nfet -w 1    -l 0.15 -nf 8  -dummies 1
latch     latch_p_8x_w2l015       -type pfet -w 2    -l 0.15 -nf 8  -dummies 1

# Finger arrays: nf fingers in each row, straps sized for the rated current in mA
fingers   fingers_p_4x_w4l015     -type pfet -w 4    -l 0.15 -nf 4  -current 0.5 -contacts 3
fingers   fingers_n_8x_w8l015     -type nfet -w 8    -l 0.15 -nf 8  -current 2 -contacts 3
fingers   fingers_p_pass_2x13_w20 -type pfet -w 20   -l 0.15 -nf 13 -rows 2 -current 10 -contacts 3

# MiM capacitor arrays: units of w x l um, with a ring of dummy units or none
mimcap    mimcap_4x4_w5           -w 5  -l 5  -rows 4  -cols 4  -dummies 1
mimcap    mimcap_8x8_w10          -w 10 -l 10 -rows 8  -cols 8  -dummies 1
mimcap    mimcap_ldo_15x16_w10    -w 10 -l 10 -rows 15 -cols 16 -dummies 0
mimcap    mimcap_4x4_w9995l7495   -w 9.995 -l 7.495 -rows 4 -cols 4 -dummies 1

# Poly resistors: xhigh_po segments in series, taps named with their join
resistor  resistor_8x_w069l8      -width 0.69 -length 8    -segments 8 -taps {M half} -dummies 1
resistor  resistor_2x_w035l051    -width 0.35 -length 0.51 -segments 2 -taps {M half} -dummies 1
resistor  resistor_4x_w141l4      -width 1.41 -length 4    -segments 4 -taps {M half} -dummies 2
