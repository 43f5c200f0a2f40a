read_current: bitcell4t current into the stored-1 bitline at 20 mV, interim bench with the word line at vread less its tolerance and 10 mV of settling and the bitlines from ideal sources, until the word-line driver and sense amplifier are drawn

* xa stores 0 on q and reads through blba, xb stores 0 on qb and reads through blb
xa bla blba wl vdda 0 bitcell4t
xb blb blbb wl vdda 0 bitcell4t
vdda vdda 0 {vdd}

* Hold the word line where the read current is least when saen fires
vwl wl 0 '{vread} - {vread_tolerance} - 10m'

vbla bla 0 20m
vblba blba 0 20m
vblb blb 0 20m
vblbb blbb 0 20m

* Start from the written state
.nodeset v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)={vdd} v(xb.qb)=0

.options num_threads=1
.control
* find the operating point and record both cells' nodes and stored-1 bitline currents
op
wrdata read_current.dat v(vdda) v(wl) v(xa.q) v(xa.qb) i(vblba) v(xb.qb) v(xb.q) i(vblb)
.endc
.end
