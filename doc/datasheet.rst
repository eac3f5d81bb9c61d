rhotank datasheet
=================

rhotank is a 2.45 GHz LC voltage-controlled oscillator for the frequency
synthesizer of a low-power ISM-band radio on IHP SG13G2. It covers 2.40 to
2.4835 GHz at every corner through a 4-bit band code and a tuning voltage, draws
about 1.2 mA from 1.2 V, and drives a rail-to-rail differential clock into a
TSPC divide-by-two on each side.

The core is a current-reuse pair: one PMOS (MP) and one NMOS (MN), stacked on
opposite sides of the tank and cross-coupled through MIM capacitors, carry the
same bias current, so the pair gives the negative resistance of a double
cross-coupled pair at half its current. The tank holds an AC-coupled PMOS
varactor pair and a binary bank of switched MIM units. A 3-bit mirror sets the
core current from your reference current, and an AC-coupled inverter pair on
each side squares the tank voltage. You supply the 8 nH tank inductor.

Block diagram
-------------

::

                vdd                                  vtune (through your loop filter)
                 |                                     |
          +------+------+  ind_p  +-----------+  ind_n |   +----------------+
          |  MP / MN    |---+-----| inductor  |----+---+---| varactor pair  |<- band0..band3
          |  pair       |   |     | 8 nH, Q10 |    |       | 4-bit MIM bank |
          +------+------+   |     +-----------+    |       +----------------+
                 | vbn      |      (yours)         |        vco_core
          +------+------+   |  +------------+      |  +------------+
    iref->|  vco_bias   |   +->| vco_buffer |      +->| vco_buffer |
    bias*>|  3-bit      |      +-----+------+         +-----+------+
    en -->|  mirror     |            |                      |
          +------+------+          out_p                  out_n
                 | vvar (varactor gate bias)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 50

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - One supply for the core, the buffers and the bias
   * - vtune
     - analog in
     - 0.2 to 1.0 V
     - Varactor sources, drains and wells. The frequency falls as vtune rises.
   * - iref
     - analog in
     - 50 uA into the pin
     - Reference current. While en is 0 it runs the vvar hold, so the pin
       stays near its running voltage.
   * - band0..band3
     - digital in
     - CMOS
     - Band code. The frequency rises with the code.
   * - bias0..bias2
     - digital in
     - CMOS
     - Core current code. The current rises with the code; code 4 is nominal.
   * - en
     - digital in
     - CMOS
     - 1 runs the VCO. 0 holds both outputs low and leaves about 5 uA in the
       macro.
   * - out_p, out_n
     - digital out
     - rail to rail
     - Differential clock, one TSPC divide-by-two load each
   * - ind_p, ind_n
     - analog
     - 
     - Tank nodes on TopMetal2, where you connect the inductor

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Notes
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.2 V nominal
   * - Temperature
     - -40 to 85 C
     - 
   * - Tuning voltage
     - 0.2 to 1.0 V
     - through a loop filter (the benches use 10 kohm with 10 pF at the pin)
   * - Reference current
     - 50 uA
     - from a source with 1 Mohm and 1 pF at the pin
   * - Tank inductor
     - 8 nH, 12.3 ohm in series
     - Q of 10 at 2.45 GHz, placed outside the core
   * - Output load
     - one TSPC divide-by-two per output
     - on its own supply in the benches

Using the VCO
-------------

Select the band first. With vtune held at its middle, step the band code
until the frequency brackets your channel, then let the loop set vtune.
Adjacent codes overlap by at least the band_overlap row of the results, so
every frequency between the lowest and the highest code is reachable at some
code with vtune inside 0.2 to 1.0 V. After each band change, wait for the
band_step_settling row of the results before you measure the frequency: the
switched units' nodes recharge through their holds, so the frequency takes
longer to settle than the tank alone. The prescaler below counts the
frequency for a band search. Note that the gain KVCO is negative:
the frequency falls as vtune rises, so your phase detector or charge pump must
have the matching sign.

The bias code sets the core current. Code 4 is the design point of every
figure below except start-up, which is given at code 0, the slowest. A higher
code raises the current and the swing. For about 20 ns after enable the core
runs at the code 7 current whatever the code, so start-up depends little on
the code you choose; the swing then settles 3 to 7% lower (Design failures), at its own code's
level.

