Phase margin at zero load over mismatch
=======================================

On the design of a0bb6f8 the loop bench gave 46.3 degrees on the nominal sample at its
thinnest point, ff_1p32V_85C at -40 C and 1.32 V, zero load into 100 pF, and 44.69 to
48.56 degrees over 8 mismatch samples (sigma 1.46), two of them under the specification's 45
(extracted core, ``signoff sim signoff/sigma_rail.toml loop --corner ff_1p32V_85C --at temp=-40
--at vdd=1.32 --at iload=0 --at cload=1e-10 --samples 8``). The schematic gave 49.9 degrees
there on the nominal sample.

Cause
-----

At zero load into 100 pF the margin is set by the ratio of the complex pair of Chong's eq. 4.7
to the gain-bandwidth (Composite power transistor: poles, zero and the inner loop, section
Zero-load stability). The fast corner when cold has the highest gain-bandwidth (the bias's
rppd is low there, so gm1 is high, and Cm is at its bcs value) and the smallest standing sink,
which only grows when hot. The sample-to-sample spread comes from M6's current (gm6 enters the
pair as its square root) and from gm1.

Mend
----

The amplifier runs at 3 uA of tail at zero load instead of 5.3 uA, which lowers the
gain-bandwidth there by about 30 % and raises the ratio by the same factor at no cost in
current. To keep the gain-bandwidth where supply rejection and the load step need it, a copy
of MP's current adds to the amplifier's reference (xma1, 1/1000 of MP, mirrored 3:1 onto
ib_ea), so the tail grows with the load (2.1 MHz at 1 mA and 4.3 MHz at 10 mA at tt, 27 C,
1.2 V, 100 pF, schematic). With the margin held by the low gain-bandwidth, the hot sink
shrinks from 11 to 6 um.

Extracted core, zero load into 100 pF, 8 mismatch samples at each point
(``signoff sim signoff/sigma_rail.toml loop --corner CORNER --at temp=-40,85 --at vdd=1.08,1.32
--at iload=0 --at cload=1e-10 --samples 8``):

.. list-table::
   :header-rows: 1

   * - Corner, temperature, VIN
     - Nominal, degrees
     - Lowest of 8, degrees
     - Sigma
   * - ff, -40 C, 1.08 V
     - 55.0
     - 52.3
     - 1.64
   * - ff, -40 C, 1.32 V
     - 54.1
     - 51.1
     - 1.70
   * - ff, 85 C, 1.08 V
     - 51.1
     - 49.9
     - 0.85
   * - ff, 85 C, 1.32 V
     - 50.6
     - 49.5
     - 0.85
   * - tt, -40 C, 1.08 V
     - 61.6
     - 58.6
     - 1.76
   * - tt, -40 C, 1.32 V
     - 61.1
     - 58.2
     - 1.78
   * - tt, 85 C, 1.08 V
     - 53.8
     - 52.7
     - 0.86
   * - tt, 85 C, 1.32 V
     - 53.7
     - 52.7
     - 0.85
   * - ss, -40 C, 1.08 V
     - 67.4
     - 64.4
     - 1.85
   * - ss, -40 C, 1.32 V
     - 67.5
     - 64.4
     - 1.85
   * - ss, 85 C, 1.08 V
     - 55.4
     - 54.3
     - 0.88
   * - ss, 85 C, 1.32 V
     - 55.4
     - 54.4
     - 0.84

Every sample that ran meets 45 degrees. The lowest is 49.5 degrees (ff, 85 C, 1.32 V), where
the margin is now held by the low gain-bandwidth and the sink together. The ff, -40 C point
that was thinnest before went from 46.3 to 54.1 degrees on the nominal sample.

Operating point of the loop bench at ss, -40 C
----------------------------------------------

The first run of these points on the extracted core found no operating point for 4 of the 8
samples at ss, -40 C, 1.32 V, and the phase_margin row's own run found none on the nominal
sample at ss, -40 C, 1.08 V, zero load, 0 pF. Gmin and source stepping failed, and the
transient operating point stopped with "timestep too small". Sample 4 at ss, -40 C, 1.32 V
fails in the same way on the schematic of a0bb6f8, before this mend (``--schematic --samples
8`` at that point in a copy of that commit), so the trap is older than the load-following
bias, though the new node na (nanoamperes at zero load, nothing while the gate sits at VIN
during stepping) made it more frequent. Three attempts on the failing nominal run: a 1 GOhm
resistor from na to VSS converged (a test only, not a kit part), 100 gmin and source steps with
itl1 of 1000 still failed after 5 minutes, and a reltol of 1e-3 converged. A 50 nA pmos source
into na (xma4) moved the failure to 1.32 V, so it was not kept.

The loop bench now sets ``.options reltol=1e-3``. It only loosens the operating point's
convergence, since the bench has no transient, and the margins of every point that converged
before are unchanged to the printed digits (67.448 and 67.504 degrees at ss, -40 C into 100 pF).
Every point and sample in the table above then converges.
