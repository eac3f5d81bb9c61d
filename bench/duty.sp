rhotank duty cycle into the divider loads
.param band=8 bias=4 vtune_v=0.6 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

* Trapezoidal steps of 8 ps read the duty cycle within 0.01 points of gear steps of
* 2 ps at tt over 10 samples, for a third of the CPU time (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)

* Centre codes
tran 8p 17n 6n 8p
wrdata duty_centre.txt v(out_p) v(out_n)

* Lowest codes, where the tank swing is weakest
alterparam band=0
alterparam bias=0
reset
tran 8p 17n 6n 8p
wrdata duty_lowest.txt v(out_p) v(out_n)
.endc
.end
