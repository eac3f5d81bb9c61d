Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it at the worst corner. A second review of the
plan added cases 13 to 16. A review of the first landing and of the changed
plan, by reading its netlists and waveforms, added cases 17 to 27 (its own
cases 13 to 23, in the same order). A review of the model, held before it
landed, added cases 28 to 34, the review of the start-up boost cases 35 and
36, the review of the second landing cases 37 to 46, and the review of the
plan for the band-select search and the quadrature version cases 47 to 52. The table keeps each finding, what was done about
it and the bench row or run that covers it. Rows named as ``bench.figure`` are
rows of the sign-off configuration; a finding whose part is not built yet
names the pending entry that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A varactor with source and drain on the tank and gate on vtune stops
       tuning above about 0.6 V tune, because the tank never rises above vdd.
     - serious
     - Varactor gates AC-coupled to the tank and biased to vvar, sources,
       drains and wells on vtune. vvar comes from a replica PMOS that tracks
       the threshold, so the C-V centre vc stays at 0.6 V.
     - kvco rows at all five corners, with ``kvco.vc_v`` printed; pushing
       stretch row
   * - 2
     - A 2.8 kohm MP gate resistor loads the tank by 0.36 mS and its all-pass
       lead pulls the frequency 3.6% off the tank.
     - serious
     - Coupling sized for phase: 0.3 pF with 20 kohm on MP (wRC 80) and
       0.22 pF with 6.8 kohm on MN (wRC 21), both counted in the tank loss.
     - ``osc.freq_ghz`` (centre_frequency) at tt; model_agreement at every
       corner, with the coupling lead in the model's frequency
   * - 3
     - With iref opened while disabled, the pin charges toward 20 V and dumps
       charge into vbn at enable; tied low, the recharge takes 25 to 58 ns.
     - serious
     - iref is steered into a dummy diode while en is 0, so the pin stays at
       the diode voltage. The enable transient is the only stimulus of the
       start-up bench.
     - startup row at all corners, band 0 and bias 0; the bench prints
       ``iref_pin_v_en0``
   * - 4
     - An off bank switch held at vdd sees 1.66 V with the tank swing on top
       at fast_hot and 1.32 V.
     - serious
     - Off switch nodes held near vdd/2 by a rppd divider, on switches at vss.
       The stress bench checks the devices whose nodes can leave the rails.
     - device_stress row (``stress.vmax_v`` at most 1.5 V) at all corners,
       band 15 and bias 7
   * - 5
     - ss thickens the gate oxide while wcs adds MIM, so the frequency
       extremes fell between the first corners.
     - serious
     - Corners freq_high and freq_low hold both capacitance extremes.
     - coverage rows at freq_high and freq_low
   * - 6
     - Once the first buffer inverter switches rail to rail, its input settles
       at the mean of its output, so the duty cycle depends on the trip point.
     - moderate
     - The trip point is held near vdd/2 by the buffer sizing.
     - duty rows with 10 mismatch samples at all corners; the sf and fs
       crossings (Crossings record); the crossing at ss, 1.08 V, -40 C with
       bcs passives, which read 43.78% in one sample of ten before the
       buffer was centred (Design failures) and is now kept as the rows
       duty_min_low_supply_bcs and duty_max_low_supply_bcs
   * - 7
     - The phase-noise split gave the inductor 40%, which a noise factor of 3
       does not allow, and left out the varactor bias noise.
     - moderate
     - Split rederived in the plan.
     - phase_noise row at every corner, with the model's budget printed as
       ``model.pn_share_*_pct`` (case 29)
   * - 8
     - The CPU count left out the fault reruns and the core configuration, and
       stepping vtune inside one transient would need microseconds.
     - moderate
     - Each tune point is its own operating point and transient. Benches other
       than start-up begin enabled at their operating point with a 0.1 ns
       differential kick. One osc transient of the macro, with first stand-in
       bias and buffer netlists, was timed with ``signoff sim`` at tt before
       the other benches were sized: 89 s with 1 ps steps over 100 ns, 45 s
       with 2 ps steps (0.02% of frequency apart), and 23 s with 2 ps steps
       over 45 ns from the kick (0.2% apart).
     - the whole signoff run's CPU time, recorded in the README
   * - 9
     - The ideal LC formula puts the resonance 0.5% high.
     - moderate
     - Frequency placed from transistor transients, not from the formula.
     - ``osc.freq_ghz``; the model's series-R resonance, tested in
       tests/test_model.py, and model_agreement at every corner
   * - 10
     - Pushing steps of 50 mV leave 1.08 to 1.32 V at the extreme corners.
     - moderate
     - Steps stay inside the range, one-sided at the ends.
     - pushing stretch row
   * - 11
     - Mirror noise moved the frequency through the tank common mode and the
       varactor bias.
     - moderate
     - The varactor refers to vtune and vvar only.
     - the model's common-mode path of the bias noise, in its phase-noise
       budget at every corner (case 29)
   * - 12
     - The core configuration of kind analog had no placed limits.
     - moderate
     - Its corners and row are locked when the core is drawn.
     - the lock check of signoff/vco_core.toml, with core_coverage_high at
       tt, freq_low and freq_high
   * - 13
     - vvar followed the bias code, because the copy that feeds it mirrored a
       diode whose unit count the code changes.
     - serious
     - The copy uses the same switched groups as the diode, so its current
       does not depend on the code, and the level is a diode, not a resistor.
     - kvco bench at bias codes 0, 4 and 7, worst values in
       ``kvco.kvco_min_mhz_v`` and ``kvco.kvco_max_mhz_v``
   * - 14
     - Duty and swing were never read at the codes with the weakest tank swing.
     - moderate
     - The duty and osc benches also run band 0 and bias 0 and report the
       worst of both code points.
     - duty rows and output_swing at all corners, centre and lowest codes
   * - 15
     - The duty cycle was never simulated at sf and fs, where the buffer trip
       point moves most.
     - moderate
     - A crossing run of the macro with mismatch at sf and fs. The buffer
       block bench alone, with 10 mismatch samples at sf and fs and 0.25 V
       input, gave 49.5 to 50.6%.
     - the sf and fs crossings of the Crossings record, 47.93 to 50.80% over
       eight corners with 10 samples each
   * - 16
     - The bank dividers drew their current through the band pins, so idd
       missed it.
     - moderate
     - A second local inverter on vdd feeds each divider, so the pins drive
       gates only.
     - supply_current row at tt, band 8
   * - 17
     - CI time. Run 3 spent 14,965 CPU-s and a clean-clone run of the same tree
       10,183 CPU-s, 85 minutes to two hours on a two-core machine before the
       drawn core and the model add theirs.
     - serious
     - Steady-state benches start enabled from the operating point with a
       0.6 pC differential kick and measure the last 20 cycles of a 17 ns
       (duty) or 21 ns transient, and the measurement refuses a window whose amplitude,
       period or duty cycle still drifts (tests on a growing and a decaying
       sine and on chirps in both directions). Nothing gets an .ic.
     - the CPU-seconds of the clean-clone CI run, recorded in the README
   * - 18
     - Start-up at freq_low, band 0 and bias code 0: 58.2 ns. The disabled
       tank rested near 1.06 V and fell to 0.62 V over 25 ns while CN held
       MN's gate low; the bank nodes started at -0.28 V and vvar at -0.15 V.
     - serious
     - While disabled a starved PMOS trickles a diode that holds vbn just
       below threshold, so MP and MN carry about 5 uA and the tank rests near
       0.87 V. The designs tried are in Design failures.
     - startup row at every corner; the second enable in the Crossings
       record. Start-up at freq_low missed with iref 10% low (57.5 ns) and in
       2 of 10 mismatch samples until the start-up boost (case 35), and
       these cases are now the rows startup_iref_45, startup_iref_40 and
       startup_mismatch
   * - 19
     - Disabled at tt and band 8: 184 uA from vdd and both outputs mid-rail
       into the dividers.
     - serious
     - Buffers gated by en (footer and output pull-up, outputs held low),
       bank dividers gated by a NOR with enb.
     - disabled_current row (``current.disabled_ua``, 10 uA at most, tt,
       band 15)
   * - 20
     - osc.swing_pct read 104.9% because the peak-to-peak counted overshoot
       past the rails.
     - moderate
     - Each cycle is judged by its reach between vss and vdd, clipped at the
       rails.
     - measurement tests on clipped, overshooting and one-sided square waves;
       output_swing row
   * - 21
     - Holding the disabled tank at its running level runs the core through
       MP's diode connection (636 uA at tt), and a 5 uA keep-alive only holds
       0.88 V.
     - serious
     - MP's gate is not pulled off: with the gate pulled to vdd, RP carries
       about 30 uA into any tank hold (tried, see Design failures). The
       trickle of case 18 sets the tank level instead.
     - the freq_low start-up transients in Design failures; startup row
   * - 22
     - The holds drew more than 5 uA: the bank dividers 6.1 uA at band 8 and
       24.3 uA at band 15, and the vvar generator 11.2 uA.
     - serious
     - The dividers are switched off by en rather than resized. The vvar
       generator is starved while disabled with the mirror, so vvar is not
       kept live, and its 11 uA copy was not resized.
     - disabled_current row at band 15; a band step from 7 to 8 in one
       ngspice transient of a scratch copy at tt came within 1 MHz of its
       final frequency 59 ns after the step
   * - 23
     - An .ic on vvar hides its generator: held at its fast_hot value at tt it
       reads 7.4 MHz high and drifts only 0.3 MHz in the window.
     - serious
     - No bench gives an .ic to any node. vvar and the bias nodes come from the
       enabled operating point.
     - osc and kvco benches at every corner
   * - 24
     - The CPU budget did not close with two starts, 100 ns off and a low-iref
       start per corner in CI.
     - serious
     - The second enable and the frequency settling are crossings, run by
       ``make crossings`` outside CI. The low-iref starts are rows at
       freq_low alone, where the crossing run found them slowest. Start-up
       records use 4 ps steps, which read within 0.01 ns of 2 ps at
       freq_low for half the CPU time; steady-state windows keep 2 ps.
     - the crossings record; the CPU-seconds of the CI run
   * - 25
     - Bit 0 cannot share the centroid of a 4 by 4 bank, whose centre falls on
       a cell corner.
     - moderate
     - Bit 0 and the dummy sit on a diagonal at the centre of each 4 by 4
       bank array, and bits 1 to 3 share its centroid.
     - layout/vco_core.tcl (the bank pattern), read against the rule; drc and
       lvs of signoff/vco_core.toml
   * - 26
     - The stress bench probes hierarchical nodes that vanish from a flat
       extracted netlist.
     - moderate
     - The probed nets are labelled in the top cell of the core and read by
       their flat names.
     - device_stress row on the extracted core at every corner (1.488 V at
       fast_hot in run 7 of the README)
   * - 27
     - Frequency settling after enable has no row, and a vvar 0.08 V off
       leaves the frequency 7 MHz off for about 240 ns.
     - moderate
     - Printed by the crossings run at every locked corner and recorded there.
     - the Crossings record: 228 to 416 ns to within 1 MHz, worst at
       freq_low

