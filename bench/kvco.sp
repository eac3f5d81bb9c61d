rhotank tuning gain at the centre band
.param band=8 bias=4 vtune_v=0.2 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Step the tune voltage at bias codes 4, 0 and 7
* Each point is its own operating point, because the tune line settles in microseconds.
foreach code 4 0 7
  alterparam bias=$code
  foreach tune 0.2 0.4 0.6 0.8 1.0
    alterparam vtune_v=$tune
    reset
    tran 2p 23n 12n 2p
    wrdata kvco_bias{$code}_tune{$tune}.txt v(ind_p) v(ind_n)
    destroy all
  end
end
.endc
.end
