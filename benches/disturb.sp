disturb: bitcell4t read pulse from the written state and from settled standby, ideal 0.4 ns word-line edges and bitlines at 0.1 V from ideal sources (word-line driver and sense amplifier not built yet)

* xa and xb start written (0 on q, 0 on qb), xc and xd from the standby operating point
xa bla blba wl vdda 0 bitcell4t
xb blb blbb wl vdda 0 bitcell4t
xc blc blbc wl vdda 0 bitcell4t
xd bld blbd wl vdda 0 bitcell4t
vdda vdda 0 {vdd}
* Keep 1.0 ns between the 50% points of the word line whatever its edge
.param wl_edge = 0.4n
vwl wl 0 pwl(0 {vneg} 1n {vneg} {1n + wl_edge} {vdd} 2n {vdd} {2n + wl_edge} {vneg})
vbl bl 0 pwl(0 0 0.9n 0 1n 0.1 2.5n 0.1 2.6n 0)
vbla bla bl 0
vblba blba bl 0
vblb blb bl 0
vblbb blbb bl 0
vblc blc bl 0
vblbc blbc bl 0
vbld bld bl 0
vblbd blbd bl 0

* Hold the written state through the operating point, and guide the others to standby
.ic v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)={vdd} v(xb.qb)=0
.nodeset v(xc.q)=0 v(xc.qb)={vdd} v(xd.q)={vdd} v(xd.qb)=0

.options num_threads=1
.control
tran 2p 7.5n

* record where each stored-0 node starts and how high it is kicked
meas tran start0_c find v(xc.q) at=0.5n
meas tran start0_d find v(xd.qb) at=0.5n
meas tran peak_a max v(xa.q)
meas tran peak_b max v(xb.qb)
meas tran peak_c max v(xc.q)
meas tran peak_d max v(xd.qb)

* read the state 5 ns after the word line falls
let supply = v(vdda)[0]
let half = (supply + ({vneg})) / 2
meas tran wl_fall when v(wl)=$&half fall=1
let check = wl_fall + 5n
meas tran s0a find v(xa.q) at=$&check
meas tran s1a find v(xa.qb) at=$&check
meas tran s0b find v(xb.qb) at=$&check
meas tran s1b find v(xb.q) at=$&check
meas tran s0c find v(xc.q) at=$&check
meas tran s1c find v(xc.qb) at=$&check
meas tran s0d find v(xd.qb) at=$&check
meas tran s1d find v(xd.q) at=$&check

* take the smallest distance of any node from vdd/2 on its own side
let middle = supply / 2
let m = vector(8)
let m[0] = s1a - middle
let m[1] = middle - s0a
let m[2] = s1b - middle
let m[3] = middle - s0b
let m[4] = s1c - middle
let m[5] = middle - s0c
let m[6] = s1d - middle
let m[7] = middle - s0d
let kept_v = vecmin(m)
let p = vector(4)
let p[0] = peak_a
let p[1] = peak_b
let p[2] = peak_c
let p[3] = peak_d
let peak0_v = vecmax(p)
let standby0_v = (start0_c + start0_d + abs(start0_c - start0_d)) / 2
print kept_v
print peak0_v
print standby0_v
.endc
.end
