# The chosen sizes with the word line at -0.30 V, where the stored-0 node of
# bitcell4t at SF, 0 C and 1.32 V is lost

param vneg          -0.300 V
param access_w         1.5 um
param access_l         2.0 um
param latch_w         0.15 um
param latch_l         0.40 um
param pullup_w         8.0 um
param pullup_l         0.8 um
param clamp_w          2.4 um
param clamp_l          0.8 um
param read_edge        2.0 ns
param write_rise       1.0 ns
param wl_fall          4.0 ns
