# bitcell6t test sizes: the sizing's choice

param pass_w               0.30 um
param pass_l               0.13 um
param pulldown_w           0.30 um
param pulldown_l           0.13 um
param pullup_w             0.30 um
param pullup_l             0.13 um
