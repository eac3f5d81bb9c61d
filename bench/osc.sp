rhotank oscillation at the centre codes
.param band=8 bias=4 vtune_v=0.6 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)

* Measure 20 cycles once the kick has settled
tran 2p 23n 12n 2p
wrdata osc.txt v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)

* Lowest codes, where the tank swing is weakest
alterparam band=0
alterparam bias=0
reset
tran 2p 23n 12n 2p
wrdata osc_lowest.txt v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)
.endc
.end
