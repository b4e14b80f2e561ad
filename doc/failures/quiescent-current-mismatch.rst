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

As kept: none of the four. Each either cost the zero-load margin, the load step or the kick's
stability, rows that are met, so the design keeps its class-AB sizes, and the row over 20
samples is missed on the changed design's draw (40.2 to 56.0 uA, three samples over 50 uA,
43.25 uA nominal). The spread that needs bringing down is M9's through M7: a matched M8 of
larger area held it (40.0 to 48.7 uA) but made the inner loop ring at tt, 1 mA, 0 pF, so the
mirror node n8's capacitance and the inner loop have to be worked out together.
