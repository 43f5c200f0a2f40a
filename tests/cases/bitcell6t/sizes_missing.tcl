# bitcell6t test sizes: pullup_l left out

param pass_w               0.30 um
param pass_l               0.13 um
param pulldown_w           0.30 um
param pulldown_l           0.13 um
param pullup_w             0.30 um
