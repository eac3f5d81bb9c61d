rhotank oscillation at the centre codes, long record
.param band=8 bias=4 vtune_v=0.6 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)

* Keep the 11 ns window of the osc bench, 40 ns later
* The tune line still pulls the period for about 100 ns after the kick, which
* can exceed the drift that the osc bench accepts in its window.
tran 2p 60n 49n 2p
wrdata osc.txt v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)

* Lowest codes, where the tank swing is weakest
alterparam band=0
alterparam bias=0
reset
tran 2p 60n 49n 2p
wrdata osc_lowest.txt v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)
.endc
.end
