* bitcell4t with 0.4/2.0 um access and 0.15/0.40 um latch devices, xpb widened to 0.153 um

.subckt bitcell4t bl blb wl vdda vss
* access devices
xna bl wl q vss sg13_lv_nmos w=0.4u l=2.0u
xnb blb wl qb vss sg13_lv_nmos w=0.4u l=2.0u
* cross-coupled latch
xpa q qb vdda vdda sg13_lv_pmos w=0.15u l=0.40u
xpb qb q vdda vdda sg13_lv_pmos w=0.153u l=0.40u
.ends bitcell4t
