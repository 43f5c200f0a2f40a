write6t: bitcell6t writes with the word-line edges of bitcell4t's write bench, from 0 V to vdd, and bitlines precharged to vdd from ideal sources, for the 4T against 6T comparison

* xw0 holds 1 on q and is written 0, xw1 holds 0 on q and is written 1
xw0 bl0 blb0 wl vdda 0 bitcell6t
xw1 bl1 blb1 wl vdda 0 bitcell6t
vdda vdda 0 {vdd}

* Time the pulse from write_rise and wl_fall as the 4T's write bench does
* Deck parameters stand in quotes, because make fills every braced name from the parameter file.
.param start = 1.2n
.param rise = {{write_rise} * 1n}
.param fall = {{wl_fall} * 1n}
.param fall_start = 'start + max(rise, 0.5 * rise + 1n)'
.param down = 'fall_start + fall'
.csparam check = 'down + 5n'
.csparam run_end = 'down + 5.5n'

* Drive the word line, and pull one bitline of each cell low until the word line is down
vwl wl 0 pwl(0 0 'start' 0 'start + rise' {vdd} 'fall_start' {vdd} 'down' 0)
vbl0 bl0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 'down' 0 'down + 0.1n' {vdd})
vblb0 blb0 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 'down' 0 'down + 0.1n' {vdd})

.ic v(xw0.q)={vdd} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={vdd}

.options num_threads=1
.control
tran 2p $&run_end

* time from the word line's 50% rise until the nodes cross
let supply = v(vdda)[0]
let half = supply / 2
meas tran wl_rise when v(wl)=$&half rise=1
meas tran cross0 when v(xw0.q)=v(xw0.qb) fall=1
meas tran cross1 when v(xw1.q)=v(xw1.qb) rise=1

* require the new state 5 ns after the word line is down
meas tran q0 find v(xw0.q) at=$&check
meas tran qb0 find v(xw0.qb) at=$&check
meas tran q1 find v(xw1.q) at=$&check
meas tran qb1 find v(xw1.qb) at=$&check
let middle = supply / 2
if q0 < middle and qb0 > middle
  let w0_ns = 1e9 * (cross0 - wl_rise)
  print w0_ns
else
  echo write6t: the written 0 is not held 5 ns after the word line is down
end
if q1 > middle and qb1 < middle
  let w1_ns = 1e9 * (cross1 - wl_rise)
  print w1_ns
else
  echo write6t: the written 1 is not held 5 ns after the word line is down
end
.endc
.end
