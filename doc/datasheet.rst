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

Every figure below comes from one run of the sign-off on the whole regulator, in which the
core (error amplifier and composite transistor) is the extracted layout and the ladder, bias,
enable stage and decoder are their schematics. The model rows come from the Python model with
parameters from block runs at each corner, the logic rows from Icarus and the OpenROAD flow.

.. include:: datasheet_table.rst

A missed row stays printed as missed and is listed in signoff/pending with its reason. The
rows with no load capacitor (``load_undershoot_0pf``, ``load_overshoot_0pf``) are the
project's own and go beyond the specification's load step, which is into 100 pF.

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

The peak VIN current (inrush) of the ordinary wake and of the start-up are printed by their
benches as ``inrush_ma``. In the CI run named above the wake into 900 Ohm and 100 pF drew at
most 23.2 mA from VIN (ss, 1.32 V) and 9.7 mA at least (ff, 1.08 V), and the start-up with EN
tied to VIN at most 1.54 mA (ff), because there the bias and the loop rise with the supply.

The wake-up plot shows how the output comes up. About 0.15 to 0.35 us after EN (bias start-up) the pass
gate is pulled down hard and VOUT jumps to 0.6 to 0.8 V, dips once while the error amplifier's
outputs catch up, and then follows the loop to 0.9 V. The slow corner is the last to settle,
2.43 us after EN at 1.08 V.

Area
----

The core, drawn and extracted, is 134.6 by 224.6 um, 30,244 um2 (doc/core_layout.rst). The
rest of the macro is not drawn. Its estimate is about 35,000 um2 (0.035 mm2), the core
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
