own_device: a deck with a device of its own beside two cells, for the compose test

xa bla blba wl vdda 0 bitcell4t
xb blb blbb wl vdda 0 bitcell4t
vdda vdda 0 {vdd}
xload wl 0 0 0 sg13_lv_nmos w=1.0u l=0.13u
.end
