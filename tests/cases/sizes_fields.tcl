# Test sizes with a param line that lacks its unit

param vneg      -0.028 V
param access_w     0.30
param access_l     2.00 um
param latch_w      0.15 um
param latch_l      0.13 um
param pullup_w    2.00 um
param pullup_l    0.80 um
param clamp_w     0.50 um
param clamp_l     0.80 um
param read_edge   2.0 ns
param write_rise  1.0 ns
param wl_fall     6.0 ns
