* TSPC divide-by-two load

* The third stage output is the inverted data and goes straight back as D,
* so q toggles on every rising clk edge. Every node is dynamic. Left
* unloaded, q floats while clk is low, and clock feedthrough can push it up
* to 0.25 V past the rails. That is harmless in a bench.
.subckt tspc_div2 clk q vdd vss

* Invert D into x while clk is low
xp1 a q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ series pair with xp2, twice the NMOS width to balance x
xp2 x clk a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ clock gate of the series pair, same width as xp1
xn1 x q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ twice minimum width, pulls x down within the low phase at slow_cold

* Precharge y while clk is low and evaluate not x while it is high
xp3 y clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 $ precharge has the whole low phase, so kept small to lighten the clock
xn2 y x b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ series pair with xn3, discharges y well inside the high phase at slow_cold
xn3 b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ clock foot, same width as xn2

* Drive not y onto q while clk is high
xp4 q y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ single pull-up, twice the NMOS width to raise q against the two D gates
xn4 q clk c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ clock gate of the series pull-down, same width as xn5
xn5 c y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ series pair with xn4

.ends tspc_div2
