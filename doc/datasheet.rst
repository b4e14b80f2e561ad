sigma-rail datasheet
====================

sigma-rail is a capacitorless low-dropout regulator for the analog front end of a
duty-cycled sensor chip, in IHP SG13G2 on sg13_lv devices. It delivers 0.9 V at up to 10 mA
from a supply of 1.08 to 1.32 V, needs no capacitor outside the macro, is trimmed by a 5-bit
code and wakes from EN in under 3 us. A folded-cascode error amplifier drives a push-pull
composite power transistor (Chong, *Design of High Performance Low-Dropout Regulators for
On-Chip Applications*, Section 4.3), which keeps the amplifier's high-impedance node away from
the pass device's large gate, so 3.75 pF of Miller capacitance holds the loop from zero load
to full load with 0 to 100 pF outside. The output voltage is VREF times the ratio of an rppd
ladder whose tap is chosen by the trim code through transmission gates.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VIN
     - supply
     - 1.08 to 1.32 V
     - input supply, also the supply of the enable stage and the trim decoder
   * - VSS
     - ground
     - 0 V
     -
   * - VREF
     - input
     - 0.582 to 0.618 V
     - reference, 0.6 V nominal, from a source of up to 10 kOhm
   * - EN
     - input
     - 0 or VIN
     - high enables, with hysteresis
   * - TRIM4..TRIM0
     - input
     - 0 or VIN
     - trim code, 16 is nominal, each step raises VOUT by about 0.36 %
   * - VOUT
     - output
     - 0.9 V
     - 0 to 10 mA into 0 to 100 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VIN
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Load current
     - 0 to 10 mA, no minimum load
   * - Load capacitance
     - 0 to 100 pF outside the macro (25 pF are inside)
   * - Trim
     - once, at 1.2 V, 27 C and 1 mA, by the production procedure (doc/trim.rst)

The process corners are tt at 1.2 V and 27 C, ss at 1.08 V and -40 C and ff at 1.32 V and
85 C, each with the kit's matching corners of its resistors, capacitors and bipolars. Rows that
name supply or temperature sweep them at each corner, and the trim row runs five mismatch
samples.

Electrical characteristics
--------------------------

Every figure below comes from one whole run of the sign-off, named above the first table, in
which the core (error amplifier and composite transistor) is the extracted layout and the
ladder, bias, enable stage and decoder are their schematics. Each parameter is given with its
minimum and maximum over the three corners, every supply, temperature, load and capacitor
point that the runs of its bench cover, and their mismatch samples. The typical figure is the
tt corner at 27 C and the nominal sample, at 1.2 V unless its conditions name other supplies.
Where the typical runs cover several points (two supplies, two loads, two load capacitors),
the worse of them is given, so a typical figure is never the best case. The Runs column names
the run folder of each figure, as corner and point, so any figure can be traced to its
run.log and run.sp.

Load and line regulation and the output voltage come from the trim bench, which trims one part
once at 1.2 V, 27 C and 1 mA, as the production procedure does (doc/trim.rst), and then
measures it at 1.08 and 1.32 V, -40, 27 and 85 C, and 0, 1 and 10 mA. They are therefore the
figures of a trimmed part and hold its trim code over the whole range. Both are signed. Load
regulation is positive when VOUT falls with load, and line regulation is positive when VOUT
rises with VIN. The trim step and range are those of the untrimmed ladder, code 0 to 31 at
VREF 0.6 V. The noise figures are estimates from .noise with the bench's 10 kOhm reference
source, which contributes to them.

.. include:: datasheet_table.rst
   :start-after: .. part: characteristics
   :end-before: .. part: quiescent current over temperature

Quiescent current over temperature
----------------------------------

The specification bounds the quiescent current at the typical corner and 27 C only, where it
is met. Over temperature it rises steeply. One part of the rise is the standing sink on VOUT,
which holds the phase margin at zero load when hot and is made to grow with temperature
(doc/failures/zero-load-margin-hot.rst). The current at 85 C is well above the 50 uA of the
typical corner, and the slow, cold corner draws the least. Each corner is
given at its own supply, at zero load with EN high, taken from a transient as the
specification asks. These runs are the project's own rows ``quiescent_current_temps_tt`` and
``quiescent_current_temps``, which gate nothing.

