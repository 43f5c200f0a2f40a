# bitcell6t sizing grid
# Read by tclsh bin/bonsize size6t, which simulates the candidates in order of drawn area.
# Widths run past the 0.30 um contact pad both ways, since a narrower channel moves its
# contacts out and a wider one raises its strip.

grid pass_w      {0.15 0.20 0.25 0.30 0.35}
grid pass_l      {0.13 0.15 0.18 0.20}
grid pulldown_w  {0.25 0.30 0.35 0.40 0.50}
grid pulldown_l  {0.13 0.15}
grid pullup_w    {0.15 0.20 0.30 0.35}
grid pullup_l    {0.13 0.18}