While en is 0 the buffers are cut and both outputs sit at vss, the bank
dividers are switched off, the core carries a trickle of about 5 uA that
keeps its operating point close to the running one, and the reference current
holds vvar near its running level. After en rises, the differential swing
settles within the startup row of the results, and the frequency settles to
within 1 MHz of its final value within the frequency_settling row. The vvar
filter is bypassed for its first 370 to 560 ns, and the phase noise below
holds from then on. Allow for both before you lock.

Results
-------

Every row below is judged at the five corners of the sign-off (tt;
slow_cold: ss, 1.08 V, -40 C, wcs passives; fast_hot: ff, 1.32 V, 85 C, bcs;
freq_high: ss, 1.32 V, -40 C, bcs; freq_low: ff, 1.08 V, 85 C, wcs) unless it
names its corners, and all but the pushing stretch row are met, with the
core, the bias and the buffers extracted from their layouts (capacitance
only). The source column says where each figure comes from: the transistors
with the three extracted blocks ("extracted layout"), or the model, which is
built from simulations of the same netlists. All figures come from run 13 of
the README.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 12 14 20

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - centre_frequency (band 8, bias code 4, 0.6 V)
     - 2.40 to 2.4835 GHz, at tt
     - 2.4247 GHz
     - tt
     - 24.7 MHz to the lower end
     - extracted layout
   * - output_swing (reach between the rails, centre and lowest codes)
     - at least 90% of vdd
     - 100%
     - every corner
     - 10 points
     - extracted layout
   * - coverage_low (band 0 at 1.0 V)
     - at most 2.38 GHz
     - 2.2824 GHz
     - freq_high
     - 98 MHz
     - extracted layout
   * - coverage_high (band 15 at 0.2 V)
     - at least 2.50 GHz
     - 2.6486 GHz
     - freq_low
     - 149 MHz
     - extracted layout
   * - band_overlap (adjacent codes, 0.2 to 1.0 V)
     - at least 5 MHz
     - 15.00 MHz (codes 7 and 8)
     - freq_low
     - 10.0 MHz
     - model
   * - kvco_min and kvco_max (band 8, bias code 4, 0.2 V steps)
     - 40 to 160 MHz/V
     - 43.0 and 109.0 MHz/V
     - freq_low, slow_cold
     - 7.5% and 32%
     - extracted layout
   * - kvco_min_bias_ends and kvco_max_bias_ends (own rows, as kvco_min and kvco_max at bias codes 0 and 7)
     - 40 to 160 MHz/V
     - 41.5 and 109.6 MHz/V (both at bias code 0)
     - freq_low, slow_cold
     - 3.8% and 31%
     - extracted layout
   * - startup (band 0, bias code 0, from the disabled state)
     - at most 50 ns
     - 28.58 ns
     - freq_low
     - 43%
     - extracted layout
   * - supply_current (band 8, bias code 4, with iref)
     - at most 1.25 mA, at tt
     - 1.2309 mA
     - tt
     - 1.5%
     - extracted layout
   * - duty_min and duty_max (10 mismatch samples, centre and lowest codes)
     - 45 to 55%
     - 48.37 and 51.44%
     - freq_low, slow_cold
     - 3.4 points
     - extracted layout
   * - phase_noise (1 MHz offset, centre codes, 0.6 V)
     - at most -100 dBc/Hz
     - -112.8 dBc/Hz (estimate)
     - fast_hot
     - 12.8 dB
     - model
   * - model_agreement (model against transistor frequency, centre codes)
     - at most 1.5%
     - 0.79%
     - fast_hot
     - 0.71 points
     - model and extracted layout
   * - pushing (stretch)
     - at most 15 MHz/V
     - 49.3 MHz/V
     - freq_high
     - missed
     - extracted layout
   * - phase_noise_stretch
     - at most -108 dBc/Hz
     - -112.8 dBc/Hz (estimate)
     - fast_hot
     - 4.8 dB
     - model
   * - device_stress (own row, band 15, bias code 7)
     - at most 1.5 V
     - 1.486 V
     - fast_hot
     - 1.0%
     - extracted layout
   * - disabled_current (own row, en at 0, band 15, without iref)
     - at most 10 uA, at tt
     - 5.35 uA
     - tt
     - 47%
     - extracted layout
   * - frequency_settling (own row, band 0, bias code 0, within 1 MHz after enable)
     - at most 500 ns, at freq_low
     - 200.0 ns
     - freq_low
     - 60%
     - extracted layout
   * - band_step_settling (band 7 to 8 and back while running, bias code 0, within 1 MHz)
     - at most 250 ns, at freq_low
     - 75.5 ns (the step from 7 to 8)
     - freq_low
     - 70%
     - extracted layout
   * - core_coverage_high (the core's own sign-off, band 15 at 0.2 V)
     - at least 2.50 GHz
     - 2.6491 GHz
     - freq_low
     - 149 MHz
     - extracted layout
   * - bias_startup (the bias's own sign-off, vbn within 1% after enable, bias code 0)
     - at most 50 ns
     - 39.29 ns
     - slow_cold
     - 21%
     - extracted layout
   * - buffer_duty_error (the buffer's own sign-off, one buffer into one divider, 10 mismatch samples, with sf and fs)
     - at most 5 points
     - 2.44 points
     - slow_cold
     - 2.6 points
     - extracted layout
   * - prescaler_count (the prescaler's own sign-off, 1.6 GHz count read after a 200 ns hold)
     - exactly 0 counts
     - 0 counts
     - tt, slow_cold, fast_hot
     - exact
     - extracted layout
   * - duty_min_low_supply_bcs and duty_max_low_supply_bcs (own rows, ss, 1.08 V, -40 C, bcs passives, 10 mismatch samples)
     - 45 to 55%
     - 48.12 and 51.63%
     - freq_high at 1.08 V
     - 3.1 points
     - extracted layout
   * - startup_mismatch (own row, 10 mismatch samples)
     - at most 50 ns
     - 33.31 ns
     - freq_low
     - 33%
     - extracted layout
   * - startup_iref_45 and startup_iref_40 (own rows, iref 10% and 20% low)
     - at most 50 ns
     - 32.85 and 43.75 ns
     - freq_low
     - 12.5%
     - extracted layout

Other figures of run 13: the tuning range at band 8 (kvco bench) is 58.7 to
65.3 MHz over 0.2 to 1.0 V, the centre of the C-V curve (vc) lies at 0.583 to
0.629 V, the model's temperature drift at band 8 is -46 to +50 ppm/C across
the corners, and the three drawn blocks read 4.4 to 4.9% lower in frequency
than their schematics. Eight rows moved by more than a tenth of their margin
when the bias and the buffers were drawn (Design failures, Rows on the drawn
bias and buffers).

Curves
------

The curves below are drawn by doc/plots.py from the figures and records of
run 13 and are marked as generated.

.. figure:: tuning_curves.png

   Tuning curves of the 16 band codes at freq_high, tt and freq_low (model).
   The grey band is 2.40 to 2.4835 GHz.

.. figure:: phase_noise.png

   Phase-noise estimate against offset at the worst corner, with the share of
   each group of devices (model estimate, not a measurement).

.. figure:: startup.png

   Differential tank voltage after enable at freq_low, band 0 and bias code
   0, the slowest start-up (extracted layout). en rises at 5 ns and the row
   allows until 55 ns.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate of
the model, never a simulated figure. The model takes the noise density of
every device from a .noise run of the macro at its operating point (band 8,
bias code 4, 0.6 V). Noise at the carrier enters as a current across the tank
through an impulse sensitivity whose mean square is 1/2, with the tank charge
swing C times the amplitude that the transistor transient reaches. Noise at
low offsets, flicker noise included, enters as frequency noise: on the
varactor drive through KVCO/2 per gate, and on the tank common mode through
the sensitivity that two transistor transients give when 25 uA of
common-mode current is injected into the tank either way (62 to 116 MHz/V
over the corners).

vvar reaches the varactor gates through a 2 Mohm and 2 pF low-pass filter, so
the noise of its generator, once the largest part, now falls at 40 dB per
decade above about 40 kHz. The budget per path, as the model prints it:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Path at 1 MHz (dBc/Hz, estimate)
     - Budget
     - fast_hot
     - Worst corner
     - At tt
   * - Tune line (the bench's 10 kohm loop-filter resistance)
     - about -120
     - -124.0
     - -123.2 (freq_low)
     - -124.3
   * - Varactor gate resistors
     - -124
     - -128.7
     - -127.0 (freq_low)
     - -128.6
   * - vvar generator and its filter
     - -122
     - -127.5
     - -127.5 (fast_hot)
     - -128.5
   * - Pair through the tank common mode
     - -117
     - -117.1
     - -116.4 (freq_high)
     - -117.1
   * - Bias mirror through vbn
     - -122
     - -120.2
     - -119.0 (freq_high)
     - -120.2
   * - White noise at the carrier
     - about -118
     - -118.2
     - -117.4 (freq_low)
     - -118.4
   * - Total
     - -112
     - -112.8
     - -112.8 (fast_hot)
     - -112.9

Every path meets its budget except the two through the tank common mode at
freq_high: the bias mirror stays 2 dB above its budget at fast_hot and 3 dB
at freq_high, and the pair 0.6 dB at freq_high. The mirror's noise is the
flicker noise of the small reference units, and the three ways tried to
lower it are in Design failures (Mirror path above its budget). Both paths
scale with the common-mode sensitivity, which the capacitance of the drawn
bias on vbn raised from 92 to 116 MHz/V at freq_high (Design failures, Rows
on the drawn bias and buffers). The largest single source is now the MP gate
resistor, whose thermal noise moves the tank common mode. The plot below
gives the spectrum with the share of each group of devices.

The estimate has known errors. In run 11 the model's KVCO at the centre code
was 5.5 to 10% below the transistors', which makes the varactor paths up to 0.9 dB
optimistic, and adding the paths as powers moves the total by up to 0.8 dB
either way. No transient-noise simulation checks the absolute level.

As an outside check, Leeson's formula without its flicker corner, fed with
the amplitude of the transistor transient (1.152 V differential at tt), the
tank conductance (1.19 mS, from the thermal noise of everything but the pair)
and the noise factor that .noise gives (4.27), gives -118.4 dBc/Hz at 1 MHz
at tt, against the model's -112.9 dBc/Hz. The gap of 5.5 dB is the
low-frequency noise above, which Leeson's white-noise form leaves out: with
the same inputs, the formula equals the model's white term exactly.

Supply pushing
--------------

The model splits the pushing of the centre point by cause, with its sign
(pushing_*_mhz_v of run 13, MHz/V):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Cause
     - tt
     - slow_cold
     - fast_hot
     - freq_high
     - freq_low
   * - Transistors, whole
     - -38.3
     - -17.0
     - -38.3
     - -49.3
     - -28.8
   * - vvar following vdd
     - +5.5
     - +5.6
     - +5.6
     - +4.2
     - +7.1
   * - Tank common mode through the junction capacitances
     - -1.1
     - +1.3
     - +1.4
     - -3.2
     - +0.5
   * - Swing through the varactor's describing function
     - +0.5
     - +1.6
     - -0.3
     - -0.8
     - +2.5
   * - Residual, the swing through the pair's own capacitances
     - -43.1
     - -25.6
     - -45.0
     - -49.6
     - -38.8

The tank is voltage-limited, so its differential amplitude grows 1.17 to
1.43 V for each volt of supply, and the frequency falls with it. Source degeneration
of MP brought the pushing at freq_high to 24.3 MHz/V (50 ohm) and
13.5 MHz/V (100 ohm) on the schematic core, at a cost in start-up margin at
freq_low (Design failures, Supply pushing split by cause), and is not part of
this design.

Frequency margin
----------------

The model splits the margin of each coverage end among process, supply,
temperature and extraction. Each share is the shift of the model frequency
when that condition moves from typical (tt, 1.2 V, 27 C) to the corner. The
extraction share is the shift from the schematics of the three blocks to
their extracted layouts at the corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - End, corner
     - Margin
     - At typical
     - Process
     - Supply
     - Temperature
     - Extraction
   * - low, freq_high
     - 89.9 MHz
     - 185.6
     - -100.2
     - 0.0
     - +4.5
     - +64.8
   * - low, fast_hot
     - 92.3 MHz
     - 188.3
     - -92.7
     - 0.0
     - -3.2
     - +64.4
   * - high, freq_low
     - 168.2 MHz
     - 250.9
     - -87.3
     - -1.2
     - +5.8
     - -171.5
   * - high, slow_cold
     - 177.3 MHz
     - 266.3
     - -83.7
     - -1.0
     - -4.3
     - -173.2

The low end is band 0 at 1.0 V against 2.38 GHz, and the high end band 15
at 0.2 V against 2.50 GHz, from the model, in MHz. The margin is the typical
margin plus the process, supply and temperature shares. The extraction share
is already inside the typical margin, which is taken on the drawn blocks:
their wiring lowers every frequency, which helps the low end and costs the
high end. The model's coverage ends agree with the transistors to
within 8 MHz at the low end and 20 MHz at the high end (2.2901 against
2.2824 GHz at freq_high, 2.6682 against 2.6486 GHz at freq_low).

Layout
------

The three blocks of the VCO and the prescaler are drawn by short Magic
scripts (layout/vco_core.tcl, layout/vco_bias.tcl, layout/vco_buffer.tcl and
layout/vco_prescaler.tcl) from the kit's device procedures. Each passes the
kit's KLayout DRC with zero errors and matches its schematic in LVS, and each
is extracted for capacitance only, with its fingers and resistor segments
merged by layout/reduce.py. Every row above runs on the three extracted
netlists of the VCO. The areas are those that the sign-off of run 13 prints
(CELL.area_um2):

.. list-table::
   :header-rows: 1
   :widths: 18 20 14 48

   * - Block
     - Size
     - Area
     - Contents
   * - vco_core
     - 98.4 by 149.7 um
     - 14,730 um2
     - pair, coupling capacitors and gate resistors, varactors with their
       coupling and bias resistors, fixed capacitor, bank with its
       switches, drivers and dividers
   * - vco_bias
     - 103.4 by 89.9 um
     - 9,323 um2
     - reference diode and its switched groups, enable and control logic,
       start-up boost, vvar generator with its hold, filter and bypass timer
   * - vco_buffer
     - 29.5 by 10.3 um
     - 304 um2
     - one side: C1, R1 in eight folded segments and the two inverters
   * - vco_prescaler
     - 123.2 by 15.9 um
     - 1,959 um2
     - input gate, gate synchroniser, four TSPC stages with keepers, clear
       logic (Band-select prescaler)

In the bias, the units of the reference diode (MD, MG4, MG2, MG1) and of the
vvar copy (MC8A to MC1) form one row of 24 identical 0.27/0.13 um devices at a
1.1 um pitch, with two dummies at each end and every group placed
symmetrically about the row's centre. The units share MN's length and gate
orientation but not its 3.6 um finger width. One MN finger is wider than the
whole code 4 diode (2.97 um), so units of MN's width would need a reference
current about 13 times larger. The width difference between the two cells is
carried by the models at every corner, and so by every row. The generator's
PMOS mirror (MPM, MPL, MPS) is one interdigitated row of 28 fingers, the sink
pair (MNK, MNS) one device of 8 fingers with MNK outside, and the replica MPR
and its hold copy MHR each sit in a well of their own. The filter and timer
resistors and capacitors lie in their own band above the arrays, the
capacitors over the resistors with their bottom plates on vss. CF and CBY are
each two 25.8 um MIMs in parallel, because the kit's MIM is at most 30 um a
side.

The buffer places C1, then R1, then the two inverters in three columns (M2
over M1, MPU over MF, M4 over M3), with in on TopMetal1 at one edge and out on
Metal2 at the other. The p and n sides use the same cell, the n side mirrored,
so their coupling capacitors and feedback resistors are alike.

.. figure:: vco_core_layout.png

   vco_core, from the GDS that layout/vco_core.tcl builds (layout/plot.py).

.. figure:: vco_bias_layout.png

   vco_bias, from the GDS that layout/vco_bias.tcl builds.
   The passive band is at the top, the unit row and the switches in the
   middle, the logic along the bottom.

.. figure:: vco_buffer_layout.png

   vco_buffer, one side, from the GDS that layout/vco_buffer.tcl builds.

The macro itself is not assembled yet. Its routes between the blocks are
estimated in spice/rhotank.spice from this placement: each buffer 10 um
beside a top corner of the core, mirrored about the core's axis; the bias
10 um right of the core and 10 um below the right buffer; the output pins on
the top edge above the buffers.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Net
     - Route
     - Load in the sign-off
   * - vbn
     - 54 um of Metal4 to the RN head
     - 3.3 fF
   * - vvar
     - 40 um of Metal4 to the varactor bias bar
     - 2.4 fF
   * - ind_p, ind_n to the buffers
     - 33 um of TopMetal2 from each spine
     - 2.3 fF each
   * - out_p, out_n
     - 10 um of Metal2 to the pins
     - 0.8 fF each

The outline is then 251 by 150 um, about 37,600 um2, of which the drawn
blocks take 24,700 um2 and the rest is routing channels and the supply, band
and bias pins along the bottom edge. Your 8 nH coil comes on top: a square
spiral of four turns, 10 um wide at 2 um spacing and 300 um across, gives
8.0 nH by the modified Wheeler formula (about 90,000 um2); whether it reaches
a Q of 10 is not checked.

Each femtofarad more on out_p or out_n adds about 2.9 uA to the supply
current (C V f at 2.45 GHz), against the supply_current row's margin of
19 uA at tt in run 13, so keep each divider against its output pin.

The inductor is a lumped model (8 nH with 12.3 ohm in series), because the
kit has no inductor model and the extraction has no inductance. The
estimated resistance of the tank routes and its effect on Q are given in the
design failures record.

Band-select prescaler
---------------------

vco_prescaler holds the low bits of the frequency count for a band search.
It counts the rising edges of the synthesizer's divide-by-two (div2_clk), not
out_p or out_n, so the outputs keep the divider loads that their rows hold.
Four TSPC toggle stages form a ripple counter, and the last stage's carry
clocks the standard-cell high bits of the count at a sixteenth of the count
clock. No standard cell sees div2_clk.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared with the VCO
   * - div2_clk
     - in
     - count clock, the synthesizer's divide-by-two, up to 1.45 GHz
   * - enable
     - in
     - 1 lets div2_clk in; 0 stops it at the input and holds the count clear
   * - gate
     - in
     - counting window from the reference-clock logic
   * - clear
     - in
     - 1 resets the count
   * - count0..count3
     - out
     - low bits of the count
   * - carry
     - out
     - clock of the high bits

The gate passes two flip-flops on div2_clk and a third on its complement, so
the gated clock opens and closes only while div2_clk is low and no runt
reaches the first stage. Every stage has a weak keeper on its output and on
its precharged node, so the count stays static whichever level the gated
clock stops at. You read the bits after the gate has closed and the ripple
has settled, and they hold for the 200 ns that the prescaler_count row waits
at fast_hot, with div2_clk still running. With enable at 0 a static NAND at
the input blocks div2_clk and the count is held clear, so the block draws
only leakage once the search is done or while your synthesizer runs in manual
mode. Note that disabling clears the count.

The prescaler is drawn by layout/vco_prescaler.tcl as one row of cells,
123.2 by 15.9 um (1,959 um2), and signed off alone on its extracted layout
(signoff/vco_prescaler.toml). Its figures, from run 13 of the README:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 18 20

   * - Corner
     - count_error
     - Edges counted
     - Shortest gated pulse
     - Current while counting
     - Current while disabled
   * - tt
     - 0
     - 23
     - 311 ps
     - 438 uA
     - 8.5 nA
   * - slow_cold
     - 0
     - 23
     - 321 ps
     - 379 uA
     - 1.8 nA
   * - fast_hot
     - 0
     - 22
     - 301 ps
     - 502 uA
     - 189 nA

The count clock is 1.6 GHz with 50 ps edges through a standard-cell
buffer, and each bit drives a standard-cell inverter, the carry a
standard-cell flip-flop that the count reads as a fifth bit. The current
while counting is averaged over the gated periods at 1.6 GHz, and the
disabled current over a quiet stretch with div2_clk stopped, after 8 ns in
which it ran and no edge passed.

At slow_cold the extracted prescaler still counts every edge of a 1.8 GHz
clock and misses counts at 2.0 GHz (Design failures, Prescaler). Most of its
current while counting is drawn by the input gates, the clock nets and the
synchroniser, which run at the full count clock.

Known limits
------------

- The pushing stretch row is missed on the transistors (17.0 to 49.3 MHz/V
  against 15 MHz/V). The tank swings from rail to rail, so its amplitude
  follows vdd, and the pair's own capacitances move the frequency with it
  (Supply pushing).
- Two phase-noise paths through the tank common mode miss their budgets at
  freq_high, the bias mirror by 3 dB and the pair by 0.6 dB, although the
  total meets the phase_noise_stretch row with 4.8 dB. The drawn bias puts
  more capacitance on vbn, which raises the common-mode sensitivity there
  (Design failures). The figures are estimates.
- The supply current grows by about 2.9 uA for each femtofarad on an output,
  and the supply_current row holds with 0.8 fF of route on each.
- The steady-state benches start from the enabled operating point with a
  kick, and the common-mode shift after the kick charges the vvar filter, so
  they read vvar up to 9 mV low and the frequency up to about 0.5 MHz from
  its fully settled value at fast_hot (Design failures).
- The macro is not assembled, so the routes between its blocks are estimated
  from their placement, and the inductor is not drawn. The route resistance
  is estimated, not extracted.
