rhotank start-up at the lowest codes
.param band=0 bias=0 vtune_v=0.6 en_start=0 t_en=5n kick=0
.include bench/fixture.spice

* Trapezoidal steps of 8 ps read the start-up time within 0.001 ns of gear steps of
* 4 ps at freq_low, for half the CPU time (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(iref)

* Enable at 5 ns is the only stimulus
tran 8p 66n 0 8p
meas tran iref_pin_v_en0 avg v(iref) from=3n to=4.9n
wrdata startup.txt v(ind_p) v(ind_n)
.endc
.end
