write: bitcell4t writes with the budgeted word-line edges, interim bench with the word line and bitlines from ideal sources, until the word-line driver and write driver are drawn

* xw0 holds 1 on q and is written 0, xw1 holds 0 on q and is written 1
xw0 bl0 blb0 wl vdda 0 bitcell4t
xw1 bl1 blb1 wl vdda 0 bitcell4t
vdda vdda 0 {vdd}

* Time the pulse from write_rise and wl_fall
* Hold vdd until 1 ns after the 50% rise, or until the rise ends where write_rise exceeds 2 ns.
* Deck parameters stand in quotes, because make fills every braced name from the parameter file.
.param start = 1.2n
.param rise = {{write_rise} * 1n}
.param fall = {{wl_fall} * 1n}
.param fall_start = 'start + max(rise, 0.5 * rise + 1n)'
.param down = 'fall_start + fall'
.csparam check = 'down + 5n'
.csparam run_end = 'down + 5.5n'

* Drive the word line and keep the write on the bitlines until the word line is down
vwl wl 0 pwl(0 {vneg} 'start' {vneg} 'start + rise' {vdd} 'fall_start' {vdd} 'down' {vneg})
vbl0 bl0 0 0
vblb0 blb0 0 pwl(0 0 1n 0 1.1n {vdd} 'down' {vdd} 'down + 0.1n' 0)
vbl1 bl1 0 pwl(0 0 1n 0 1.1n {vdd} 'down' {vdd} 'down + 0.1n' 0)
vblb1 blb1 0 0

.ic v(xw0.q)={vdd} v(xw0.qb)=0 v(xw1.q)=0 v(xw1.qb)={vdd}

.options num_threads=1
.control
tran 2p $&run_end

* time from the word line's 50% rise until the nodes cross
let supply = v(vdda)[0]
let half = (supply + ({vneg})) / 2
meas tran wl_rise when v(wl)=$&half rise=1
meas tran cross0 when v(xw0.q)=v(xw0.qb) fall=1
meas tran cross1 when v(xw1.q)=v(xw1.qb) rise=1

* require the new state 5 ns after the word line is down
meas tran q0 find v(xw0.q) at=$&check
meas tran qb0 find v(xw0.qb) at=$&check
meas tran q1 find v(xw1.q) at=$&check
meas tran qb1 find v(xw1.qb) at=$&check

* record how far the written-0 node dips below ground
meas tran dip0 min v(xw0.q) from=0.5n
meas tran dip1 min v(xw1.qb) from=0.5n
let dip_v = (dip0 + dip1 - abs(dip0 - dip1)) / 2
print dip_v
let middle = supply / 2
if q0 < middle and qb0 > middle
  let w0_ns = 1e9 * (cross0 - wl_rise)
  print w0_ns
else
  echo write: the written 0 is not held 5 ns after the word line is down
end
if q1 > middle and qb1 < middle
  let w1_ns = 1e9 * (cross1 - wl_rise)
  print w1_ns
else
  echo write: the written 1 is not held 5 ns after the word line is down
end

* take the largest voltage between any two terminals of the checked cells' devices
* Each access device spans the word line, its bitline and its node, and each load vdda and both nodes.
* Leave out the first 0.5 ns, where rfmode=1 devices start from the initial conditions
* with a glitch of a few femtoseconds that is no voltage across a real device.
let settled = time gt 0.5e-9
let device_v = 0
foreach cell 0 1
  let node0 = v(xw{$cell}.q)
  let node1 = v(xw{$cell}.qb)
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
