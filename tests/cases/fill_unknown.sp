fill test deck with a placeholder the parameter file lacks
xn out in 0 0 sg13_lv_nmos w={driver_w}u l=0.13u
.end
