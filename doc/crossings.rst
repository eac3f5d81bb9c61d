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
the bias and the buffers are schematics, so signoff prints the rows as met on
the schematic.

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

The results of the first ``make crossings`` on this configuration will be
quoted here, with the run that made them, as the table that signoff writes to
build/signoff/rhotank_crossings/spec/table.md. That table has a line for each
row, named by the row's description, with its limit, its worst value and the
corner or sample where it was found, the least and greatest values over its
corners and samples, and its status. report.json in the same folder holds the
verdict and every value. Until then the results are those of the earlier run
below.

Earlier run of the old runner (commit 5eda7c6)
----------------------------------------------

The results below come from the old runner, which called ``signoff sim`` once
for each bench and corner and compared the figures with its own copy of the
limits. It ran on the working tree whose circuits and benches are those of
commit 5eda7c6 (the start-up boost and the centred buffer of Design failures),
six simulations at a time on an eight-core machine: 68 runs, 7,838 CPU-s of
signoff sim and 1,400 s of wall time. A window that a bench refused as still
drifting or unsettled was run again on the bench's longer record. Start-up
records use 4 ps steps, as the startup bench does. The new configuration runs
the same cases, less the refused osc window, so a whole run should cost about
the same CPU time.

.. list-table::
   :header-rows: 1
   :widths: 22 26 30 22

   * - Case
     - Bench and figure
     - Worst value and where
     - Against the row
   * - sf and fs, both supplies and temperatures
     - duty, 10 mismatch samples
     - 47.93% at fs_low_hot (least), 50.80% at sf_high_hot (greatest)
     - met (45 to 55%)
   * - 
     - osc, output swing
     - 100% at all eight
     - met (90%)
   * - 
     - startup
     - 23.30 ns at fs_low_hot
     - met (50 ns)
   * - low supply
     - duty, 10 mismatch samples
     - 48.30% at fast_hot_low_bcs (least), 51.90% at slow_cold_bcs
       (greatest)
     - met
   * - 
     - osc, output swing
     - 100% at all four (slow_cold_bcs on osc_long)
     - met
   * - 
     - startup
     - 25.73 ns at freq_low, 14.48 to 18.89 ns elsewhere
     - met
   * - opposite passives
     - coverage, band 0 at 1.0 V
     - 2.2918 GHz at ss, res wcs, cap bcs
     - met (2.38 GHz at most)
   * - 
     - coverage, band 15 at 0.2 V
     - 2.6471 GHz at ff, res bcs, cap wcs
     - met (2.50 GHz at least)
   * - 
     - osc, output swing
     - 100% at all six
     - met
   * - 
     - startup
     - 19.10 ns at ff, res bcs, cap wcs
     - met
   * - second enable after 100 ns off
     - startup_again, at the five locked corners
     - first 25.73 ns and second 21.92 ns at freq_low; the tank is at 12 to
       29 uV peak-to-peak before the second edge
     - met
   * - iref 10% and 20% low
     - startup_iref, slow_cold and freq_low
     - 20.46 and 22.35 ns at slow_cold; 28.58 and 34.27 ns at freq_low
     - met
   * - start-up with mismatch
     - startup, 10 samples at freq_low
     - 23.37 to 28.11 ns
     - met
   * - frequency settling after enable
     - settling, band 0 and bias 0, to within 1 MHz of the final value
     - 416 ns at freq_low, 228 to 347 ns elsewhere
     - no row; printed for the datasheet

The osc bench refused its window at slow_cold_bcs, where the period still
drifted 0.0112% between its halves (0.01% allowed), so that corner's swing and
frequency (2.5374 GHz at band 8) come from osc_long. The refused run still
counted as failed, so the runner exited with 1. The settling bench of that run
took its final frequency from the end of its own record, and there was no
settling row yet.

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
