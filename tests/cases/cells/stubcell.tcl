# Stub drawing script with a drawable declaration over several lines

bonsize::drawable stubcell {
    access_w {0.15 4.00}
    access_l {0.13 8.00}
    latch_w  {0.15 1.00}
    latch_l  {0.13 1.00}
}

box 0 0 1 1
