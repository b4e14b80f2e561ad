Composite stage: limit cycle after a large load step
====================================================

After a 1-to-10 mA step at 0 pF (typical corner, schematic), VOUT swung from 0.59 to
1.09 V at about 350 MHz and kept doing so. The same cycle showed at the slow corner, -40 C
and 1.32 V into 100 pF after the load-step bench's 0-to-10 mA step (0.76 to 1.02 V for the
whole window, read by the row as 172 mV of undershoot). Small kicks at 10 mA settled, so the
small-signal loop was stable and the large step put it on a stable limit cycle.

The cause is the inner loop VOUT, Cm, vgn, composite stage, VOUT. With 3.75 pF of Cm against
a few hundred fF on vgn, vgn followed VOUT almost one to one at hundreds of MHz, and through
the 0.94 pF coupling vgp followed vgn. In a large swing M7 runs up to about 100 uA and M9
sinks five times that, so the pull path's gain rises well above its quiescent value, and
with the pass-gate and output poles both integrating at that frequency the loop gain stays
above one.

We lowered the share of VOUT's swing that reaches vgn. A 1.9 pF MIM capacitor from vgn to
VSS (xcvg, 36 um square) sets it to about 0.65, which takes about 3.7 dB off the inner
loop at every frequency where Cm dominates vgn, without touching the main loop's dominant
pole, which Cm's Miller effect sets. Screening runs of the load-step pattern (transient with
inner nodes saved, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Capacitor vgn to VSS
     - tt, 0 pF, 0 to 10 mA
     - ff, 85 C, 1.32 V, 0 pF
     - ss, -40 C, 1.32 V, 100 pF
   * - none
     - limit cycle, 0.59 to 1.09 V
     - not run
     - limit cycle, 0.76 to 1.02 V
   * - 0.5 pF
     - limit cycle
     - not run
     - settles
   * - 0.94 pF
     - limit cycle
     - limit cycle
     - settles
   * - 1.9 pF (chosen)
     - settles
     - settles, 111 mV under, 155 mV over
     - settles, 66 mV under, 75 mV over
   * - 2.9 pF
     - settles
     - settles
     - not run

A resistor in series with Cm was tried as well (2 to 40 kOhm, with the 1.9 pF in place). It
puts a zero under the crossover and lifted the zero-load margin at ff and 85 C from 31 to 45
degrees at 20 kOhm, but the flattened gain carried the crossover at 10 mA out to 20 to 60 MHz,
where the margin went negative at every corner. It is not used.

With the capacitor the wake at the slow corner and 1.08 V reads 2.07 us (wake bench,
schematic), against 2.63 us before.
The load-kick row (kick bench) now watches the inner loop at every load and corner, and the
load-step bench prints the peak-to-peak of its settled windows, so that a limit cycle can
never pass as an undershoot figure.

Drawn and extracted, 1.9 pF was not enough. The kick bench on the extracted core at tt with
1 mA and 0 pF sat on the same kind of cycle (VOUT 0.75 to 1.04 V, ring ratio 1.0), because
the wiring adds capacitance at the gate and node 2. In kick runs on the extracted netlist with
the capacitor changed, 2.9 pF still rang (0.84) and 3.75 pF settled (0 at tt, 0.14 at ss and
1 mA). The larger capacitor costs zero-load margin into 100 pF (ring ratio 0.24 at tt with
the 8 um sink), which the sink won back at 10 um (0.21). The design now has 3.75 pF (xcvg,
50 um square) and vgn's share of a VOUT swing is about 0.5.

Later the extracted load step needed a faster fast path, and a 0.15 pF capacitor from VOUT
to MP's gate (xcg) took over the damping of the inner loop at 1 mA, so xcvg came down to
2.17 pF (note on the load step missed on the extracted core).
