rhotank frequency settling after enable
.param band=0 bias=0 vtune_v=0.6 en_start=0 t_en=5n kick=0
.include bench/fixture.spice

* Trapezoidal steps of 10 ps read the settling time within 2.5 ns of gear steps of
* 4 ps at freq_low, for half the CPU time (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n)

* Enable at 5 ns and record 600 ns after it
* The frequency approaches its final value as vvar recovers from the charge
* that the tank's common-mode step puts on the varactor gates. The vvar
* filter bypass opens 370 to 560 ns after enable, inside the record.
tran 10p 605n 0 10p
wrdata settling.txt v(ind_p) v(ind_n)
.endc
.end
