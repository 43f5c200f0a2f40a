hold6t: bitcell6t standby, word line at 0 V and bitlines precharged to vdd from ideal sources, for the 4T against 6T comparison

* xa stores 0 on q, xb stores 0 on qb
xa bla blba wl vdda 0 bitcell6t
xb blb blbb wl vdda 0 bitcell6t
vdda vdda 0 {vdd}
vwl wl 0 0
vbla bla 0 {vdd}
vblba blba 0 {vdd}
vblb blb 0 {vdd}
vblbb blbb 0 {vdd}

* Start from the written state
.nodeset v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)={vdd} v(xb.qb)=0

.options num_threads=1
.control
op

* take the worse node of each kind over both states
let a = v(xa.q)
let b = v(xb.qb)
let stored0_v = (a + b + abs(a - b)) / 2
let c = v(xa.qb)
let d = v(xb.q)
let stored1_v = (c + d - abs(c - d)) / 2
print stored0_v
print stored1_v

* give one bit's current from every source at vdd, the precharged bitlines among them
let delivered = -(i(vdda) + i(vbla) + i(vblba) + i(vblb) + i(vblbb))
let bit_standby_pa = 1e12 * delivered / 2
print bit_standby_pa
.endc
.end
