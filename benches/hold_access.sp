hold_access: bitcell4t hold with other words of the column read and written, on a cycle stretched with its shares kept, bitlines from stand-in ideal sources at the sense amplifier's budgeted input level and at vdd, until the sense amplifier and write driver are drawn

* xa and xc store 0 on q, xb and xd on qb. The bench command puts xc and xd at the four-sigma point.
xa bla blba wl vdda 0 bitcell4t
xb blb blbb wl vdda 0 bitcell4t
xc blc blbc wl vdda 0 bitcell4t
xd bld blbd wl vdda 0 bitcell4t
vdda vdda 0 {vdd}
vwl wl 0 {vneg}

* Time the stretched cycle: reads of other words, then writes, then standby
* Each level changes over 1% of the cycle. Deck parameters stand in quotes, because the
* bench command fills every braced name.
.param period = {{cycle_ns} * {stretch} * 1n}
.param edge = 'period / 100'
.param read_end = 'period * {read_share}'
.param write_end = 'period * ({read_share} + {write_share})'
.param span = 'period * {cycles}'
.param window = 'period * {window}'
.csparam period = period
.csparam span = span
.csparam window = window

* Drive the stored-0 side to the input level in reads and to vdd in writes, the stored-1 side to the
* input level in reads and to ground in writes
vzero zero 0 pwl(0 0 'edge' {read_level} 'read_end' {read_level} 'read_end + edge' {vdd} 'write_end' {vdd} 'write_end + edge' 0 'period' 0) r=0
vone one 0 pwl(0 0 'edge' {read_level} 'read_end' {read_level} 'read_end + edge' 0 'period' 0) r=0
vbla bla zero 0
vblba blba one 0
vblb blb one 0
vblbb blbb zero 0
vblc blc zero 0
vblbc blbc one 0
vbld bld one 0
vblbd blbd zero 0

* Start from settled standby
.nodeset v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)={vdd} v(xb.qb)=0
.nodeset v(xc.q)=0 v(xc.qb)={vdd} v(xd.q)={vdd} v(xd.qb)=0

.options num_threads=1
.control
let step = period / 20
tran $&step $&span

* take the highest stored-0 voltage of each pair over three windows, the last ending the run
let w0 = span - 3 * window
let w1 = span - 2 * window
let w2 = span - window
let last = span - period
meas tran a1 max v(xa.q) from=$&w0 to=$&w1
meas tran b1 max v(xb.qb) from=$&w0 to=$&w1
meas tran c1 max v(xc.q) from=$&w0 to=$&w1
meas tran d1 max v(xd.qb) from=$&w0 to=$&w1
meas tran a2 max v(xa.q) from=$&w1 to=$&w2
meas tran b2 max v(xb.qb) from=$&w1 to=$&w2
meas tran c2 max v(xc.q) from=$&w1 to=$&w2
meas tran d2 max v(xd.qb) from=$&w1 to=$&w2
meas tran a3 max v(xa.q) from=$&w2 to=$&span
meas tran b3 max v(xb.qb) from=$&w2 to=$&span
meas tran c3 max v(xc.q) from=$&w2 to=$&span
meas tran d3 max v(xd.qb) from=$&w2 to=$&span
let nominal_1 = (a1 + b1 + abs(a1 - b1)) / 2
let nominal_2 = (a2 + b2 + abs(a2 - b2)) / 2
let nominal_3 = (a3 + b3 + abs(a3 - b3)) / 2
let sigma4_1 = (c1 + d1 + abs(c1 - d1)) / 2
let sigma4_2 = (c2 + d2 + abs(c2 - d2)) / 2
let sigma4_3 = (c3 + d3 + abs(c3 - d3)) / 2
print nominal_1
print nominal_2
print nominal_3
print sigma4_1
print sigma4_2
print sigma4_3

* take each pair's mean over the last window, which the solver's duty-weighted balance gives
meas tran a_mean avg v(xa.q) from=$&w2 to=$&span
meas tran b_mean avg v(xb.qb) from=$&w2 to=$&span
meas tran c_mean avg v(xc.q) from=$&w2 to=$&span
meas tran d_mean avg v(xd.qb) from=$&w2 to=$&span
let nominal_mean = (a_mean + b_mean + abs(a_mean - b_mean)) / 2
let sigma4_mean = (c_mean + d_mean + abs(c_mean - d_mean)) / 2
print nominal_mean
print sigma4_mean

* record the four-sigma node's swing over the last cycle
meas tran top max v(xc.q) from=$&last to=$&span
meas tran bottom min v(xc.q) from=$&last to=$&span
let ripple_mv = 1e3 * (top - bottom)
print ripple_mv

* record where each node ends, for a run that goes on from there
let final = length(time) - 1
let end_a_q = v(xa.q)[final]
let end_a_qb = v(xa.qb)[final]
let end_b_q = v(xb.q)[final]
let end_b_qb = v(xb.qb)[final]
let end_c_q = v(xc.q)[final]
let end_c_qb = v(xc.qb)[final]
let end_d_q = v(xd.q)[final]
let end_d_qb = v(xd.qb)[final]
print end_a_q
print end_a_qb
print end_b_q
print end_b_qb
print end_c_q
print end_c_qb
print end_d_q
print end_d_qb
.endc
.end
