rhotank start-up at the lowest codes
.param band=0 bias=0 vtune_v=0.6 en_start=0 t_en=5n kick=0
.include bench/fixture.spice

* Trapezoidal steps of 10 ps move the start-up time at freq_low by one tank
* cycle (0.46 ns) at most against gear steps of 4 ps, for half the CPU time
* (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(iref)

* Enable at 5 ns is the only stimulus
tran 10p 66n 0 10p
meas tran iref_pin_v_en0 avg v(iref) from=3n to=4.9n
wrdata startup.txt v(ind_p) v(ind_n)
.endc
.end
