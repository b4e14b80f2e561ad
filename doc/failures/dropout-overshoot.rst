Recovery from dropout: VOUT follows VIN back up
===============================================

On the dropout bench (VIN from its corner value to 0.8 V in 1 us, 3 us there, back to
1.32 V in 1 us, EN tied to VIN through its pin resistor), the old design let VOUT follow VIN
nearly all the way back: 1.278 V at ss, -40 C, 0.1 mA into 100 pF on the schematic, and
1.080 V at ss with the return to 1.08 V on the extracted core
(``signoff sim signoff/sigma_rail.toml dropout --corner ss_1p08V_m40C --at iload=0,1e-4,1e-3 --at cload=0,1e-10``).

With the inner nodes saved, vgn and vgp sat at VSS and the pass gate at 19 mV through the
dropout. When VIN came back, VOUT crossed its target at 6.2 us, but vgn needed another
0.4 us to climb to M5's threshold (2.8 pC on 7 pF from 3 to 6 uA), and only then did M6 lift
the gate.

Fix: the fa detector (Wake and recovery from dropout). Once VOUT is 80 to 100 mV above its
target, fa falls; XMSA1 and the follower XMSA2 lift vgp to about a threshold below VIN, and
XMGA pulls the pass gate up. On the schematic at ss, -40 C, 1.32 V the peak went from
1.278 V (0.1 mA, 100 pF) to 1.034 V at that point and 1.040 V at the worst point of the
sweep (zero load, 0 pF). On the extracted core it is 1.056 V at that worst point, against
1.300 V before (``signoff sim signoff/sigma_rail.toml dropout --corner ss_1p08V_m40C --at
vdd=1.32 --at iload=0,1e-4 --at cload=0``), and 1.038 and 1.012 V at tt and ff, so the row
is missed at ss by 5.6 mV and stands on the pending list. The fa node falls more slowly on
the extracted core, and the detectors fire only once it is a PMOS threshold below VIN.

Attempts on the way, all on the schematic at ss, -40 C, 1.32 V, 0.1 mA, 100 pF:

- An fa detector straight from VIN into vgp, 0.5 by 2 um, then 2 by 0.3 um: 1.109 and
  1.031 V. After a release of 10 mA into 0 pF at ss, 85 C, 1.08 V, the 2 um one drove vgn and
  vgp to VIN and VOUT fell to 0.635 V a microsecond later (release dip 264 mV, 2 mV before).
- A follower from vbn into vgn in its place: 1.104 V at 1.2 um, 1.083 V at 2.4 um.
- A floor on vgn, a follower from VIN with its gate at vbn (0.3 by 5 um), always on: 1.021 V,
  but VOUT moved by 2.8 mV from zero load to 10 mA at ss, -40 C (0.1 mV without it) and by
  2.4 mV at ff, 85 C. The same floor switched by fb: 1.101 V, because at 0.8 V of VIN the
  switch has too little gate drive.
- XMGA at 2 and 4 um: 1.042 and 1.051 V, against 1.034 V at 1 um.

On the design with the load-following bias (the amplifier's tail at 3 uA at zero load, the
slew boost only in its wake window) the row is met: 1.0027 V at worst, at ss, -40 C, 1.32 V,
zero load into 0 pF, extracted core, over its six points
(``signoff sim signoff/sigma_rail.toml dropout``).
