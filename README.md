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

Every figure below comes from the schematic (xschem leaves with estimated wire
loads, simulated in ngspice 45 with the kit's models). Nothing here comes from
an extracted layout or from the model, neither of which is built yet.

All figures come from run 3, a CI run (`.ci/run`) on a clean clone of commit
90afbd9, made with nothing else running on the machine. It ended
`SIGNOFF OPEN` with every failed item on the pending list, and the planted
bias fault was caught on supply_current (1.328 mA at tt). On 8 cores the whole
of `.ci/run` took 33 min 27 s of wall time and 14,965 s of CPU (user and
system); of that, the spec checks of `signoff run` took 1,921 s of wall time
and the fault run 76 s. These are the five corners, the ten mismatch samples
of the duty rows and the planted fault. On the 2 cores that this kind of
machine is stated to have, the same CPU time would take about two hours.
Runs 1 (the working tree) and 2 (a clean-clone CI run) were made on the design
before its MN coupling was trimmed; their device stress and start-up figures
are kept in Design failures.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| centre_frequency (band 8, bias 4, 0.6 V) | 2.40 to 2.4835 GHz, typical | 2.435 GHz | tt | met |
| output_swing at the divider clock, centre and lowest codes | at least 90% of vdd | 104.9% (overshoot past the rails counts) | fast_hot, band 0, bias 0 | met |
| coverage_low (band 0, 1.0 V) | at most 2.38 GHz | 2.264 GHz | freq_high | met |
| coverage_high (band 15, 0.2 V) | at least 2.50 GHz | 2.664 GHz | freq_low | met |
| kvco_min, bias codes 0, 4 and 7 | at least 40 MHz/V | 46.8 MHz/V | slow_cold, bias 7 | met |
| kvco_max, bias codes 0, 4 and 7 | at most 160 MHz/V | 114.9 MHz/V | slow_cold, bias 0 | met |
| startup (band 0, bias 0) | at most 50 ns | 58.2 ns (26.1 to 42.1 ns at the other corners) | freq_low | missed, pending |
| supply_current (band 8, bias 4) | at most 1.25 mA, typical | 1.231 mA | tt | met |
| duty_min and duty_max, 10 mismatch samples, centre and lowest codes | 45 to 55% | 48.98 to 53.02% | freq_low (min), slow_cold (max) | met |
| pushing (stretch) | at most 15 MHz/V | 34.6 to 63.3 MHz/V | freq_high | missed, stretch |
| device_stress (own row, band 15, bias 7) | at most 1.5 V | 1.490 V | fast_hot | met |
| band_overlap, phase_noise, model_agreement | | not measured | | model not built |

Other figures of run 3: the C-V centre vc lies at 0.613 to 0.642 V (kvco
bench), the tuning range at band 8 is 62.4 to 68.9 MHz over 0.2 to 1.0 V, the
current with en at 0 is 184 uA at typical (buffers and the reference, current
bench), and the iref pin sits at 0.51 to 0.70 V while en is 0 (startup bench).

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for core, buffers and bias |
| vtune | analog in | 0.2 to 1.0 V | varactor sources, drains and wells; frequency falls as vtune rises |
| iref | analog in | 50 uA into the pin | reference current |
| band0..band3 | digital in | CMOS | band code, frequency rises with the code |
| bias0..bias2 | digital in | CMOS | core current code, current rises with the code |
| en | digital in | CMOS | 1 runs the VCO, 0 stops the core current |
| out_p, out_n | digital out | rail to rail | differential clock into a TSPC divide-by-two each |
| ind_p, ind_n | analog | | tank nodes, where the inductor connects |

The buffers are not gated by en and draw their class-A current while the core
is off (see idle current above).

## Set-up and use

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45,
xschem, GNU make, Python 3 with pip, and `signoff`, the project's sign-off
tool. Only the last line of `signoff run`, `SIGNOFF PASS`, is a sign-off; any
other ending means something is open or failed.

Two commands do all set-up on a fresh machine:

```
make sim     # installs the Python packages, netlists the leaves, runs the VCO at typical
make test    # installs the Python packages and runs the measurement tests
```

`make sim` prints the centre frequency and output swing (osc bench) and the
supply current (current bench). `make check` runs the whole sign-off, and
`.ci/run` does what CI does. Open items are listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaves: vco_pair, vco_tank, vco_bias, vco_buffer |
| spice/ | vco_core (the cell to be drawn), the inductor model, the rhotank macro |
| bench/ | testbenches of the macro; bench/blocks holds block benches, bench/loads the TSPC divider |
| rhotank/ | measurement code used by the benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests and planted faults |
| doc/ | design review table and design failures |
