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

All figures below come from run 12, `.ci/run` on a clean clone of commit
552b7ab, started with `env HOME= CI=true /usr/bin/time -v bash .ci/run`.
It exited 0 in 22 min 49 s of wall time on an eight-core machine with nothing
else running, with 222 tests passed, 0 violations from layout/rules.py on the
three drawn blocks, and `SIGNOFF PASS` for every configuration in signoff/:
rhotank (21 of 21 rows, both faults caught), vco_core, vco_bias and
vco_buffer (their one row each, and each block's planted layout fault caught
by LVS).

Every transistor row is simulated with the core, the bias and the buffers
extracted from their layouts (capacitance only, fingers merged by
layout/reduce.py), with the routes between the blocks estimated from their
placement. The model's rows come from rhotank/model.py, which simulates the
same netlists at each corner; the phase noise is an estimate. The datasheet
gives the same rows with their sources, the model's budgets and the curves.

| Row | Limit | Worst | Corner | Margin | Status |
|---|---|---|---|---|---|
| centre_frequency (band 8, bias 4, 0.6 V) | 2.40 to 2.4835 GHz, typical | 2.4251 GHz | tt | 25.1 MHz to the lower end | met |
| output_swing, reach between the rails, centre and lowest codes | at least 90% of vdd | 100% | every corner | 10 points | met |
| coverage_low (band 0, 1.0 V) | at most 2.38 GHz | 2.2827 GHz | freq_high | 97 MHz | met |
| coverage_high (band 15, 0.2 V) | at least 2.50 GHz | 2.6491 GHz | freq_low | 149 MHz | met |
| band_overlap (model) | at least 5 MHz | 14.99 MHz, codes 7 and 8 | freq_low | 10.0 MHz | met |
| kvco_min, bias codes 0, 4 and 7 | at least 40 MHz/V | 41.5 MHz/V | freq_low | 3.8% | met |
| kvco_max, bias codes 0, 4 and 7 | at most 160 MHz/V | 109.7 MHz/V | slow_cold | 31% | met |
| startup (band 0, bias 0, from the disabled state) | at most 50 ns | 28.56 ns (17.1 to 23.8 ns at the other corners) | freq_low | 43% (the 45 ns aim is met) | met |
| supply_current (band 8, bias 4, with iref) | at most 1.25 mA, typical | 1.2309 mA | tt | 1.5% | met |
| disabled_current (own row, en at 0, band 15, without iref) | at most 10 uA, typical | 5.35 uA | tt | 47% | met |
| frequency_settling (own row, band 0, bias 0, within 1 MHz after enable) | at most 500 ns, at freq_low | 197.5 ns | freq_low | 60% | met |
| duty_min and duty_max, 10 mismatch samples, centre and lowest codes | 45 to 55% | 48.37 to 51.46% | freq_low, slow_cold | 3.4 points | met |
| phase_noise (model estimate) | at most -100 dBc/Hz | -112.8 dBc/Hz | fast_hot | 12.8 dB | met |
| model_agreement (model against transistors, centre codes) | at most 1.5% | 0.77% | fast_hot | 0.73 points | met |
| device_stress (own row, band 15, bias 7) | at most 1.5 V | 1.486 V | fast_hot | 1.0% | met |
| duty_min_low_supply_bcs and duty_max_low_supply_bcs (own rows, ss, 1.08 V, -40 C, bcs passives, 10 samples) | 45 to 55% | 48.12 to 51.65% | freq_high at 1.08 V | 3.1 points | met |
| startup_mismatch (own row, 10 samples) | at most 50 ns | 33.76 ns (27.62 to 33.76) | freq_low | 32% | met |
| startup_iref_45 and startup_iref_40 (own rows, iref 10% and 20% low) | at most 50 ns | 33.30 and 43.73 ns | freq_low | 12.5% | met |
| phase_noise_stretch (model estimate) | at most -108 dBc/Hz | -112.8 dBc/Hz | fast_hot | 4.8 dB | met, stretch |
| pushing (stretch) | at most 15 MHz/V | 17.1 to 49.4 MHz/V | freq_high | | missed, stretch |
| core_coverage_high (signoff/vco_core.toml, band 15, 0.2 V) | at least 2.50 GHz | 2.6491 GHz | freq_low | 149 MHz | met |
| bias_startup (signoff/vco_bias.toml, vbn within 1% after enable, bias code 0) | at most 50 ns | 39.29 ns | slow_cold | 21% | met |
| buffer_duty_error (signoff/vco_buffer.toml, one buffer into one divider, 10 samples) | at most 5 points | 2.44 points | slow_cold | 2.6 points | met |

