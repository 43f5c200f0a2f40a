# Stub drawing script with a key that has no range

bonsize::drawable oddrange {access_w {0.15 4.00} access_l}
