Crossings record
================

The sign-off holds every transistor row at five corners. The crossing runs
check the macro where the specification's ranges cross in ways those corners
do not: skewed processes, the low supply with either passive extreme, the
passives at opposite extremes, a second enable edge, a low reference current,
start-up with mismatch, and the frequency settling after enable. Each case is
a set of rows in crossings/rhotank_crossings.toml with the specification's
limits, on the shortest bench that shows the row. CI does not run them. A case
that missed a row and was mended is kept as a row of the sign-off (Misses
mended).

Running the crossings
---------------------

You run every case with ``make crossings``, which calls ``signoff run -j
$(WORKERS) crossings/rhotank_crossings.toml``. WORKERS defaults to the number
of cores (``nproc``), and ``make crossings WORKERS=2`` runs two simulations at
a time. signoff judges the configuration as any other. It simulates each row
at the corners that the row names, with 10 mismatch samples where the row has
samples, and writes its report to build/signoff/rhotank_crossings/. Only a
last line of SIGNOFF PASS means that every row was met. As in the sign-off,
the three blocks are simulated as extracted from their layouts.

The configuration keeps its own corners and does not include the locked
limits. A locked row without corners would then run at every crossing corner,
and the five locked corners would be defined twice. The limits are copied into
the rows instead, and every row names its corners.

At a corner where a bench's short window is refused as still drifting, the row
takes the bench's longer record from the start. The osc bench refused its
window at slow_cold_bcs in the earlier run, so the swing at that corner comes
from osc_long, which keeps the 11 ns window of osc but places it from 49 to
60 ns. startup_long records 125 ns after enable for a start-up that the
startup bench refuses as unsettled, and no row needs it now.

To run one case while you work, give ``signoff sim`` its bench and corner, for
example ``signoff sim crossings/rhotank_crossings.toml osc --corner sf_low_cold
-j 2``, with ``--samples 2`` for a quick look at a duty case. Note that
``--corner`` replaces the corners of every row on that bench, so the rows of
the other cases on the same bench are printed at that corner too.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 38

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives (res, cap)
   * - sf and fs, low or high, cold or hot
     - sf, fs
     - 1.08, 1.32 V
     - -40, 85 C
     - typical
   * - slow_cold, slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - wcs, bcs
   * - freq_low, fast_hot_low_bcs
     - ff
     - 1.08 V
     - 85 C
     - wcs, bcs
   * - tt, ss and ff with opposite passives
     - tt, ss, ff
     - 1.2 V
     - 27 C
     - wcs and bcs, bcs and wcs

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 30 26 32 12

   * - Row
     - Bench and figure
     - Corners
     - Samples
   * - duty_min_skewed, duty_max_skewed
     - duty, duty_min_pct and duty_max_pct (45 to 55%)
     - sf and fs, low or high, cold or hot
     - 10
   * - output_swing_skewed
     - osc, swing_pct (at least 90%)
     - sf and fs, low or high, cold or hot
     -
   * - startup_skewed
     - startup, startup_ns (at most 50 ns)
     - sf and fs, low or high, cold or hot
     -
   * - duty_min_low_supply, duty_max_low_supply
     - duty, duty_min_pct and duty_max_pct
     - slow_cold, slow_cold_bcs, freq_low, fast_hot_low_bcs
     - 10
   * - output_swing_low_supply
     - osc, swing_pct
     - slow_cold, freq_low, fast_hot_low_bcs
     -
   * - output_swing_low_supply_long
     - osc_long, swing_pct
     - slow_cold_bcs
     -
   * - startup_low_supply
     - startup, startup_ns
     - slow_cold, slow_cold_bcs, freq_low, fast_hot_low_bcs
     -
   * - output_swing_passives
     - osc, swing_pct
     - tt, ss and ff with opposite passives
     -
   * - coverage_low_passives
     - coverage, freq_low_ghz (at most 2.38 GHz)
     - tt, ss and ff with opposite passives
     -
   * - coverage_high_passives
     - coverage, freq_high_ghz (at least 2.50 GHz)
     - tt, ss and ff with opposite passives
     -
   * - startup_passives
     - startup, startup_ns
     - tt, ss and ff with opposite passives
     -
   * - startup_first_enable, startup_second_enable
     - startup_again, first_startup_ns and startup_ns (at most 50 ns)
     - the five locked corners
     -
   * - startup_iref_45, startup_iref_40
     - startup_iref, startup_iref45_ns and startup_iref40_ns (at most 50 ns)
     - slow_cold, freq_low
     -
   * - startup_mismatch
     - startup, startup_ns
     - freq_low
     - 10
   * - frequency_settling
     - settling, freq_settle_ns (at most 500 ns)
     - the five locked corners
     -

