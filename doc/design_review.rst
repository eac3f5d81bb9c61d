Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases through it at the worst corner. A second review of the
plan added cases 13 to 16. The table keeps each finding, what was done about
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