Review of the model
-------------------

The model was read against the transistor results of the working-tree
sign-off run of the redrawn bias (the run named in Design failures, before
the frequency windows grew by 1 ns), and rerun where that run had no model
figures.
Three cases were worked through it: the band pair with the least overlap
(codes 7 and 8 at freq_low), the worst phase-noise corner (fast_hot) and the
corner with the largest model error (fast_hot). The first holds: two
transistor transients at freq_low give 2.3272 GHz for band 7 at 0.2 V and
2.3110 GHz for band 8 at 1.0 V, an overlap of 16.20 MHz against the model's
15.20 MHz, so the model errs by 1.0 MHz on the safe side. The per-device
noise densities of all three noise records add up to their totals. No
transient noise was simulated, so the absolute phase noise is not checked
against the transistors, and the margin split, temperature drift and
extraction figures were not checked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 28
     - The model stopped at slow_cold and freq_high, because ngspice wrote a
       note to stderr inside the stdout line that carried an operating point,
       so the model rows had no value there and the bank fault could not be
       judged.
     - serious
     - stdout and stderr are kept in separate files, only stdout is parsed,
       and an error in either fails the run.
     - tests/test_model.py (a stub ngspice that splits a line, and one that
       reports an error); model rows at every corner of run 7 of the README
   * - 29
     - The common-mode path of the phase noise takes its sensitivity from a
       bias-code step, which also raises the amplitude: 215.7 MHz/V at
       fast_hot, against 89.4 MHz/V for a common-mode current injected into
       both tank pins. The common path, 38% of the budget there, may be up to
       7.7 dB high.
     - moderate
     - Kept. The low-frequency noise of the pair and its mirror acts as a
       fluctuation of the pair current, as a bias-code step does, and that
       step is the sensitivity that the specification names. The estimate
       errs on the pessimistic side, which the datasheet states.
     - phase_noise row at every corner; the datasheet's phase-noise section
   * - 30
     - The coupling-lead term used Re(Y_core) where its derivation gives
       Re(Y_core + Y_L), leaving out the 0.75 mS of the inductor. At fast_hot
       the small-signal root was 0.79% high, the term took it to 0.43% and
       the varactor's describing function back to 0.65%, so the term acted as
       a fitted correction.
     - moderate
     - The term follows its derivation. The error then rests in the
       small-signal root, which grows with the number of switched-off bank
       units and with the bias code, from large-signal capacitance of the off
       switches and the pair that the model does not average. model.freq_error_pct
       is 0.05 to 0.79% over the corners, worst at fast_hot.
     - a test of the term once the loss is cancelled; model_agreement at
       every corner
   * - 31
     - The model's pushing, 1.5 to 8.6 MHz/V, is far below the transistors'
       15.9 to 53.3 MHz/V, because it holds the amplitude while the
       transistors' swing rises 1.17 to 1.42 V per volt of supply.
     - moderate
     - The figure is printed as ``model.pushing_fixed_amplitude_mhz_v``, and
       the pushing row stays with the transistors.
     - pushing stretch row (transistors)
   * - 32
     - The model's KVCO at the centre code is 5.5 to 10% below the
       transistors', so the varactor-drive path of the phase noise is 0.5 to
       0.9 dB optimistic.
     - minor
     - Stated in the datasheet beside the phase-noise estimate.
     - kvco rows (transistors); ``model.kvco_centre_mhz_v`` printed beside
   * - 33
     - The varactor-drive and common-mode paths are added as powers, though
       some devices reach both; full correlation or opposition moves the
       total at fast_hot by about 0.8 dB either way.
     - minor
     - Stated in the datasheet.
     - phase_noise row at every corner
   * - 34
     - An unused flicker function, a docstring that gave dBc/Hz for a ratio,
       and the extraction's floating-net resistors counted with the bench.
     - minor
     - Function removed, docstring corrected, the core's own resistors
       grouped by their nets.
     - tests/test_model.py (grouping test)

