# Test sizes, all inside the stub cell's ranges

param vneg      -0.028 V
param access_w     0.30 um
param access_l     2.00 um
param latch_w      0.15 um
param latch_l      0.13 um
