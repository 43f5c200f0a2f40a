# Stub drawing script with a word for a range end

bonsize::drawable wordrange {access_w {0.15 wide} access_l {0.13 8.00}}
