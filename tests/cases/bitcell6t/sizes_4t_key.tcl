# bitcell6t test sizes: a key of bitcell4t

param pass_w               0.30 um
param pass_l               0.13 um
param pulldown_w           0.30 um
param pulldown_l           0.13 um
param pullup_w             0.30 um
param pullup_l             0.13 um
param vneg              -0.039 V
