Wake and recovery from dropout
==============================

Both cases start with the error amplifier overdriven and its outputs at a rail, and both
end when the Miller loop (VOUT, Cm, vgn, composite stage, VOUT) takes the pass gate back.
This note sizes the parts that bring the loop into control early: the wake kick on vgn
(xcvg to en, xcw), the slew boost on fb, and the dropout recovery on fa (XMSA1, XMSA2,
XMGA). None of them draws current in regulation. Figures marked schematic come from the same
benches run on the schematics (``signoff sim ... --schematic``) at the corner and point
named; the rest are from the extracted core.

Where the outputs sit
---------------------

In regulation vgn is one M5 gate drop above VSS and vgp one M7 gate drop below VIN. The
extracted core at 1 mA into 100 pF, ss_1p08V_m40C at 1.08 V, had vgn at 0.385 V, vgp at
0.658 V and the pass gate at 0.49 V. Over the corners and loads of 0 to 10 mA, vgn ran from
0.305 V (ff, 85 C, 10 mA) to 0.467 V (ss, 85 C, zero load).

When the input pair is overdriven, the tail (about 5 uA) exceeds the 3.5 uA of the folding
source on the side that takes it, so that folding node (fb when VOUT is low, fa when it is
high) falls to the tail node and its cascode turns off. The class-AB pair then loses its
feed on that side: with fb down, nothing sources into vgp, and the floating pair pulls vgp
onto vgn. Both outputs slew together at the remaining folding current, 1.25 uA at ss and
-40 C in the wake run below (the tail there is starved), which moves VOUT through Cm at
about 0.33 V/us once the loop holds the gate.

Wake
----

Disabled, vgn is held at VSS and vgp at VIN. On the old design the bias came up 0.35 us
after EN, vgp fell onto vgn at VSS, and M7 and M9 pulled the pass gate down with M5 off, so
nothing pushed back. The Miller loop only took over once VOUT had risen far enough to lift
vgn to M5's threshold through Cm:

.. math::

   \Delta V_{OUT} \approx V_{GS5}\,\frac{C_m + C_{vg} + C_{gp}}{C_m}
   = 0.39\ \mathrm{V} \times \frac{3.75 + 2.17 + 0.94}{3.75} \approx 0.7\ \mathrm{V},

which is the 0.6 V jump of VOUT at 21 mA, and the fall after it, that the design review
recorded.

The fix puts vgn near M5's threshold before the bias is up. xcvg now returns to en rather
than VSS. Disabled, en is at VSS, so the disabled state is unchanged. Enabled, en is held at
VIN by the enable stage's driver, an AC ground as good as VSS for the loop. On en's rising
edge the charge on xcvg lifts vgn by

.. math::

   \Delta v_{gn} = V_{IN}\,\frac{C_{vg}}{C_{vgn}} \approx V_{IN} \times \frac{2.17}{7.0} = 0.33\ \mathrm{V}
   \ \text{at 1.08 V}, \quad 0.41\ \mathrm{V}\ \text{at 1.32 V},

