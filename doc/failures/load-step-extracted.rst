Load step missed on the extracted core at the fast corner
=========================================================

With the core drawn and extracted, the load-step rows missed at ff, 85 C and 1.08 V:
151.4 mV of undershoot and 160.5 mV of overshoot against 150 (load_step bench, extracted
core, sign-off run of the design with a 3.75 pF capacitor from vgn to VSS, a 4 um M6 and a
10 um standing sink). On the schematic with 1.9 pF the same corner read 109 and 134 mV. The
3.75 pF that the extracted inner loop needs (see the note on the composite stage's limit
cycle) halves the share of a VOUT swing that reaches vgn through Cm, and that share is the
regulator's fast path in the first tens of nanoseconds of a step.

Waveforms of that run (VOUT, gate, vgn, vgp, node 2, n8 and the supply current saved at
every step) show the undershoot's peak 43 ns into the 100 ns ramp, while MP's current
follows the load within about 5 mA; the overshoot peaks 60 ns after the ramp down, while the
gate is still being pulled up from 0.47 V towards 0.9 V by M6 alone.

Trials, each a load-step run on the extracted netlist of that layout with one or more
devices changed in the netlist (ff, 85 C, 1.08 V, undershoot / overshoot in mV):

.. list-table::
   :header-rows: 1

   * - Change
     - Load step
     - Kick ring, tt, 1 mA, 0 pF
   * - none
     - 151.4 / 160.5
     - 0
   * - output capacitor 37.5 pF, then 50 pF
     - 152.1 / 159.7, 152.7 / 158.9
     - not run
   * - xcvg 3.04 pF
     - 137.6 / 153.0
     - not run
   * - M9 doubled (10 uA more standing current)
     - 131.2 / 161.5
     - not run
   * - M6 8 um
     - 166.0 / 151.7
     - not run
   * - Cm 3.04 pF
     - 164.6 / 163.4
     - not run
   * - M6 6 um, xcvg 3.04 pF
     - 144.9 / 147.5
     - 0.30
   * - M6 6 um, xcvg 3.31 pF
     - 150.6 / 150.9
     - 0.08
   * - M6 6 um, xcvg 3.04 pF, 0.22 pF from VOUT to the gate
     - 145.4 / 148.5
     - 0 (zero load into 100 pF at tt: 0.229)
   * - M6 6 um, xcvg 3.04 pF, 0.15 pF to the gate, sink 11 um
     - 143.1 / 147.3
     - 0 (zero load into 100 pF at tt: 0.212)

The output capacitor does not help: the deviation is set by how fast the composite stage
answers, not by the charge on VOUT. A smaller xcvg answers faster and a wider M6 pulls the
gate up sooner after the step down, but together they let the inner loop ring at 1 mA into
0 pF (0.30). A small MIM capacitor from VOUT to MP's gate closes a local loop around MP that
damps the inner loop at 1 mA, at some cost in zero-load margin into 100 pF, which a 10 %
wider standing sink wins back (quiescent current 49.2 uA at tt against 50).

The design now has M6 at 6 um, xcvg at 3.04 pF (45 um square), xcg at 0.15 pF (10 um
square) and xms3 at 11 um. Drawn and extracted again, with the error amplifier's two-diode
cascode bias (note on the error amplifier's cascodes at ff and 85 C) in place as well, the
sign-off benches at the three corners (``signoff sim`` of function, loop, iq, psrr, noise,
load_step, wake, startup, disabled, kick and trim_sweep, extracted core) give an undershoot of
142.9 mV and an overshoot of 144.2 mV worst (ff, 85 C, 1.08 V), a kick ring of 0.198 worst
(tt, zero load into 100 pF), a phase margin of 45.7 degrees worst (ff, -40 C, 1.32 V, zero
load into 100 pF, the thinnest point because the standing sink is smallest when cold) and
a quiescent current of 49.6 uA at tt. The same benches with the four-diode bias read 45.1
degrees and 49.2 uA; the two-diode bias lets M7 carry about 0.1 uA more, which M9 multiplies.
