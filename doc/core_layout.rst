Core layout
===========

The core (error amplifier, composite power transistor and pass device) is drawn by one
KLayout script from the kit's PCells. Every device size sits in one table at the top of the
script, copied from the schematic, so a resized device is a one-line edit and the rows and
routing follow. The cell measures 149.0 um x 334.2 um (49,797 um2 as the sign-off measures its bounding box,
``signoff run signoff/core.toml`` of this design), of which 26,788 um2 is MIM capacitance. The
picture below is of this design, drawn by layout/core_png.py from build/layout/core.gds.

.. image:: core_layout.png
   :width: 400

Floorplan
---------

The transistors sit in five rows at the bottom left. The first four lie under the output
capacitor; the fifth, and the small pmos devices at the end of the fourth, reach above it, and
the other capacitors are placed above the highest row. From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Row
     - Devices, left to right
   * - 1, NMOS
     - Input pair as eight units of w = 8 um, ng = 2 in the order ABBAABBA (A is XM1, B is
       XM2), so both centroids fall in the middle, with a dummy of the same size at each
       end. Then the tail XMT, the mirror XMNM1 and XMNM2 side by side, XMNC2, XMNR's four units (two in series twice), XMNP, and the
       kick's switches XMKN and XMKS, where vgn already runs.
   * - 2, NMOS
     - Cascode bias stack XMNB1 to XMNB6 and XMNBX, XMNAB, the class-AB diodes XMDN2 and
       XMDN1 with XMDN1 next to its partner M5, XMFN, the shutdown switches, M8 next to M9, the
       standing sink on VOUT (xms2, xsd5, xms3), and the NMOS devices of the slew boost and the dropout
       recovery (XMSB2, XMSBR, XMSB3, XMSA2, XMSAX), and the sink that holds vgp through the
       kick (XMKG1, XMKG2), where vgp already runs.
   * - 3, PMOS
     - XMPR next to the folding sources XMPT1 and XMPT2, XMPN's four units (two in series twice), the cascodes XMPC1 and XMPC2,
       the bias devices, XMDP2, XMFP, the switches, XMDP1 next to its partner M7, xms1,
       the Ib1 mirror (xmib, xmb1), M6, the cpt shutdown switches, and the folding-node
       resets, detectors and bias copy of the slew boost and the dropout recovery (XMFAX,
       XMFBX, XMSB0, XMSB1, XMSK1, XMSA1, XMGA).
   * - 4, PMOS
     - The pass device MP as one PCell of 100 fingers of 5 um (51.3 um wide), then the pmos
       devices of the detector's comparator (XMYR, XMYP, XMSS), the kick's precharge XMKC and
       the delay chain that releases vgp (XMWIP, XMEDP, XMEIP, XMEBP, XMEGP).
   * - 5, NMOS
     - The nmos devices of the comparator (XMYD, XMYX, XMYN, XMSK), XMWR and the delay chain
       (XMWIN, XMEDN, XMEIN, XMEBN, XMEGN), then Rz: its rppd part (xrz1 to xrz3, w = 0.5 um,
       l = 35 um each, three of the kit's PCells stacked across the row and joined in
       series by Metal1 at alternate ends) and its rhigh part (xrz4, l = 18 um).
       Placed between rows 2 and 3 these devices lengthened the spines of every net that
       joins an nmos row to a pmos row (failure note core-rows-parasitics).

