read_level: bitcell4t read margin and read current against the word-line level, for the search's window of vread, with the word line and bitlines at 20 mV from ideal sources

* xf has q forced, xr has qb forced, xi stores 0 on q and reads through blbi
xf blf blbf wl vdda 0 bitcell4t
xr blr blbr wl vdda 0 bitcell4t
xi bli blbi wli vdda 0 bitcell4t
vdda vdda 0 {vdd}
vwl wl 0 {vread_low}
vwli wli 0 0

vblf blf 0 20m
vblbf blbf 0 20m
vblr blr 0 20m
vblbr blbr 0 20m
vbli bli 0 20m
vblbi blbi 0 20m
vq xf.q 0 0
vqb xr.qb 0 0

.nodeset v(xi.q)=0 v(xi.qb)={vdd}

.csparam map_low = {vread_low}
.csparam map_high = {vread_high}
.csparam map_step = {vread_step}

.options num_threads=1
.control
op
let supply = v(vdda)
set supply = "$&supply"

* sweep both forcing sources at each level of the map
* Keep the count in a shell variable, since each dc analysis opens a plot of its own
* where vectors of the last plot are not found.
set index = 0
let more = 1
while more
  let level = map_low + $index * map_step
  alter vwl dc = $&level
  dc vq 0 $supply 1m
  wrdata level_{$index}_forward.dat v(xf.qb) i(vq)
  dc vqb 0 $supply 1m
  wrdata level_{$index}_backward.dat v(xr.q)
  let next = $index + 1
  set index = "$&next"
  let more = (map_low + $index * map_step) lt (map_high + map_step / 2)
end

* sweep the intact cell's word line up from 0 V, which keeps the stored state
let current_high = map_high + map_step / 2
set high = "$&current_high"
dc vwli 0 $high 1m
wrdata level_current.dat v(xi.q) v(xi.qb) i(vblbi) v(vdda)
.endc
.end
