# Small search grid for the tests

grid vneg_low   -0.33
grid vneg_step  0.010
grid access_w   {0.6 1.0}
grid access_l   {3.0}
grid latch_w    {0.22}
grid latch_l    {0.40}
grid pullup_w   {2.0}
grid pullup_l   {0.8}
grid clamp_w    {0.3 0.5}
grid clamp_l    {0.8}
grid read_edge  {2.0}
grid write_rise {1.0}
grid wl_fall    {6.0}
grid survivors  {1}
grid confirm    {1}
