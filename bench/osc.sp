rhotank oscillation at the centre codes
.param band=8 bias=4 vtune_v=0.6 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

* Trapezoidal steps of 5 ps read the frequency within 0.5 MHz of gear steps of
* 2 ps at tt, for half the CPU time (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)

* Measure 20 cycles once the kick has settled
tran 5p 23n 12n 5p
wrdata osc.txt v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)

* Lowest codes, where the tank swing is weakest
alterparam band=0
alterparam bias=0
reset
tran 5p 23n 12n 5p
wrdata osc_lowest.txt v(ind_p) v(ind_n) v(out_p) v(out_n) v(div_p)
.endc
.end
