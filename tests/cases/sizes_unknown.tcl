# Test sizes with a key the cell does not have

param vneg      -0.028 V
param access_w     0.30 um
param access_l     2.00 um
param access_fingers          1 fingers
param latch_w      0.15 um
param latch_l      0.13 um
param driver_w     0.50 um
param vread      0.40 V
param vread_tolerance 0.010 V
param read_edge   2.0 ns
param write_rise  1.0 ns
param wl_fall     6.0 ns
