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

Mend
----

The class-AB references are split. The VSS loop (XMPAB, which sets M5) takes its 1 uA from
cpt's fixed diode on ib_cpt, and the VIN loop (XMNAB, which sets M7 and through the mirror
M9) still follows ib_ea. With every current of the amplifier following the load the ring at
ff, 10 mA, 100 pF was 0.776 on the schematic, with only the VSS loop following 0.768, and with
only the VIN loop following 0 (``signoff sim ... kick --schematic --corner ff_1p32V_85C --at
iload=1e-2,1e-3 --at cload=1e-10,0``). So M5's current at load is what raised the inner loop's
gain. On the extracted core the row now reads 0.187 at worst (ff, zero load, 100 pF) over its
24 points (``signoff sim signoff/sigma_rail.toml kick``).

The price is at the load step and in regulation at load. A fixed M5 beside a growing output
branch moves the floating pair's balance, so VOUT falls by 7.4 mV from zero load to 10 mA at
ff, 85 C, 1.32 V (function_all 0.93 %, 0.35 % before), and the step at ss, 85 C undershoots
more (failure note load-step-low-tail).
