# rhotank

rhotank is a 2.45 GHz current-reuse LC VCO for the frequency synthesizer of a
low-power ISM-band radio on IHP SG13G2. One PMOS and one NMOS, stacked on
opposite sides of the tank and cross-coupled through MIM capacitors, share one
bias current. A 4-bit switched MIM bank sets the band, an AC-coupled PMOS
varactor pair tunes within it, a 3-bit mirror sets the core current, and an
AC-coupled inverter pair on each side drives a rail-to-rail clock into a TSPC
divide-by-two.

```
              vdd                                   vtune (through the loop filter)
               |                                      |
        +------+------+   ind_p  +-----------+  ind_n |   +----------------+
        |  vco_pair   |----+-----| inductor  |----+---+---|   vco_tank     |<- band0..band3
        |  MP  MN     |    |     | 8 nH, Q10 |    |       | varactor pair  |
        +------+------+    |     +-----------+    |       | 4-bit MIM bank |
               | vbn       |                      |       +----------------+
        +------+------+    |  +------------+      |  +------------+
  iref->|  vco_bias   |    +->| vco_buffer |      +->| vco_buffer |
  bias*>|  3-bit      |       | (p side)   |         | (n side)   |
  en -->|  mirror     |       +-----+------+         +-----+------+
        +------+------+             |                      |
               | vvar             out_p                  out_n  -> TSPC divide-by-two loads
               +-> varactor gate bias
```

## Results

All figures below come from run 4, `.ci/run` on a clean clone of commit
2693577, started with `env HOME= CI=true /usr/bin/time -v bash .ci/run`. It
exited 0, with 162 tests passed, 0 violations from layout/rules.py on the
drawn core, and `SIGNOFF OPEN` for both configurations, every failed item
being on the pending list. It took 27 min 27 s of wall time and 6,509 s of CPU
(6,471.7 user and 37.4 system) on 8 cores. During the run another job, the
crossing runs of `make crossings` on a copy of the tree, kept four of the eight cores busy, so this
CPU figure was taken on a loaded machine and is not a clean measurement; it
is 8% over the 6,000 CPU-seconds that CI is held to, and that gap is listed in
signoff/pending. Of the CPU time, `signoff run signoff/rhotank.toml` spent
1,565 s of wall time on its spec checks. Run 5, the same command on a clean
clone of commit 10b9921, which adds text, the crossing files and the layout prerequisite of make sim, exited 0
with the same figures to the last digit, in 28 min 44 s of wall time and
7,522 s of CPU, with the same crossing runs still busy on four cores.

Every transistor row is simulated with the drawn core extracted from its
layout (capacitance only, fingers merged by layout/reduce.py) and with the
bias and the buffers as schematics with estimated wire loads. signoff prints
these rows as "met on the schematic", because the bias and the buffers are not
drawn. Nothing here comes from the model, which is not built yet.

| Row | Limit | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| centre_frequency (band 8, bias 4, 0.6 V) | 2.40 to 2.4835 GHz, typical | 2.428 GHz | tt | 28 MHz to the lower end | met |
| output_swing, reach between the rails, centre and lowest codes | at least 90% of vdd | 100% | every corner | 10 points | met |
| coverage_low (band 0, 1.0 V) | at most 2.38 GHz | 2.285 GHz | freq_high | 95 MHz | met |
| coverage_high (band 15, 0.2 V) | at least 2.50 GHz | 2.653 GHz | freq_low | 153 MHz | met |
| kvco_min, bias codes 0, 4 and 7 | at least 40 MHz/V | 40.9 MHz/V | freq_low | 2% | met |
| kvco_max, bias codes 0, 4 and 7 | at most 160 MHz/V | 111.6 MHz/V | slow_cold | 30% | met |
| startup (band 0, bias 0, from the disabled state) | at most 50 ns | 47.1 ns (14.9 to 25.2 ns at the other corners) | freq_low | 6% (the 45 ns aim is missed) | met |
| supply_current (band 8, bias 4, with iref) | at most 1.25 mA, typical | 1.219 mA | tt | 2.5% | met |
| disabled_current (own row, en at 0, band 15, without iref) | at most 10 uA, typical | 5.25 uA | tt | 47% | met |
| duty_min and duty_max, 10 mismatch samples, centre and lowest codes | 45 to 55% | 46.70 to 50.97% | freq_low (min), slow_cold (max) | 1.7 points | met |
| device_stress (own row, band 15, bias 7) | at most 1.5 V | 1.490 V | fast_hot | 0.7% | met |
| pushing (stretch) | at most 15 MHz/V | 23.8 to 55.2 MHz/V | freq_high | | missed, stretch |
| core_coverage_high (signoff/vco_core.toml, band 15, 0.2 V) | at least 2.50 GHz | 2.653 GHz | freq_low | 153 MHz | met on the extracted core, open while the bias and buffers are undrawn |
| band_overlap, phase_noise, model_agreement | | not measured | | | model not built |