Review of the start-up boost
----------------------------

The start-up boost of vco_bias (Design failures) changes the architecture,
so it was reviewed before it landed, from the specification and a
description of the change alone. The reviewed design was the first in
Design failures (code 7 level, boost ending about 30 ns after enable at tt,
with a preset PMOS on the timer). The review ran 17 transients: eight of the
macro from enable with 125 ns records, at freq_low, slow_cold and
fast_hot_low_bcs with iref at 50 or 40 uA, two of them with a mismatch draw,
and nine of vco_bias alone for the timer. It worked these cases without a fault: the
timer's spread over the locked corners and three crossings (boost ending 23.6
to 42.2 ns after enable), growth that outlasts the boost, a second enable after
100 ns off, vvar and vbn during and after the boost, device stress, the
crowbar current of the timer inverter (at most 42 uA while dlyn crosses its
trip point), the disabled current and the on-resistance of the series
switch (under 0.5% of the group current). An enable glitch of 3 ns gives a
shorter boost or none, which only slows that start-up to its unboosted time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 35
     - After growth the swing stays at the code 7 level until the boost ends:
       7.75% above its final value at freq_low, 9.95% with iref at 40 uA, and
       10.64% in one mismatch draw at 40 uA, where the end of the boost set
       the start-up time (37.6 ns against 31.4 ns).
     - moderate
     - The timer was shortened to end the boost about 21 ns after enable at
       tt, so that where growth is slow it ends before the swing settles.
       The swing then stays within 5.5% (45 uA) and 2.2% (40 uA) of its final
       value at freq_low. A boost at the code 6 level was tried and lowered
       the excess by only about one point.
     - startup_iref_45 and startup_iref_40 rows and the startup_mismatch row
       (10 samples) at freq_low; startup row at every corner
   * - 36
     - The swing fell 6.6% after the boost ended at slow_cold with 40 uA and
       was within 2% of its final value only 51.6 ns after enable, close to
       the end of the 66 ns record whose last cycles set the reference.
     - minor
     - With the shorter boost the swing is within 2% of its final value by
       35 to 41 ns at freq_low and slow_cold, so the record keeps its length.
     - startup rows; the plateau figures in Design failures