where C_vgn is all the capacitance on vgn (Cm, xcvg, xcgp, M5's gate). Nothing discharges
vgn until the bias is up, so the loop then starts in control and the wake becomes a ramp at
the amplifier's slew rate. A smaller kick was tried with part of xcvg returned to VSS: with
0.8, 1.2 and 1.6 pF to en, VOUT jumped and fell back by 138, 81 and 29 mV (schematic, ss at
1.08 V), so the whole of xcvg returns to en.

The same step reaches VOUT through Cm, by Δv_gn Cm / (Cm + 125 pF) = 11 mV into 100 pF,
and the 900 Ohm load then takes it back down, which reads as a dip. xcw, 0.94 pF from VOUT
to enb, steps VOUT down as enb falls, by VIN × 0.94 pF / 129 pF = 8 mV at 1.08 V. Both steps
scale with VIN, so the rest is about 3 mV at either supply. A full cancellation (1.35 pF)
overshot, because enb falls a few ns before en rises and VOUT went 7 to 9 mV negative
first.

The ramp at 1.25 uA would take 2.7 us from 0 to 0.9 V at ss and -40 C (3.99 us wake on the
schematic). The fb detector adds current while fb is down. XMSB0 copies the bias at 2 uA,
and two switches with their gates on fb pass it only while fb is a threshold below VIN.
One half goes through the XMSB2/XMSB3 mirror at 1:3 as 3 uA of sink on vgn. The other half
(XMSK1) feeds 1 uA back into vgp, which keeps the class-AB pair from closing onto vgn, so
M7 is not left far on when the ramp ends. The net 2 uA raises the ramp to about 0.5 V/us
at ss and -40 C on the extracted core, and the inrush stays near the 1 mA load (125 pF ×
0.5 V/us = 63 uA on top of it).

While the bias comes up, the folding sources are not yet on and the folding nodes sit low,
so the detectors would fire early and drain the kick before the loop can use it. XMFAX and
XMFBX hold fa and fb at VIN while disabled, the same way the other bias nets are parked.
Without them, the extracted core at ss and -40 C jumped and fell by 195 mV at 1.08 V.

The wake now ends with a small overshoot of the ramp, which the dip figure counts. It grows
with the ramp rate: at ff, 85 C, where the folding current is highest, the extracted core
overshoots by 24 to 30 mV, against 4.7 mV on the schematic without any boost. The boost is
needed only where the folding current is lowest, so a boost that follows it cannot meet
both the wake time at ss and the dip at ff. The failure note wake-inrush has the attempts.

Recovery from dropout
---------------------

With VIN at 0.8 V the loop asks for more than MP can give. fb is down, vgn and vgp are
at VSS, and the pass gate is at 20 to 30 mV. When VIN returns, VOUT follows it through the
fully-on MP until the amplifier has lifted vgn back to M5's threshold. The charge for that
is about 0.4 V × 7 pF = 2.8 pC. The folding current, the coupling through Cm and the
coupling through xcvg from the rising en give 3 to 6 uA, so it takes about 0.5 us, in
which a supply edge of 0.52 V/us (0.8 to 1.32 V in 1 us) carries VOUT 0.26 V higher. The
old design reached 1.278 V at ss, -40 C, 1.32 V, 0.1 mA, 100 pF on the schematic, and
1.300 V at zero load into 0 pF on the extracted core.

The recovery acts once fa falls, which happens when VOUT is 80 to 100 mV above its target.
XMSA1 (gate fa) then feeds vgp through XMSA2, a follower from en that stops sourcing about
one threshold below VIN, near vgp's level in regulation, and the floating pair carries the
lift on to vgn. XMGA (gate fa) pulls the pass gate to VIN at the same time. Without the
follower, a detector from VIN into vgp (2 um by 0.3 um) gave 1.031 V but, after a load
release of 10 mA into 0 pF at ss, 85 C, drove vgn and vgp to VIN and left VOUT 264 mV low
1 us later, against 2 mV on the old design. With the follower the release leaves 0.2 mV.
XMGA at 2 and 4 um gave 1.042 and 1.051 V against 1.034 V at 1 um, so it stays at 1 um.
These screening figures are from the dropout bench on the schematic at ss, -40 C, 1.32 V,
0.1 mA, 100 pF.

A floor on vgn, an always-on weak follower from VIN with its gate at vbn, held vgn near
0.12 V in dropout and brought the peak to 1.021 V, but its static current into vgn at
10 mA moved VOUT by 2.8 mV between zero load and 10 mA at ss, -40 C (0.1 mV without it),
nearly the whole 0.3 % load budget. Gated by fb, it had too little drive at VIN of 0.8 V to
hold vgn at all (1.101 V). Neither was kept.

On the extracted core the fa node falls more slowly than on the schematic, and the row is
missed at ss, -40 C by 5.6 mV (1.056 V at zero load into 0 pF). The detectors fire only
once fa is a PMOS threshold below VIN, 80 to 100 mV of VOUT above its target, and an
earlier detector has not been found.

What it costs
-------------

Every added device is off in regulation, so the quiescent current does not move, but three
figures moved on the extracted core, nominal sample (``signoff sim`` of each bench at every
corner with the points named):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Supply rejection at 100 kHz, 10 mA (psrr, 0 and 100 pF, -40 and 85 C, 1.08 and 1.32 V)
     - -36.0 dB worst (ss, 85 C, 1.08 V, 100 pF)
     - -27.9 dB worst (ss, -40 C, 1.08 V, 0 and 100 pF)
   * - Phase margin at ff, -40 C, 1.32 V, zero load, 100 pF (loop)
     - 46.3 deg
     - 45.4 deg
   * - Load kick ring ratio (kick, every load, 0 and 100 pF)
     - 0.189 worst (tt, zero load, 100 pF)
     - 0.199 worst (same point)
   * - Disabled supply current at ff, 85 C (disabled)
     - 0.53 uA
     - 0.65 uA
   * - Load step undershoot at ss, 85 C, 1.08 V, 100 pF (load_step)
     - 136.7 mV
     - 146.9 mV
   * - Load step undershoot / overshoot at ss, 85 C, 1.08 V, 0 pF (load_step)
     - 161.6 / 162.6 mV
     - 148.6 / 161.5 mV
   * - Quiescent current at tt (iq)
     - 49.6 uA
     - 49.6 uA

The supply rejection is the kick's price. Once enabled, xcvg ties vgn to en, which the
enable stage's driver holds at VIN, so about 0.3 of the supply ripple reaches M5's gate. On
the schematic at ss, -40 C, 1.08 V, 100 pF the psrr bench reads -27.4 dB, and -37.8 dB with
xcvg returned to VSS and everything else as it stands. The 1 uA fed into vgp while fb is down
also takes some of the pull path's drive in a load step, which is where the undershoot at
ss, 85 C grew. On the schematic at that point the undershoot is 126.7 mV before, 129.0 mV
after and 122.7 mV with XMSK1 left out. The remaining margins are thin. Over four mismatch
samples on the extracted core (``--samples 4``) the supply rejection at ss, -40 C, 1.08 V,
100 pF spans -28.7 to -26.9 dB, the wake at ss, 1.08 V spans 2.19 to 2.57 us, and the load
step at ss, 85 C, 1.08 V, 100 pF reaches 154.6 mV of undershoot and 155.5 mV of overshoot in
one sample (138.2 and 138.0 mV in the best), over the 150 mV limit. The old design was not
sampled at that point.

Figures
-------

All figures are from the extracted core with the other blocks as schematics, nominal sample,
from ``signoff sim signoff/sigma_rail.toml BENCH --corner NAME`` with the points named.
Before is the design as the design review ran it, after is this one.

.. list-table:: Wake into 900 Ohm and 100 pF (wake, ``--at vdd=1.08,1.32``)
   :header-rows: 1

   * - Corner and VIN
     - Wake to 1 %, before / after
     - Peak VIN current, before / after
     - Largest fall below the running peak, after
   * - ss, -40 C, 1.08 V
     - 2.43 / 2.35 us
     - 21.0 / 1.06 mA
     - 11.1 mV
   * - ss, -40 C, 1.32 V
     - 1.91 / 1.68 us
     - 23.2 / 1.07 mA
     - 13.2 mV
   * - tt, 27 C, 1.08 V
     - n/a / 1.18 us
     - n/a / 1.13 mA
     - 16.4 mV
   * - tt, 27 C, 1.32 V
     - n/a / 0.89 us
     - n/a / 1.14 mA
     - 19.3 mV
   * - ff, 85 C, 1.08 V
     - n/a / 0.66 us
     - n/a / 1.24 mA
     - 24.1 mV
   * - ff, 85 C, 1.32 V
     - n/a / 0.51 us
     - n/a / 1.43 mA
     - 30.4 mV

.. list-table:: Recovery from dropout, VIN back to 1.32 V, no load capacitor (dropout,
   ``--at vdd=1.32 --at iload=0,1e-4 --at cload=0``)
   :header-rows: 1

   * - Corner
     - VOUT peak at 0 / 0.1 mA
   * - ss, -40 C
     - 1.056 / 1.049 V
   * - tt, 27 C
     - 1.030 / 1.038 V
   * - ff, 85 C
     - 1.012 / 1.005 V

Before the change, the same bench at ss with the return to 1.08 V reached 1.080 V, and at
ss with the return to 1.32 V the schematic reached 1.278 V. A sweep of the dropout bench on
the schematic over 0, 0.1 and 1 mA, 0 and 100 pF and both supplies put the highest peak at
1.32 V and at 0 or 0.1 mA at every corner, with 100 pF within 5 mV of 0 pF (worst 1.040 V at
ss, zero load, 0 pF), so the row runs the two loads at 1.32 V into 0 pF.

Start-up (startup) settles in 1.99, 0.56 and 0.19 us at ss, tt and ff, against 2.59 us at ss
before, with a peak VIN current of 1.2 to 1.3 mA. The wake from a floating VOUT at zero load
(wake_float) takes 1.59, 3.48 and 1.96 us at ss, tt and ff, against 7.74, 6.02 and 3.05 us
in the datasheet.
