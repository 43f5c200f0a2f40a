# Search grid of bitcell4t and its read path
# Read by 'bonsize search'. The access lengths reach into the long-channel
# range, where the kit's nMOS leaks more and drives less, which helps both
# hold and read (SG13G2 Process Specification, Section 2.1).

grid vneg_low   -0.33
grid vneg_step  0.010
grid access_w   {0.4 0.6 0.8 1.0 1.2 1.5}
grid access_l   {2.0 3.0 4.0}
grid latch_w    {0.15 0.22 0.30}
grid latch_l    {0.13 0.25 0.40}
grid pullup_w   {6.0 8.0}
grid pullup_l   {0.8}
grid clamp_w    {1.6 2.0 2.4 3.2}
grid clamp_l    {0.8}
grid read_edge  {2.0}
grid write_rise {1.0}
grid wl_fall    {4.0 6.0 8.0}
grid survivors  {8}
grid confirm    {3}
