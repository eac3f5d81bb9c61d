vco_prescaler gated count of a 1.6 GHz clock, read after a 200 ns hold
* The clock runs through the window, the hold and 8 ns past the disable, as
* the synthesizer's divider does, and stops for the last 60 ns, where the
* disabled current has settled to leakage.
.param period=625p t_clear=3n t_open=5.23n window=14n hold=200n disabled_run=8n
.param t_close={t_open+window} t_disable={t_close+hold+2n}

* Supplies
Vdd vdd 0 {vdd}
Vdrive vdd_drive 0 {vdd}
Vload vdd_load 0 {vdd}

* Count clock with 50 ps edges through a standard-cell buffer
Vcount clock_source 0 pulse(0 {vdd} 0.1n 50p 50p {period/2-50p} {period} {floor((t_disable+disabled_run)/period)})
Xdriver div2_clk clock_source vdd_drive 0 sg13g2_buf_2
Cwire_clock div2_clk 0 2f

* Logic inputs through 1 kohm with 100 ps edges; the gate edges fall
* between clock edges at no fixed phase
Venable enable_source 0 pwl(0 {vdd} {t_disable} {vdd} {t_disable+100p} 0)
Vclear clear_source 0 pwl(0 {vdd} {t_clear} {vdd} {t_clear+100p} 0)
Vgate gate_source 0 pwl(0 0 {t_open} 0 {t_open+100p} {vdd} {t_close} {vdd} {t_close+100p} 0)
Renable enable_source enable 1k
Rclear clear_source clear 1k
Rgate gate_source gate 1k

Xdut vdd 0 div2_clk enable gate clear count0 count1 count2 count3 carry vco_prescaler

* Next stages on their own supply: an inverter on each bit, and a
* flip-flop toggled by carry as the first high bit
Xload0 load0 count0 vdd_load 0 sg13g2_inv_1
Xload1 load1 count1 vdd_load 0 sg13g2_inv_1
Xload2 load2 count2 vdd_load 0 sg13g2_inv_1
Xload3 load3 count3 vdd_load 0 sg13g2_inv_1
Xreset reset_b clear vdd_load 0 sg13g2_inv_1
Xhigh bit4 bit4_b carry bit4_b reset_b vdd_load 0 sg13g2_dfrbp_1

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(div2_clk) v(gate) v(clear) v(enable) v(xdut.gated) v(count0) v(count1) v(count2) v(count3) v(bit4) i(vdd)

* Steps of up to 200 ps through the quiet tail; the edges set their own
tran 5p 290n 0 200p
wrdata prescaler.txt v(div2_clk) v(gate) v(clear) v(enable) v(xdut.gated) v(count0) v(count1) v(count2) v(count3) v(bit4) i(vdd)
.endc
.end
