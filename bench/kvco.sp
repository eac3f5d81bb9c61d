rhotank tuning gain at the centre band
.param band=8 bias=4 vtune_v=0.2 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

* Trapezoidal steps of 5 ps read KVCO within 0.02 MHz/V of gear steps of
* 2 ps at freq_low, for half the CPU time (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Step the tune voltage
* Each point is its own operating point, because the tune line settles in microseconds.
foreach tune 0.2 0.4 0.6 0.8 1.0
  alterparam vtune_v=$tune
  reset
  tran 5p 23n 12n 5p
  wrdata kvco_tune{$tune}.txt v(ind_p) v(ind_n)
  destroy all
end
.endc
.end