Rows on the same bench at the same corner share its simulations, so the duty
rows of a case cost one set of samples.

Results
-------

The run recorded here is ``signoff run -j 8 crossings/rhotank_crossings.toml``
on the clean clone of commit 552b7ab that made run 12 of the README, with the
three blocks drawn and extracted, on an eight-core machine. Three model
simulations of other work ran beside it for about its first ten minutes. It
ended with SIGNOFF PASS: 19 of 19 rows met, in 24 min 50 s of wall time and
10,000 CPU-s. The table is signoff's own
(build/signoff/rhotank_crossings/spec/table.md), with its Status column left
out because every row reads "met". report.json in the same folder holds every
value. The benches of signoff/rhotank.toml have since moved to trapezoidal
steps of 5 to 10 ps (README, Time of CI), and the crossing run was not
repeated on them.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 8 16 9 9

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
   * - Least duty cycle of either output into the divider load, with mismatch, sf and fs
     - at least 45
     - 47.801
     - %
     - fs_low_hot sample 9
     - 47.801
     - 49.617
   * - Greatest duty cycle of either output into the divider load, with mismatch, sf and fs
     - at most 55
     - 50.469
     - %
     - fs_low_cold sample 5
     - 48.83
     - 50.469
   * - Least swing of either output at the divider clock input, share of vdd, sf and fs
     - at least 90
     - 100
     - %
     - sf_low_cold
     - 100
     - 100
   * - Start-up at band code 0 and bias code 0, sf and fs
     - at most 50
     - 26.003
     - ns
     - fs_low_hot
     - 18.844
     - 26.003
   * - Least duty cycle of either output into the divider load, with mismatch, 1.08 V with either passive extreme
     - at least 45
     - 48.123
     - %
     - slow_cold_bcs sample 9
     - 48.123
     - 50.574
   * - Greatest duty cycle of either output into the divider load, with mismatch, 1.08 V with either passive extreme
     - at most 55
     - 51.648
     - %
     - slow_cold_bcs sample 5
     - 48.903
     - 51.648
   * - Least swing of either output at the divider clock input, share of vdd, 1.08 V with either passive extreme
     - at least 90
     - 100
     - %
     - slow_cold
     - 100
     - 100
   * - Least swing of either output at the divider clock input, share of vdd, ss, 1.08 V, -40 C, bcs passives, 49 to 60 ns record
     - at least 90
     - 100
     - %
     - slow_cold_bcs
     - 100
     - 100
   * - Start-up at band code 0 and bias code 0, 1.08 V with either passive extreme
     - at most 50
     - 28.561
     - ns
     - freq_low
     - 19.274
     - 28.561
   * - Least swing of either output at the divider clock input, share of vdd, res and cap at opposite extremes
     - at least 90
     - 100
     - %
     - tt_res_wcs_cap_bcs
     - 100
     - 100
   * - Band code 0 at the tuning extreme that gives the lowest frequency, res and cap at opposite extremes
     - at most 2.38
     - 2.2866
     - GHz
     - ss_res_wcs_cap_bcs
     - 2.0983
     - 2.2866
   * - Band code 15 at the tuning extreme that gives the highest frequency, res and cap at opposite extremes
     - at least 2.5
     - 2.639
     - GHz
     - ff_res_bcs_cap_wcs
     - 2.639
     - 2.8389
   * - Start-up at band code 0 and bias code 0, res and cap at opposite extremes
     - at most 50
     - 22.837
     - ns
     - tt_res_bcs_cap_wcs
     - 19.805
     - 22.837
   * - First start-up of the second-enable record, band code 0, bias code 0
     - at most 50
     - 28.561
     - ns
     - freq_low
     - 17.11
     - 28.561
   * - Start-up from a second enable edge after 100 ns off, band code 0, bias code 0
     - at most 50
     - 25.247
     - ns
     - freq_low
     - 16.674
     - 25.247
   * - Start-up at band 0 and bias code 0 with the reference current 10% low
     - at most 50
     - 33.304
     - ns
     - freq_low
     - 25.669
     - 33.304
   * - Start-up at band 0 and bias code 0 with the reference current 20% low
     - at most 50
     - 43.731
     - ns
     - freq_low
     - 28.519
     - 43.731
   * - Start-up at band 0 and bias code 0 from the disabled state, with mismatch
     - at most 50
     - 33.763
     - ns
     - freq_low sample 7
     - 27.615
     - 33.763
   * - Enable to every cycle within 1 MHz of the steady frequency, band 0, bias code 0, 0.6 V tune
     - at most 500
     - 197.53
     - ns
     - freq_low
     - 102.94
     - 197.53

