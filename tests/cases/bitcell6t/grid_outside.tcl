# bitcell6t test grid: a pass width just past the drawable 0.6 um

grid pass_w      {0.30 0.605}
grid pass_l      {0.13}
grid pulldown_w  {0.30}
grid pulldown_l  {0.13}
grid pullup_w    {0.30}
grid pullup_l    {0.13}
