rhotank supply current at the centre codes
.param band=8 bias=4 vtune_v=0.6 en_start=1 t_en=1n kick=0.5m
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) i(vdd)

* Average over whole periods once the swing has settled
tran 2p 45n 25n 2p
wrdata current.txt v(ind_p) v(ind_n) i(vdd)

* Idle current with enable held low
alterparam en_start=0
alterparam kick=0
alterparam t_en=1
reset
tran 2p 20n 10n 2p
wrdata current_idle.txt v(ind_p) v(ind_n) i(vdd)
.endc
.end
