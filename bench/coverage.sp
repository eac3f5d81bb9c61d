rhotank coverage at the code and tuning extremes
.param band=0 bias=4 vtune_v=1.0 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

* Trapezoidal steps of 5 ps read both coverage ends within 0.6 MHz of gear steps of
* 2 ps where each binds, for half the CPU time (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Lowest code at the highest tuning voltage
tran 5p 23n 12n 5p
wrdata coverage_low.txt v(ind_p) v(ind_n)

* Highest code at the lowest tuning voltage
alterparam band=15
alterparam vtune_v=0.2
reset
tran 5p 23n 12n 5p
wrdata coverage_high.txt v(ind_p) v(ind_n)
.endc
.end