Eight rows moved by more than a tenth of their margin when the bias and the
buffers were drawn; Design failures (Rows on the drawn bias and buffers)
gives each shift and its cause. Other figures of run 12: the C-V centre vc
lies at 0.583 to 0.629 V (kvco bench), the tuning range at band 8 is 58.7 to
65.3 MHz over 0.2 to 1.0 V, the model's frequency is 0.03 to 0.77% above the
transistors', and each drawn block passes the kit's KLayout DRC with zero
errors and matches its schematic in LVS. The planted faults were caught:
bias_base_array (the reference diode's base drawn with four units) on
supply_current, bank_bit2_five_units (bit 2 of the bank drawn with five
units) on band_overlap, and by LVS bank_unit_via (a via left out under one
bank unit), unit_gate_open (a unit of the bias row with its gate left open)
and feedback_resistor_open (a joint of the buffer's R1 left out). The
model's phase-noise budget per path and its split of pushing by cause are in
the datasheet.

The crossing runs (Crossings record), outside CI and judged by signoff on
their own configuration, meet all 19 of their rows on the commit of run 12,
the frequency settling at the five locked corners among them (102.9 to
197.5 ns).

### Time of CI

Run 12 took 22 min 49 s of wall time and 8,113 CPU-s (8,037.9 user and 75.2
system) with signoff on all eight cores. signoff/rhotank.toml alone took
about 21 min of it: 17 min for its rows and 4 min for its two faults. Its
longest single simulations are the five kvco records, about 370 s each, and
the 605 ns frequency settling record at freq_low. CPU time is recorded here
and not gated. It grew from run 11's 7,179 CPU-s because the extracted bias
and buffers add about 180 nets and 1,300 parasitic capacitors to every
simulation of the macro.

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

Magic's extraction is capacitance only. layout/reduce.py merges the fingers
and series resistor segments of each block into the schematic's devices, and
every sign-off configuration simulates those netlists, which signoff compares
with the schematics. The route resistance that the extraction leaves out is
estimated for the core in Design failures.

## Set-up and use

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45,
xschem, Magic, Netgen, KLayout, GNU make, Python 3 with pip, and `signoff`, the
project's sign-off tool. Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off; any
other ending means something is open or failed.

Two commands do all set-up on a fresh machine:

```
make sim     # installs the Python packages, netlists the leaves, draws and extracts the three blocks, runs the VCO at typical
make test    # installs the Python packages and runs the measurement, model, layout-rule and reduction tests
```

`make sim` prints the centre frequency and output swing (osc bench) and the
supply and disabled currents (current bench). `make check` runs the sign-off
of the macro, `make layout` draws the three blocks (build/gds/) and makes
their reduced extracted netlists, `make plot` redraws the three layout
pictures in doc/, `make plots RUN="run N"` redraws the datasheet curves from
the last sign-off run (it installs matplotlib), and `make crossings` runs the
crossing cases of the Crossings record, which CI does not run, with
`signoff run -j $(nproc) crossings/rhotank_crossings.toml` (`WORKERS=2` runs
two simulations at a time). `.ci/run` does what CI does: it builds
everything, runs the tests, measures the two layout rules of layout/rules.py
on the three GDS (`make rules`), and runs `signoff run -j $(nproc)` on every
configuration in signoff/ (rhotank, vco_core, vco_bias and vco_buffer). Open
items are listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaves: vco_pair, vco_tank, vco_bias, vco_buffer |
| spice/ | vco_core (the drawn cell), the inductor model, the rhotank macro |
| layout/ | the Magic scripts of the three blocks and their shared primitives, the resistor-marker fix, the netlist reduction, the layout-rule script and the layout picture script |
| bench/ | testbenches of the macro, of the core and of the bias and buffer alone (bias.sp, buffer.sp); bench/blocks holds the design testbenches of the blocks, bench/loads the TSPC divider |
| crossings/ | the crossing configuration and its decks, outside CI |
| rhotank/ | measurement code used by the benches and the block benches, and the model |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | measurement, model, layout-rule and reduction tests, and planted faults (patches applied to a copy) |
| doc/ | datasheet with its curves and their script, design review table, design failures, crossings record and the layout picture |
