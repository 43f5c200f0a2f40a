# Stub drawing script with a range given high to low

bonsize::drawable reversed {access_w {4.00 0.15} access_l {0.13 8.00}}
