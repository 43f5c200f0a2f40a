# bitcell6t test grid: a value with a letter O for a zero

grid pass_w      {0.20 0.30}
grid pass_l      {0.13}
grid pulldown_w  {0.3O}
grid pulldown_l  {0.13}
grid pullup_w    {0.30}
grid pullup_l    {0.13}
