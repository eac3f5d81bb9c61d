Crossings record
================

The sign-off holds every transistor row at five corners. The crossing runs
check the macro where the specification's ranges cross in ways those corners
do not: skewed processes, the low supply with either passive extreme, the
passives at opposite extremes, a second enable edge, a low reference current,
start-up with mismatch, and the frequency settling after enable. Each runs the
shortest bench that shows the row once, outside CI; a case that missed a row
and was mended is kept as a row of the sign-off (Misses mended). You run them
with ``make crossings WORKERS=6``, which calls crossings/run.py on
crossings/rhotank_crossings.toml (one ``signoff sim`` a bench and corner) and
writes build/crossings/summary.md.

The run recorded here was made on the working tree whose circuits and
benches are those of commit 5eda7c6 (the start-up boost and the centred
buffer of Design failures), six simulations at a time on an eight-core
machine: 68 runs, 7,838 CPU-s of signoff sim and 1,400 s of wall time. A
window that a bench refused as still drifting or unsettled was run again on
the bench's longer record (osc_long, 60 ns, or startup_long, 125 ns after
enable). Start-up records use 4 ps steps, as the startup bench does.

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

Results
-------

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
counts as failed, so the runner exited with 1.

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
