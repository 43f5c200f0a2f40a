# bitcell6t test grid: two pass widths, one of each other size

grid pass_w      {0.20 0.30}
grid pass_l      {0.13}
grid pulldown_w  {0.30}
grid pulldown_l  {0.13}
grid pullup_w    {0.30}
grid pullup_l    {0.13}
