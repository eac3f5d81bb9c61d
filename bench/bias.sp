vco_bias enable at bias code 0, loaded by the core's gate networks

* Supplies
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}

* Reference current, with the source's own impedance
Iref vdd_ref iref 50u
Riref vdd_ref iref 1Meg
Ciref iref 0 1p

* Bias code 0 and en rising at 5 ns, through 1 kohm with 100 ps edges
Vbias0 bias0_source 0 0
Vbias1 bias1_source 0 0
Vbias2 bias2_source 0 0
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
Rbias0 bias0_source bias0 1k
Rbias1 bias1_source bias1 1k
Rbias2 bias2_source bias2 1k
Ren en_source en 1k

* Bias with the routes of spice/rhotank.spice
Xbias vdd 0 iref en bias0 bias1 bias2 vbn vvar vco_bias
Cwire_vbn vbn 0 3.3f
Cwire_vvar vvar 0 2.4f

* MN with its gate resistor and coupling capacitor, as in vco_pair
XRN gate_n vbn 0 rppd w=0.5u l=13u m=1 b=0
XCN ind_p gate_n cap_cmim w=12u l=12u m=1
XMN ind_n gate_n 0 0 sg13_lv_nmos w=28.8u l=0.13u ng=8 m=1

* Varactor gate network, as in vco_tank
XRVP gate_vp vvar 0 rppd w=0.5u l=19u m=1 b=0
XRVN gate_vn vvar 0 rppd w=0.5u l=19u m=1 b=0
XCVP ind_p gate_vp cap_cmim w=16u l=16u m=1
XCVN ind_n gate_vn cap_cmim w=16u l=16u m=1

* Tank nodes
* The source follows the tank common mode of signoff/rhotank.toml startup at
* freq_low, averaged over each period, because that corner moves the tank
* furthest after enable (0.896 V disabled, 0.561 V at 30 ns, then 0.59 V), and
* CN passes that step to the MN gate.
Vtank tank_cm 0 pwl(0 0.896 5n 0.896 7n 0.838 10n 0.770 14n 0.675 18n 0.613 22n 0.580 26n 0.566 30n 0.561 35n 0.575 40n 0.586 50n 0.591)
Rtank_p tank_cm ind_p 10
Rtank_n tank_cm ind_n 10

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbn) v(vvar)

* Enable from the disabled state, and hold long past the boost
tran 10p 130n 0 20p
wrdata bias.txt v(vbn) v(vvar)
.endc
.end
