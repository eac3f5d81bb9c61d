* rhotank macro

.subckt rhotank vdd vss vtune iref band0 band1 band2 band3 bias0 bias1 bias2 en out_p out_n ind_p ind_n
Xcore vdd vss ind_p ind_n vbn vtune vvar band0 band1 band2 band3 en vco_core
Xcoil ind_p ind_n inductor
Xbias vdd vss iref en bias0 bias1 bias2 vbn vvar vco_bias
Xbuffer_p ind_p out_p vdd vss en vco_buffer
Xbuffer_n ind_n out_n vdd vss en vco_buffer

* Estimated wire loads of the undrawn blocks
Cwire_vbn vbn vss 10f
Cwire_vvar vvar vss 10f
Cwire_out_p out_p vss 5f
Cwire_out_n out_n vss 5f
.ends rhotank
