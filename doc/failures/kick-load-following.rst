Load kick at 1 and 10 mA with the load-following bias
=====================================================

With the load-following amplifier bias the kick row rings above its bound at load (extracted
core, ``signoff sim signoff/sigma_rail.toml kick --corner ss_1p08V_m40C,tt_1p20V_27C,ff_1p32V_85C
--at iload=1e-4,1e-3,1e-2``, and ``--at iload=0`` for zero load):

.. list-table::
   :header-rows: 1

   * - Ring ratio (bound 0.23)
     - 0.1 mA, 0 / 100 pF
     - 1 mA, 0 / 100 pF
     - 10 mA, 0 / 100 pF
     - zero load, 0 / 100 pF
   * - ss_1p08V_m40C
     - 0 / 0
     - 0.240 / 0.219
     - 0.001 / 0.001
     - 0 / 0.027
   * - tt_1p20V_27C
     - 0 / 0
     - 0.177 / 0.160
     - 0.012 / 0.016
     - 0 / 0.132
   * - ff_1p32V_85C
     - 0 / 0
     - 0.085 / 0.114
     - 0.416 / 0.438
     - 0 / 0.158

The loop bench at INP reads 75.8 degrees or more at 10 mA at ff, so the ringing is the
composite stage's inner loop, which a loop cut at INP does not see. The copy of MP's current
scales every current of the amplifier, the class-AB diodes included, so at 10 mA M7, and with
it M9 and M6, run at a multiple of their zero-load current. That raises the inner loop's gain,
whose margin was already thinnest at ff, 10 mA (21.2 degrees at the gate break of the earlier
design). At ff, 10 mA, 100 pF on the schematic the ring is 0.463, 0.370 with the mirror at 9:1
instead of 3:1, and 0.465 with a 0.94 pF capacitor on na, so the mirror's speed is not the
cause and the amount of the boost is.

Mend to be made: the copy must raise only the tail and the folding sources (their gates, or a
second tail beside XMT with two matched folding copies), not ib_ea, so that the class-AB
control and the pull path keep their zero-load currents at load. This changes the ports of ea
and was not done. Until then the row kick_ring stands open with 0.438 at ff, 10 mA, 100 pF.
