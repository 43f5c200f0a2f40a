# Small search grid for the tests

grid vneg_low   -0.33
grid vneg_step  0.010
grid access_w   {0.6 1.0}
grid access_l   {3.0}
grid access_fingers {1}
grid latch_w    {0.22}
grid latch_l    {0.40}
grid vread_low  0.35
grid vread_high 0.45
grid vread_step 0.05
grid vread_tolerance 0.010
grid read_edge  {2.0}
grid write_rise {1.0}
grid wl_fall    {6.0}
grid coarse     {access_l {3.0}}
grid refine     {1}
grid survivors  {1}
grid rounds     {1}
grid confirm    {1}