Other figures of run 4: the C-V centre vc lies at 0.587 to 0.630 V (kvco
bench), the tuning range at band 8 is 59.0 to 65.7 MHz over 0.2 to 1.0 V, and
the drawn core passes the kit's KLayout DRC with zero errors and matches its
schematic in LVS. The planted faults were caught: bias_base_array on
supply_current, and bank_unit_via (a via left out under one bank unit) by LVS.

The lowest KVCO step, 0.8 to 1.0 V at freq_low, has 2% of margin. On the
drawn core the gate wiring of the varactors lowers the tuning range about 10%
against the schematic, and the vvar level was moved 25 mV down to balance the
two end steps (Design failures).

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for core, buffers and bias |
| vtune | analog in | 0.2 to 1.0 V | varactor sources, drains and wells; frequency falls as vtune rises |
| iref | analog in | 50 uA into the pin | reference current |
| band0..band3 | digital in | CMOS | band code, frequency rises with the code |
| bias0..bias2 | digital in | CMOS | core current code, current rises with the code |
| en | digital in | CMOS | 1 runs the VCO; 0 holds both outputs low and leaves a few microamperes in the core |
| out_p, out_n | digital out | rail to rail | differential clock into a TSPC divide-by-two each |
| ind_p, ind_n | analog | | tank nodes on TopMetal2, where the inductor connects |

## Disabled state

With en at 0 the reference current flows into a dummy diode, so the iref pin
stays at its running level. A starved PMOS feeds a small diode that holds vbn
just below threshold, so MP and MN carry about 5 uA together and the tank
rests near 0.87 V instead of its running 0.62 V. This keeps the charge that CN
must lose at enable small. Each buffer's first inverter is cut by a footer and
its output is pulled to vdd, so R1 carries nothing and both outputs sit low.
The bank dividers are switched off by a NOR with enb, and vvar is not held
while disabled. Design failures keeps the designs that were tried.

## Layout of the core

The core (pair, coupling capacitors, gate resistors, varactors, fixed
capacitor, bank, switches, their drivers and dividers) is drawn by
layout/vco_core.tcl from the kit's Magic device procedures. It measures
98.4 by 149.7 um (vco_core.area_um2 = 14,730). The bank units form a
common-centroid 4 by 4 array on each side with a ring of dummies, bit 0 and
the dummy on a diagonal at the centre. The varactors, the coupling capacitors
and the ind_p and ind_n spines on TopMetal2 are mirrored about the vertical
axis. The bias and the buffers are not drawn; their area is not estimated
here.

![vco_core layout](doc/vco_core_layout.png)

Magic's extraction is capacitance only. layout/reduce.py merges its fingers
and series resistor segments into the schematic's devices, and both sign-off
configurations simulate that netlist, which signoff compares with the
schematic. The route resistance that the extraction leaves out is estimated
in Design failures.

## Set-up and use

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45,
xschem, Magic, Netgen, KLayout, GNU make, Python 3 with pip, and `signoff`, the
project's sign-off tool. Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off; any
other ending means something is open or failed.

Two commands do all set-up on a fresh machine:

```
make sim     # installs the Python packages, netlists the leaves, draws and extracts the core, runs the VCO at typical
make test    # installs the Python packages and runs the measurement, layout-rule and reduction tests
```

`make sim` prints the centre frequency and output swing (osc bench) and the
supply and disabled currents (current bench). `make check` runs the sign-off
of the macro, `make layout` draws the core (build/gds/vco_core.gds) and makes
its reduced extracted netlist, `make plot` redraws doc/vco_core_layout.png,
and `make crossings` runs the crossing cases of doc/crossings.rst, which CI
does not run. `.ci/run` does what CI does: it builds everything, runs the
tests, measures the two layout rules of layout/rules.py on the core, and runs
`signoff run` on signoff/rhotank.toml and signoff/vco_core.toml. Open items are
listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaves: vco_pair, vco_tank, vco_bias, vco_buffer |
| spice/ | vco_core (the drawn cell), the inductor model, the rhotank macro |
| layout/ | the Magic script of the core, its resistor-marker fix, the netlist reduction, the layout-rule script and the layout picture script |
| bench/ | testbenches of the macro and of the core; bench/blocks holds block benches, bench/loads the TSPC divider |
| crossings/ | the crossing configuration, decks and runner, outside CI |
| rhotank/ | measurement code used by the benches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | measurement, layout-rule and reduction tests, and planted faults |
| doc/ | design review table, design failures, crossings record and the layout picture |
