agreement shift: bitcell4t standby operating point with threshold shifts, word line and bitlines from ideal sources

* Flattened copy of bitcell4t with its own node on every gate. The kit's
* device subcircuits hold delvto at 0, so each shift is an independent source
* in series with a gate. A controlled source there would drop the gate current.
xna bl ga0 q 0 sg13_lv_nmos w=@access_w@u l=@access_l@u
xnb blb ga1 qb 0 sg13_lv_nmos w=@access_w@u l=@access_l@u
xpa q gl0 vdda vdda sg13_lv_pmos w=@latch_w@u l=@latch_l@u
xpb qb gl1 vdda vdda sg13_lv_pmos w=@latch_w@u l=@latch_l@u

* Put each nMOS gate below the word line and each pMOS gate above its node
vsa0 wl ga0 @access0@
vsa1 wl ga1 @access1@
vsl0 gl0 qb @latch0@
vsl1 gl1 q @latch1@

@header@
.options num_threads=1

vdda vdda 0 @vdd@
vwl wl 0 @vneg@
vbl bl 0 0
vblb blb 0 0

* Start from the written state
.nodeset v(q)=0 v(qb)=@vdd@

.control
op
let stored0_v = v(q)
let stored1_v = v(qb)
let applied_access0 = v(wl) - v(ga0)
let applied_access1 = v(wl) - v(ga1)
let applied_latch0 = v(gl0) - v(qb)
let applied_latch1 = v(gl1) - v(q)
print stored0_v stored1_v
print applied_access0 applied_access1 applied_latch0 applied_latch1
.endc
.end
