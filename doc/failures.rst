Design failures
===============

Each entry gives what failed, the cause and the fix. Figures name the run that
produced them.

Tank voltage-limited, core current set by device width
------------------------------------------------------

The first core (MN 24 um, MP 48 um, coupling 0.3 pF) swung rail to rail at
typical and drew 0.93 to 1.0 mA whatever the mirror ratio was between 9 and 12,
in exploratory transients of the pair and tank at band 8 with an ideal 50 uA
diode bias. Because the MN gate is AC-coupled, its swing of about 0.45 V on top
of vbn drives the device far into class C, so the average current follows the
swing and the device width rather than the mirror. The widths were cut to MN
21.6 um and MP 43.2 um, and the buffer current was budgeted down so that the
total fits 1.25 mA.

Slow common-mode settling at enable
-----------------------------------

With RN at 10 kohm, band 0 at 1.0 V had not started 60 ns after enable in the
same exploratory transients. While the tank common mode falls from vdd to its
operating point, CN couples the fall onto the MN gate and cuts the MN current,
so the common-mode capacitance is multiplied by about gmn RN CN. RN was cut to
5 kohm (wRC of 21 at 2.2 GHz, still inside the 3 degree lead) and the bank
switches were widened to 8 um to lower the tank loss at band 0, which speeds
the growth once the common mode has settled.

Start-up too slow at band 0 and bias code 0
-------------------------------------------

The start-up row (50 ns at most, band 0, bias code 0) missed at typical on the
whole macro. After enable the tank common mode falls from near vdd to its
operating point in about 20 ns, and the oscillation then grows from the
simulator's own residue with a time constant near 3 ns. Each attempt below was
run with ``signoff sim signoff/rhotank.toml startup --corner tt`` on a copy of
the project with one change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - startup_ns at tt
     - idd_ma at tt
   * - MN 21.6 um, MP 43.2 um, bank switches 8 um (starting point)
     - 60.7
     - 1.08
   * - bank switches 12 um
     - 59.0
     - 1.08
   * - coupling capacitors 0.49 pF
     - 65.0
     - 1.11
   * - MP 64.8 um
     - 55.4
     - 1.14
   * - MN 28.8 um and MP 57.6 um with the mirror units widened to keep the
       operating current
     - 49.1
     - 1.18
   * - MN 28.8 um and MP 57.6 um with the mirror unchanged
     - 41.9
     - 1.21

The last was kept, because start-up follows the gm at the operating point and
the supply current row leaves room for it. In runs 1 and 2 of the README it
met the row at four corners and missed it at freq_low (ff, 85 C, 1.08 V, more
MIM), where the growth is slowest. That row stays pending.

Operating point at -40 C with the core disabled
-----------------------------------------------

The start-up bench failed at slow_cold with 'Transient op failed, timestep too
small' before any time point. With en at 0 every core and bias device sits in
deep subthreshold at -40 C, so several nodes have no conductance to ground worth
the name. ``rshunt=1e12`` in the sign-off options gives each node 1 pA/V, far
below any current of the circuit, and the operating point converges.

MN drain to gate above 1.5 V at fast_hot
----------------------------------------

