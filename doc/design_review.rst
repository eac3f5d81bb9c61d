Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it at the worst corner. A second review of the
plan added cases 13 to 16. A review of the first landing and of the changed
plan, by reading its netlists and waveforms, added cases 17 to 27 (its own
cases 13 to 23, in the same order). The table keeps each finding, what was done about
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
     - ``osc.freq_ghz`` (centre_frequency) at tt; model_agreement is pending
       with the model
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
       crossings are pending
   * - 7
     - The phase-noise split gave the inductor 40%, which a noise factor of 3
       does not allow, and left out the varactor bias noise.
     - moderate
     - Split rederived in the plan.
     - pending with the model (phase_noise)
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
     - ``osc.freq_ghz``; model_agreement pending with the model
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
     - pending with the model (phase_noise error budget)
   * - 12
     - The core configuration of kind analog had no placed limits.
     - moderate
     - Its corners and row are locked when the core is drawn.
     - pending with the drawn core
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
     - pending (crossings)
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
       0.6 pC differential kick and measure the last 20 cycles of a 19 or
       20 ns transient, and the measurement refuses a window whose amplitude,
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
     - startup row at every corner (47.1 ns worst, at freq_low, in run 4 of
       the README); the second enable and low iref in the crossings record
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
     - The second enable, the low-iref starts and the frequency settling are
       crossings, run by ``make crossings`` outside CI. Steps stay at 2 ps.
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
     - device_stress row on the extracted core at every corner (1.490 V at
       fast_hot in run 4 of the README)
   * - 27
     - Frequency settling after enable has no row, and a vvar 0.08 V off
       leaves the frequency 7 MHz off for about 240 ns.
     - moderate
     - Printed by the crossings run at every locked corner and recorded there.
     - pending with the crossings record
