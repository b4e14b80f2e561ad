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

Fix: not mended on this design. The kick needs a plate that is quiet in regulation, for
example xcvg's plate returned to VSS once the wake window closes (design review, RV27). The
row stays in signoff/pending until then.
