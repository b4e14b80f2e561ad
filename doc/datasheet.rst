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

Wake-up
-------

The wake-up plot shows how the output comes up. Once the bias is up, 0.1 to 0.8 us after EN
in the plot (ff first, ss last), VOUT ramps to 0.9 V under the loop's control at the error
amplifier's slew rate and ends with a small overshoot. The supply current stays near the
load's, 1.06 to 1.37 mA with 1 mA into 100 pF over the corners and both supplies (wake
bench, extracted core, CI run of eab04f8).

Integration notes
-----------------

The figures in this part come from ``signoff sim`` runs of the named bench on the extracted
core, with the other blocks as schematics and the nominal sample, at the design of the CI run
that the README names.

Output while disabled
~~~~~~~~~~~~~~~~~~~~~

With EN low the pass gate is held at VIN, the ladder's foot switch is open and nothing pulls
VOUT down: with VOUT forced to VIN the current into the pin is 0.056 uA at worst over the 32
codes (ff, 85 C, disabled bench). VOUT therefore floats, and with little or no load the pass
device's leakage charges it towards VIN. A load that must see 0 V while the regulator is
disabled needs its own pull-down.

Wake from a floating output
~~~~~~~~~~~~~~~~~~~~~~~~~~~

From a floated VOUT the regulator cannot pull the output down. After EN only the ladder's
10 uA and the standing sink bring it to 0.9 V, so at zero load the wake takes longer than
from a discharged output.

.. list-table:: Wake from a floating VOUT at zero load into 100 pF (wake_float bench, every corner)
   :header-rows: 1

   * - Corner
     - VOUT before EN
     - Wake to 1 %
     - Peak VIN current
   * - tt, 1.2 V, 27 C
     - 1.169 V
     - 4.38 us
     - 0.47 mA
   * - ff, 1.32 V, 85 C
     - 1.316 V
     - 3.30 us
     - 0.75 mA
   * - ss, 1.08 V, -40 C
     - 0.021 V
     - 3.26 us
     - 0.28 mA

At ss, -40 C the pass device's leakage is a few pA, as small as the 100 GOhm that the
simulator puts from every node to ground to settle the operating point, so the floating level
there is not a property of the part; at the other corners the leakage is far larger.

Short low pulses on EN
~~~~~~~~~~~~~~~~~~~~~~

EN has no deglitch. A low pulse of 2 ns or more, with 1 ns edges through 1 kOhm, disturbs
VOUT at every corner, and from about 5 ns on it turns the regulator off: the wake then starts
again, with its delayed release of vgp, its wake window and its kick, and VOUT falls with the
load until the new wake has brought it back. From 20 ns on VOUT falls to 0 V with a 1 mA load
and the recovery is a whole wake. EN must be driven free of glitches, or filtered by the
logic that drives it. A 42 ns RC filter in front of the trigger was tried and taken out
(failure note en-deglitch).

.. list-table:: One low pulse on EN, 1 mA into 100 pF (en_glitch bench with ``--at
   vdd=1.08,1.32 --at pulse=...``, every corner), lowest VOUT and time back within 1 % after
   EN falls, worst of the three corners and two supplies
   :header-rows: 1

   * - Low time
     - Lowest VOUT
     - Back within 1 %
   * - 2 ns
     - 0.549 V (ff, 1.32 V)
     - 0.69 us
   * - 5 ns
     - 0.157 V (ff, 1.32 V)
     - 1.10 us (ss, 1.32 V)
   * - 10 ns
     - 0.012 V (ss, 1.32 V)
     - 1.11 us (ss, 1.08 V)
   * - 20 ns
     - 0 V
     - 0.84 us
   * - 50 ns
     - 0 V
     - 1.10 us
   * - 100 ns
     - 0 V
     - 2.02 us
   * - 200 ns
     - 0 V
     - 2.51 us

Area
----

The core, drawn and extracted, is 149.0 by 334.2 um, 49,797 um2 as the sign-off of the core's
configuration measures its bounding box (doc/core_layout.rst). The rest of the macro is not
drawn. Its estimate is about 61,600 um2 (0.0616 mm2), the core and these:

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