.. include:: datasheet_table.rst
   :start-after: .. part: quiescent current over temperature
   :end-before: .. part: mismatch

Spread over mismatch
--------------------

The phase margin at zero load into 100 pF is the thinnest point of the loop, and the quiescent
current is set by translinear loops in weak inversion, so both are run with mismatch samples
at fixed seeds. The trimmed output error is run with five samples at each corner and each
end of the VREF range. Each line below is one point of those rows, with the sample standard
deviation, and the nominal sample's figure where the run holds it.

.. include:: datasheet_table.rst
   :start-after: .. part: mismatch
   :end-before: .. part: sign-off rows

Sign-off rows
-------------

The specification's rows and the project's own, as the sign-off judged them in the same run,
with the worst figure of each and where it was found. The model rows come from the Python
model with parameters from block runs at each corner, the logic rows from Icarus and the
OpenROAD flow.

.. include:: datasheet_table.rst
   :start-after: .. part: sign-off rows

A missed row stays printed as missed and is listed in signoff/pending with its reason. The
rows with no load capacitor (``load_undershoot_0pf``, ``load_overshoot_0pf``) are the
project's own and go beyond the specification's load step, which is into 100 pF. The rows
named ``_typ`` and ``_temps`` add the typical point and the temperatures that the tables
above need, and ``core_area`` gives the core's bounding box.

Wake from a floating output
---------------------------

While disabled, nothing pulls VOUT down (the specification asks that every pull-down is off),
so with no load the pass device's leakage can float VOUT up to near VIN. From there, at zero
load into 100 pF, the wake takes longer than from a discharged output because only the ladder
and the standing sink bring VOUT down to 0.9 V.

.. list-table:: Wake from a floating VOUT at zero load into 100 pF (benches/wake_float.sp,
   ``signoff sim signoff/sigma_rail.toml wake_float`` at each corner, extracted core)
   :header-rows: 1

   * - Corner
     - VOUT before EN
     - Wake to 1 %
     - Peak VIN current
   * - tt, 1.2 V, 27 C
     - 1.191 V
     - 6.02 us
     - 1.67 mA
   * - ss, 1.08 V, -40 C
     - 0.989 V
     - 7.74 us
     - 6.82 mA
   * - ff, 1.32 V, 85 C
     - 1.314 V
     - 3.05 us
     - 1.76 mA

The peak VIN current (inrush) of the ordinary wake and of the start-up are in the table of
electrical characteristics. The wake draws far more than the start-up. At EN the bias comes up
with VIN already present, and the pull path drives the pass gate down before the push path
follows, so the output capacitor is charged at several times the full load. In a start-up
with EN tied to VIN the bias and the loop rise with the supply, and the current stays near the
load's.

The wake-up plot shows how the output comes up. About 0.15 to 0.35 us after EN (bias
start-up) the pass gate is pulled down hard and VOUT jumps to 0.6 to 0.8 V, dips once while
the error amplifier's outputs catch up, and then follows the loop to 0.9 V. The slow corner at
1.08 V is the last to settle.

Area
----

The core, drawn and extracted, is 142.1 by 230.2 um, 32,718 um2 (doc/core_layout.rst). The
rest of the macro is not drawn. Its estimate is about 37,500 um2 (0.0375 mm2), the core
and these:

.. list-table::
   :header-rows: 1

   * - Block
     - Estimate
     - Basis
   * - trim decoder
     - 3,375 um2
     - core area of the decoder placed and routed by the OpenROAD flow (43 % of it cells)
   * - ladder
     - about 2,300 um2
     - resistor units, tap switches, foot switch and the 15 um feed-forward MIM, each with its
       spacing, times 1.5 for wiring
   * - bias
     - about 450 um2
     - the rppd resistor and long-channel devices, times 1.5 for wiring
   * - enable stage
     - about 100 um2
     - twelve small devices
   * - top-level wiring
     - about 10 %
     - of the sum

Only the core's figure is measured on a layout.

Plots
-----

The plots are drawn by ``make datasheet`` from the run folders of the run named above, and
each names its folders.

.. image:: plots/vout_code.png

.. image:: plots/load_step.png

.. image:: plots/psrr.png

.. image:: plots/wake.png

.. image:: core_layout.png
