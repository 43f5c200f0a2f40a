# Search grid of bitcell4t and its read rail
# Read by 'bonsize search'. The access lengths run from 0.5 um into the long-channel
# range, where the kit's nMOS leaks more and drives less (SG13G2 Process
# Specification, Section 2.1). Two fingers are kept only where they draw a smaller cell.

grid vneg_low   -0.33
grid vneg_step  0.010
grid access_w   {0.3 0.45 0.6 0.8 1.0 1.2 1.5 2.0 2.5 3.0}
grid access_l   {0.5 0.75 1.0 1.5 2.0 3.0}
grid access_fingers {1 2}
grid latch_w    {0.15 0.22 0.30}
grid latch_l    {0.13 0.25 0.40 0.60 1.0}

# Screen every other value first, then the values around the smallest cells that meet every row
grid coarse {
    access_w {0.3 0.6 1.0 1.5 2.0 3.0}
    access_l {0.5 1.0 2.0 3.0}
    latch_w  {0.15 0.30}
    latch_l  {0.13 0.40 1.0}
}
grid refine     {2}

# Map the read margin from 0.30 V to 0.55 V for each geometry's window of vread
grid vread_low  0.30
grid vread_high 0.55
grid vread_step 0.010
grid vread_tolerance 0.010

grid read_edge  {2.0}
grid write_rise {1.0}
grid wl_fall    {1.0 1.5 2.0 3.0 4.0 6.0}

# Simulate the best geometries eight at a time, in up to three rounds, until three meet every row
grid survivors  {8}
grid rounds     {3}
grid confirm    {3}
