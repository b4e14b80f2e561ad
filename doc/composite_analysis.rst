Composite power transistor: poles, zero and the inner loop
==========================================================

The composite stage in cpt turns the error amplifier's outputs vgn and vgp into the pass
gate voltage. M5 (gate vgn) pulls node 2 down against the 3 uA load Ib1, M6 (gate node 2)
pushes the pass gate up, and Rz closes a shunt loop from the gate back to node 2. M7 (gate
vgp) feeds the M8/M9 mirror, which pulls the gate down. Seen from the error amplifier, the
stage and MP together form one transistor of transconductance ``G_mp = A_E * gmp`` (Chong,
Design of High Performance Low-Dropout Regulators for On-Chip Applications, PhD thesis, 2014,
Section 4.3), so the regulator behaves as a two-stage amplifier with Miller compensation Cm
from VOUT to vgn.

This note redoes the thesis's small-signal analysis with the kit's operating points, puts
every pole and zero beside the AC results of the loop bench and of a loop break at the pass
gate, and adds the loop that the thesis leaves out: VOUT, Cm, vgn, composite stage, VOUT.

How the figures are made
------------------------

Every figure below is from the schematic (``spice/*.sp`` as they stood when the sweep ran) and
comes from one run of ``scripts/composite_sweep.py`` at tt_1p20V_27C, ss_1p08V_m40C
(ss devices, wcs passives) and ff_1p32V_85C (ff devices, bcs passives), for loads of 0, 0.1,
1 and 10 mA with 0 and 100 pF. At each point it runs three decks:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Deck
     - What it gives
   * - benches/blocks/composite_op.sp
     - The operating point of the whole regulator and the small-signal values the equations
       need (gm, gds, currents, node capacitances from the PSP operating-point values, Rz from
       the resistor model, the MIM capacitors as drawn). An AC run driven from the load then
       gives A_E as the gate over vgn at 100 kHz, vgp over vgn at 100 kHz, vgn over VOUT at
       350 MHz and the gate over vgn at 350 MHz.
   * - benches/blocks/gate_break.sp
     - Tian's method at the pass gate, with a 0 V probe between cpt's gate output and MP's gate
       in the deck's own copy of the top-level wiring. Both loops are cut there. It prints the
       first and the last 0 dB crossing and the margin at each.
   * - benches/loop.sp
     - The loop bench, Tian's method at INP.

``scripts/composite_table.py`` reads the printed figures and writes the table included at
the end. The run used here had the 1.9 pF MIM capacitor from vgn to VSS (xcvg) and an 8 um
standing sink in cpt; the design has since moved to 3.75 pF and 10 um and the table has not
been swept again.

A_E and the composite transconductance
--------------------------------------

The thesis gives ``A_E = gm5*Rz + gm7/gm6`` below eq. 4.3. In our stage the pull current is the
M9/M8 mirror's multiple of M7's, so the second term is ``(M9/M8)*gm7/gm6``. The mirror runs at
4.6 to 6.7 rather than the drawn 1:5, because M9's drain sits far above M8's.

The thesis's form assumes that vgp moves with vgn. In the schematic vgp follows vgn through
the floating pair of the class-AB control only above that pair's pole. At 100 kHz vgp moves
by 7 to 16 % of vgn at zero load, so the pull path adds little at the loop's
frequencies. Solving the two node equations (node 2 and the gate, with R2, Rz and the gate's
gds6 + gds9) with the simulated vgp ratio gives the AC result to within 6 % at every point,
whereas the thesis's form is 1.4 to 2.3 times too high from 0 to 1 mA.

.. list-table::
   :header-rows: 1

   * - A_E at 0 mA (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - thesis form, vgp = vgn
     - 5.67
     - 5.84
     - 5.13
   * - node equations, vgp as simulated
     - 3.89
     - 4.19
     - 2.31
   * - AC run, gate over vgn at 100 kHz
     - 3.83
     - 4.13
     - 2.27

The fast, hot corner loses most. At zero load MP needs only the ladder's 10 uA, so the gate
sits 0.12 V below VIN (1.20 V at 1.32 V). That is M6's whole source-drain voltage, and its
gds (110 uS) is 45 % of its gm (243 uS). The gate node's conductance then takes a third of
the shunt loop's gain, and Rz is 59 kOhm there (bcs and 85 C) against 91 kOhm at tt. At 10 mA
M5 starves (0.5 to 3.3 uA) and the thesis's form falls to 3.2 to 3.5. The AC A_E rises instead,
to 3.9 at ff, 8.6 at tt and 24 at ss, because vgp then moves several times as far as vgn
(5 times at tt). A_E at 10 mA therefore meets the budget of 4 or more at ss and tt but not at
ff (3.86).

Dominant pole, gain-bandwidth, complex pair and zero
----------------------------------------------------

With A_E from the node equations, eq. 4.5 puts the dominant pole between 16 Hz (ss) and
3 kHz (ff, where R1 is only 0.7 MOhm). The gain-bandwidth ``beta*gm1/(2*pi*Cm)`` is 2.06 MHz at
tt, 1.25 MHz at ss and 3.02 MHz at ff, with Cm of 3.76, 4.13 and 3.38 pF at those corners.
The loop bench reads lower at zero load with 100 pF (1.13, 0.88 and 1.06 MHz), where the
complex pair lies only two to four times above the crossover and bends it down. It reads
higher at 10 mA (3.4, 2.0 and 4.9 MHz), where the ladder's feed-forward capacitor raises beta
above the crossover.

The complex pair of eq. 4.7 is evaluated with Cp as MP's whole gate capacitance (cgg plus
both overlaps, which the PSP cgg leaves out), the M6 and M9 drains, and MP's gate-drain
capacitance multiplied by the gate-to-VOUT gain at the pair's own frequency. Cp is 0.65 to
1.16 pF, under the 1.5 pF budget. At zero load with 100 pF the ratio of abs(p2,3) to the
gain-bandwidth, and the loop bench's margin beside it, are:

.. list-table::
   :header-rows: 1

   * - 0 mA, 100 pF (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - abs(p2,3), MHz
     - 7.26
     - 5.61
     - 6.21
   * - abs(p2,3) / gain-bandwidth
     - 3.52
     - 4.50
     - 2.06
   * - loop bench margin at INP, degrees
     - 44.3
     - 57.9
     - 31.2
   * - gate break, last crossing, degrees
     - 43.5
     - 54.3
     - 31.3

The margin follows the ratio, and the gate break agrees with the loop bench within 4 degrees
wherever the outer loop sets the last crossing. At every load of 0.1 mA or more the ratio
is 7 or more and the loop bench shows 70 degrees or more, so zero load with 100 pF is the
case that sets Cm, as the thesis says. The zero of eq. 4.3 is a right-half-plane zero near
27 to 58 MHz at zero load (Cm over gmp*A_E dominates) and a left-half-plane zero at hundreds
of MHz from 1 mA on, as in the thesis's two cases. It lies well above the crossover at every
point.

The inner loop
--------------

Above a few kHz Cm ties vgn to VOUT, so the composite stage sees its own output. The loop
VOUT, Cm, vgn, composite stage, MP, VOUT has a gain of ``k * A_E(s) * gmp * Zout(s)``, with
``k = Cm / (Cm + C_vgn)`` and Zout the load, Cout and MP's gds in parallel. Below the output
pole its gain A_in0 is 3 to 47. Above it the loop falls as ``k * A_E * gmp / (2*pi*CL)`` and
crosses 0 dB where the pass-gate pole (gm6 over Cp, 9 to 60 MHz), node 2's pole (150 to
320 MHz) and the mirror pole of M8 (100 to 520 MHz) have already taken their phase. The
crossover rises with gmp, so the margin is worst at 1 and 10 mA with 0 pF.

The table's model solves node 2 and the gate at each frequency with vgp following vgn and the
pull current lagging by the mirror pole. From 0.1 mA on with 0 pF it puts the crossover within 3 to 15 % of the gate
break's last crossing. Its margins are only a guide (tt, 1 mA, 0 pF: 4.6 degrees in the
model, 12.7 in the gate break), because the model misses the floating pair and MP's own
gate-drain feedback. Its gain from vgn to the gate at 350 MHz differs from the AC run by up
to a factor of four.

.. list-table::
   :header-rows: 1

   * - Gate break, last 0 dB crossing (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - 1 mA, 0 pF
     - 95.7 MHz, 12.7 deg
     - 56.3 MHz, 22.5 deg
     - 111 MHz, 22.3 deg
   * - 10 mA, 0 pF
     - 189 MHz, 9.3 deg
     - 151 MHz, 33.7 deg
     - 218 MHz, 7.5 deg
   * - 10 mA, 100 pF
     - 100 MHz, 27.3 deg
     - 91.1 MHz, 42.6 deg
     - 102 MHz, 33.5 deg

With Cm alone on vgn, vgn follows VOUT with k = 0.97 to 0.99 (C_vgn of 64 to 89 fF). An
earlier run of the same sweep on cpt without xcvg gave last crossings of 123 MHz at
-3.7 degrees (tt, 1 mA, 0 pF) and 243 MHz at -8.9 degrees (tt, 10 mA, 0 pF), and the model
gave 10 and 37 degrees there. The first review of the landed design saw small kicks at 10 mA
settle, so a margin read from the last crossing of a loop cut at the gate is best confirmed
by a kick in the time domain. With xcvg, k is 0.65 at every corner and load, and every
gate-break margin is positive.

Why a large step locks into a limit cycle
-----------------------------------------

At the standing currents the inner loop's gain at 350 MHz is well below one. At tt, 10 mA,
0 pF the AC run gives a gain of 0.15 from vgn to the gate, gmp is about 70 mS and
Zout is about 18 Ohm (25.6 pF), so the loop gain there is ``k * 0.15 * 1.2``, or about 0.2
without xcvg. A large step moves every current in the stage at once. MP's current swings
to 26 mA, M7 to about 100 uA and M9 to five times that, so gm9 and gm6 rise ten-fold or
more, and the gate and mirror poles move up with them while Cp stays put. The stage's gain at
350 MHz then climbs towards its mid-band value of 3 to 5, and the loop gain passes one. The
gain grows with the swing, so a small kick decays while a large one builds up until MP cuts
off and M6 or M9 saturates, which is the limit cycle seen near 350 MHz.

The cure works at the loop's gain at hundreds of MHz. A smaller k (xcvg) scales the whole
loop by 0.65. A smaller pull-path gain or peak current limits how far the gate and mirror
poles move in a swing. More gm6 or less Cp moves the gate pole up for good.

Levers and their cost
---------------------

For the zero-load margin into 100 pF, abs(p2,3) goes as the square root of ``gmp * gm6 * A_E`` over
``Cp * CL``, and the gain-bandwidth must stay as it is.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Lever
     - Effect on the zero-load, 100 pF margin
     - Effect on the inner loop and cost
   * - Standing ladder current
     - MP is in weak inversion at zero load (gm/I of 22 to 36 per volt), so gmp follows the
       current and abs(p2,3) grows as its square root. 7 uA more gives about 1.3 times the ratio.
       It also lowers the gate at ff, which gives M6 headroom and should recover part of the
       lost A_E (expected, not simulated).
     - Raises the inner loop's crossover at zero load only, where its margin is 60 degrees or
       more. Costs the 7 uA left in the quiescent budget.
   * - gm6 (M6/M9 current)
     - Square root of gm6 at best. At ff M6 already carries 28 uA and its gds rises with its
       current, so A_E does not gain. 7 uA gives about 1.12 at ff and 1.25 at tt.
     - Moves the gate pole up at every load. Costs the same 7 uA, and ff already runs M6/M9
       at twice the 10 uA budget.
   * - Gate capacitance Cp
     - Inverse square root. Most of the 0.65 pF is MP's overlap capacitance (0.39 pF), so it
       only moves with a different pass device.
     - Moves the gate pole up. No current, but MP is set by the 10 mA dropout.
   * - Cm
     - The ratio grows with Cm because the gain-bandwidth falls with it (the review of the
       landed design, RV10, had 38.2 degrees at ff with 5 pF), and the gain-bandwidth is already under 2 MHz.
     - No effect on the inner loop (k stays near one without xcvg). No current, but it costs
       supply rejection and wake-up time.
   * - Cm to vgn ratio (xcvg)
     - Costs 1 to 5 degrees between the earlier sweep without xcvg and this one (ff 32.6 to
       31.2, tt 48.1 to 44.3, ss 63.0 to 57.9).
     - Scales the inner loop by 0.65 and made every gate-break margin positive. No current.
   * - Pull path gain (M9/M8, M7)
     - Almost none, because vgp follows vgn by only 7 to 16 % at the loop's frequencies.
     - Takes about a fifth of A_E at hundreds of MHz (4.97 against 3.89 at tt, zero load),
       and sets the peak sink current in a swing. Costs nothing, but the push-pull peak
       must stay at 50 uA or more.

The standing ladder current buys the most zero-load margin for each microampere. The Cm to
vgn ratio and the pull path's gain act on the inner loop at no cost in current.

Regenerating the table
----------------------

``python3 scripts/composite_sweep.py`` runs the 72 decks, two at a time, in
/tmp/composite/sweep and writes doc/composite_table.rst. It takes about 25 minutes on a quiet
machine. ``python3 scripts/composite_table.py FILE...`` rebuilds the table from saved runs.
Each run's log must follow a line of the form ``run CORNER BENCH iload=I cload=C``. The script
fails on a missing file, a missing figure or a figure line that does not parse.

.. include:: composite_table.rst
