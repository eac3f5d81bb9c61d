rhotank supply pushing at the centre codes
.param band=8 bias=4 vtune_v=0.6 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

* Trapezoidal steps of 5 ps read pushing within 0.1 MHz/V of gear steps of
* 2 ps at freq_high, for half the CPU time (README, Time of CI).
.options method=trap
.csparam vdd_nominal={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ind_p) v(ind_n) v(vdd)

* Step 50 mV each way, one-sided at the ends of 1.08 to 1.32 V
let supply_low = vdd_nominal - 0.05
let supply_high = vdd_nominal + 0.05
if supply_low < 1.079
  let supply_low = vdd_nominal
end
if supply_high > 1.321
  let supply_high = vdd_nominal
end

alterparam vdd=$&supply_low
reset
tran 5p 23n 12n 5p
wrdata pushing_low.txt v(ind_p) v(ind_n) v(vdd)

alterparam vdd=$&supply_high
reset
tran 5p 23n 12n 5p
wrdata pushing_high.txt v(ind_p) v(ind_n) v(vdd)
.endc
.end
