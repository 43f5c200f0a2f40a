* bitcell4t loadless 4T cell
* Sizes come from design/sizes.tcl through make.

.subckt bitcell4t bl blb wl vdda vss
* access devices
xna bl wl q vss sg13_lv_nmos w={access_w}u l={access_l}u ng={access_fingers}
xnb blb wl qb vss sg13_lv_nmos w={access_w}u l={access_l}u ng={access_fingers}
* cross-coupled latch
xpa q qb vdda vdda sg13_lv_pmos w={latch_w}u l={latch_l}u
xpb qb q vdda vdda sg13_lv_pmos w={latch_w}u l={latch_l}u
.ends bitcell4t
