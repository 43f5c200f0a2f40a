# Test sizes without latch_l

param vneg      -0.028 V
param access_w     0.30 um
param access_l     2.00 um
param latch_w      0.15 um
