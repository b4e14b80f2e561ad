Line step through the wake kick's capacitor
===========================================

The line step row bounds VOUT to 27 mV (3 %) of its settled value when VIN steps from
1.32 to 1.08 V and back in 100 ns. The line_step bench missed it at every point of the row,
on the extracted core with the other blocks as schematics, at commit 845a5a0 of the design
(``signoff sim signoff/sigma_rail.toml line_step --corner
tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C -j 2``):

.. list-table:: Largest excursion from the settled VOUT, VIN falling / rising (mV)
   :header-rows: 1

   * - Corner
     - 0 mA, 0 pF
     - 0 mA, 100 pF
     - 10 mA, 0 pF
     - 10 mA, 100 pF
   * - tt_1p20V_27C
     - 81.0 / 53.4
     - 72.3 / 38.7
     - 23.7 / 32.1
     - 24.0 / 32.8
   * - ss_1p08V_m40C
     - 127.8 / 59.6
     - 108.0 / 42.3
     - 22.1 / 32.7
     - 22.6 / 32.6
   * - ff_1p32V_85C
     - 66.8 / 49.7
     - 57.7 / 38.1
     - 23.2 / 30.7
     - 23.3 / 31.5

The cause is xcvg, 2.17 pF from vgn to en. Since the wake kick its plate is on en, which the
enable stage's driver holds at VIN once enabled, so in regulation every VIN edge reaches vgn
through it. A fall of 0.24 V pulls vgn down by about 0.24 V x 2.17 / 7.0 = 74 mV, the push
path lets go and VOUT rises. At zero load only the ladder's 10 uA and the standing sink
bring VOUT back, which takes about 4.5 us at ss, -40 C into 100 pF, and on the way VOUT
dips 42 to 47 mV below its target at ss as the dropout detector fires. The rising edge kicks vgn
up, and VOUT falls by 31 to 60 mV. With xcvg returned to VSS the same fall moved VOUT by
0.4 mV (design review, RV27).

Fix, and what it left. xcvg now returns to VSS, and the kick comes from a capacitor charged
while disabled (wake and recovery from dropout). That removed the fall's 74 mV on vgn, but the
row is still missed, and at 10 mA it got worse: the old kick's coupling had acted as a
feed-forward there, pulling vgn down and the pass gate with it as VIN fell. Attempts on the
extracted core, worst excursion over the row's 12 points, and the points that set it:

1. xcvg on en (the design above): 127.8 mV at ss, zero load, 0 pF, VIN falling; 22 to 33 mV
   at 10 mA.
2. xcvg on VSS, the new kick, xcx from VOUT to vgp (whole ``signoff run`` of the changed
   design): 110.2 mV at ss, 10 mA, 100 pF, VIN falling, and 55.9 to 69.0 mV at every other
   point. At 10 mA and 1.08 V the pass device is in triode at 0.18 V of headroom, so a fall
   of VIN lowers its current at once and the loop, about 1 MHz wide at zero load and slewing
   its gate, needs about 50 ns to pull the gate further down. At zero load the loop gain at
   1 to 3 MHz is low (-14 to -17 dB of supply rejection at 3 MHz, composite analysis, supply
   path), so a 0.24 V edge in 100 ns leaves 55 to 69 mV.
3. As 2, with 0.49 pF from the pass gate to VIN so that the gate follows VIN faster (extracted
   netlist of run 2 edited, four points): 61.5 / 66.6 mV at ss, zero load, 0 pF (fall / rise),
   110.7 / 77.0 mV at ss, 10 mA, 100 pF, 56.3 / 66.9 mV at tt and 61.9 / 69.3 mV at ff,
   zero load, 0 pF. The gate already follows VIN, so no change.

The row needs a loop that is several times faster at zero load, or more headroom for the pass
device at 1.08 V and 10 mA. Both are changes of the architecture, so the row stays in
signoff/pending with its best figure.
