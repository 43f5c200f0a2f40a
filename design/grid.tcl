# Search grid of bitcell4t and its read rail
# Read by 'bonsize search'. The access lengths reach into the long-channel
# range, where the kit's nMOS leaks more and drives less, which helps both
# hold and read (SG13G2 Process Specification, Section 2.1).

grid vneg_low   -0.33
grid vneg_step  0.010
grid access_w   {0.4 0.6 0.8 1.0 1.2 1.5}
grid access_l   {2.0 3.0 4.0}
grid latch_w    {0.15 0.22 0.30}
grid latch_l    {0.13 0.25 0.40}

# Map the read margin from 0.30 V to 0.55 V for each geometry's window of vread
grid vread_low  0.30
grid vread_high 0.55
grid vread_step 0.010
grid vread_tolerance 0.010

grid read_edge  {2.0}
grid write_rise {1.0}
grid wl_fall    {4.0 6.0 8.0}
grid survivors  {8}
grid confirm    {3}
