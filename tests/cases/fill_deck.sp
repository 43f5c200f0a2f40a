fill test deck
xna bl wl q vss sg13_lv_nmos w={access_w}u l={access_l}u
vdda vdda 0 {vdd}
vwl wl 0 {vneg}
.end
