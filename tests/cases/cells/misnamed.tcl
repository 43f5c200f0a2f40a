# Stub drawing script whose declaration names another cell

bonsize::drawable stubcell {access_w {0.15 4.00} access_l {0.13 8.00}}
