hold: bitcell4t standby, word line at vneg and bitlines grounded from ideal sources (word-line driver and pre-discharge not built yet)

* xa stores 0 on q, xb stores 0 on qb
xa bla blba wl vdda 0 bitcell4t
xb blb blbb wl vdda 0 bitcell4t
vdda vdda 0 {vdd}
vwl wl 0 {vneg}
vbla bla 0 0
vblba blba 0 0
vblb blb 0 0
vblbb blbb 0 0

* Start from the written state
.nodeset v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)={vdd} v(xb.qb)=0

.options num_threads=1
.control
* find the operating point
op
let a = v(xa.q)
let b = v(xb.qb)
let stored0_op_v = (a + b + abs(a - b)) / 2
print stored0_op_v
set stored0_op = "$&stored0_op_v"

* give one bit's current from vdda, the only source at vdd
let bit_standby_pa = -1e12 * i(vdda) / 2
print bit_standby_pa

* follow the written state from 0 V down to vneg
dc vwl 0 {vneg} -0.5m
meas dc s0a find v(xa.q) at={vneg}
meas dc s0b find v(xb.qb) at={vneg}
meas dc s1a find v(xa.qb) at={vneg}
meas dc s1b find v(xb.q) at={vneg}
let stored0_v = (s0a + s0b + abs(s0a - s0b)) / 2
let stored1_v = (s1a + s1b - abs(s1a - s1b)) / 2
let sweep_apart_mv = 1e3 * abs(stored0_v - $stored0_op)
print stored0_v
print stored1_v
print sweep_apart_mv
.endc
.end
