rhotank start-up after a second enable edge
.param band=0 bias=0 vtune_v=0.6 en_start=0 t_en=5n kick=0
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Disable 80 ns after the first edge and enable again 100 ns later
* The post measures the first start-up too, and refuses the run unless it
* settled before the disable edge.
alterparam t_disable=85n
alterparam t_reenable=185n
reset
tran 2p 285n 0 4p
wrdata startup_again.txt v(ind_p) v(ind_n)
.endc
.end
