* The cells of bench snm
* bitcell4t, extracted by Magic
.subckt bitcell4t bl blb wl vdda vss
X0 vdda qb q vdda sg13_lv_pmos ad=0.3195p pd=2.5u as=0.1005p ps=1.34u w=0.15u l=0.4u pre_layout=0
X1 qb q vdda vdda sg13_lv_pmos ad=0.1005p pd=1.34u as=0.3195p ps=2.5u w=0.15u l=0.4u pre_layout=0
X2 q wl bl vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u pre_layout=0
X3 qb wl blb vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u pre_layout=0
Cw0 bl blb 7.875e-17
Cw1 bl q 4.716e-17
Cw2 bl qb 8.74e-18
Cw3 bl vdda 5.71e-17
Cw4 bl vss 6.2869e-16
Cw5 bl wl 2.6957e-16
Cw6 blb q 8.63e-18
Cw7 blb qb 5.437e-17
Cw8 blb vdda 5.129e-17
Cw9 blb vss 6.2915e-16
Cw10 blb wl 2.6957e-16
Cw11 q qb 1.4927e-16
Cw12 q vdda 3.0869e-16
Cw13 q vss 1.7954e-16
Cw14 q wl 1.6441e-16
Cw15 qb vdda 5.5554e-16
Cw16 qb vss 1.3462e-16
Cw17 qb wl 1.5469e-16
Cw18 vdda vss 2.1651e-16
Cw19 vdda wl 3.278e-17
Cw20 vss wl 1.49754e-15
.ends bitcell4t