The frequency_settling row reads 102.9 to 197.5 ns over the five locked
corners, so the 500 ns row of the sign-off, held at freq_low, has the most
margin left at the others. The run before it, on the schematic bias and
buffers of commit 2add781, read 92.3 to 187.7 ns, and the earlier run of the
old runner (commit 5eda7c6, 7,838 CPU-s) read 416 ns at freq_low, before vvar
was filtered and its generator strengthened.

Misses mended
-------------

The previous crossing run, on commit 26966c2 before the start-up boost
(69 runs, 14,344 CPU-s with 2 ps start-up steps), missed three rows: the duty
cycle at ss, 1.08 V, -40 C with bcs passives (43.78% in one sample of ten),
start-up at freq_low with iref 10% and 20% low (57.5 and 77.9 ns), and
start-up at freq_low in 2 of 10 mismatch samples (50.88 and 57.96 ns). Design
failures gives their causes and fixes. Each case is now a row of
signoff/rhotank.toml, so CI holds it: duty_min_low_supply_bcs and
duty_max_low_supply_bcs (freq_high at 1.08 V, which is the same crossing),
startup_iref_45, startup_iref_40 and startup_mismatch at freq_low.

Prescaler
---------

The prescaler holds no resistor or capacitor of the kit, so only its
transistors cross. crossings/vco_prescaler_crossings.toml runs its bench on
the extracted layout at the eight combinations of the sf and fs processes
with 1.08 and 1.32 V and -40 and 85 C, at ff with 1.08 V and 85 C (the most
leakage with the least drive), at ss with 1.32 V and -40 C, and at tt, each
held to the count_error limit of the sign-off (0 counts). You run it with
``signoff run -j $(nproc) crossings/vco_prescaler_crossings.toml``.

The run recorded here was made with the files of commit 113060a, which
holds the prescaler as signed off, on an eight-core machine with six workers.
It ended with SIGNOFF PASS in 4 min 37 s and 1,465 CPU-s. Every corner read
the count exactly, 22 or 23 gated edges, and the shortest gated pulse was
285 ps (sf, 1.08 V, -40 C) against 311 ps at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - count_error
     - Shortest gated pulse
     - Current while counting
   * - tt
     - 0
     - 311 ps
     - 438 uA
   * - sf, 1.08 V, -40 C
     - 0
     - 285 ps
     - 389 uA
   * - sf, 1.08 V, 85 C
     - 0
     - 286 ps
     - 390 uA
   * - sf, 1.32 V, -40 C
     - 0
     - 304 ps
     - 483 uA
   * - sf, 1.32 V, 85 C
     - 0
     - 302 ps
     - 487 uA
   * - fs, 1.08 V, -40 C
     - 0
     - 321 ps
     - 391 uA
   * - fs, 1.08 V, 85 C
     - 0
     - 319 ps
     - 391 uA
   * - fs, 1.32 V, -40 C
     - 0
     - 317 ps
     - 485 uA
   * - fs, 1.32 V, 85 C
     - 0
     - 316 ps
     - 488 uA
   * - ff, 1.08 V, 85 C
     - 0
     - 294 ps
     - 403 uA
   * - ss, 1.32 V, -40 C
     - 0
     - 318 ps
     - 474 uA
