snm: bitcell4t read butterfly and N-curve, interim bench with a schematic stand-in of the word-line driver's read path and bitlines at 20 mV from ideal sources, until the word-line driver and sense amplifier are drawn

* Run with ngspice 45 beside the PDK's .spiceinit. The .dat files keep only the rows
* that linear interpolation cannot rebuild within 10 uV or 1 pA plus 0.2 %.
.lib cornerMOSlv.lib mos_tt
.include cell.spice
.param vdd=1.2
.temp 27

* xf has q forced, xr has qb forced
xf blf blbf wl vdda 0 bitcell4t
xr blr blbr wl vdda 0 bitcell4t
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* Settle the word line where the read pull-up meets the clamp
* The rest of the row is left off, since its 28 access gates moved the level by less than 0.1 mV.
xpull wl 0 vdd vdd sg13_lv_pmos w=2.00u l=0.80u
xclamp wl vdd 0 0 sg13_lv_nmos w=0.33u l=0.80u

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
