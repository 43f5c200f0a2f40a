disturb: bitcell4t read pulse from the written state and from settled standby, interim bench with the word line raised from vneg to vread plus its tolerance by an ideal source at the read edge, and bitlines at 20 mV from ideal sources, until the word-line driver and sense amplifier are drawn

* xa and xb start written (0 on q, 0 on qb), xc and xd from the standby operating point
xa bla blba wl vdda 0 bitcell4t
xb blb blbb wl vdda 0 bitcell4t
xc blc blbc wl vdda 0 bitcell4t
xd bld blbd wl vdda 0 bitcell4t

vdda vdda 0 {vdd}

* Time the pulse from read_edge and wl_fall
* A linear ramp over 1.25 times an edge spans that edge from 10% to 90%. Deck parameters stand
* in quotes, because make fills every braced name from the parameter file.
.param start = 1n
.param rise = {1.25 * {read_edge} * 1n}
.param fall = {1.25 * {wl_fall} * 1n}
.param fall_start = 'start + rise + 3n'
.param down = 'fall_start + fall'
.csparam start = start
.csparam settled_from = 'fall_start - 0.5n'
.csparam settled_to = 'fall_start'
.csparam check = 'down + 5n'
.csparam run_end = 'down + 5.5n'

* Raise the word line from vneg to the top of the read rail's tolerance and back
* The source is stiff, so it feeds the access gates' channel charge at once and kicks the
* storage nodes at least as hard as a driver would at the same edges.
.param low = {vneg}
.param high = '{vread} + {vread_tolerance}'
vwl wl 0 pwl(0 'low' 'start' 'low' 'start + rise' 'high' 'fall_start' 'high' 'down' 'low')
.csparam read_level_v = high

* Hold the checked cells' bitlines at 20 mV from just before the rise until the word line is down
vbl bl 0 pwl(0 0 'start - 0.1n' 0 'start' 20m 'down' 20m 'down + 0.1n' 0)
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
tran 5p $&run_end

* record where each stored-0 node starts and how high it is kicked
meas tran start0_c find v(xc.q) at=0.5n
meas tran start0_d find v(xd.qb) at=0.5n
meas tran peak_a max v(xa.q) from=0.5n
meas tran peak_b max v(xb.qb) from=0.5n
meas tran peak_c max v(xc.q) from=0.5n
meas tran peak_d max v(xd.qb) from=0.5n

* time the word line's edges on its own swing from vneg to its highest level
let low = {vneg}
meas tran wl_high_v max v(wl) from=0.5n
let edge10 = low + 0.1 * (wl_high_v - low)
let edge90 = low + 0.9 * (wl_high_v - low)
meas tran rise10 when v(wl)=$&edge10 rise=1
meas tran rise90 when v(wl)=$&edge90 rise=1
meas tran fall90 when v(wl)=$&edge90 fall=1
meas tran fall10 when v(wl)=$&edge10 fall=1
let wl_rise_ns = 1e9 * (rise90 - rise10)
let wl_fall_ns = 1e9 * (fall10 - fall90)
print read_level_v
print wl_rise_ns
print wl_fall_ns

* read the state 5 ns after the word line is down
let supply = v(vdda)[0]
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

* take the read current into each written cell's stored-1 bitline over the last 0.5 ns at the level
meas tran read_a avg i(vblba) from=$&settled_from to=$&settled_to
meas tran read_b avg i(vblb) from=$&settled_from to=$&settled_to
let read_ua = 1e6 * (read_a + read_b - abs(read_a - read_b)) / 2
print read_ua

* take the closest approach of any checked cell's nodes from the rise on
let window = time gt $&start
let rest = v(vdda) * (1 - window)
let apart = vector(4)
let apart[0] = vecmin((v(xa.qb) - v(xa.q)) * window + rest)
let apart[1] = vecmin((v(xb.q) - v(xb.qb)) * window + rest)
let apart[2] = vecmin((v(xc.qb) - v(xc.q)) * window + rest)
let apart[3] = vecmin((v(xd.q) - v(xd.qb)) * window + rest)
let closest_v = vecmin(apart)
print closest_v

* take the largest voltage between any two terminals of the checked cells' devices
* Each access device spans the word line, its bitline and its node, and each load vdda and both nodes.
* Leave out the first 0.5 ns, where rfmode=1 devices start from the initial conditions
* with a glitch of a few femtoseconds that is no voltage across a real device.
let settled = time gt 0.5e-9
let device_v = 0
foreach cell a b c d
  let node0 = v(x{$cell}.q)
  let node1 = v(x{$cell}.qb)
  let line0 = v(bl{$cell})
  let line1 = v(blb{$cell})
  let across = vector(9)
  let across[0] = vecmax(abs(v(wl) - node0) * settled)
  let across[1] = vecmax(abs(v(wl) - line0) * settled)
  let across[2] = vecmax(abs(line0 - node0) * settled)
  let across[3] = vecmax(abs(v(wl) - node1) * settled)
  let across[4] = vecmax(abs(v(wl) - line1) * settled)
  let across[5] = vecmax(abs(line1 - node1) * settled)
  let across[6] = vecmax(abs(node0 - v(vdda)) * settled)
  let across[7] = vecmax(abs(node1 - v(vdda)) * settled)
  let across[8] = vecmax(abs(node0 - node1) * settled)
  let largest = vecmax(across)
  if largest > device_v
    let device_v = largest
  end
end
print device_v
.endc
.end
