* bitcell4t as Magic extracts it
.subckt bitcell4t bl blb wl vdda vss
X0 vdda qb q vdda sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 qb q vdda vdda sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X2 qb wl blb vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=2.5u pre_layout=0
X3 q wl bl vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=2.5u pre_layout=0
Cw0 bl blb 2.6173e-16
.ends bitcell4t
