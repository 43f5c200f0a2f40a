# Test sizes with NaN for the word-line level

param vneg         NaN V
param access_w     0.30 um
param access_l     2.00 um
param latch_w      0.15 um
param latch_l      0.13 um
