* rhotank macro

.subckt rhotank vdd vss vtune iref band0 band1 band2 band3 bias0 bias1 bias2 en out_p out_n ind_p ind_n
Xcore vdd vss ind_p ind_n vbn vtune vvar band0 band1 band2 band3 en vco_core
Xcoil ind_p ind_n inductor
Xbias vdd vss iref en bias0 bias1 bias2 vbn vvar vco_bias
Xbuffer_p ind_p out_p vdd vss en vco_buffer
Xbuffer_n ind_n out_n vdd vss en vco_buffer

* Routes between the blocks until the macro is assembled. Each buffer sits
* 10 um beside a top corner of the core, the bias 10 um right of the core and
* 10 um below the right buffer, and each output pin on the macro's top edge
* above its buffer. Over substrate, 0.3 um of Metal4 takes 61 aF/um,
* 0.3 um of Metal2 75 aF/um and 2 um of TopMetal2 69 aF/um (the kit's Magic
* extraction rules).

* vbn, 54 um of Metal4 to the RN head at the core's top right
Cwire_vbn vbn vss 3.3f

* vvar, 40 um of Metal4 to the end of the varactor bias bar
Cwire_vvar vvar vss 2.4f

* Tank nodes to the buffer inputs, 33 um of TopMetal2 from each spine
Cwire_in_p ind_p vss 2.3f
Cwire_in_n ind_n vss 2.3f

* Outputs, 10 um of Metal2 up to the pins
Cwire_out_p out_p vss 0.8f
Cwire_out_n out_n vss 0.8f
.ends rhotank
