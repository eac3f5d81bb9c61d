rhotank supply current at the centre codes
.param band=8 bias=4 vtune_v=0.6 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(out_p) v(out_n) i(vdd) i(vref)

* Average over whole periods once the kick has settled
tran 2p 20n 9n 2p
wrdata current.txt v(ind_p) v(ind_n) i(vdd) i(vref)

* Disabled current at band 15, where every bank divider would draw
alterparam en_start=0
alterparam kick=0
alterparam t_en=1
alterparam band=15
reset
tran 10p 10n 2n 10p
wrdata current_disabled.txt v(ind_p) v(ind_n) v(out_p) v(out_n) i(vdd)
.endc
.end
