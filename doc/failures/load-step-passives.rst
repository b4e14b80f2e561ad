Load step with slow devices against bcs passives, and on a part trimmed at VREF 0.582 V
========================================================================================

What was seen
-------------

The sign-off corners pair slow devices with the kit's wcs resistors and MIM, and fast devices
with bcs ones. The specification's corners also take in the crossings of the passives against
the transistors, and VREF swept by 3 % for an untrimmed bandgap. Two points of the 0 to 10 mA
step in 100 ns into 100 pF missed the 150 mV limit on the extracted core at ss, 1.08 V, 85 C
(rows ``load_*_bcs`` and ``load_*_trimmed``, whole ``signoff run signoff/sigma_rail.toml`` of
a9c3cce, maximum time step 0.5 ns):

- slow devices with bcs resistors and MIM, code 16: 167.3 mV undershoot, 155.5 mV overshoot;
- a part trimmed by the production procedure at VREF 0.582 V (code 25), wcs passives: 150.6 mV
  undershoot.

Cause
-----

Rz, the shunt resistor of the composite stage from the pass gate to node 2, was all rhigh
(0.5 by 28 um, about 85 kOhm at typical). rhigh's sheet resistance is 1700 Ohm/sq at wcs and
1020 at bcs, and it falls by about 2300 ppm/K, while Ib1, the load of node 2, follows the rppd
of the bias core (plus and minus 10 %, about +170 ppm/K). At 10 mA M5 starves and node 2 sits
Ib1 times Rz above the gate, which is what holds M6 off. With bcs passives at 85 C Rz fell to
about 54 kOhm: M6 carried 37 uA at 10 mA and 55 uA during the step (22 uA with 100 kOhm), and
pushed the gate up against M9 while the loop pulled it down (waveforms of the run folder with
the stage's inner nodes saved). With bcs resistors and Rz lengthened to its wcs value the step
read 128.6 / 127.5 mV, so the low Rz made the miss. The trimmed part runs at a feedback factor
of 1/1.550 against 1/1.500 at code 16, so its loop is about 3 % slower, and the nominal part
kept only 0.8 mV at that point.

The load_step bench's 5 ns maximum step also read that corner low (148.1 mV against 149.2 mV at
0.5 ns on a9c3cce). The crossings' rows run at 0.25 ns. With bcs passives at ss, 85 C, 1.08 V
halving 0.25 ns moves the figures by 0.02 mV on the design as kept and halving 0.5 ns by
0.03 mV; with 30 fF across Rz and xcg 0.29 pF halving 0.5 ns had moved the undershoot by
0.2 mV and halving 0.25 ns by 0.05 mV.

Attempts
--------

Each was screened on copies of the sign-off's run folders with the extracted netlist edited
(ss, 85 C, 1.08 V, 100 pF unless named; ring is the kick bench's ratio at 1 mA with no load
capacitor, limit 0.23). The kept design was drawn, extracted and run whole.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rz and its neighbours
     - Result
   * - rppd 100 kOhm in place of rhigh
     - bcs 134.7 / 132.3 mV, but the inner loop rang at 1 mA with no load capacitor (ring 1.04
       at tt, 1.03 at ff) and the wake dip rose to 9.55 mV (limit 9)
   * - rppd 91 and 80 kOhm
     - bcs 139.6 / 138.9 and 149.1 / 146.5 mV; wcs 146.9 / 159.1 mV, since the long rppd's
       own capacitance sits on node 2; wake dip 11.2 and 13.0 mV
   * - rhigh 34 and 40 um, xcg 0.22 pF
     - ring 0.37 and 1.09 at tt, 0.33 and 0.36 at ss
   * - rhigh 34 um with 20 or 50 Ohm in series with the output capacitor
     - ring 0.25 and 0.10 at ss, wake dip at 1.32 V 8.93 and 9.44 mV
   * - rhigh 34 um with 20 or 40 fF across Rz
     - ring 0.15 and 0.13 at tt, 0.40 and 0.37 at ss
   * - rppd 115 kOhm, 30 fF across Rz, xcg 0.22 pF (drawn and run whole)
     - bcs 129.6 / 125.8 mV, trimmed 141.2 mV, but the specification's overshoot at ss, -40 C
       read 141.4 mV (149.1 mV over mismatch), the ring at ss with bcs passives reached 0.241
       over mismatch and seven operating points fell to the transient fallback
   * - 54 kOhm rppd and 59 kOhm rhigh, 30 fF across Rz, xcg 0.22 pF
     - ring 0.253 at ss
   * - the same with xcg 0.29 pF (drawn and run whole)
     - every row met at the nominal sample (bcs 135.6 / 138.8 mV, trimmed 145.1 / 132.7 mV), but
       over 8 mismatch samples the ring reached 0.243 at ss, -40 C (sample 6) and 0.252 at ff,
       -40 C, 1.08 V with wcs passives (sample 5); the design before the change read 0.213 at
       most at the first point
   * - the same with Cz 18 fF and xcg 0.38 pF
     - ring 0.206 (sample 6) and 0.242 (sample 5)
   * - rhigh 16 um (Rz 106 kOhm), Cz 30 fF, xcg 0.34 pF
     - ring 0.174 (sample 6), but the step at ss, 85 C read 146.8 mV and with bcs passives
       142.6 mV overshoot, 3.8 mV more than with 18 um
   * - 72 kOhm rppd and 39 kOhm rhigh
     - the inner loop rang (ring above 1 at tt and ss)
   * - Cz 18 fF, xcg 0.43 pF (kept)
     - ring 0.178 (sample 6) and 0.223 (sample 5); step at ss, 85 C 143.2 / 131.2 mV at 0.5 ns
       against 144.6 / 130.7 mV with Cz 30 fF and xcg 0.29 pF

