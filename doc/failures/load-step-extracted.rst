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

At every temperature
--------------------

The specification's load-step rows sweep only the supply, so each corner ran at its own
temperature. Run at 85 C with slow devices (load_step, ss models, 85 C, 1.08 V, extracted
core) the design above read 157.3 mV of undershoot and 155.6 mV of overshoot. The same
bench at ss, 85 C with xcvg changed in the extracted netlist (load step undershoot /
overshoot in mV; kick ring at tt, zero load into 100 pF):

.. list-table::
   :header-rows: 1

   * - xcvg
     - ss, 85 C, 1.08 V
     - ff, 85 C, 1.08 V
     - kick, tt, 0 mA, 100 pF
     - kick, ss, 1 mA, 0 pF
   * - 3.04 pF (45 um)
     - 157.3 / 155.6
     - 142.9 / 144.2
     - 0.198
     - 0
   * - 2.4 pF (40 um)
     - 142.0 / 146.9
     - 129.5 / 135.7
     - 0.192
     - 0.048
   * - 1.94 pF (36 um)
     - 132.4 / 139.8
     - not run
     - 0.186
     - 0.099

With xcg in place a smaller xcvg no longer lets the inner loop ring at 1 mA, and it even
helps the zero-load margin. We chose 2.17 pF (38 um square), between the two. Drawn and
extracted, the benches at the three corners give 136.7 / 143.4 mV worst over -40, 27 and
85 C and both supplies into 100 pF (ss, 85 C, 1.08 V), a kick ring of 0.189 worst (tt),
a phase margin of 46.3 degrees worst (ff, -40 C, 1.32 V) and 49.6 uA at tt. The project's
own rows load_undershoot_temps_* and load_overshoot_temps_* now run the step at the two
temperatures of -40, 27 and 85 C that the specification's rows leave out at each corner.

With no load capacitor the step still misses at 85 C: 161.6 mV undershoot and 162.6 mV
overshoot at ss, 85 C, 1.08 V, and 156.3 mV overshoot at tt, 85 C, 1.08 V. Only the 25 pF on
the chip holds VOUT there while the gate slews, and that case is open.
