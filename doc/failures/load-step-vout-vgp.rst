Load step after the detector and kick change: a fast path from VOUT to vgp
==========================================================================

With the new detector, the wake kick and the new rows, the 0-to-10 mA step into 100 pF on the
extracted core read 158.6 mV under at ss, 85 C, 1.08 V (153.2 before the change) and 149.8 mV
at ff, 1.08 V, the specification's corner, against 150. The first tens of nanoseconds of the
step decide it: VOUT falls, vgn follows through Cm, vgp follows vgn through xcgp, and only then
do M7 and M9 pull the pass gate down.

Screening on the extracted netlist of that run, with the capacitor edited in place (``signoff
sim ... load_step`` run folders, then ngspice on the copy), undershoot / overshoot in mV:

.. list-table::
   :header-rows: 1

   * - Variant
     - ss, 85 C, 1.08 V
     - ff, 85 C, 1.08 V
     - tt, 85 C, 1.08 V
   * - As drawn (XMGA on VIN)
     - 158.6 / 151.1
     - 149.8 / 133.3 (XMGA switched; not run on VIN)
     - 149.8 / 131.5
   * - xcg 0.30 pF (VOUT to gate, from 0.15)
     - 159.3 / 153.5
     - 149.8 / 118.2
     - 150.4 / 133.8
   * - xcg 0.49 pF
     - 159.4 / 156.1
     - 150.9 / 120.8
     - 150.4 / 136.6
   * - 0.15 pF from VOUT to vgp
     - 155.0 / 150.0
     - 145.8 / 115.7
     -
   * - 0.34 pF from VOUT to vgp
     - 151.7 / 148.9
     - 142.0 / 115.3
     -
   * - 0.60 pF from VOUT to vgp
     - 147.7 / 147.5
     - 138.9 / 114.9
     - 140.4 / 128.6
   * - 0.94 pF from VOUT to vgp (kept, xcx)
     - 144.8 / 146.1
     - 136.3 / 114.4
     - 137.3 / 127.5

A larger xcg does nothing for the step, because the gate's own Miller charge already carries
that path. A capacitor from VOUT to vgp makes M7 and M9, with their 1:5 mirror, act on the
first edge of VOUT. On the same copies the kick's ring at ss, 1 mA, 0 pF went from 0.126 to
0.19 (0.60 pF) and 0.21 (0.94 pF), against 0.23, and the worst zero-load phase margin of the
mismatch samples at ff, 1.32 V read 46.2 degrees at -40 C (46.7 without) and 47.6 at 85 C
(46.9 without). xcx (0.94 pF, 25 um square) is kept.
