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

All figures below come from run 13, `.ci/run` on a clean clone of commit
afae496, started with `env HOME= CI=true /usr/bin/time -v bash .ci/run`.
It exited 0 in 14 min 24 s of wall time on an eight-core machine with nothing
else running, with 239 tests passed and 0 violations from layout/rules.py on
the four drawn blocks. signoff ended with `SIGNOFF PASS` for vco_core,
vco_bias, vco_buffer and vco_prescaler (their one row each, and each block's
planted layout fault caught by LVS), and with `SIGNOFF OPEN` for rhotank: all
24 of its built rows met and both faults caught, and open only the rows of
the band-select logic and of the quadrature version, which are not built yet
and stand in signoff/pending. The pushing stretch row is missed and printed,
and as a stretch row it gates nothing.

Every transistor row is simulated with the core, the bias and the buffers
extracted from their layouts (capacitance only, fingers merged by
layout/reduce.py), with the routes between the blocks estimated from their
placement. The model's rows come from rhotank/model.py, which simulates the
same netlists at each corner; the phase noise is an estimate. The datasheet
gives the same rows with their sources, the model's budgets and the curves.

| Row | Limit | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| centre_frequency (band 8, bias 4, 0.6 V) | 2.40 to 2.4835 GHz, typical | 2.4247 GHz | tt | 24.7 MHz to the lower end | met |
| output_swing, reach between the rails, centre and lowest codes | at least 90% of vdd | 100% | every corner | 10 points | met |
| coverage_low (band 0, 1.0 V) | at most 2.38 GHz | 2.2824 GHz | freq_high | 98 MHz | met |
| coverage_high (band 15, 0.2 V) | at least 2.50 GHz | 2.6486 GHz | freq_low | 149 MHz | met |
| band_overlap (model) | at least 5 MHz | 15.00 MHz, codes 7 and 8 | freq_low | 10.0 MHz | met |
| kvco_min (band 8, bias 4) | at least 40 MHz/V | 43.0 MHz/V | freq_low | 7.5% | met |
| kvco_max (band 8, bias 4) | at most 160 MHz/V | 109.0 MHz/V | slow_cold | 32% | met |
| kvco_min_bias_ends (own row, bias codes 0 and 7) | at least 40 MHz/V | 41.5 MHz/V, bias 0 | freq_low | 3.8% | met |
| kvco_max_bias_ends (own row, bias codes 0 and 7) | at most 160 MHz/V | 109.6 MHz/V, bias 0 | slow_cold | 31% | met |
| startup (band 0, bias 0, from the disabled state) | at most 50 ns | 28.58 ns (17.1 to 23.8 ns at the other corners) | freq_low | 43% (the 45 ns aim is met) | met |
| supply_current (band 8, bias 4, with iref) | at most 1.25 mA, typical | 1.2309 mA | tt | 1.5% | met |
| disabled_current (own row, en at 0, band 15, without iref) | at most 10 uA, typical | 5.35 uA | tt | 47% | met |
| frequency_settling (own row, band 0, bias 0, within 1 MHz after enable) | at most 500 ns, at freq_low | 200.0 ns | freq_low | 60% | met |
| band_step_settling (band 7 to 8 and back while running, bias 0, within 1 MHz) | at most 250 ns, at freq_low | 75.5 ns (71.5 ns for the step back) | freq_low | 70% | met |
| duty_min and duty_max, 10 mismatch samples, centre and lowest codes | 45 to 55% | 48.37 to 51.44% | freq_low, slow_cold | 3.4 points | met |
| phase_noise (model estimate) | at most -100 dBc/Hz | -112.8 dBc/Hz | fast_hot | 12.8 dB | met |
| model_agreement (model against transistors, centre codes) | at most 1.5% | 0.79% | fast_hot | 0.71 points | met |
| device_stress (own row, band 15, bias 7) | at most 1.5 V | 1.486 V | fast_hot | 1.0% | met |
| duty_min_low_supply_bcs and duty_max_low_supply_bcs (own rows, ss, 1.08 V, -40 C, bcs passives, 10 samples) | 45 to 55% | 48.12 to 51.63% | freq_high at 1.08 V | 3.1 points | met |
| startup_mismatch (own row, 10 samples) | at most 50 ns | 33.31 ns (27.63 to 33.31) | freq_low | 33% | met |
| startup_iref_45 and startup_iref_40 (own rows, iref 10% and 20% low) | at most 50 ns | 32.85 and 43.75 ns | freq_low | 12.5% | met |
| phase_noise_stretch (model estimate) | at most -108 dBc/Hz | -112.8 dBc/Hz | fast_hot | 4.8 dB | met, stretch |
| pushing (stretch) | at most 15 MHz/V | 17.0 to 49.3 MHz/V | freq_high | | missed, stretch |
| core_coverage_high (signoff/vco_core.toml, band 15, 0.2 V) | at least 2.50 GHz | 2.6491 GHz | freq_low | 149 MHz | met |
| bias_startup (signoff/vco_bias.toml, vbn within 1% after enable, bias code 0) | at most 50 ns | 39.29 ns | slow_cold | 21% | met |
| buffer_duty_error (signoff/vco_buffer.toml, one buffer into one divider, 10 samples) | at most 5 points | 2.44 points | slow_cold | 2.6 points | met |
| prescaler_count (signoff/vco_prescaler.toml, 1.6 GHz count read after a 200 ns hold) | exactly 0 counts | 0 counts | tt, slow_cold, fast_hot | exact | met |