The stress bench (band 15, bias code 7, 0.2 V tune) read 1.531 V between the
MN drain and gate at fast_hot in run 2 of the README. The tank is
swing-limited, so ind_n peaks 0.17 V above the 1.32 V supply while the MN gate,
driven from ind_p through CN, sits 0.04 V below vss. A smaller CN lowers the
gate swing but also the loop gain that start-up at freq_low already lacks, so
each attempt was run on a copy of the project with ``signoff sim
signoff/rhotank.toml stress --corner fast_hot`` and ``startup --corner
freq_low``. RN is resized with CN to keep wRC near 20 (the plan's lead rule).

.. list-table::
   :header-rows: 1

   * - Attempt
     - vmax_v at fast_hot
     - startup_ns at freq_low
   * - CN 0.3 pF, RN 5 kohm, buffer R1 20 kohm (run 2)
     - 1.531
     - 60.4
   * - CN 0.22 pF, RN 6.8 kohm
     - 1.484
     - 62.4
   * - CN 0.15 pF, RN 10 kohm
     - 1.465
     - 71.9
   * - CN 0.15 pF, RN 5 kohm (wRC 10, breaks the lead rule)
     - 1.472
     - 53.2
   * - MP 48 um
     - 1.498
     - 63.6
   * - buffer R1 100 kohm
     - 1.537
     - 57.7
   * - CN 0.22 pF, RN 6.8 kohm and buffer R1 100 kohm
     - 1.490
     - 58.2

The last was kept: it meets the stress row and starts faster than run 2. The
longer R1 takes the self-bias of the buffer, which the inverter gain reflects
onto the tank through C1, off the tank loss. The same copy read 2.435 GHz and
107.2% swing at tt, 109.5% at slow_cold, duty 49.4 to 53.0% over the ten
samples at slow_cold, kvco 46.8 to 114.9 MHz/V at slow_cold and 1.231 mA at tt. Run 3 of the
README, a clean-clone CI run of this design, gave the same figures and 1.490 V
of stress at fast_hot.

Start-up at freq_low still above 50 ns
--------------------------------------

With the stronger pair, start-up met the row at four corners and missed it at
freq_low in runs 1 to 3 of the README (ff, 85 C, 1.08 V, band 0, bias code 0).
The node voltages of the startup deck at freq_low, rerun in ngspice outside
the sign-off from its run folder, show why:

- With en at 0 the tank common mode sits at 1.055 V. After enable it falls to
  its operating point of 0.615 V over about 25 ns.
- During that fall the residue of oscillation decays from 3.7 mV to about
  0.08 mV. The current CN dV/dt through RN, together with the sag of vbn, holds
  the MN gate about 0.14 V below vbn, so MN carries only about 60 uA.
- Growth starts near 35 ns with a time constant of about 2.9 ns.

Attempts on copies, each with ``signoff sim signoff/rhotank.toml startup
--corner freq_low``: RP 10 kohm gave 66.5 ns and RP 5 kohm 72.1 ns; the others
are in the table above. The best that keeps the lead rule is 58.2 ns, the
design as it stands. Pull-downs on the bank unit nodes, which sit at -0.28 V
after the fall, made it worse (64 ns in a separate ngspice transient). The next
remedy is a keep-alive pre-bias that holds the disabled common mode near its
operating point: a 0.5/10 um NMOS from ind_n, gated by enb, held it at 0.88 V
and reached 90% of the final swing about 49 ns after enable in a separate
ngspice transient (not the row's measure). It changes the disabled state, in which en at
0 stops the core current, so it needs a plan review first and is not adopted.
The row stays pending with its best figure.

vvar settles slowly after enable
--------------------------------

Not a missed row, but seen in the same transients at freq_low: vvar is 0 V
while disabled, is pulled to -0.15 V through the varactor coupling as the tank
common mode falls, and recovers at about 3.5 mV/ns, so it settles about 250 ns
after enable and the frequency drifts for that long. An ideal vvar source in a
diagnostic copy shortened start-up by only about 2.5 ns, so it is not the
start-up lever. A stronger vvar pull-up or a vvar held while disabled is the
fix, to come with the plan review above; no change is in yet.

Start-up at freq_low: the disabled state redesigned
---------------------------------------------------

The start-up row missed at freq_low (58.2 ns in run 3) because the disabled
tank rested at 1.055 V with MN's gate at vss. After enable the coupling
capacitor CN had to lose about 0.9 V of charge through RN while the tank
common mode fell to 0.615 V, and the oscillation decayed from 3.7 mV to about
0.16 mV before it could grow. Each design below was run as one ngspice
transient of a scratch copy of the macro at freq_low (band 0, bias code 0,
80 ns, en rising at 5 ns, start-up read with the startup bench's measure),
and the last with ``signoff sim signoff/rhotank.toml startup``.

.. list-table::
   :header-rows: 1

   * - Disabled state
     - startup_ns at freq_low
     - Disabled current at tt
   * - Run 3 design (vbn at vss, the tank free at 1.055 V)
     - 58.7
     - 134 uA above iref
   * - MP gate pulled to vdd by a 1 um PMOS, tank held at 0.6 V by two NMOS
       switches to an ideal level
     - 51.0
     - RP then carries (vdd - 0.6 V) / 20 kohm, about 30 uA, into the hold,
       and the tank only reached 0.88 V
   * - MN trickled by an ideal 2.6 Mohm from enb into a diode (vbn 0.32 V,
       tank 0.76 V)
     - 36.7 (20.1 at tt)
     - about 80 uA in MP and MN
   * - The same with 1 Mohm
     - 33.8
     - not measured, above the 2.6 Mohm case
   * - Trickle from a 0.15/100 um PMOS into a 1.08 um diode, buffers and
       bank dividers gated by en
     - 41.8 (22.6 at tt)
     - 5.2 uA
   * - The same with a 0.15/50 um PMOS
     - 40.3 (21.7 at tt)
     - not measured, above 5.2 uA
   * - The 100 um trickle with the vvar copy fed from the iref pin, so that
       vvar stays live
     - 38.6
     - 21.6 uA, because the vvar generator then draws its 11 uA

The fifth was adopted. The tank cannot rest at its running level without
current, because RP ties MP's gate to the tank: with the gate pulled off, RP
carries current into any hold, and with the gate free, MP runs. With MN's
gate a little below threshold instead of at vss, MP and MN together carry
about 5 uA, the tank rests near 0.87 V (0.89 V at freq_low), and CN holds only
about 0.35 V more than in operation. In the working-tree sign-off run of
commit 9385e21 the row read 41.8 ns at freq_low and 13.8 to 23.5 ns at the
other corners. A live vvar gained 3 ns more but does not fit the disabled
current until the vvar generator is rebuilt for about 1 uA.

Current while disabled
----------------------

With en at 0 the macro of run 3 drew 184 uA from vdd at band 8, 134 uA above
the reference: about 117 uA of class-A current in the buffers, whose self-biased
first inverters sat at their trip point, 6 uA in each bank divider at 1, and
11 uA in the vvar generator. Both outputs sat at 0.48 to 0.67 V, mid-rail into
the dividers. Each buffer now has a footer under its first inverter and a
pull-up on its output, both driven by en, so while disabled the first stage
sits at vdd, R1 carries nothing and the output is held low. A NOR with enb
replaces the true-bit inverter of each bank bit, so no divider draws while
disabled. With the trickle above, ``signoff sim signoff/rhotank.toml current
--corner tt`` reads 5.25 uA at band 15 (the disabled_current row, 10 uA at
most) and 1.236 mA in operation (the supply_current row, 1.25 mA at most).
The gating costs about 5 uA of the supply current margin, which is now 14 uA.

Output swing counted the overshoot
----------------------------------

The output_swing row read 104.9% in run 3 because the peak-to-peak of each
cycle counted the overshoot of the buffer output past both rails. An output
that overshoots one rail and falls short of the other still read above 100%.
The row now takes, for each cycle, the reach between vss and vdd with anything
beyond a rail clipped, and reads exactly 100% for a rail-to-rail clock.

Short windows refused at the cold corners
-----------------------------------------

The first short windows, 17 ns from a kicked start with the last 20 cycles
measured, were refused in the working-tree sign-off run of the gated design:
the period drifted 0.0141% between the halves of the window at freq_high
(coverage, limit 0.01%) and 0.0103% at slow_cold (kvco), and the duty cycle
drifted 0.53 points at slow_cold (limit 0.5). After the kick the tank common
mode, vbn and vvar move 10 to 25 mV to their running values with a time
constant near 4.5 ns at -40 C, and the buffer self-bias moves the duty cycle
with a similar one. The frequency benches now run 20 ns and the duty bench
19 ns, which ``signoff sim`` passed at freq_high (coverage) and slow_cold
(kvco and duty).

Frequency on the drawn core
---------------------------

The first drawn core read 2.495 GHz at band 15 and 0.2 V tune at tt, against
2.753 GHz on the schematic with its estimated wire loads (core bench, then
coverage bench). Wiring between the unit_a and unit_b nets crossed the off
switches, the dummies were tied to the tank, a TopMetal1 plane lay over the
arrays, and source and drain strips ran on two metals (6.75 fF from drain to
source in MN alone). Separating the two sides of the bank, floating the
dummies, TopMetal1 strips per row, Metal2 off the strips and gate_n moved out
from under CF brought the extracted capacitance on ind_p to 16.7 fF to vss
(24.4 fF with vdd, 52.0 fF of wiring in all) and on ind_n to 19.8 fF (20.3 fF,
49.3 fF), against the 60 fF per side that Cwire_ind_p and Cwire_ind_n stood
for. With the drawn core in the macro and those two loads removed, the centre
code read 2.408 GHz at tt (``signoff sim signoff/rhotank.toml osc``), 1.1%
below the schematic's 2.436 GHz and 8 MHz above the centre_frequency row's
2.40 GHz. CF was trimmed from 13 to 12.6 um (0.25 to 0.235 pF) in the
schematic and the layout, and the same bench then read 2.443 GHz.

The extraction holds no resistance, so the route resistance was estimated
from the kit's sheet and via resistances and the cut counts in the GDS:

.. list-table::
   :header-rows: 1

   * - Path
     - Estimate
     - Effect
   * - ind_p or ind_n, TopMetal2 spine, TopVia2 fields and bank-row crossings
     - 0.2 to 0.3 ohm per side
     - about 0.5 ohm in series with the 12.3 ohm of the inductor, about 4%
       of the tank Q
   * - MP drain stack, MN drain stack
     - 2.6 ohm, 5 ohm
     - in series with the transistors, not with the tank capacitance
   * - bank feed of one unit, both sides
     - 35 to 40 ohm, mostly one cut per switch strip
     - against a switch of about 165 ohm, an on unit's Q falls from about 25
       to about 20
   * - varactor gate path, each side, and the vtune link
     - 8.6 ohm and 2.5 ohm
     - about 20 ohm around the varactor's differential loop

KVCO at slow_cold on the drawn core
-----------------------------------

The working-tree sign-off run with the drawn core (Magic's netlist, CF at
12.6 um) read kvco_min at 38.4 MHz/V at slow_cold, bias code 7, against the
row's 40 MHz/V, which the schematic had met (45.0 MHz/V). The extraction puts
19 fF of wiring on each varactor gate node, 11 fF of it to vtune, so the
varactor's share of the tank and the tuning range at band 8 fell about 10%
(60.3 against 66.0 MHz at tt). The weakest step was 0.2 to 0.4 V at every
corner, with the C-V centre at 0.648 V at slow_cold. The vvar level diode MNL
was widened from 2 to 2.3 um, which the bias block bench showed to lower vvar
by 20 to 28 mV over the corners. ``signoff sim`` of the kvco bench then read
44.4 MHz/V at slow_cold and 41.2 MHz/V at freq_low, where the 0.8 to 1.0 V
step is now the weakest. Run 4 of the README read 40.9 MHz/V at freq_low, a
margin of 2%. A larger varactor, which would raise every step, needs the
layout redrawn and was not tried.

Magic's netlist too dear to simulate
------------------------------------

Magic extracts every finger of every transistor and every segment of the
divider resistors as its own device: 134 MOS fingers and 100 rppd segments
against 34 and 20 in the schematic. The working-tree sign-off run of the
macro with that netlist spent 11,608 CPU-s, against 5,933 CPU-s for the
schematic with 17 ns windows, both on a machine that another job kept busy.
layout/reduce.py now merges the fingers that share their nets and length into
one device with ng, joins series segments of rppd, and drops the shorted dummy
capacitors, keeping 1,377 of the 1,453 parasitic capacitors. Both sign-off
configurations simulate this netlist, and signoff compares it with the
schematic. It is not the same as Magic's: the core bench read 2.740 GHz at tt
and 2.653 GHz at freq_low against 2.760 and 2.675 GHz, and start-up at
freq_low read 47.1 ns in run 4 against 43.1 ns with Magic's netlist
(``signoff sim``). The merged devices are modelled with nf equal to the
finger count, as the schematic is. Which of the two the silicon follows more
closely was not found out.

CI time above 6,000 CPU-seconds
-------------------------------

Run 4 of the README, the clean-clone CI run of commit 2693577 with the
reduced netlist, spent 6,509 CPU-s while another job used four of the eight
cores. The steady-state benches were cut from 45 to 60 ns to 19 or 20 ns and
start-up from 150 to 66 ns; shorter windows were refused by the drift check at
the cold corners (see above). Replacing the stacks of the vvar copy by single
long devices would have made each transient about 23% cheaper (14.1 against
18.2 CPU-s for one 16 ns transient at tt), but it moved vvar by 0.2 to 0.4 V
and made it follow the bias code, so it was not kept.

Run 6 of the README, the clean-clone CI run of commit 691e78d, spent 7,654
CPU-s in 17 min 48 s, with only short model experiments on other cores for
about five of those minutes. That is 28% over, before the model adds its
own bench and fault. ngspice's accounting of a 6 ns osc transient at tt put
10.6 of its 12.2 s in the device load, and 97 of the macro's 161 PSP
devices were in vco_bias, whose nodes sit at DC in every steady-state
bench: with the bias replaced by ideal sources, for timing only, the 20 ns
osc transient took 14.1 s against 28.4 s. Shorter windows were no way out,
because 20-cycle windows ending before 18.5 ns were refused at slow_cold and
freq_high. Neither a looser reltol, a larger trtol, the trapezoidal method
nor device bypass changed the cost by more than the run-to-run spread.

The bias was therefore redrawn with the same function in fewer devices:

- The unit arrays in parallel (MD, MG4, MG2, MDM, MPL and MPM) became single
  devices with the units as fingers, at the same width per finger. The osc
  frequency at tt moved 52 kHz.
- The copy of the reference for the vvar generator runs at four times its
  current: single units stand for the two stacks of 4 of the base and for the
  stack of 4 of group 4, and stacks of 2 and 4 for the stacks of 8 and 16, so
  9 devices do the work of 36. MPM, the PMOS diode that takes the copy, was
  widened from 4 to 20 um to divide it back. vvar at bias code 4 moved +2.1,
  -5.2, +11.5, +3.4 and -0.9 mV at tt, slow_cold, fast_hot, freq_high and
  freq_low (operating points), and the supply current at code 4 rose 10 uA.
  The single units have more flicker noise than the stacks that they replace,
  and carry about a fifth of the low-frequency noise on the varactor drive at
  tt in the model.

The bias now has 44 devices instead of 97, and the 20 ns osc transient at tt
costs 20.0 CPU-s run alone. With eight simulations at a time on this
eight-core machine, the same transient cost 21.5 to 28.7 s (memory
contention), so CI now runs signoff two simulations at a time, as a two-core
CI machine would. The working-tree sign-off run of the macro with the new
bias and the model (eight at a time) spent 6,324 CPU-s in 15 min 23 s. Run 7
of the README, the clean-clone CI run of commit db5b421 with the model and
its fault, spent 5,248 CPU-s, inside the 6,000 that CI is held to.

KVCO window refused at slow_cold with the new bias
--------------------------------------------------

In the working-tree sign-off run of the redrawn bias, the kvco bench at
slow_cold refused its window at bias code 0 and 0.6 V: the period drifted
0.0102% between the halves against the 0.01% that the drift check allows.
osc at slow_cold (lowest codes) reached 0.0092% in the same run. The drift
is the tank common mode, which settles through RP and CP with a time
constant near 2.4 ns after the kick, so each frequency bench (osc, coverage,
kvco, pushing, core and the model's transients) now runs 21 ns and measures
after 10 ns, 1 ns later than before, which shrinks the drift to about two
thirds. The duty bench keeps its 19 ns, because its own drift check passed
with room.

Model operating points lost in the log
--------------------------------------

The model's first sign-off run failed at slow_cold and freq_high with "no
operating point for point 74": ngspice wrote a gmin-stepping note to stderr
in the middle of the line that carried the operating point on stdout. The
model now keeps stdout and stderr in separate files, parses only stdout,
and still fails on an error in either.

Start-up and duty cycle missed at crossings
-------------------------------------------

The crossing run of the redrawn bias (Crossings record, commit 26966c2)
missed three rows beyond the sign-off corners: the duty cycle fell to 43.78%
in one mismatch sample of ten at ss, 1.08 V, -40 C with fast passives,
start-up at freq_low took 57.5 ns with the reference current 10% low (77.9 ns
at 20% low), and 2 of 10 mismatch samples at freq_low started in 50.88 and
57.96 ns. The old bias gives the same low-reference start-up (57.99 ns), so
the redraw did not cause it. The two causes and their fixes follow.

Start-up boost
~~~~~~~~~~~~~~

Growth at band 0 and bias code 0 is set by the pair's gm at its operating
point, which falls with the reference current and with mismatch. At freq_low
the tank common mode takes about 15 ns to reach its running level after
enable, and the oscillation then grows with a time constant of about 2.9 ns.
Copies of the startup deck of commit 05ebe59 at bias code 7, run in ngspice
from their ``signoff sim`` folders, read 25.3 ns at freq_low, and a settled
swing only 3 to 7.3% above that of code 0 at the five corners,
so a start-up boost was added to vco_bias: for a short time after enable the
switched groups of the reference diode and of its vvar copy are cut off, so
the core starts at the code 7 current whatever the code, and the copy keeps
vvar where it was. An RC timer on enb (rppd and MIM) and an inverter end the
boost. Each design below was run with ``signoff sim signoff/rhotank.toml
startup`` at the five corners and the low-reference bench at freq_low,
with the buffer's M4 at 2.1 or 2.15 um and R1 still at 100 kohm (next
section). The design kept, with R1 at 50 kohm, reads 25.73 ns at freq_low in
run 10 of the README.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Design
     - startup_ns at freq_low (other corners)
     - Low reference at freq_low, 45 and 40 uA
     - Swing above its final value after growth
   * - No boost (run 9 of the README; Crossings record)
     - 47.07 (14.9 to 25.2)
     - 57.5 and 77.9
     -
   * - Code 7 level, 80 kohm and 0.5 pF, the boost ending about 30 ns after
       enable at tt, 33 ns at freq_low and 43 ns at slow_cold
     - 25.27 (12.3 to 18.6)
     - 28.1 and 31.4
     - 8.8 and 9.9%
   * - Code 6 level (group 1 left on)
     - 27.64 (12.7 to 19.5)
     - 30.5 and 34.7
     - 7.4 and 6.2%
   * - Code 7 level, 60 kohm, ending about 21 ns after enable at tt
     - 25.27 (12.3 to 18.6)
     - 28.1 and 33.3
     - 5.5 and 2.2%

The first design, with ten mismatch samples at freq_low, started in 22.9 to
27.2 ns. Its review (case 35 of the design review) found the swing held up to
10.6% above its final value in one mismatch draw at 40 uA, so that the end of
the boost, not the growth, set the start-up time (37.6 ns). A boost at the code 6
level lowered that excess by only about one point and started 2.4 ns later.
The shorter timer was kept: where growth is slow the boost now ends before the
swing has settled, so there is no plateau to fall from, and where growth is
fast the swing is within 2% of its final value by 35 to 41 ns. The timer first
had a preset PMOS and the copy its own series switch. Both were removed, and
the reference and the copy share one switch, because every device costs
CPU time in each transient step: RB alone recharges the timer to 96% in
100 ns off.

Buffer centred for the duty cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The duty cycle sat about 2 points below 50% at every corner with the divider
load. At ss, 1.08 V, -40 C and fast passives the first inverter's output
swings least, so the second inverter's trip point against that output's mean
moves the duty cycle most there (sigma 1.16 points over ten samples). In copies
of the worst sample, M4 (the second inverter's PMOS) at 2.1, 2.2 and 2.7 um
against 1.9 um moved it by +1.7, +2.5 and +5.9 points, and doubling both
second-stage devices lowered it by 0.5 points, because the first inverter then
swings less. M4 is now 2.1 um, which put that crossing at 47.59 to 52.99%
in ``signoff sim`` on the working tree. With R1 also halved, as below, the
working-tree sign-off run reads 49.22 to 51.90% there and 48.50 to 51.83%
at the five corners.

The same run refused the duty window at slow_cold in one sample: the duty
cycle drifted 0.51 points across the window (0.5 allowed), because the buffer
input settles through R1 (100 kohm) with a time constant of about 3.7 ns
there. R1 was halved to 50 kohm. The same sample then drifted 0.14 points in
the old window and 0.27 points in a window 2 ns shorter (17 ns, the last
11 ns measured), which the duty bench now uses to pay for the crossing rows.
The lower R1 costs about 0.45 ns of start-up at freq_low. The frequency
windows were not shortened in the same way: the osc bench with 19 ns windows
(``signoff sim`` at the five corners on the working tree) read a period drift
of 0.0096% at slow_cold, against the 0.01% that the measurement allows, so
they stay at 21 ns.

Quiet bias
----------

The phase-noise estimate of run 10 was -103.5 dBc/Hz at fast_hot, against
-108 dBc/Hz for the stretch row, and 97% of it was low-frequency noise turned
into frequency noise. The model's .noise records of that design, from
``signoff sim signoff/rhotank.toml model --corner fast_hot``, put about
88 nV/rtHz at 1 MHz on vvar, which drives both varactor gates as vtune does,
and the pair's common mode was weighted by a sensitivity of 213 MHz/V taken
from a bias-code step. The entries below record what failed while the bias
was made quieter. Figures come from ``signoff sim`` on the working tree,
one bench at one corner, unless they name a run of the README.

Common-mode sensitivity from a bias-code step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias-code step moves the amplitude as well as the common mode, so it
overstated the common-mode path. The model now injects 25 uA of common-mode
current into the tank either way in two transistor transients and takes the
frequency change over the common-mode change. In run 11 of the README that
reads 87.8 MHz/V at fast_hot, against 213 MHz/V from the code step in run 10,
7.7 dB lower, as the model review had estimated, and 59 to 103 MHz/V over the
five corners.

vvar filter pulled down at enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 1 Mohm rppd with 3 pF behind the generator (a 3 us pole) brought the vvar
path to -126.4 dBc/Hz at fast_hot, but the frequency at freq_low, band 0 and
bias code 0 was still 5.9 MHz off 600 ns after enable. The tank common mode
falls about 0.3 V at enable, from its disabled rest near 0.87 V, and the
varactor coupling capacitors carry that step onto the gates, whose charge
then flows into the filter capacitor: vvar fell 60 mV within 30 ns and
recovered with the filter's time constant. A switch across the filter
resistor now stays closed while disabled and until a 460 kohm, 2 pF timer on
enb has run down, 370 to 560 ns after enable, so the generator takes that
charge. The generator was too slow for that at first, because its output
impedance is the replica's 1/gm in series with the level diode's, and vvar
recovered with about 250 ns. The replica and its sink now run at 5 uA instead
of 1.25 uA, the level diode carries twice its current in two fingers, the 1 pF
on the raw level was dropped and the filter is 2 Mohm with 2 pF. vvar then
recovers to within 1 mV by 400 ns in vco_bias alone, and the settling bench
reads 187.7 ns at freq_low, 164.3 ns at fast_hot and 140.8 ns at tt. The two
stages cost 14 uA of supply current (1.2126 mA at tt).

A 1.2 us record of the same start-up at freq_low, outside CI, stays within
0.01 MHz of its final frequency from 600 ns to its end, with vvar within
0.2 mV, so nothing slower than the settling record follows it.

Filter charged by the kick of the steady-state benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The steady-state benches start from the enabled operating point, where the
bypass is open, and the tank common mode then moves from its operating
point to its running level within a few nanoseconds of the kick (67 mV at
fast_hot, 25 mV at freq_low). That puts charge on the filter as the enable
step does, so vvar reads 9 mV low at fast_hot and 1.4 mV low at freq_low for
the rest of the record. These benches therefore read the frequency up to
about 0.5 MHz from the fully settled one at fast_hot. Every row that they
hold has a margin of several MHz or percent, so the bias is stated here and
not corrected. The settling bench starts from the disabled state and is not
affected.

Frequency reference with another time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first settling post took its final frequency from a second transient
from the enabled operating point with 2 ps steps, while the start-up record
uses 4 ps. At freq_low the 4 ps record reads 1.5 MHz below the 2 ps one, so
every record looked unsettled by about that much. The post now takes the
final value from the record itself and refuses a record whose last 50 ns
still drift by more than 0.1 MHz.

vvar hold while disabled
~~~~~~~~~~~~~~~~~~~~~~~~

The filter must not start from zero at enable, so a hold keeps vvar near its
running level while en is 0. The first hold was a scaled copy of the
generator fed by a stack of four reference units from the dummy diode, at
2 uA. Its level diode was 0.31 um wide and its reference current followed
the stack rather than the quarter copy, so it sat 13 to 125 mV below the
running vvar over the five corners, most at the hot corners, and added
2 uA to the disabled current. The dummy diode itself is now the hold's level
diode (MHL, 8 um long like MNL), and the reference current runs a copy of the
replica and a sink mirrored from MHL, so the hold draws nothing from vdd.
After MHL was set to 15.5 um it lies within -6.8 to +11.6 mV of the running
vvar, which the bypass window removes. The disabled current is 5.35 uA at
tt.

Mirror path above its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vvar filtered, the phase-noise estimate is -112.8 dBc/Hz at fast_hot in
run 11, but the bias mirror through vbn gives -120.0 dBc/Hz at freq_high and
-120.2 dBc/Hz at fast_hot against the -122 dBc/Hz of the plan's budget. Its
noise is the flicker noise of the 0.27/0.13 um reference units (MD with
24% of the common-mode noise at fast_hot, MG2 and MG1 with 9%). Three ways
were tried or worked out:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Reference and copy units at 0.54/0.26 um, four times the area, MN
       unchanged
     - vbn fell from 0.603 to 0.461 V at tt at the same current, because the
       short units carry a higher threshold, and the supply current fell
       from 1.213 to 0.856 mA. Restoring the ratio needs narrower units,
       which gives back most of the area. Reverted.
   * - An RC filter on vbn
     - The resistor's own thermal noise is about that of the diode at 1 MHz
       (20 nV/rtHz for 20 kohm against about 16 nV/rtHz), so 3 dB needs a pole
       near 0.3 MHz (100 kohm with 6 pF). Its bypass would have to stay
       closed well past the start-up record, as the plan warns. Not built.
   * - MN and the units together at L = 0.26 um, on the schematic core
     - See the figures below.

The third, on a copy with the schematic core (``signoff sim --schematic``):
MN at 57.6/0.26 um with the units at 0.54/0.26 um raised the mirror ratio,
so the supply current rose to 1.267 mA at tt, and the disabled current to
103 uA because the trickle diode no longer matches MN. The mirror path read
-116.2 dBc/Hz at freq_high, worse, since the core current and the swing grew
with the ratio. A fair trial needs a new ratio, a new trickle and the core
redrawn, so none of the three was kept. The path stays above its budget, at
-120.0 dBc/Hz worst, while the phase_noise_stretch row is met with 4.8 dB.

Start-up slower with vvar held
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the hold and the filter, start-up at freq_low, band 0 and bias code 0
takes 28.5 ns instead of 25.7 ns, and 45.0 ns instead of 34.3 ns with the
reference current 20% low (both figures from ``signoff sim`` at freq_low on
the old and the new bias). Two things differ at enable: the varactors now
start at their running gate bias instead of at 0 V, and the iref pin rests on
the hold's level diode at 0.574 V instead of 0.505 V. Which of the two costs
the time was not separated. Every start-up row is still met, the 20% low
reference with 10% to spare.

Supply pushing split by cause
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model now splits pushing among its causes at each corner. In run 11 of
the README it reads -37.9 MHz/V on the transistors at fast_hot, of which vvar
explains +5.7 MHz/V, the tank common mode through the junction capacitances
-1.7 MHz/V and the varactor's describing function -0.3 MHz/V. The remaining
-41.6 MHz/V follows the swing (1.17 V of differential amplitude per volt of
supply) through the pair's own nonlinear capacitances, which the model does
not carry. The
tank is voltage-limited, so the swing follows vdd. Three attempts were made
at that largest part with the pushing bench at freq_high, the worst corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - pushing_mhz_v at freq_high
     - Other figures
   * - Bias code 0 instead of 4 (27% less core current), extracted core
     - 46.1, against 52.1 at code 4
     - 55.6 at code 7. Current alone does not take the tank out of voltage
       limiting.
   * - 50 ohm rppd (10/1.9 um) in MP's source, schematic core
     - 24.3, against 72.4 on the same schematic core without it
     - 13.2 at tt, supply current 1.106 mA, start-up 37.0 ns at freq_low
   * - 100 ohm rppd (10/3.8 um) in MP's source, schematic core
     - 13.5
     - 4.3 at tt, supply current 1.045 mA, no steady swing at freq_low
       within the 66 ns start-up record (0.13 V peak-to-peak)

Source degeneration works on the swing, but it changes the drawn core and
costs start-up margin at freq_low, so it was not landed. The pushing stretch
row stays unmet. Its best figure on the landed design is 49.4 MHz/V at
freq_high in run 12, with the three blocks drawn (50.4 MHz/V in run 11).

KVCO window refused at slow_cold with the filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off run of the filtered vvar (``signoff run -j 6`` on the
working tree) refused the kvco window at slow_cold: its period drifted
0.0103% between the halves of the last 20 cycles, against the 0.01% that the
measurement allows, where the design before it read 0.0096%. The osc,
coverage, kvco, pushing and core benches and the model's transients now end
2 ns later (23 ns, the last 11 ns kept), and the same kvco run then passed
with 50.4 MHz/V least at slow_cold.

Filter capacitors above the kit's MIM size
------------------------------------------

The first layout of vco_bias drew CF and CBY as single 36.5 um MIMs by
skipping the size check of the kit's cap_cmim procedure, which allows at most
30 um a side. The kit's KLayout DRC passed them, but a plate outside the
generator's range has no support in the kit. Each is now two 25.8 um MIMs in
parallel (1,331 against 1,332 um2), in the schematic and the layout, drawn
with the check in place.

Fault not caught on the drawn bias
----------------------------------

The first working-tree sign-off of the drawn blocks failed its faults check.
bias_base_array patched only the schematic, so the extracted bias no longer
matched it and supply_current gave no value. The patch now also turns four of
the diode's units in the layout row into dummies, LVS matches, and the row
fails as it should (run 12).

Rows on the drawn bias and buffers
----------------------------------

Drawing vco_bias and vco_buffer and extracting them moved eight rows by more
than a tenth of their margin between run 11 of the README (the two blocks as
schematics with estimated wire loads) and run 12 (all three blocks extracted).
The same change replaced the wire loads with the routes of the placement:
vbn from 10 to 3.3 fF, vvar from 10 to 2.4 fF, each output from 5 to 0.8 fF,
and 2.3 fF added on each tank node for its route to the buffer. Each cause
was found with ``signoff sim`` at the row's corner on three copies of the
working tree, each with one change undone: the bias as a schematic, the
buffers as schematics, or the old wire loads. The copies carried the first
route estimates (2.7 fF on vbn and 1.9 fF on vvar), which move no row by more
than 0.5 ns or 1 uA.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 52

   * - Row, corner
     - Run 11
     - Run 12
     - Cause
   * - centre_frequency, tt
     - 2.4314 GHz
     - 2.4251 GHz
     - More capacitance on the tank. The buffers' extracted inputs take
       3.3 MHz, the tank routes less the lighter vbn and vvar loads 2.3 MHz,
       and the bias 0.9 MHz (copies: 2.4284, 2.4274 and 2.4260 GHz).
   * - kvco_min, freq_low
     - 41.8 MHz/V
     - 41.5 MHz/V
     - The same tank capacitance dilutes the varactor. The buffers and the
       routes take about 0.2 MHz/V each, and the bias gives 0.2 MHz/V back.
   * - supply_current, tt
     - 1.2192 mA
     - 1.2309 mA
     - The drawn bias holds 17 fF of wiring on vbn. With more capacitance,
       vbn carries less of the ripple that RN passes back from the MN gate,
       and MN's mean current rises by about 1.4 uA per fF: the copy with the
       schematic bias read 1.2059 mA, and 1.2304 mA with 17 fF added on vbn.
       The buffers' extracted stage1 and output wiring adds about 24 uA of
       switching current, and the output routes cut from 5 to 0.8 fF take
       about 31 uA off. With the old wire loads the drawn blocks read
       1.2609 mA, which misses the row.
   * - device_stress, fast_hot
     - 1.488 V
     - 1.486 V
     - The tank loads lower the swing a little. The buffers' inputs and the
       routes each take about 1 mV.
   * - bias_startup, slow_cold
     - 37.49 ns
     - 39.29 ns
     - The extracted wiring adds 50 fF on iref and 17 fF on vbn, which the
       reference current charges at enable, and 17 fF on the boost timer's
       dlyn. The bias bench on the schematic read 37.47 ns with the new vbn
       route, so the route itself moves it by 0.02 ns.
   * - startup_mismatch, freq_low
     - 30.83 ns
     - 33.76 ns
     - The extracted netlists name and order their devices differently, so
       the ten mismatch samples are new draws. The nominal start-up moved
       0.08 ns, and the copy with the schematic bias read 30.41 ns.
   * - startup_iref_40, freq_low
     - 45.04 ns
     - 43.73 ns
     - The higher core current from the vbn capacitance starts the tank
       sooner. The bias, the buffers and the routes each take about 0.4 ns.
   * - duty_min_low_supply_bcs, freq_high at 1.08 V
     - 49.27%
     - 48.12%
     - New mismatch draws, as for startup_mismatch. Without mismatch the
       duty cycle there reads 49.54 to 49.73% on all four netlists.

The supply current now depends on the output routes, about 2.9 uA per fF on
each output (C V f at 2.45 GHz), against the row's 19 uA of margin in run 12.
The datasheet asks for the divider against the output pins.

Not a row, but seen in the model of the same run: the common-mode
sensitivity at freq_high rose from 92.3 to 115.6 MHz/V, and with it the two
phase-noise paths through the tank common mode. The pair's path went from
-118.4 to -116.4 dBc/Hz against its budget of -117, the bias mirror's from
-121.0 to -119.0 dBc/Hz against -122, and the total at freq_high from -114.0
to -112.8 dBc/Hz. The model bench at freq_high on the same copies tracks it
to the capacitance on vbn: 92.3 MHz/V with the schematic bias (2.7 fF on
vbn), 114.9 MHz/V with the drawn bias (about 20 fF) and 121.9 MHz/V with the
old 10 fF route estimate added to it. Each injection moves the tank common
mode by only 8 to 9 mV, so the figure carries the resolution of two
frequency windows. The worst total, -112.8 dBc/Hz at fast_hot, did not move,
and the phase_noise_stretch row holds with 4.8 dB. Nothing was changed for
it. A shorter vbn inside the bias (its unit row's gate bar and the run up to
the pin) was not tried.

CI above its CPU budget
-----------------------

Run 12 of the README spent 8,113 CPU-s, of which about 7,000 went to the rows
of signoff/rhotank.toml, against the 4,000 CPU-s that those rows may take
beside the band-select search and the quadrature version. The cost was set
by the step limit, not by the error control: a 17 ns duty transient at gear
steps of 2 ps took 8,526 time points and 18.1 s at tt, and at trapezoidal
steps of 8 ps it took 2,147 points and 6.3 s, with the duty cycle within
0.01 points. Gear's numerical damping also lowers the frequency as the step
grows (3.5 MHz at 5 ps at freq_low), while the trapezoidal rule stays within
0.4 MHz of gear at 2 ps there. The benches therefore integrate with the
trapezoidal rule at 5 ps (frequency and stress) and 8 to 10 ps (duty,
start-up, settling), and the README (Time of CI) gives each comparison. The
rows took 3,412 CPU-s in run 13, and 3,602 with the new band-step record.

Shorter windows were tried as well and refused. A kvco record whose window
began at 8 ns instead of 12 ns failed its drift check at slow_cold and bias
code 0 (0.0101% between the halves of its period against 0.01%), and the
model's transients with the same cut read 85 ppm of the 100 ppm allowed at
slow_cold. Both keep their 12 ns.

Prescaler
---------

The entries below were met while the prescaler was sized on its schematic
and then on its extracted layout, each bench run at one corner with
``signoff sim signoff/vco_prescaler.toml prescaler``.

Inner node of the input NAND followed the clock while disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut the div2_clk NMOS sat at the top of the NAND stack and the
enable NMOS at its foot. With enable at 0 and the input clock running, the
node between them swung 0.43 V at every edge at slow_cold, so charge was
pumped from vdd through the top device into the floating node. The div2_clk
NMOS was moved to the foot of the stack, where its drain is held at vss
while the enable device above it is off.

Disabled current read from the clock spikes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input clock running, the disabled current averaged over whole clock
periods read -93 nA at slow_cold and 361 nA at fast_hot, against 0.25 and
139 nA with the clock stopped. The figure was the integration error of the
current spikes of every input edge, and it moved with the time step (6.5 nA
at a 20 ps step and 32 nA at 2 ps, at tt). The bench now runs the clock for
8 ns after disable, where the post script counts the gated edges (none must
pass), and takes the current over the last 2 ns of a 60 ns quiet tail.

Short low phase of the gated clock at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stage 0 toggled once in 29 edges at 2.0 GHz at slow_cold in the schematic,
because the gated clock was high for 369 ps of its 480 ps period. The gate
pulled gated_b up through two 1 um PMOS in series, and the NAND through one
1 um PMOS, so each falling edge came late and y was never precharged in
the short low phase. The gate PMOS were widened to 3 um and the NAND PMOS to
2 um, which brought the high time to 250 ps of 500 ps.

Runt at the end of the window on the first layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extracted layout read 22 of 24 gated edges at tt, with a gated
pulse of 48 ps. The retime flop was then clocked by a late clock, a NOR of
clock and enable_b, and open took 460 ps from the falling clock edge (142 ps
in the NOR, 190 ps in the flop and 128 ps in its inverter) against a low
phase of 282 ps, so it fell while clock was rising. The wiring held 27 fF on
clock and 17 fF on the late clock. The NOR was removed and the retime flop is
clocked by clock_b, with the stage sizes and the stage keepers, which keep it
static while clock_b stops high when disabled. The gate's PMOS on open was cut
to 0.6 um, because it only holds gated_b while the gate is closed, and the
tracks were spread from 0.6 to 0.8 um. The shortest gated pulse is now 300 to
320 ps at all three corners.

Ripple stages too slow at slow_cold on the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted layout then read 0 and 3 of 23 edges at slow_cold. q of stage 0
rose to only 0.75 V within the high phase with 11.4 fF of wiring on it, and
qn, the clock of the next stage, swung between 0.2 and 1.15 V with slow
edges, on which stage 1 missed counts. Neighbours that share a strip net are
now joined on Metal1 (8 tracks down to 7, 9.2 fF on q), and the stages were
widened: N2 and N3 from 0.8 to 1.2 um, P4 from 1.2 to 2.0 um, N4 and N5 from
1.0 to 1.6 um, and the forward inverter from 1.2/0.6 to 2.4/1.2 um. The
count is exact at 1.6 GHz at all three corners. At slow_cold the extracted
block still counts every edge at 1.8 GHz and misses counts at 2.0 GHz, which
leaves about 12% over the bench clock and 24% over the 1.45 GHz of the
synthesizer.

Hold first checked with the count clock stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench stopped div2_clk 5 ns after the gate closed, to save CPU
time, so the 200 ns hold was simulated with a quiet input. The synthesizer's
divider keeps running through the hold, and the gate must then block every
edge while the synchroniser and the input gate keep switching. The clock now
runs through the hold and 8 ns past the disable, and the count is still
exact at the three corners. The bench takes up to 114 s a corner instead of
about 21 s (run 13).
