vco_buffer block testbench

* Set the tank node and the supply
.param vsup=1.2 freq=2.45e9 vdc=0.65 amp=0.25
.csparam vsup={vsup}
.csparam freq={freq}

* Mismatch runs load mos_tt_mismatch and fix the draws with .option seed=N.
* With this ngspice, set rndseed gave new draws on every run, whether it was
* placed in .control or in .spiceinit.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

* Paths are relative to the project root. A run folder elsewhere needs
* build/netlist and bench/loads linked into it.
.include build/netlist/vco_buffer.spice
.include bench/loads/tspc_div2.spice

* Drive the buffer through the tank impedance
vtank tank 0 sin({vdc} {amp} {freq})
rtank tank in 200
vbuffer vdd 0 {vsup}
vdivider vdd_divider 0 {vsup}

xbuffer in clk vdd 0 vco_buffer
xdivider clk q vdd_divider 0 tspc_div2

.control
set num_threads=1

* Run 42 cycles and keep the last 20 whole clock cycles. The window opens
* 21.5 periods before the end so that the 21st clock rise still lands in it.
let period = 1/freq
let tstop = 42*period
let twindow = tstop - 21.5*period
let vmid = vsup/2
echo "running transient over 42 cycles"
tran 1p $&tstop 0 1p

* Find the window edges on the divider clock
meas tran first when v(clk)=$&vmid rise=1 from=$&twindow
meas tran last when v(clk)=$&vmid rise=21 from=$&twindow

* Add up the high time and keep the least swing of each cycle. The swing
* windows follow the source, not the clock edges, so a clock that never
* crosses vdd/2 still reports its swing.
echo "measuring 20 clock cycles"
let high = 0
let swing = 2*vsup
let cycle = 1
while cycle <= 20
  meas tran rise_start when v(clk)=$&vmid rise=$&cycle from=$&twindow
  meas tran fall when v(clk)=$&vmid fall=$&cycle from=$&first
  let cycle_start = twindow + (cycle - 1)*period
  let cycle_end = cycle_start + period
  meas tran top max v(clk) from=$&cycle_start to=$&cycle_end
  meas tran bottom min v(clk) from=$&cycle_start to=$&cycle_end
  let high = high + fall - rise_start
  if top - bottom < swing
    let swing = top - bottom
  end
  let cycle = cycle + 1
end

* Average the buffer supply over whole clock cycles
meas tran ibuffer avg i(vbuffer) from=$&first to=$&last

* Time eight divider periods against the clock
meas tran q_first when v(q)=$&vmid rise=1 from=$&first
meas tran q_last when v(q)=$&vmid rise=9 from=$&first

let duty_pct = 100*high/(last - first)
let swing_pct = 100*swing/vsup
let idd_ma = -1000*ibuffer
let div_ratio = ((q_last - q_first)/8)/((last - first)/20)
print duty_pct
print swing_pct
print idd_ma
print div_ratio
.endc

.end