Other figures of run 13: the C-V centre vc lies at 0.583 to 0.629 V at bias
code 4 (kvco bench), the tuning range at band 8 is 58.7 to 65.3 MHz over 0.2
to 1.0 V, the model's frequency is 0.05 to 0.79% above the transistors', the
prescaler draws 438 uA at tt while it counts a 1.6 GHz clock and 8.5 nA once
disabled, and each drawn block passes the kit's KLayout DRC with zero errors
and matches its schematic in LVS. The planted faults were caught:
bias_base_array (the reference diode's base drawn with four units) on
supply_current, bank_bit2_five_units (bit 2 of the bank drawn with five
units) on band_overlap, and by LVS bank_unit_via (a via left out under one
bank unit), unit_gate_open (a unit of the bias row with its gate left open),
feedback_resistor_open (a joint of the buffer's R1 left out) and
pmos_riser_via (the prescaler's PMOS via stacks stopped one level short). The
model's phase-noise budget per path and its split of pushing by cause are in
the datasheet.

The crossing runs of the macro (Crossings record), outside CI and judged by
signoff on their own configuration, meet all 19 of their rows on the commit
of run 12, before the benches moved to trapezoidal steps; they were not
repeated on the commit of run 13. The prescaler's crossing run counts exactly
at all 11 of its corners (Crossings record, Prescaler).

### Time of CI

Run 13 took 14 min 24 s of wall time and 4,877 CPU-s (4,806.5 user and 70.0
system) with signoff on all eight cores, against 22 min 49 s and 8,113 CPU-s
in run 12. CPU time is recorded here and not gated. The table gives the
seconds of each bench of signoff/rhotank.toml in run 13, as
`python3 doc/bench_time.py build/signoff/rhotank` prints them from the files
that each record wrote. Each record runs one single-threaded ngspice, so with
a core for each worker these are its CPU seconds.

| Bench | Records | Seconds | Longest record |
|---|---|---|---|
| kvco | 15 | 973 | 73 |
| duty | 60 | 901 | 21 |
| model | 5 | 562 | 148 |
| startup | 15 | 261 | 22 |
| bandstep | 1 | 190 | 190 |
| settling | 1 | 179 | 179 |
| pushing | 5 | 134 | 29 |
| osc | 5 | 122 | 26 |
| coverage | 5 | 120 | 27 |
| stress | 5 | 105 | 23 |
| startup_iref | 1 | 31 | 31 |
| current | 1 | 25 | 25 |
| rows, all | 119 | 3,602 | |
| model (fault bank_bit2_five_units) | 5 | 539 | 147 |
| current (fault bias_base_array) | 1 | 25 | 25 |

The rows of signoff/rhotank.toml took 3,602 s, against about 7,000 s in
run 12. The band-step record, new in run 13, took 190 s of it, and the rows
that run 12 held took 3,412 s. The other configurations
took 75 s (vco_core), 16 s (vco_bias), 185 s (vco_buffer) and 315 s
(vco_prescaler). The rest of the 4,877 CPU-s went to the build, the tests
and the layout rules. The whole of CI is held within 10,500 CPU-s, so that a
two-core machine still finishes it within its 120 minutes.

The CPU came down by cheaper records, never by fewer rows, corners or
samples. The steady-state and start-up benches now integrate with the
trapezoidal rule at 5 to 10 ps steps in place of gear at 2 or 4 ps. The
kvco points at bias codes 0 and 7 moved into records of their own (two
own rows at bias codes 0 and 7 beside the locked rows at code 4), so that no
single run sets the wall time. Each change was compared with the steps it
replaced at one corner, the corner where the row binds, and moved its figure
by less than a tenth of the row's margin:

| Bench | Steps | Corner | Figure | Before | After | Move | A tenth of the margin |
|---|---|---|---|---|---|---|---|
| osc | gear 2 ps to trapezoidal 5 ps | tt | freq_ghz | 2.4251 | 2.4247 | -0.4 MHz | 2.5 MHz |
| coverage | gear 2 ps to trapezoidal 5 ps | freq_high | freq_low_ghz | 2.2827 | 2.2824 | -0.3 MHz | 9.7 MHz |
| coverage | gear 2 ps to trapezoidal 5 ps | freq_low | freq_high_ghz | 2.6491 | 2.6486 | -0.5 MHz | 14.9 MHz |
| kvco | gear 2 ps to trapezoidal 5 ps | freq_low, bias 0 | kvco_min_mhz_v | 41.529 | 41.509 | -0.020 MHz/V | 0.15 MHz/V |
| duty | gear 2 ps to trapezoidal 8 ps | tt, 10 samples | duty_min_pct, duty_max_pct | 48.657, 49.999 | 48.650, 49.994 | -0.007, -0.005 points | 0.37, 0.50 points |
| duty | gear 2 ps to trapezoidal 8 ps | tt at 1.08 V, 10 samples | duty_min_pct, duty_max_pct | 48.169, 50.128 | 48.162, 50.122 | -0.007, -0.006 points | 0.32, 0.49 points |
| stress | gear 2 ps to trapezoidal 5 ps | fast_hot | vmax_v | 1.48559 | 1.48551 | -0.08 mV | 1.4 mV |
| pushing | gear 2 ps to trapezoidal 5 ps | freq_high | pushing_mhz_v | 49.4 | 49.34 | -0.06 MHz/V | stretch row |
| model | gear 2 ps to trapezoidal 5 ps in its four transients | fast_hot | freq_error_pct, pn_1mhz_dbc_hz, overlap_mhz | 0.7693, -112.793, 15.243 | 0.7870, -112.823, 15.260 | +0.018 points, -0.03 dB, +0.017 MHz | 0.073 points, 1.28 dB, 1.02 MHz |
| startup | gear 4 ps to trapezoidal 10 ps | freq_low | startup_ns | 28.561 | 28.576 | +0.015 ns | 2.1 ns |
| startup | gear 4 ps to trapezoidal 10 ps | freq_low, 10 samples | startup_ns | 33.763 | 33.308 | -0.46 ns | 1.6 ns |
| startup_iref | gear 4 ps to trapezoidal 10 ps | freq_low | startup_iref45_ns, startup_iref40_ns | 33.30, 43.73 | 32.85, 43.75 | -0.45, +0.02 ns | 1.7, 0.63 ns |
| settling | gear 4 ps to trapezoidal 10 ps | freq_low | freq_settle_ns | 197.53 | 200.00 | +2.5 ns | 30 ns |

"Before" is run 12, or the same bench run with `signoff sim` at that corner
on the commit of run 12's design. "After" is run 13, except for the duty
cycle at tt and 1.08 V, which run 13 does not simulate and which `signoff
sim` gave on the deck of run 13. The two start-up moves of about
0.46 ns are one tank cycle, the step of the swing test. The current bench
stays at gear steps of 2 ps, and the band-step record was written at
trapezoidal steps of 10 ps from the start. The windows were not shortened:
a kvco record whose window began at 8 ns instead of 12 ns was refused as
still drifting at slow_cold and bias code 0 (0.0101% between the halves of
its period against 0.01%), and the model's centre transients read 85 ppm of
the 100 ppm allowed at slow_cold with the same cut, so both stay at 12 ns.

### Runs named in the documents

| Run | What was run | CPU-s of .ci/run |
|---|---|---|
| 1, 2 | the working tree and a clean-clone CI run of the design before its MN coupling was trimmed; their stress and start-up figures are kept in Design failures | |
| 3 | `.ci/run` on a clean clone of commit 90afbd9, schematic only | 14,965 |
| 4 | `.ci/run` on a clean clone of commit 2693577, the drawn core, with four other cores busy | 6,509 |
| 5 | `.ci/run` on a clean clone of commit 10b9921, same figures as run 4, with four other cores busy | 7,522 |
| 6 | `.ci/run` on a clean clone of commit 691e78d, the design of run 4 | 7,654 |
| 7 | `.ci/run` on a clean clone of commit db5b421, the redrawn bias and the model | 5,248 |
| 8 | `.ci/run` on a clean clone of commit bfc2854, which adds run 7's records and the datasheet; every figure as in run 7, 44 min 45 s | 5,057 |
| 9 | `.ci/run` on a clean clone of commit 45d028c, after a clean-up of the scripts; every figure as in run 7, 46 min 59 s | 5,285 |
| 10 | `.ci/run` on a clean clone of commit f3b2480, the start-up boost, the centred buffer and the crossing rows, 49 min 42 s | 5,527 |
| 11 | `.ci/run` on a clean clone of commit 36c0af0, the filtered vvar and the block configurations, signoff on eight cores, 20 min 21 s | 7,179 |
| 12 | `.ci/run` on a clean clone of commit 552b7ab, the bias and the buffers drawn and extracted, 22 min 49 s | 8,113 |
| 13 | `.ci/run` on a clean clone of commit afae496, the trapezoidal steps, the band-step row and the drawn prescaler, 14 min 24 s | 4,877 |

## Model

rhotank/model.py is the model bench of signoff/rhotank.toml. At each corner it
simulates the macro through the corner's header and netlist, with the three
blocks extracted, and computes its figures from those simulations alone:

- An operating point and an AC run of the tank pins at each of the 16 band
  codes and five tune voltages give the admittance of everything but the
  inductor. The frequency is the root of the summed susceptance with the
  inductor's series resistance. Two large-signal corrections are added: the
  varactor capacitance averaged over the gate swing (its describing function,
  from a C-V sweep of the varactor and the amplitude of the transistor
  transient), and the coupling lead, whose quadrature current shrinks with
  the pair's net conductance once the amplitude has settled.
- From those curves come the least overlap of adjacent codes, KVCO at the
  centre code, the drift over temperature, the shift from the schematics to
  the drawn blocks, and the split of each coverage end's margin among
  process, supply, temperature and extraction.
- Four transistor transients at band 8, bias code 4 and 0.6 V follow. The
  first gives the frequency that freq_error_pct compares. Two inject 25 uA of
  common-mode current into the tank either way, and their frequency change
  over their common-mode change is the common-mode sensitivity. The fourth
  runs 50 mV away in supply.
- Pushing is split by cause (`pushing_*_mhz_v`, with sign): vvar's change
  with vdd times the tuning slope, the tank common mode through the junction
  capacitances at fixed amplitude, the varactor's describing function at the
  fourth transient's amplitude, and the residual that the transistors show
  beyond these.
- The phase noise at 1 MHz is an estimate: white noise at the carrier, from
  .noise per device, enters through the tank's impulse sensitivity, and
  low-frequency noise on the varactor drive and the tank common mode enters
  as frequency noise through KVCO/2 and the injected common-mode
  sensitivity. The budget is printed per path (`pn_path_*_dbc_hz`: tune
  line, gate resistors, vvar generator and filter, pair and mirror through
  the common mode, white noise). The spectrum from 10 kHz to 10 MHz, with
  the share of each group of devices, is written to model_phase_noise.txt in
  the run folder, and a Leeson figure from the amplitude, the tank
  conductance and the noise factor is printed beside it.

tests/test_model.py holds the model's own tests on cases of known answer.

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

With en at 0 the reference current flows into the level diode of the vvar
hold, so the iref pin stays near its running level, and through a copy of
the generator's replica and sink. The hold keeps vvar and its filter within
about 12 mV of their running level and draws nothing from vdd. A starved PMOS feeds a small diode that holds vbn
just below threshold, so MP and MN carry about 5 uA together and the tank
rests near 0.87 V instead of its running 0.62 V. This keeps the charge that CN
must lose at enable small. Each buffer's first inverter is cut by a footer and
its output is pulled to vdd, so R1 carries nothing and both outputs sit low.
The bank dividers are switched off by a NOR with enb. Design failures keeps
the designs that were tried.

## Start-up

After enable the core starts at the code 7 current whatever the bias code.
For about 20 ns (0.69 RC of a 60 kohm rppd and a 0.5 pF MIM on enb) one
switch cuts the switched groups of the reference diode and of its vvar copy,
so vbn sits at the code 7 level and vvar does not move. The bias then
returns to the programmed code, and the swing settles to that code's level,
3 to 7% lower (Design failures). While disabled the timer recharges through the same resistor,
to 96% after 100 ns off (one RC is 30 ns).

vvar reaches the varactor gates through a 2 Mohm and 2 pF low-pass filter
(a 4 us pole), which keeps the vvar generator's noise out of the frequency.
At enable the tank common mode falls about 0.3 V, and the varactor coupling
capacitors carry that step onto the gates. A switch across the filter
resistor therefore stays closed while disabled and until a second timer
(460 kohm and 2 pF on enb) has run down, 370 to 560 ns after enable, so the
generator, not the filter, takes that charge. The frequency_settling row
holds the frequency within 1 MHz of its final value 500 ns after enable at
freq_low.

## Layout

The three blocks are drawn by layout/vco_core.tcl, layout/vco_bias.tcl and
layout/vco_buffer.tcl from the kit's Magic device procedures, with the
drawing primitives that they share in layout/draw.tcl. The core measures
98.4 by 149.7 um, the bias 103.4 by 89.9 um and each buffer 29.5 by 10.3 um.
The bank units form a common-centroid 4 by 4 array on each side of the core
with a ring of dummies, and the varactors, the coupling capacitors and the
ind_p and ind_n spines on TopMetal2 are mirrored about its vertical axis. In
the bias, the units of the reference diode and of the vvar copy form one
interdigitated row with dummies at its ends, and the filter and timers lie
in a band of their own above the arrays. The buffer is one cell, to be
placed twice with the n side mirrored. The datasheet gives the matching, the areas and the
placement that the routes between the blocks are estimated from.

![vco_core layout](doc/vco_core_layout.png)

![vco_bias layout](doc/vco_bias_layout.png)

![vco_buffer layout](doc/vco_buffer_layout.png)

The band-select prescaler is drawn by layout/vco_prescaler.tcl as one row of
cells, 123.2 by 15.9 um.

![vco_prescaler layout](doc/vco_prescaler_layout.png)

Magic's extraction is capacitance only. layout/reduce.py merges the fingers
and series resistor segments of each block into the schematic's devices, and
every sign-off configuration simulates those netlists, which signoff compares
with the schematics. The route resistance that the extraction leaves out is
estimated for the core in Design failures.

## Band-select prescaler

vco_prescaler is the first part of a band search. Four TSPC toggle stages,
the low bits of a frequency count, count the synthesizer's divide-by-two
(pin div2_clk) while a gate from the reference-clock logic is open, and their
carry clocks the standard-cell high bits. The gate is synchronised into the
count clock's domain, the stages keep their count through a 200 ns hold with
div2_clk still running, and the block draws only leakage while enable is 0.
The datasheet (Band-select prescaler) gives its pins and figures, and
signoff/vco_prescaler.toml signs it off alone on its extracted layout. The
search logic that reads the count is not built yet.

## Set-up and use

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45,
xschem, Magic, Netgen, KLayout, GNU make, Python 3 with pip, and `signoff`, the
project's sign-off tool. Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off; any
other ending means something is open or failed.

Two commands do all set-up on a fresh machine:

```
make sim     # installs the Python packages, netlists the leaves, draws and extracts the four blocks, runs the VCO at typical
make test    # installs the Python packages and runs the measurement, model, layout-rule and reduction tests
```

`make sim` prints the centre frequency and output swing (osc bench) and the
supply and disabled currents (current bench). `make check` runs the sign-off
of the macro, `make layout` draws the four blocks (build/gds/) and makes
their reduced extracted netlists, `make plot` redraws the four layout
pictures in doc/, `make plots RUN="run N"` redraws the datasheet curves from
the last sign-off run, and `make crossings` runs the crossing cases of the
Crossings record, which CI does not run, with
`signoff run -j $(nproc) crossings/rhotank_crossings.toml` (`WORKERS=2` runs
two simulations at a time). The prescaler's crossings run with
`signoff run -j $(nproc) crossings/vco_prescaler_crossings.toml`. `.ci/run`
does what CI does: it builds everything, runs the tests, measures the two
layout rules of layout/rules.py on the four GDS (`make rules`), and runs
`signoff run -j $(nproc)` on every configuration in signoff/ (rhotank,
vco_core, vco_bias, vco_buffer and vco_prescaler). Open items are listed in
`signoff/pending`, which CI prints. `python3 doc/bench_time.py
build/signoff/rhotank` prints the seconds that each bench of a run took.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaves: vco_pair, vco_tank, vco_bias, vco_buffer, vco_prescaler |
| spice/ | vco_core (the drawn cell), the inductor model, the rhotank macro |
| layout/ | the Magic scripts of the four blocks and their shared primitives, the resistor-marker fix, the netlist reduction, the layout-rule script and the layout picture script |
| bench/ | testbenches of the macro, of the core, and of the bias, buffer and prescaler alone (bias.sp, buffer.sp, prescaler.sp); bench/loads holds the TSPC divider |
| crossings/ | the crossing configurations of the macro and the prescaler and their decks, outside CI |
| rhotank/ | measurement code used by the benches and the block benches, and the model |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | measurement, model, layout-rule and reduction tests, and planted faults (patches applied to a copy) |
| doc/ | datasheet with its curves and their script, design review table, design failures, crossings record, the layout pictures and the bench time script |
