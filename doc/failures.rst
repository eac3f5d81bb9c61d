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
the supply current row leaves room for it. In the sign-off run recorded in the
README it meets the row at four corners and misses it at freq_low (ff, 85 C,
1.08 V, more MIM), where the growth is slowest. That row stays pending.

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
MN drain and gate at fast_hot in the sign-off run recorded in the README. The
tank is swing-limited, so ind_n peaks 0.17 V above the 1.32 V supply while the
MN gate, driven from ind_p through CN, sits 0.04 V below vss. A smaller CN
would lower the gate swing, but it also lowers the loop gain that start-up
already lacks at freq_low, so no fix is in yet and the row is pending.