Each row has a tie strip under it (ptap1 to VSS under the NMOS rows, ntap1 to VIN under the
PMOS rows, inside the row's NWell), joined by Via1 to every source strap of its own net. The
farthest N+ area lies 9.2 um from a substrate tie.

Routing is the same everywhere. Each source and drain stripe drops a Metal2 strap down, and
each gate bar (poly with one contact per finger) sends one up, to a Metal3 track of its net
in the channel between rows. A net with tracks in more than one channel, a port and a
capacitor plate each get a Metal4 spine beside the rows, which the tracks run to. MP's VIN
and VOUT tracks are 2 um wide, with a Via2 on every source and drain stripe.

Swinging nets and high-impedance bias nets are kept apart. Within a channel the swinging
tracks (gate, n2, n8, vgn, vgp, the folding nodes) are grouped at one end and the bias tracks
(nb, vcn, vcp, ib_ea, ib_cpt, the class-AB diodes) at the other. Supplies and enables lie
between them where a channel has them, and 2 um of space where it has none. The spines
follow the same order. A first cut, with the tracks in alphabetical order, ran n8 next to
nb, and the extracted undershoot at the slow corner and 1.32 V was 264 mV, against 66 mV on
the schematic. The step on n8 coupled into nb, which biases the tail and the class-AB
references. With the ordering it is 95 mV. The amplifier's outputs vgn and vgp also
keep 2 um from the other swinging nets, since 10 fF from n8 to vgn alone cost 12 mV of
undershoot at the slow corner and 1.08 V.

MIM.g allows at most 5625 um2 in one MIM device, so the 25 pF xcout is four units of
65 um x 65 um in parallel (the same total area, which LVS compares). Their bottom plates are
one Metal5 sheet on VSS that covers all the transistors, and TopMetal1 straps join the top
plates. The other capacitors sit in rows above the highest device row, shortest first (xcz,
xcwk, xcg, xced, xcgp, xcx, xcw, xcvg, xck, xcm); a capacitor that would reach the spines
starts a new row. Each plate reaches its net's spine
through a Via4 and Via3 stack and a Metal3 run.

The ports (VIN, VSS, inp, inn, VOUT, ib_ea, ib_cpt, en, enb) and the probed nets vgn, vgp
and gate are labelled on their Metal4 spines in the top cell.

Verification
------------

The checks below come from one sign-off run of the core configuration
(``signoff run signoff/core.toml``, signoff 1.6c, verdict PASS), on the extracted layout
with the other blocks simulated as schematics. The extraction carries wiring capacitance
only; wire resistance is not extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - No violation in the kit's KLayout decks (main deck and maximal rule set)
   * - LVS
     - Match (Magic extraction, netgen), in the CI run of commit eab04f8
   * - Latch-up and wide-metal rules
     - The project's own rule script (``make rules``) finds no LU.b or wide-metal violation,
       worst tie distance 7.18 um
   * - Wiring capacitance
     - Not read again for the design as it stands (1711 fF in all before the wake and
       dropout devices were added)
   * - Planted fault
     - The pair unit wired to the wrong gate fails LVS (XM1 24 um, XM2 40 um)

Undershoot and overshoot for 0 to 10 mA and back in 100 ns into 100 pF (limit 150 mV each),
from the CI run of commit eab04f8 (``signoff run signoff/sigma_rail.toml``, load_step runs, 5 ns
maximum step) at the three corners on the extracted core, each corner at its own temperature:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - VIN
     - Undershoot (mV)
     - Overshoot (mV)
   * - tt, 27 C
     - 1.08 V
     - 115.8
     - 107.6
   * - tt, 27 C
     - 1.32 V
     - 101.9
     - 89.2
   * - ss, -40 C
     - 1.08 V
     - 112.6
     - 132.4
   * - ss, -40 C
     - 1.32 V
     - 94.4
     - 84.2
   * - ff, 85 C
     - 1.08 V
     - 120.5
     - 101.5
   * - ff, 85 C
     - 1.32 V
     - 108.3
     - 90.1

Over -40, 27 and 85 C at every corner the worst case is slow devices at 85 C and 1.08 V,
139.9 / 131.5 mV in the same run (the project's own rows ``load_undershoot_temps_*`` and
``load_overshoot_temps_*``, which add the two temperatures that the specification's rows leave
out at each corner); a copy of that run's folder with the step cut to 0.25 ns reads 144.7 mV
of undershoot. With the kit's bcs resistors and
MIM under slow devices it reads 137.5 / 139.9 mV, and on a part trimmed at VREF 0.582 V
145.3 / 133.4 mV, both at 0.25 ns (failure note load-step-passives).
