# bitcell6t test sizes: inverter gates longer on the p strip than on the n strip

param pass_w               0.40 um
param pass_l               0.15 um
param pulldown_w           0.35 um
param pulldown_l           0.25 um
param pullup_w             0.20 um
param pullup_l             0.40 um
