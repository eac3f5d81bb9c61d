vco_buffer duty cycle at the weakest tank swing
* The drive is the least single-ended swing of signoff/rhotank.toml osc at band 0
* and bias 0 over tt, slow_cold, fast_hot, freq_high and freq_low: 0.406 V (half the
* least peak-to-peak of ind_p at freq_low), around ind_p's mean of 0.597 V there.
* The source impedance is half the tank's parallel resistance of about 850 ohm.
.param tank_dc=0.597 tank_amplitude=0.406 tank_ohm=425 freq=2.45e9

* Supplies
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* Tank node, starting from its DC level
Vtank tank 0 sin({tank_dc} {tank_amplitude} {freq})
Rtank tank in {tank_ohm}

* Enable through 1 kohm
Ven en_source 0 {vdd}
Ren en_source en 1k

* Buffer into one divider, with the routes of spice/rhotank.spice
Xbuffer in clk vdd 0 en vco_buffer
Cwire_in in 0 2.3f
Cwire_clk clk 0 0.8f
Xdiv clk div vdd_div 0 tspc_div2

.include bench/loads/tspc_div2.spice
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(div)

* Measure 20 cycles once the self-bias has settled
* R1 and C1 settle in about 3 ns, and the record keeps 22 cycles after 16 ns.
tran 2p 25n 16n 2p
wrdata buffer.txt v(clk) v(div)
.endc
.end