More capacitance across Rz damps the inner loop but slows the stage's answer to the step
(54 fF with xcg 0.29 pF: 155.5 mV at ss, 85 C, against 144.6 mV with 30 fF); more xcg damps it at a smaller cost to the step. More rppd
flattens Rz over temperature, but its capacitance to the substrate puts a pole in the shunt
path and the inner loop rings.

As kept
-------

Rz is three rppd segments of 0.5 by 35 um at the gate end (54 kOhm) in series with rhigh of 0.5
by 18 um at node 2 (59 kOhm), 112 kOhm at typical; 18 fF of MIM (3.5 um square) lies across
it, and xcg from VOUT to the gate is 0.43 pF (17 um square). The core is redrawn (149.0 by
334.2 um), DRC clean and LVS matched.

Before and after, each from a whole ``signoff run signoff/sigma_rail.toml`` (extracted core,
nominal sample, worst over each row's points): a9c3cce against the design as kept. The rows of
the crossings run at 0.5 ns before and at 0.25 ns after; the kick crossings ran on a9c3cce as
``signoff sim`` of the same decks.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Row
     - Limit
     - Before
     - After
   * - load step, ss with bcs passives, 85 C, 1.08 V (mV)
     - 150
     - 167.3 / 155.5
     - 137.5 / 139.9
   * - the same at 27 C (mV)
     - 150
     - 144.3 / 148.0
     - 125.8 / 137.6
   * - load step, part trimmed at VREF 0.582 V (mV)
     - 150
     - 150.6 / 142.1
     - 145.3 / 133.4
   * - load step, specification's row (mV)
     - 150
     - 142.4 / 132.4
     - 120.5 / 132.4
   * - load step at ss, 85 C, 1.08 V, 5 ns step (mV)
     - 150
     - 148.1 / 140.3
     - 139.9 / 131.5
   * - load step with no load capacitor (mV, pending)
     - 150
     - 197.0 / 159.0
     - 169.4 / 153.9
   * - kick ring, worst point
     - 0.23
     - 0.199
     - 0.185
   * - kick ring, ss with bcs passives, 85 C
     - 0.23
     - 0.221
     - 0.201
   * - kick ring, ff with wcs passives, 1 mA, no load capacitor
     - 0.23
     - 1.244
     - 0.196
   * - phase margin / over mismatch (degrees)
     - 45
     - 48.6 / 45.3
     - 50.7 / 49.2
   * - quiescent current / over 20 samples (uA)
     - 50
     - 43.3 / 47.3
     - 43.1 / 49.7
   * - supply rejection (dB)
     - -25
     - -27.8
     - -29.4
   * - wake-up (us) / wake dip (mV)
     - 3 / 9
     - 2.55 / 8.75
     - 2.55 / 8.77
   * - trimmed output (%) / load regulation (mV)
     - 1.5 / 2.7
     - 0.46 / 2.24
     - 0.46 / 1.34
   * - line step (mV, pending)
     - 27
     - 105.8
     - 95.1
   * - vgp above VIN at EN's edge (mV, pending)
     - 0
     - -0.010
     - -0.018

The quiescent current over mismatch draws other parts for the same samples whenever the
extracted netlist changes, so its two figures are not of the same parts.

Over mismatch
-------------

Eight samples at the thinnest points (``signoff sim ... --samples 8`` with the point given by
``--at``, extracted core, design as kept):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Point
     - Range over the nominal part and 8 samples
   * - load step of the part trimmed at VREF 0.582 V, ss, 85 C, 1.08 V, 0.25 ns (codes 23 to 26)
     - 134.0 to 152.5 / 126.9 to 136.9 mV, samples 2 and 3 over
   * - load step, ss with bcs passives, 85 C, 1.08 V, 0.25 ns
     - 128.7 to 142.9 / 134.2 to 143.3 mV
   * - load step, ss, 85 C, 1.08 V, 5 ns
     - 129.0 to 148.3 / 125.5 to 134.9 mV
   * - load step, ss, -40 C, 1.08 V, 5 ns (the specification's overshoot point)
     - 99.2 to 121.6 / 115.0 to 139.3 mV
   * - kick ring, ss, -40 C, 1.08 V, 1 mA, no load capacitor
     - 0.106 to 0.242, sample 8 over
   * - kick ring, ff with wcs passives, -40 C, 1.08 V, 1 mA, no load capacitor
     - 0.185 to 0.258, sample 8 over
   * - kick ring, ss with bcs passives, 85 C, zero load, 100 pF
     - 0.178 to 0.217
   * - wake dip, ss, 1.32 V
     - 8.72 to 8.80 mV

The trimmed part misses by up to 2.5 mV in two samples, and the kick ring at 1 mA with no load
capacitor in one sample at each of its two cold points. Both stand in signoff/pending
(load-step-mismatch, kick-ring-mismatch). The screening above shows the trade between them:
xcg and Cz damp the inner loop and slow the step at ss, 85 C. A lever that speeds the step
without loading the gate is still to be found.

The load_step bench's 5 ns step reads the point at ss, 85 C, 1.08 V 4.8 mV low (139.9 against
144.7 mV at 0.25 ns and 144.5 mV at 0.5 ns), so its sign-off rows there carry that error; the
trimmed part's row at 0.25 ns lies above that point.
