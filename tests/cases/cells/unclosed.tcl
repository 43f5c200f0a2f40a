# Stub drawing script whose declaration never closes

bonsize::drawable unclosed {
    access_w {0.15 4.00}
    access_l {0.13 8.00}

box 0 0 1 1
