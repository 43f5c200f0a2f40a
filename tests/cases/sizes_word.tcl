# Test sizes with a word for a width

param vneg      -0.028 V
param access_w     wide um
param access_l     2.00 um
param latch_w      0.15 um
param latch_l      0.13 um
