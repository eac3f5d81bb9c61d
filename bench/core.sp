rhotank core coverage on the extracted layout at the highest code
.param band=15 bias=4 vtune_v=0.2 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Highest code at the lowest tuning voltage
tran 2p 23n 12n 2p
wrdata core_high.txt v(ind_p) v(ind_n)
.endc
.end
