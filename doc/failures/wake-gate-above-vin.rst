Wake: vgp kicked above VIN
==========================

The row wake_gate_peak asks that neither of the amplifier's outputs, vgn and vgp, rises
above VIN after EN. The wake bench (1 mA into 100 pF) missed it at every corner and supply,
on the extracted core with the other blocks as schematics, at commit 845a5a0 of the design
(``signoff sim signoff/sigma_rail.toml wake --corner tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_85C
--at vdd=1.08,1.32 -j 2``):

.. list-table::
   :header-rows: 1

   * - Corner and VIN
     - Peak of vgn
     - Peak of vgp
     - VIN less the higher peak
   * - tt_1p20V_27C, 1.08 V
     - 0.394 V
     - 1.390 V
     - -309.6 mV
   * - tt_1p20V_27C, 1.32 V
     - 0.457 V
     - 1.680 V
     - -359.6 mV
   * - ss_1p08V_m40C, 1.08 V
     - 0.419 V
     - 1.411 V
     - -330.6 mV
   * - ss_1p08V_m40C, 1.32 V
     - 0.462 V
     - 1.708 V
     - -387.9 mV
   * - ff_1p32V_85C, 1.08 V
     - 0.386 V
     - 1.361 V
     - -280.6 mV
   * - ff_1p32V_85C, 1.32 V
     - 0.451 V
     - 1.646 V
     - -326.3 mV

While disabled, XMGP holds vgp at VIN. On EN's rising edge XMGP lets go as en rises, and the
same edge lifts vgn from VSS to 0.39 to 0.46 V through xcvg (the wake kick). xcgp, 0.94 pF
from vgp to vgn, carries that step onto vgp, which nothing holds until the class-AB feed is
up, so vgp is pushed above VIN. On a copy of the ff run at 1.32 V with en and ena saved too,
vgp peaks 4 ns after EN's edge, as vgn reaches 0.45 V, reads 1.49 V 50 ns later and is back
below VIN about 0.1 us after the edge. For that time the p+ drains on vgp (XMPC2, XMGP) and
XMFP's source are forward-biased to their n-well by up to 0.39 V.

Fix: not mended on this design. vgp needs a clamp to VIN that holds through the kick, or a
kick that does not reach vgp (xcgp's share of it cancelled, or vgp released after vgn has
settled). The row stays in signoff/pending until then.
