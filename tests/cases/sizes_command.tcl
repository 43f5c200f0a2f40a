# Test sizes with a line that is not a param line

param vneg      -0.028 V
set access_w 0.30
param access_w     0.30 um
param access_l     2.00 um
param latch_w      0.15 um
param latch_l      0.13 um
