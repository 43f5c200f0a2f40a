* bitcell6t conventional 6T cell
* Sizes come from design/sizes6t.tcl through make.

.subckt bitcell6t bl blb wl vdda vss
* access devices
xna bl wl q vss sg13_lv_nmos w={pass_w}u l={pass_l}u
xnb blb wl qb vss sg13_lv_nmos w={pass_w}u l={pass_l}u
* pull-down devices
xda q qb vss vss sg13_lv_nmos w={pulldown_w}u l={pulldown_l}u
xdb qb q vss vss sg13_lv_nmos w={pulldown_w}u l={pulldown_l}u
* pull-up devices
xua q qb vdda vdda sg13_lv_pmos w={pullup_w}u l={pullup_l}u
xub qb q vdda vdda sg13_lv_pmos w={pullup_w}u l={pullup_l}u
.ends bitcell6t
