snm test: bitcell4t read butterfly at tt, 27 C and 1.2 V, bitlines held at 0.1 V by ideal sources

* Fixed copy of build/netlist/bitcell4t.spice at the hand-chosen sizes, so
* that the test does not move when the search rewrites design/sizes.tcl
.subckt bitcell4t bl blb wl vdda vss
xna bl wl q vss sg13_lv_nmos w=0.30u l=2.00u
xnb blb wl qb vss sg13_lv_nmos w=0.30u l=2.00u
xpa q qb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpb qb q vdda vdda sg13_lv_pmos w=0.15u l=0.13u
.ends bitcell4t

.lib cornerMOSlv.lib mos_tt
.temp 27

* xf has q forced, xr has qb forced
xf blf blbf wl vdda 0 bitcell4t
xr blr blbr wl vdda 0 bitcell4t
vdda vdda 0 1.2
vwl wl 0 1.2
vblf blf 0 0.1
vblbf blbf 0 0.1
vblr blr 0 0.1
vblbr blbr 0 0.1
vq xf.q 0 0
vqb xr.qb 0 0

.options num_threads=1
.control
* sweep q and record qb and the forcing current
dc vq 0 1.2 1m
wrdata snm_forward.dat v(xf.qb) i(vq)

* sweep qb and record q
dc vqb 0 1.2 1m
wrdata snm_backward.dat v(xr.q)
.endc
.end
