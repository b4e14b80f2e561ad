Quiescent current over mismatch at the typical corner
=====================================================

On the design of a0bb6f8 the iq bench gave 49.64 uA at tt_1p20V_27C on the nominal sample and
43.1 to 55.7 uA over 20 mismatch samples (sigma 3.41 uA, extracted core,
``signoff sim signoff/sigma_rail.toml iq --corner tt_1p20V_27C --samples 20``), so a third of
the parts would miss the specification's 50 uA.

The branch currents of the same 20 samples, read on the schematic of a0bb6f8 by a transient
readout of the same device currents as benches/blocks/composite_iq.sp with the same seeds
(49.05 uA mean, sigma 3.16 uA), put the spread in three places:

.. list-table::
   :header-rows: 1

   * - Branch (a0bb6f8, schematic, tt, 20 samples)
     - Mean, uA
     - Sigma, uA
     - Correlation with the total
   * - M6 (M9 and the Rz current)
     - 11.6
     - 1.76
     - 0.71
   * - standing sink xms3 with its 1 uA reference
     - 7.5
     - 1.42
     - 0.75
   * - error amplifier folding sources (the 5.3 uA tail inside them)
     - 7.2
     - 0.45
     - 0.65
   * - ladder, bias, references, class-AB diodes, Ib1, M7
     - 22.8
     - 0.03 to 0.23 each
     - -0.14 to 0.79

M6 follows M7 through the M8/M9 mirror, and M7 is set by the translinear loop XMDP1, XMDP2,
XMFP, M7 in weak inversion, so a few mV of threshold mismatch around the loop move M6 by 15 %.
The M9 to M7 ratio itself ran from 6.5 to 9.3 over the samples because M8 is a single 1 by
0.5 um device. The sink copies a long-channel diode onto a 0.13 um device, whose threshold
mismatch is large, and its current is exponential in it. The tail and folding currents carry
the bias mismatch.

Mend
----

The zero-load margin was bought by the sink and by a large amplifier current, and neither is
needed at zero load once the gain-bandwidth there is low (zero-load-margin-mismatch). The mend
takes the tail from 5.3 to 3 uA and each folding source from 3.5 to 2 uA, the sink from 11 to
6 um, and widens XMDP1 from 4 to 6 um so that M7 stays near 1.5 uA with the smaller output
branch. A copy of MP's current (xma1 to xma3) adds to the amplifier's reference at load.

On the extracted core the iq bench then gives 43.35 uA on the nominal sample and 38.3 to
48.8 uA over the 20 samples (sigma 2.87 uA, the command above). The schematic gives 43.2 uA
and 38.3 to 46.2 uA (sigma 2.43 uA).

A slip met on the way: with only XMPT1 narrowed, the two folding sources differed by 1 uA and
the iq bench settled at 0.867 V with the amplifier's input 22 mV apart, which the loop bench's
operating point did not show. The folding sources are changed together.

After the detector and kick change
----------------------------------

