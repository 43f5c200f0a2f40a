write: bitcell4t writes in a 1.0 ns word-line pulse with ideal 0.4 ns edges, bitlines driven by ideal sources (word-line driver and write driver not built yet)

* xw0 holds 1 on q and is written 0, xw1 holds 0 on q and is written 1
xw0 bl0 blb0 wl vdda 0 bitcell4t
xw1 bl1 blb1 wl vdda 0 bitcell4t
vdda vdda 0 {vdd}
* Keep 1.0 ns between the 50% points of the word line whatever its edge
.param wl_edge = 0.4n
vwl wl 0 pwl(0 {vneg} 1.2n {vneg} {1.2n + wl_edge} {vdd} 2.2n {vdd} {2.2n + wl_edge} {vneg})
vbl0 bl0 0 0
vblb0 blb0 0 pwl(0 0 1n 0 1.1n {vdd} 2.7n {vdd} 2.8n 0)
vbl1 bl1 0 pwl(0 0 1n 0 1.1n {vdd} 2.7n {vdd} 2.8n 0)
vblb1 blb1 0 0

.ic v(xw0.q)={vdd} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={vdd}

.options num_threads=1
.control
tran 2p 7.6n

* time from the word line's 50% rise until the nodes cross
let supply = v(vdda)[0]
let half = (supply + ({vneg})) / 2
meas tran wl_rise when v(wl)=$&half rise=1
meas tran cross0 when v(xw0.q)=v(xw0.qb) fall=1
meas tran cross1 when v(xw1.q)=v(xw1.qb) rise=1

* require the new state 5 ns after the word line falls
meas tran wl_fall when v(wl)=$&half fall=1
let check = wl_fall + 5n
meas tran q0 find v(xw0.q) at=$&check
meas tran qb0 find v(xw0.qb) at=$&check
meas tran q1 find v(xw1.q) at=$&check
meas tran qb1 find v(xw1.qb) at=$&check

* record how far the written-0 node dips below ground
meas tran dip0 min v(xw0.q)
meas tran dip1 min v(xw1.qb)
let dip_v = (dip0 + dip1 - abs(dip0 - dip1)) / 2
print dip_v
let middle = supply / 2
if q0 < middle and qb0 > middle
  let w0_ns = 1e9 * (cross0 - wl_rise)
  print w0_ns
else
  echo write: the written 0 is not held 5 ns after the pulse
end
if q1 > middle and qb1 < middle
  let w1_ns = 1e9 * (cross1 - wl_rise)
  print w1_ns
else
  echo write: the written 1 is not held 5 ns after the pulse
end
.endc
.end
