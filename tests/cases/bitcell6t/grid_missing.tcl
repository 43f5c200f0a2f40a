# bitcell6t test grid: pullup_l left out

grid pass_w      {0.20 0.30}
grid pass_l      {0.13}
grid pulldown_w  {0.30}
grid pulldown_l  {0.13}
grid pullup_w    {0.30}
