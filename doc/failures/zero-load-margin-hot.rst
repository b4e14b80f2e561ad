Loop: phase margin at zero load into 100 pF when hot
====================================================

The loop bench (Tian's method at INP, schematic) gives 31.2 degrees at ff_1p32V_85C with
zero load, 100 pF, 85 C and 1.32 V, and 32.9 degrees at 1.08 V. The typical corner at 85 C
and the fast corner at -40 C sit near 45. Every point with 0.1 mA or more has 70 degrees or
more, and every point at 0 pF has 56 or more.

At zero load MP carries only the ladder's 10 uA, so its gm is a few hundred uS, and the
output pole of the composite stage (gmp times A_E over the 125 pF on VOUT) falls to about
400 kHz at 85 C, against a crossover of about 1 MHz. The loop's phase reads -101 degrees at
100 kHz, -122 at 316 kHz and -148 at 1 MHz there, against -94, -102 and -122 at -40 C. Heat
lowers gmp at a fixed current and the rhigh Rz, and with them A_E (2.5 at 85 C against 4.8
at -40 C).

Attempts, each a screening run of the loop bench at that point with one change (schematic):

.. list-table::
   :header-rows: 1

   * - Change
     - Margin at ff, 85 C, 1.32 V, 0 mA, 100 pF
     - Cost or side effect
   * - design as it stands (1.9 pF from vgn to VSS)
     - 31.2 deg, 1.06 MHz
     - none; 32.6 deg without the vgn capacitor
   * - standing current on VOUT of 5, 10, 20, 40 uA
     - 37.8, 42.7, 49.7, 58.4 deg
     - 20 uA takes the quiescent current to about 62 uA, over the 50 uA limit
   * - Cm from 3.75 to 5 pF
     - 36.8 deg
     - slower wake-up
   * - no output capacitor inside the macro (25 pF removed)
     - 33.9 deg
     - its effect on the inner loop was not run
   * - 0.22 or 0.6 pF from node 2 to VIN
     - 30.3 or 28.6 deg
     - none gained
   * - Rz 85 to 120 kOhm
     - 32.5 deg
     - raises A_E everywhere else, more inner-loop gain
   * - resistor in series with Cm, 20 kOhm
     - 45.1 deg
     - margin goes negative at 10 mA at every corner (crossover moves to 20 to 60 MHz)
   * - input pair degenerated with 10, 20, 40 kOhm
     - 38.6, 44.4, 53.2 deg
     - gain-bandwidth falls to 0.7, 0.54, 0.38 MHz, which costs supply rejection at 100 kHz

No single change of these reached 45 degrees within the quiescent-current limit and the
other rows. The row bounds quiescent current only at 27 C, though, and the margin is short
only when hot, so the fix is a standing sink on VOUT that grows with temperature. A 1 uA copy
of the bias runs into a long-channel NMOS diode (low threshold), and a short-channel NMOS
(xms3, 8 um by 0.13 um, higher threshold) copies its gate voltage onto VOUT. The threshold
difference makes the copy small and steeply rising with temperature.

.. list-table::
   :header-rows: 1

   * - xms3 width
     - Sink at tt, 27 C
     - Sink at 85 C (tt, ff)
     - Worst margin at zero load, 100 pF
   * - 5 um
     - 1.8 uA
     - 5.8, 10.1 uA
     - 43.0 deg (ff, 85 C)
   * - 8 um (chosen)
     - 3.7 uA
     - 11.3, 19.1 uA
     - 49.3 deg (ff, 85 C, 1.08 V)
   * - 10 um
     - 5.2 uA
     - 15.6, 25.9 uA
     - 50.6 deg (ff, -40 C)

With 8 um the loop bench gives at least 49.3, 50.3 and 50.5 degrees over every load, load
capacitance, supply and temperature at the fast, slow and typical corners (``signoff sim``
of the loop bench at each corner, schematic), the kick row reads 0.19 at worst, and the
quiescent current at the typical corner is 47.1 uA of the 50 uA limit (iq bench).

The width went from 8 to 10 um when the vgn capacitor grew to 3.75 pF for the extracted core
(cpt-limit-cycle). The quiescent current at the typical corner is then 48.6 uA (iq bench),
and the kick row on the extracted core reads 0.21 at worst at tt (zero load, 100 pF).

Later the error amplifier's tail came down to 3 uA at zero load, with a copy of MP's current
raising it at load, which holds most of the zero-load margin without standing current, and the
sink went from 11 to 6 um (zero-load-margin-mismatch). It draws about 2.4 uA at tt, 27 C.
