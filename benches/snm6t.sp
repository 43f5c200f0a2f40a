snm6t: bitcell6t read butterfly and N-curve with the word line at vdd and bitlines precharged to vdd from ideal sources, for the 4T against 6T comparison

* xf has q forced, xr has qb forced
xf blf blbf wl vdda 0 bitcell6t
xr blr blbr wl vdda 0 bitcell6t
vdda vdda 0 {vdd}
vwl wl 0 {vdd}
vblf blf 0 {vdd}
vblbf blbf 0 {vdd}
vblr blr 0 {vdd}
vblbr blbr 0 {vdd}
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
