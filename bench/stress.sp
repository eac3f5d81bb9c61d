rhotank device voltages at the strongest codes
.param band=15 bias=7 vtune_v=1.0 en_start=1 t_en=1n kick=4m
.include bench/fixture.spice

* Trapezoidal steps of 5 ps read the largest device voltage within 0.1 mV of
* gear steps of 2 ps at fast_hot, for half the CPU time (README, Time of CI).
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vtune) v(ind_p) v(ind_n) v(xdut.xcore.xpair_gate_p) v(xdut.xcore.xpair_gate_n) v(xdut.xcore.xtank_gate_vp) v(xdut.xcore.xtank_gate_vn) v(xdut.xcore.xtank_unit_a0) v(xdut.xcore.xtank_unit_b0) v(xdut.xcore.xtank_unit_a3) v(xdut.xcore.xtank_unit_b3) v(xdut.xcore.xtank_switch0) v(xdut.xcore.xtank_switch3)

* Highest and lowest tune voltage
tran 5p 17n 6n 5p
wrdata stress_tune_high.txt v(vdd) v(vtune) v(ind_p) v(ind_n) v(xdut.xcore.xpair_gate_p) v(xdut.xcore.xpair_gate_n) v(xdut.xcore.xtank_gate_vp) v(xdut.xcore.xtank_gate_vn) v(xdut.xcore.xtank_unit_a0) v(xdut.xcore.xtank_unit_b0) v(xdut.xcore.xtank_unit_a3) v(xdut.xcore.xtank_unit_b3) v(xdut.xcore.xtank_switch0) v(xdut.xcore.xtank_switch3)
alterparam vtune_v=0.2
reset
tran 5p 17n 6n 5p
wrdata stress_tune_low.txt v(vdd) v(vtune) v(ind_p) v(ind_n) v(xdut.xcore.xpair_gate_p) v(xdut.xcore.xpair_gate_n) v(xdut.xcore.xtank_gate_vp) v(xdut.xcore.xtank_gate_vn) v(xdut.xcore.xtank_unit_a0) v(xdut.xcore.xtank_unit_b0) v(xdut.xcore.xtank_unit_a3) v(xdut.xcore.xtank_unit_b3) v(xdut.xcore.xtank_switch0) v(xdut.xcore.xtank_switch3)
.endc
.end
