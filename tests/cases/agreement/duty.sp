agreement duty: bitcell4t standby with its stored-0 bitline switching, word line and bitlines from ideal sources

* Fixed copy of bitcell4t, sized by the test
.subckt bitcell4t bl blb wl vdda vss
xna bl wl q vss sg13_lv_nmos w=@access_w@u l=@access_l@u
xnb blb wl qb vss sg13_lv_nmos w=@access_w@u l=@access_l@u
xpa q qb vdda vdda sg13_lv_pmos w=@latch_w@u l=@latch_l@u
xpb qb q vdda vdda sg13_lv_pmos w=@latch_w@u l=@latch_l@u
.ends bitcell4t

@header@
.options num_threads=1

* Two cells on the same bitlines, one started below the expected level and one above
xbelow bl blb wl vdda 0 bitcell4t
xabove bl blb wl vdda 0 bitcell4t
vdda vdda 0 @vdd@
vwl wl 0 @vneg@
vbl bl 0 pulse(@low@ @high@ 0 @edge@ @edge@ @width@ @period@)
vblb blb 0 0

.ic v(xbelow.q)=@below@ v(xbelow.qb)=@vdd@ v(xabove.q)=@above@ v(xabove.qb)=@vdd@

.control
tran @step@ @stop@ 0 @maxstep@

* Average the stored-0 nodes over whole cycles, early and at the end
meas tran below_v avg v(xbelow.q) from=@late@ to=@stop@
meas tran above_v avg v(xabove.q) from=@late@ to=@stop@
meas tran below_early_v avg v(xbelow.q) from=@early@ to=@early_end@
meas tran above_early_v avg v(xabove.q) from=@early@ to=@early_end@
meas tran stored1_v min v(xabove.qb) from=@late@ to=@stop@
.endc
.end
