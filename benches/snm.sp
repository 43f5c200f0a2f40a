snm: bitcell4t read butterfly and N-curve, word line at vdd and bitlines held at 0.1 V by ideal sources (sense amplifier input stage not built yet)

* xf has q forced, xr has qb forced
xf blf blbf wl vdda 0 bitcell4t
xr blr blbr wl vdda 0 bitcell4t
vdda vdda 0 {vdd}
vwl wl 0 {vdd}
vblf blf 0 0.1
vblbf blbf 0 0.1
vblr blr 0 0.1
vblbr blbr 0 0.1
vq xf.q 0 0
vqb xr.qb 0 0

.options num_threads=1
.control
* take the supply from the operating point, since the control block sees no parameters
op
let supply = v(vdda)
set supply = "$&supply"

* sweep q and record qb and the forcing current
dc vq 0 $supply 1m
wrdata snm_forward.dat v(xf.qb) i(vq)

* sweep qb and record q
dc vqb 0 $supply 1m
wrdata snm_backward.dat v(xr.q)
.endc
.end
