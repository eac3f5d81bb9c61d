rhotank start-up with a low reference current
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
save v(ind_p) v(ind_n)

* Run 10% and 20% below the nominal 50 uA, with the startup bench's record
alterparam iref_a=45u
reset
let iref45_ua = @iref[dc]*1e6
print iref45_ua
tran 10p 66n 0 10p
wrdata startup_iref45.txt v(ind_p) v(ind_n)
destroy all

alterparam iref_a=40u
reset
let iref40_ua = @iref[dc]*1e6
print iref40_ua
tran 10p 66n 0 10p
wrdata startup_iref40.txt v(ind_p) v(ind_n)
.endc
.end
