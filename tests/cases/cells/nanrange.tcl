# Stub drawing script with NaN for a range end

bonsize::drawable nanrange {access_w {0.15 NaN} access_l {0.13 8.00}}
