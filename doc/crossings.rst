Crossings record
================

The sign-off holds every transistor row at five corners. The crossing runs
check the macro where the specification's ranges cross in ways those corners
do not: skewed processes, the low supply with either passive extreme, the
passives at opposite extremes, a second enable edge, a low reference current,
start-up with mismatch, and the frequency settling after enable. Each runs the
shortest bench that shows the row once, so they stay out of CI. You run them
with ``make crossings WORKERS=6``, which calls crossings/run.py on
crossings/rhotank_crossings.toml (one ``signoff sim`` a bench and corner) and
writes build/crossings/summary.md.

The run recorded here was made on the working tree whose circuits and
benches are those of commit 26966c2 (the redrawn bias of Design failures, with
21 ns frequency windows), six simulations at a time on an eight-core machine:
69 runs, 14,344 CPU-s of signoff sim and 3,356 s of wall time. A window that a
bench refused as still drifting or unsettled was run again on the bench's
longer record (osc_long, 60 ns, or startup_long, 125 ns after enable). The
runner was that of commit db5b421, except that its second pass ran the ten
samples of startup_long one at a time; it now shares its workers among them.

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
     - 45.37% at fs_low_hot (least), 49.98% at sf_low_cold (greatest)
     - met (45 to 55%)
   * - 
     - osc, output swing
     - 100% at all eight
     - met (90%)
   * - 
     - startup
     - 38.3 ns at fs_low_hot
     - met (50 ns)
   * - low supply
     - duty, 10 mismatch samples
     - 43.78% at slow_cold_bcs, sample 5, lowest codes, out_p
     - **missed by 1.22 points**
   * - 
     - osc, output swing
     - 97.3% at slow_cold_bcs (on osc_long), 100% elsewhere
     - met
   * - 
     - startup
     - 47.07 ns at freq_low, 30.24 ns at fast_hot_low_bcs
     - met
   * - opposite passives
     - coverage, band 0 at 1.0 V
     - 2.2896 GHz at ss, res wcs, cap bcs
     - met (2.38 GHz at most)
   * - 
     - coverage, band 15 at 0.2 V
     - 2.6432 GHz at ff, res bcs, cap wcs
     - met (2.50 GHz at least)
   * - 
     - osc, output swing
     - 100% at all six
     - met
   * - 
     - startup
     - 30.49 ns at ff, res bcs, cap wcs
     - met
   * - second enable after 100 ns off
     - startup_again, at the five locked corners
     - first 47.07 ns and second 39.93 ns at freq_low; the tank is at 12 to
       28 uV peak-to-peak before the second edge
     - met
   * - iref 10% and 20% low
     - startup_iref, slow_cold and freq_low
     - 28.0 and 31.8 ns at slow_cold; **57.5 and 77.9 ns at freq_low**
     - met at slow_cold, **missed at freq_low**
   * - start-up with mismatch
     - startup, 10 samples at freq_low
     - 38.56 to 57.96 ns; samples 5 (50.88 ns) and 7 (57.96 ns, on
       startup_long) above 50 ns
     - **missed in 2 of 10 samples**
   * - frequency settling after enable
     - settling, band 0 and bias 0, to within 1 MHz of the final value
     - 418 ns at freq_low, 230 to 347 ns elsewhere
     - no row; printed for the datasheet

The osc bench refused its window at slow_cold_bcs, where the period still
drifted 0.0112% between its halves (0.01% allowed), so that corner's swing and
frequency (2.5339 GHz at band 8) come from osc_long. The short startup record
of sample 7 at freq_low was refused as unsettled, so its figure comes from
startup_long.

Misses
------

Three crossings miss a row of the specification. None of them is mended in
this design, so each stands in signoff/pending with its figure.

- Duty at slow_cold_bcs (ss, 1.08 V, -40 C, bcs passives): one mismatch
  sample of ten reads 43.78% at the lowest codes, where the tank swing into
  the buffers is weakest; its spread there is 1.16 points (sigma). The same
  sample reads 46.11% at slow_cold, the least of the sign-off's duty rows.
  The buffer's trip point against the mean of its self-biased input sets the
  duty cycle, as case 6 of the design review describes, and a 1.08 V supply
  with fast passives leaves it the least room.
- Start-up with a low reference current at freq_low: 57.5 ns at 45 uA and
  77.9 ns at 40 uA, against 47.07 ns at 50 uA. A bias copy of the same
  circuit with the old vco_bias (36 stacked devices) gave 57.99 and 78.38 ns
  in ``signoff sim``, so the miss does not come from the redrawn bias. Growth
  at band 0 and bias code 0 is set by the pair's gm at the operating point,
  which falls with the reference.
- Start-up with mismatch at freq_low: 2 of 10 samples above 50 ns (50.88 and
  57.96 ns). The nominal start-up at that corner has 6% of margin, which the
  mismatch of the pair and the mirror uses up.