The fixed-seed samples are drawn device by device, so every device added to the netlist
draws a new set of parts. With the detector's comparator, the charge-sharing kick and XMSBR
the same 20-sample run (``signoff sim signoff/sigma_rail.toml iq --corner tt_1p20V_27C
--samples 20``, extracted core) gave 40.2 to 56.0 uA, three samples over 50 uA, and an earlier
netlist of the same change 48.4 uA at worst: the design's spread had not changed, but the
earlier draws had been kind to it. In the worst sample M9 carried 20.7 uA against 12.5 uA in
sample 1, and M7 2.58 against 1.75 uA, so both the translinear loop and the 1:5 mirror under
M7 carry the spread (extra sources put in the extracted netlist's copy of that run). The new
devices draw under 0.1 uA in regulation.

Attempts, each on copies of the extracted netlists of that run (iq at the failing sample, and
the thinnest points of the rows they touch):

1. XMDP1 wider (8 to 10 um) and the sink xms3 narrower (4 um): 47.4 uA at the worst sample,
   but the zero-load margin fell to 41.0 degrees (ff, 85 C, 1.32 V, sample 6), the kick rang
   at 0.27 and the load step at ss, 85 C, 1.08 V undershot by 153.1 mV.
2. XMDP1 and XMDP2 at four times the area and the same W/L: 47.6 uA, margin 45.3 degrees,
   kick 0.21, but 151.4 mV of undershoot; with xcx at 1.35 pF the undershoot came back to
   148.6 mV and the kick rang at 0.23.
3. The whole translinear loop (XMDP1, XMDP2, XMFP, M7) at twice the area: 38.7 to 51.0 uA over
   the 20 samples; at four times, the inner loop rang (kick 1.09 at ss, 0 pF).
4. XMFP at four times and the diodes at twice their area, with M8 drawn as two series pairs of
   M9's finger (four times its area): 39.3 to 48.4 uA, but the kick at tt, 1 mA, 0 pF rang at
   1.04; M8's pairs alone gave 40.0 to 48.7 uA and the same ring (1.02).

5. M8 at 2 by 1 um (four times its area at the same W/L): 33.8 to 41.2 uA, but M9's standing
   current fell to about 6 uA (the longer M8 has another threshold) and the load release
   overshot by 151.8 mV; with M9 at 9 fingers to restore it, 37.2 to 47.6 uA, but the kick rang
   at 1.02 at tt, 1 mA, 0 pF (n8's capacitance again); at 7 fingers the overshoot at ss,
   -40 C, 1.08 V was 150.3 mV.

None of the five was kept: each cost a met row (the zero-load margin, a load step or the
kick), and each worked on the class-AB devices, which sit in the inner loop.

Where the spread comes from
---------------------------

A sensitivity run then asked each transistor in turn (``make iq-sensitivity``:
scripts/iq_sensitivity.py steps a source in series with each gate of the extracted core and of
the schematic enable, bias and ladder by that device's threshold sigma from the kit's mismatch
library, on the nominal operating point at zero load). On the design of 5221eb3 it gave a
root sum of squares of 3.09 uA (core 2.34, bias 2.02) against the sampled sigma of 4.32 uA (the
kit's samples also move mobility, W and L, and weak inversion skews the spread upwards). The
largest steps were not in the inner loop but in the reference chain that every amplifier and
class-AB current follows:

.. list-table::
   :header-rows: 1

   * - Device (5221eb3, extracted core)
     - Threshold sigma, mV
     - Supply current, uA a sigma
   * - bias XMN1 (2 by 2 um; the constant-gm current moves 2 % a mV of XMN1 to XMN2 offset)
     - 1.95
     - -1.65
   * - ea XMNR, the nmos reference diode (2 by 2 um)
     - 1.95
     - -1.52
   * - cpt M8 (1 by 0.5 um)
     - 5.52
     - -0.96
   * - ea XMPN, the pmos copy into XMNR (4 by 1 um)
     - 1.10
     - -0.94
   * - bias XMP3 / XMP4 (2 by 2 um)
     - 1.10
     - +0.64 / -0.61
   * - bias XMO1 / XMO2, the output sinks (2 by 2 um)
     - 1.95
     - +0.49 / +0.38
   * - ea XMFP; XMNAB's two units; XMDP1
     - 1.83; 1.95; 1.27
     - -0.41; +0.40 each; +0.32

XMNR's step reaches M9 more than in proportion: M7 follows the square of the vbp branch
current over XMFP's share of the output branch, and that branch is the folding source less half
the tail, both set from nb. In the worst sample (5) XMNR and M8 sat 2.05 and 2.07 sigma off, and
the first-order sum over all devices gave +9.6 uA of the +12.7 uA sampled.

The mend
--------

- bias: XMN1, XMN2, XMP3, XMP4, XMO1 and XMO2 at four times their area (L 4 um, the same W/L),
  XMP5 and XMS3 at XMP3's length so that their ratios hold;
- ea: XMNR and XMPN each as four of the mirror's unit, two in series twice: the same W/L at
  four times the area. A single 4 by 4 um XMNR moved the nominal current from 43.25 to
  32.6 uA (the threshold depends on L), so the composite keeps the unit.

Screened first on copies of the extracted netlists of the 20-sample run (the composites add
devices, so those copies draw new parts):

.. list-table::
   :header-rows: 1

   * - Variant (screen)
     - Nominal, uA
     - 20 samples, uA (sigma)
     - Load step at ss, 85 C, 1.08 V, mV (under / over)
   * - as 5221eb3
     - 43.25
     - 40.2 to 56.0 (4.32)
     - 145.1 / 146.4
   * - bias at four times
     - 42.64
     - 39.3 to 54.6 (3.82)
     - 145.3 / 146.4
   * - XMNR and XMPN composites
     - 43.97
     - 38.6 to 49.9 (2.98)
     -
   * - both, kept
     - 43.36
     - 39.3 to 48.0 (2.30)
     - 147.5 / 140.5
   * - both, with XMNAB's units also as composites and XMDP1 at 5 um to restore M7
     - 43.01
     - 40.9 to 46.6 (1.84)
     - 152.8 / 134.0
   * - bias with K = 8 as well (R 1.4 times)
     - 42.79
     - 38.9 to 47.3 (2.22)
     -

XMNAB's composites were not taken: the series pairs carry 11 % less at vbp's level, and even
with M7's current restored by XMDP1 the undershoot grew past its limit (XMDP1 at 5, 4.5 and 4 um:
152.8, 152.6 and 151.4 mV, on copies of this and of the rejected change's netlists). K = 8 bought 4 % of the
sigma for a longer resistor. On the kept variant the remaining first-order spread is 2.12 uA, led
by M8 (0.98 uA a sigma) and XMN1 (0.83).

On the drawn design (core redrawn by layout/core.py, DRC clean, LVS matched, core configuration
passing) the CI run of b6fe0a4 (``.ci/run`` on a fresh clone) gave 43.26 uA nominal and 40.1 to
47.3 uA over the 20 samples (sigma 1.96 uA), and ``make iq-sensitivity`` on that design a
first-order 2.11 uA (doc/iq_sensitivity_table.rst), led by M8 (0.98 uA a sigma) and XMN1 (0.83).
The row is met again, on a new draw of parts. The margin is not wide: the netlist of a rejected
change with two more devices (failure note operating-point-fallback) drew other parts, and its
20 samples reached 51.4 uA (sample 6, where M8 to M9 ran 18 % over its ratio and M7 25 % over
nominal). The term left is M8, whose area the inner loop's pole at n8 bounds (attempts 4 and 5).

The rows it touches, before (CI run of 5221eb3) and after (CI run of b6fe0a4), worst over the
corners: load step at ss, 85 C, 1.08 V 145.1 / 146.4 to 148.1 / 140.3 mV; the specification's
load step 136.5 / 143.6 to 142.4 / 132.5 mV; load step into 0 pF 198.8 / 164.8 to 197.0 /
159.0 mV (pending); kick 0.217 to 0.199; phase margin 48.6 to 48.6 degrees nominal and 47.3 to
45.3 degrees worst of 8 samples (a new draw; 47.1 on the rejected change's netlist); wake 2.59 to
2.55 us, dip 8.75 to 8.75 mV; psrr -27.4 to -27.8 dB; vout_trimmed 0.45 to 0.46 %; load
regulation 2.22 to 2.24 mV; line step 109.9 to 105.8 mV (pending); dropout peak 1.033 to
1.032 V; noise 45.0 to 41.7 uV; disabled current 0.64 to 0.67 uA.

The bias at four times its area came with harder cold operating points at ss, -40 C, zero load
(failure note operating-point-fallback).
