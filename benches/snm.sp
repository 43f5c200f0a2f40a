snm: bitcell4t read butterfly and N-curve, interim bench with the word line at vread plus its tolerance and bitlines at 20 mV from ideal sources, until the word-line driver and sense amplifier are drawn

* xf has q forced, xr has qb forced
xf blf blbf wl vdda 0 bitcell4t
xr blr blbr wl vdda 0 bitcell4t
vdda vdda 0 {vdd}

* Hold the word line at the top of the read rail's tolerance, where the read is weakest
vwl wl 0 '{vread} + {vread_tolerance}'

vblf blf 0 20m
vblbf blbf 0 20m
vblr blr 0 20m
vblbr blbr 0 20m
vq xf.q 0 0
vqb xr.qb 0 0

.options num_threads=1
.control
* take the supply and the read level from the operating point, since the control block sees no parameters
op
let supply = v(vdda)
set supply = "$&supply"
let read_level_v = v(wl)
print read_level_v

* sweep q and record qb and the forcing current
dc vq 0 $supply 1m
wrdata snm_forward.dat v(xf.qb) i(vq)

* sweep qb and record q
dc vqb 0 $supply 1m
wrdata snm_backward.dat v(xr.q)
.endc
.end
