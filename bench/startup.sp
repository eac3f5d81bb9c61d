rhotank start-up at the lowest codes
.param band=0 bias=0 vtune_v=0.6 en_start=0 t_en=5n kick=0
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(iref)

* Enable at 5 ns is the only stimulus
* Steps of 4 ps read the same start-up time as 2 ps within 0.01 ns at
* freq_low, for half the CPU time.
tran 2p 66n 0 4p
meas tran iref_pin_v_en0 avg v(iref) from=3n to=4.9n
wrdata startup.txt v(ind_p) v(ind_n)
.endc
.end
