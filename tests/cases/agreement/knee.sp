agreement knee: access nMOS drain current against gate level, drain at vdd, source and bulk grounded

* Tighten abstol, since at the default a DC sweep reports picoampere
* currents 15% to 20% low against an operating point
@header@
.options num_threads=1 abstol=1e-15

xna d g 0 0 sg13_lv_nmos w=@access_w@u l=@access_l@u
vd d 0 @vdd@
vg g 0 0

.control
dc vg @first@ @last@ @step@
wrdata knee.dat i(vd)
.endc
.end
