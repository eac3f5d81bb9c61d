rhotank start-up at the lowest codes, long record
.param band=0 bias=0 vtune_v=0.6 en_start=0 t_en=5n kick=0
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Record 120 ns past the edge, longer than the startup bench, so that a
* start-up that the startup bench refuses as unsettled is still measured
tran 2p 125n 0 4p
wrdata startup.txt v(ind_p) v(ind_n)
.endc
.end
