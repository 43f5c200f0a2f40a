# Test sizes with the word-line level in millivolts

param vneg       -28 mV
param access_w     0.30 um
param access_l     2.00 um
param latch_w      0.15 um
param latch_l      0.13 um
