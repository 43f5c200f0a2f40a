# Test sizes with a param line that lacks its unit

param vneg      -0.028 V
param access_w     0.30
param access_l     2.00 um
param latch_w      0.15 um
param latch_l      0.13 um
