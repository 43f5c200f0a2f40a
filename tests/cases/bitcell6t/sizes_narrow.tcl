# bitcell6t test sizes: narrow access and pull-up channels beside taller contact columns

param pass_w               0.15 um
param pass_l               0.20 um
param pulldown_w           0.50 um
param pulldown_l           0.13 um
param pullup_w             0.15 um
param pullup_l             0.13 um
