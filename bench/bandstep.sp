rhotank frequency settling after a band step
.param band=7 bias=0 vtune_v=0.6 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

* Trapezoidal steps of 10 ps, as the settling bench takes
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Step from 7 to 8 at 20 ns and back at 320 ns
* Every bit switches both ways. Each code is held 300 ns, the 250 ns of the
* row and the 50 ns that the measurement needs to see the frequency still.
alterparam band_next=8
alterparam t_band=20n
alterparam t_band_back=320n
reset
tran 10p 620n 0 10p
wrdata bandstep.txt v(ind_p) v(ind_n)
.endc
.end
