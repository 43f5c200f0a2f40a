# bitcell4t sizes and levels that the drawing tests start from

param vneg               -0.039 V
param access_w              1.5 um
param access_l              2.0 um
param access_fingers          1 fingers
param latch_w              0.15 um
param latch_l              0.40 um
param vread               0.398 V
param vread_tolerance     0.010 V
param read_edge             2.0 ns
param write_rise            1.0 ns
param wl_fall               4.0 ns
