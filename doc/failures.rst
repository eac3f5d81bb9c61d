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
