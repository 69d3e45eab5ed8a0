# A set file with comments and blank lines but no set

# mosrow mosrow_n_2x_w1l015 -type nfet -w 1 -l 0.15 -nf 2