Review of the second landing
----------------------------

The landing with the drawn core, the model and the datasheet was reviewed by
reading its netlists, layout picture, curves and crossings record, by a
clean-clone CI run, and by transistor runs beyond the benches. The plan
beyond the specification (quiet bias, drawn bias and buffers, band-select
search) was then read by one more reviewer who had no part in it. The cases
below keep that review's order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 37
     - CI took 49 min 42 s on eight cores against its 30 minute aim, because
       signoff ran two simulations at a time.
     - serious
     - signoff runs on every core (``-j $(nproc)``). Wall and CPU time are
       recorded, and CPU time is not a gate.
     - the clean-clone CI run recorded in the README
   * - 38
     - The crossing runner held a table of the specification's limits,
       parsed what signoff printed and judged the figures itself.
     - serious
     - The crossings have a configuration of their own, outside signoff/,
       whose rows carry the specification's limits. ``make crossings`` runs
       ``signoff run`` on it, and the runner is gone.
     - ``make crossings`` and the Crossings record, which quotes signoff's
       table
   * - 39
     - Phase noise at fast_hot was -103.5 dBc/Hz, 97% of it low-frequency
       noise. vvar carried 61 to 88 nV/rtHz at 1 MHz straight to both
       varactor gates.
     - serious
     - vvar is filtered by 2 Mohm and 2 pF, held while disabled and
       bypassed after enable. The common-mode sensitivity is measured by
       injection, and the model prints its budget per path.
     - phase_noise_stretch row at every corner (``model.pn_path_*``
       figures)
   * - 40
     - core_coverage_high is met on the extracted core but stays open while
       vco_bias and vco_buffer are schematics.
     - moderate
     - Both blocks get their own configurations of kind analog with their
       locked rows, and are drawn and extracted, so every row of the macro
       runs on three extracted leaves.
     - drc, lvs and pex of signoff/vco_bias.toml and signoff/vco_buffer.toml,
       and core_coverage_high in signoff/vco_core.toml
   * - 41
     - A filter on vbn holds the start-up timer's code 7 level for about
       1 us, beyond the start-up record.
     - serious
     - vbn is not filtered. The mirror path stays above its budget, with
       three attempts in Design failures (Mirror path above its budget).
     - bias_startup row (``bias.settle_ns``) at three corners; startup rows
   * - 42
     - A vvar filter bypassed only during the 20 ns timer leaves the
       frequency several MHz off for microseconds after enable.
     - serious
     - The hold keeps vvar within 12 mV of its running level while disabled,
       from the reference current alone, and the filter bypass stays closed
       until 370 to 560 ns after enable. The frequency settling is an own
       row.
     - frequency_settling row (500 ns at freq_low) and its crossings at the
       locked corners; disabled_current row
   * - 43
     - The tune line and the two gate resistors alone reach -118 to
       -121 dBc/Hz at fast_hot, so the stretch margin was 1.7 dB.
     - moderate
     - Tune line, gate resistors and vvar are budgeted apart. The gate
       resistors were not lowered, because their path reads -126 to
       -130 dBc/Hz.
     - ``model.pn_path_tune_line_dbc_hz``, ``pn_path_gate_resistors_dbc_hz``
       and ``pn_path_vvar_dbc_hz`` at every corner
   * - 44
     - A 32-period window at a 32 MHz reference gives 8 MHz per count, which
       can pick a code whose range misses the target.
     - serious
     - The band-select search keeps its decision error within half the
       least overlap.
     - not built yet (``rhotank:spec:bandsel_*`` in signoff/pending)
   * - 45
     - The plan ran the closed loop of the search only outside CI.
     - serious
     - A short-window closed loop at every corner in CI.
     - not built yet (``rhotank:spec:bandsel_*`` in signoff/pending)
   * - 46
     - A prescaler on out_p draws about 24 uA and loads out_p unlike out_n.
     - moderate
     - The count clock comes from the synthesizer's divider through the
       prescaler's div2_clk pin, so out_p and out_n keep their divider loads.
     - ``prescaler.count_error`` (prescaler_count at tt, slow_cold and
       fast_hot, signoff/vco_prescaler.toml); the duty rows of
       signoff/rhotank.toml with one divider on each output
   * - 47
     - CPU of CI. A quadrature record from enable costs about 150 CPU-s, so
       25 of them with start-up, coverage, the coupled model and vco_qcore
       need at least 5,450 CPU-s against 4,000 first budgeted. The first
       total of 12,000 CPU-s is 34 minutes at run 12's 5.9 busy cores.
     - serious
     - The whole of CI is held to 10,500 CPU-s. Each quadrature figure of a
       corner or sample comes from one enable record, with mismatch at
       slow_cold only. rhotank's rows come down to 4,000 CPU-s or less by
       trapezoidal steps of 5 to 10 ps, each compared at one corner, and the
       kvco points are spread over three records a corner. Every new bench is
       timed at one corner first.
     - wall and CPU time of the clean-clone CI run, with CPU per bench, in
       the README (Time of CI)
   * - 48
     - Inside 0.3 to 0.9 V, codes 7 and 8 at freq_low overlap by about
       9.3 MHz, and vc lies anywhere from 0.583 to 0.629 V. A target 3 MHz
       above the midpoint of their 0.6 V frequencies, with two counts of
       2 MHz of error, can be given code 7, which needs a tune below 0.3 V.
     - serious
     - One count is 1 MHz or less at the VCO (both edges of the
       divide-by-two over 1 us windows). The model prints the least overlap
       inside 0.3 to 0.9 V, the count is sized on it, and the search stays
       within 10 us.
     - not built yet (``bandsel_bench`` and ``bandsel_search_time`` under
       ``rhotank:spec:bandsel_*`` in signoff/pending)
   * - 49
     - At a 32 MHz reference, five decisions with their synchronisers take
       690 to 850 ns, beyond a 300 ns closed-loop record. A band change
       settles with a time constant near 40 ns, so a window that refuses
       drift cannot be measured and the loop row fails.
     - serious
     - The loop bench runs the RTL with a 100 MHz reference and short windows
       at tt, slow_cold and fast_hot, and compares each latched count with
       the edges counted in the tank record while the gate was open. A
       band-step row at freq_low sets the RTL's settling wait.
     - ``bandstep.settle_ns`` (band_step_settling, freq_low); the bandsel_loop
       row is not built yet (``rhotank:spec:bandsel_*`` in signoff/pending)
   * - 50
     - The quadrature coupling capacitors add about 50 fF differential at
       m = 0.3, which takes band 8 at tt from 2.425 to 2.32 GHz, and the
       intended mode sits below resonance near 2.27 GHz. Band 15 at freq_low
       falls 43 MHz short of 2.50 GHz. vco_tank cannot be recentred without
       moving rhotank.
     - serious
     - vco_qtank is a cell of its own, with its fixed capacitance cut by what
       the coupled model says.
     - not built yet (quad_centre_frequency, quad_coverage_low and
       quad_coverage_high under ``rhotank:spec:quad_*`` in signoff/pending)
   * - 51
     - A 0.1% tank mismatch costs between Q (df/f) / m and Q (df/f) / m^2,
       1.3 to 4.5 degrees at m = 0.3, up to three times the plan's estimate.
       m = 0.52 would cost 91 MHz of shift, about 1 dB of phase noise and
       29% of own-gate drive at start-up.
     - serious
     - m is chosen from transistor runs with one tank 0.1% high at m = 0.2,
       0.3 and 0.4 before the tank is sized, and the model prints the phase
       error per 0.1% of tank mismatch.
     - not built yet (``make quad-sensitivity``, quad_phase_error_mismatch and
       the start-up rows under ``rhotank:spec:quad_*`` in signoff/pending)
   * - 52
     - One flow session that holds both corners mixes their clock latencies,
       and the flow's slack has differed from sign-off's by up to 25 ps, so a
       hold slack of +0.010 ns can hide a real miss.
     - moderate
     - After routing, the flow script times each corner in its own OpenSTA
       session with only that corner loaded and the 5% derate.
     - not built yet (the bandsel_setup and bandsel_hold rows under
       ``rhotank:spec:bandsel_*`` in signoff/pending)
