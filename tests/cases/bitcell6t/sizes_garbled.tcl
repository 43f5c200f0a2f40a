# bitcell6t test sizes: a width with a letter O for a zero

param pass_w               0.30 um
param pass_l               0.13 um
param pulldown_w           0.3O um
param pulldown_l           0.13 um
param pullup_w             0.30 um
param pullup_l             0.13 um
