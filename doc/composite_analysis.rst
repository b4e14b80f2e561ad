Composite power transistor: poles, zero and the inner loop
==========================================================

The composite stage in cpt turns the error amplifier's outputs vgn and vgp into the pass
gate voltage. M5 (gate vgn) pulls node 2 down against the 3 uA load Ib1, M6 (gate node 2)
pushes the pass gate up, and Rz closes a shunt loop from the gate back to node 2. M7 (gate
vgp) feeds the M8/M9 mirror, which pulls the gate down. Seen from the error amplifier, the
stage and MP together form one transistor of transconductance ``G_mp = A_E * gmp`` (Chong,
Design of High Performance Low-Dropout Regulators for On-Chip Applications, PhD thesis, 2014,
Section 4.3), so the regulator behaves as a two-stage amplifier with Miller compensation Cm
from VOUT to vgn. Two more MIM capacitors act on the loop inside the stage: xcvg (2.17 pF)
from vgn to VSS and xcg (0.15 pF) from VOUT to MP's gate.

This note redoes the thesis's small-signal analysis with the kit's operating points, puts
every pole and zero beside the AC results of the loop bench and of a loop break at the pass
gate, and adds the loop that the thesis leaves out: VOUT, Cm, vgn, composite stage, VOUT.

How the figures are made
------------------------

Unless a sentence names another run, every figure below is from the schematic
(``spice/*.sp`` as they stand now) and comes from one run of ``scripts/composite_sweep.py``
(``make composite``) at tt_1p20V_27C, ss_1p08V_m40C (ss devices, wcs passives) and
ff_1p32V_85C (ff devices, bcs passives), for loads of 0, 0.1, 1 and 10 mA with 0 and 100 pF.
At each point it runs three decks:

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
the end. The run was made on the design as it now stands, with xcvg at 2.17 pF (38 um
square), xcg at 0.15 pF (10 um square), M6 at 6 um, the standing sink xms3 at 11 um and two
pmos diodes in the error amplifier's vcp bias (failure notes load-step-extracted and
ea-ff-headroom). A few figures in the text (gm, gds, Rz, Cm, R1, MP's current and gate
capacitance, the gate voltage and the vgp ratio) are printed by composite_op in the same run
but not carried into the table. In this run the gate break crosses 0 dB once at every point,
so its first and last crossings are the same.

xcg lies in parallel with MP's own gate-drain capacitance, so composite_op counts it as part of
that term (cgd_mp), with its value from the MIM model (0.15 pF at tt, 0.17 pF with wcs and
0.14 pF with bcs passives). Cp with its Miller term, p2,3, the gate pole and the inner-loop
model all include it. Like MP's own gate-drain capacitance, it enters the equations as a load
on the gate, multiplied by the magnitude of MP's gain onto VOUT. The AC figures and the gate
break come from the whole circuit. Where the text gives a figure "with xcg left out of Cp", it
is the same run evaluated again with xcg's capacitance taken out of cgd_mp, to show what xcg
does to the equations.

Some paragraphs compare with two earlier versions of doc/composite_table.rst in the
project's history, both schematic runs of the same sweep. The 3.04 pF sweep is the one just
before this, on the same design with xcvg at 3.04 pF (45 um square), so it shows what
lowering xcvg alone does. The 1.9 pF sweep came before that, with xcvg at 1.9 pF, no xcg, M6
at 4 um, an 8 um sink and four diodes in the vcp bias. Figures from other runs (an earlier
sweep without xcvg, screening runs, the extracted core) are named where they appear. xcvg
itself reads 2.17 pF at tt, 2.39 pF with wcs and 1.96 pF with bcs passives.

A_E and the composite transconductance
--------------------------------------

The thesis gives ``A_E = gm5*Rz + gm7/gm6`` below eq. 4.3. In our stage the pull current is the
M9/M8 mirror's multiple of M7's, so the second term is ``(M9/M8)*gm7/gm6``. The mirror runs at
5.5 to 6.6 up to 1 mA rather than the drawn 1:5, because M9's drain is the pass gate and sits
far above M8's. At 10 mA the gate comes down to 0.29 to 0.75 V and the ratio to 4.6 to 5.5.

The thesis's form assumes that vgp moves with vgn. In the schematic vgp follows vgn through
the floating pair of the class-AB control only above that pair's pole. At 100 kHz vgp moves
by 8 to 18 % of vgn at zero load, so the pull path adds little at the loop's
frequencies. Solving the two node equations (node 2 and the gate, with R2, Rz and the gate's
gds6 + gds9) with the simulated vgp ratio gives the AC result to within about 6 % at every
point, whereas the thesis's form is 1.3 to 1.65 times too high from 0 to 1 mA.

.. list-table::
   :header-rows: 1

   * - A_E at 0 mA (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - thesis form, vgp = vgn
     - 5.34
     - 5.65
     - 4.46
   * - node equations, vgp as simulated
     - 3.77
     - 4.15
     - 2.74
   * - AC run, gate over vgn at 100 kHz
     - 3.72
     - 4.08
     - 2.71

The fast, hot corner loses most, mainly through Rz. It is 59 kOhm there (bcs and 85 C)
against 91 kOhm at tt and 132 kOhm at ss, so gm5*Rz is 3.3 against 4.2 and 4.7. M6's own
conductance takes little. The standing sink raises MP's zero-load current to 40 uA at ff, so
the gate sits 0.18 V below VIN (1.14 V at 1.32 V), and M6's gds (43 uS) is 14 % of its gm
(310 uS). The lowest A_E of each corner falls at 1 mA (2.49 at ff, 3.12 at tt and 3.27 at ss,
node equations).

At 10 mA M5 starves (0.54 to 3.1 uA) and the thesis's form falls to 3.0 to 3.3. The AC A_E
rises instead, to 5.5 at ff, 12.9 at tt and 21.5 at ss, because vgp then moves several times
as far as vgn (9.6 times at tt). A_E at 10 mA therefore meets the planned 4 or more at every
corner. At ff it was 3.87 in the 1.9 pF sweep. M6, M7 and M9 now carry 51, 9.3 and 53 uA at
that point, against 38, 6.7 and 40 uA then. This holds for the design of the composite table
(a0bb6f8). The design as it stands reads 1.3 to 3.0 at 10 mA (section A_E and the loop bench).

Dominant pole, gain-bandwidth, complex pair and zero
----------------------------------------------------

With A_E from the node equations, eq. 4.5 puts the dominant pole between 16.5 Hz (ss, zero
load) and 411 Hz (ff, 1 mA). At ff the 1.9 pF sweep had it at 1.3 to 2.9 kHz, when the error
amplifier's pmos cascode sat in triode there. With the two-diode vcp bias R1 is 5 to 9 MOhm
at ff in this run, against about 21 MOhm at tt and 40 MOhm at ss. The gain-bandwidth
``beta*gm1/(2*pi*Cm)`` is 2.07 MHz at tt, 1.25 MHz at ss and 3.03 MHz at ff, with Cm of 3.76,
4.13 and 3.38 pF at those corners. The loop bench reads lower at zero load with 100 pF (1.32,
0.86 and 2.02 MHz), where the complex pair lies only about four times above the crossover and
bends it down. It reads higher at 10 mA (3.31, 1.84 and 4.90 MHz), where the ladder's
feed-forward capacitor raises beta above the crossover.

The complex pair of eq. 4.7 is evaluated with Cp as MP's whole gate capacitance (cgg plus both
overlaps, which the PSP cgg leaves out), the M6 and M9 drains, and MP's gate-drain capacitance
with xcg, multiplied by the gate-to-VOUT gain at the pair's own frequency. Cp is 0.82 to
0.86 pF at zero load with 100 pF, where that gain is small and xcg adds 0.15 to 0.18 pF. It
grows with that gain to 1.35 pF (tt, 1 mA, 0 pF) and 1.38 pF (ff, 10 mA, 0 pF), and to 1.68 pF
at ss, 1 mA, 0 pF, where xcg counts more than three times over. That one point is over the
architecture's 1.5 pF, but there the pair lies 42 times above the gain-bandwidth. With xcg
left out of Cp the range was 0.67 to 1.11 pF. At zero load with 100 pF the ratio of abs(p2,3)
to the gain-bandwidth, and the loop bench's margin beside it, are:

.. list-table::
   :header-rows: 1

   * - 0 mA, 100 pF (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - abs(p2,3), MHz
     - 8.63
     - 5.37
     - 13.0
   * - abs(p2,3) / gain-bandwidth
     - 4.17
     - 4.29
     - 4.31
   * - loop bench margin at INP, degrees
     - 52.0
     - 58.7
     - 53.8
   * - gate break, last crossing, degrees
     - 49.4
     - 54.4
     - 50.6

The ratios lie close together (4.17 to 4.31), all well above the 2.8 that the architecture asks
for, and so do the margins (52.0 to 58.7 degrees), with the lowest of each at tt. Counting xcg
takes about a tenth off the ratio (4.65, 4.83 and 4.77 with xcg left out of Cp). Here the outer
loop sets the gate break's crossing, and the gate break reads 2.6 to 4.3 degrees below the loop
bench. At every load of 0.1 mA or more the ratio is 7.6 or more and the loop bench shows
72.8 degrees or more, so zero load with 100 pF is the case that sets Cm, as the thesis says.
The zero of eq. 4.3 is a right-half-plane zero at 62 to 142 MHz at zero load (Cm over gmp*A_E
dominates) and a left-half-plane zero at 311 MHz to 2 GHz from 1 mA on, as in the thesis's two
cases. At 0.1 mA it lies above 1 GHz, on either side. It lies well above the crossover at every
point.

The inner loop
--------------

Above a few kHz Cm ties vgn to VOUT, so the composite stage sees its own output. The loop
VOUT, Cm, vgn, composite stage, MP, VOUT has a gain of ``k * A_E(s) * gmp * Zout(s)``, with
``k = Cm / (Cm + C_vgn)`` and Zout the load, Cout and MP's gds in parallel. Below the output
pole its gain A_in0 is 3.1 to 44. Above it the loop falls as ``k * A_E * gmp / (2*pi*CL)`` and
crosses 0 dB where the pass-gate pole (gm6 over Cp, 7.7 to 76 MHz), node 2's pole (111 to
245 MHz) and the mirror pole of M8 (110 to 640 MHz) have already taken their phase. The
crossover rises with gmp. The gate break's lowest margins are at 1 and 10 mA with 0 pF at tt
and ff (21.2 to 29.0 degrees), and at 0.1 and 1 mA with 0 pF at ss (37.4 degrees at 26.4 MHz
and 37.8 degrees at 51.1 MHz).

The table's model solves node 2 and the gate at each frequency with vgp following vgn and the
pull current lagging by the mirror pole. From 0.1 mA on with 0 pF it puts the crossover within
17 % of the gate break's last crossing, below it at seven of the nine points (by 7 to 17 %) and
above it at 0.1 mA at tt and ff (by 3 and 12 %). With xcg left out of Cp it reads 4 to 19 % high
at every one of them, so most of that excess is xcg's load on the gate. Its margins are only a
guide (tt, 1 mA, 0 pF: 3.8 degrees in the model, 22.3 in the gate break), because the model
misses the floating pair and takes MP's gate-drain capacitance and xcg only as a load on the
gate, with the magnitude of MP's gain onto VOUT but not its phase. Its gain from vgn to the
gate at 350 MHz differs from the AC run by up to a factor of 14 (ss, 1 mA, 0 pF: 0.050 against
0.71). The AC figure is the gate over vgn in the closed loop, so it also carries the part of
VOUT's swing that reaches the gate through MP's gate-drain capacitance and through xcg. That
part is taken per volt on vgn, so it goes as 1/k and shrinks as xcvg comes down. The AC figure
was 0.15 to 0.49 in the 1.9 pF sweep (no xcg), 0.38 to 0.94 in the 3.04 pF sweep and is 0.30
to 0.81 in this one. The model's figure went from 0.06 to 0.55 in the 1.9 pF sweep to 0.05 to
0.45 in both later ones, because in the model xcg only loads the gate and k does not enter.

.. list-table::
   :header-rows: 1

   * - Gate break, last 0 dB crossing (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - 1 mA, 0 pF
     - 85.2 MHz, 22.3 deg
     - 51.1 MHz, 37.8 deg
     - 101 MHz, 29.0 deg
   * - 10 mA, 0 pF
     - 176 MHz, 23.1 deg
     - 143 MHz, 47.0 deg
     - 201 MHz, 21.2 deg
   * - 10 mA, 100 pF
     - 100 MHz, 34.4 deg
     - 90.1 MHz, 50.7 deg
     - 100 MHz, 41.1 deg

An earlier run of the same sweep on cpt without xcvg (schematic) had vgn following VOUT with k
of 0.97 to 0.99 (C_vgn of 64 to 89 fF). Its last crossings were 123 MHz at -3.7 degrees (tt,
1 mA, 0 pF) and 243 MHz at -8.9 degrees (tt, 10 mA, 0 pF), where the model gave 10 and
37 degrees. The first review of the landed design saw small kicks at 10 mA settle, so a margin
read from the last crossing of a loop cut at the gate is best confirmed by a kick in the time
domain. The 1.9 pF sweep had k of 0.65 and every gate-break margin positive, down to
7.3 degrees (ff, 10 mA, 0 pF) and 12.6 degrees (tt, 1 mA, 0 pF). The 3.04 pF sweep had k of
0.545 to 0.548 and a lowest gate-break margin of 28.3 degrees. With 2.17 pF, k is 0.624 to
0.628 at every corner and load (C_vgn of 2.0 to 2.5 pF), and the lowest gate-break margin is
21.2 degrees (ff, 10 mA, 0 pF), with 22.3 degrees at tt, 1 mA, 0 pF. k is now close to that of
the 1.9 pF sweep, yet the margins at those two points are about 10 and 14 degrees higher. That
is what xcg, the 6 um M6, the wider sink and the vcp bias bought together.

xcg acts on MP alone. A VOUT swing reaches MP's gate straight through it and moves the gate in
the direction that turns MP's current against the swing, so it is a local shunt feedback from
MP's drain to its gate. Seen from the composite stage, xcg sits on the gate multiplied by MP's
gain onto VOUT, and the current that the stage must deliver for a given MP current grows with
frequency. MP's effective transconductance therefore falls at high frequency, and with it the
inner loop's gain where it crossed before. In the table this is the Miller term of Cp. At 1 and
10 mA with 0 pF, xcg adds 0.3 to 0.65 pF to the gate at the model's crossover, the gate pole
drops by a fifth to a third (tt, 1 mA, 0 pF: 22.5 MHz against 31 MHz with xcg left out of Cp)
and the model's crossover by 13 to 20 %. At low frequency xcg's admittance is small against the
gate node's and it does nothing. The sweeps compared (22.3 degrees at tt, 1 mA, 0 pF here,
28.3 in the 3.04 pF sweep and 12.6 in the 1.9 pF sweep) carry every change at once. The trials
of the failure note load-step-extracted separate xcg. On the extracted netlist with M6 at 6 um
and xcvg at 3.04 pF, the kick ring at tt, 1 mA, 0 pF was 0.30. With 0.22 pF from VOUT to the
gate it was 0, and so it was with 0.15 pF and the 11 um sink. With xcg in place, xcvg could
then come down further. At 2.4 and 1.94 pF the extracted kick at ss, 1 mA, 0 pF rang at only
0.048 and 0.099, against 0 with 3.04 pF.

The cost is at zero load into 100 pF. There MP's gain onto VOUT is small, so xcg adds its plain
capacitance to Cp and pulls abs(p2,3) down, by 10 to 11 % in this sweep (tt 8.63 MHz against
9.62 MHz with xcg left out of Cp). In the same extracted trials the kick ring at tt, zero load
into 100 pF, read 0.229 with 0.22 pF and the sink still at 10 um, just under the bound of 0.23.
With 0.15 pF and the sink at 11 um it read 0.212, because the wider sink raises MP's zero-load
current, and with it gmp and abs(p2,3).

Drawn and extracted with the error amplifier's two-diode cascode bias as well, the design with
xcvg at 3.04 pF met the load step at ff, 85 C, 1.08 V (142.9 mV under, 144.2 mV over) but missed
it at ss, 85 C, 1.08 V (157.3 and 155.6 mV), a point that the specification's rows had never
run. Lowering xcvg helped both the step and the zero-load kick. The extracted trials read a
kick ring at tt, zero load into 100 pF, of 0.198, 0.192 and 0.186 with 3.04, 2.4 and 1.94 pF.
With 2.17 pF, drawn and extracted, the design gives 136.7 mV of undershoot and 143.4 mV of
overshoot at worst over -40 to 85 C into 100 pF (ss, 85 C, 1.08 V), a kick ring of 0.189 at
worst (tt, zero load into 100 pF), a phase margin of 46.3 degrees at worst (ff, -40 C, 1.32 V,
zero load into 100 pF, where the standing sink is smallest) and 49.6 uA of quiescent current
at tt (load-step-extracted). In this schematic sweep the loop bench at zero load into 100 pF
reads 52.0, 58.7 and 53.8 degrees at tt, ss and ff, against 51.0, 57.2 and 53.2 in the 3.04 pF
sweep (xcvg alone changed) and 50.1, 58.4 and 49.5 in the 1.9 pF sweep.

Why a large step locks into a limit cycle
-----------------------------------------

At the standing currents the inner loop's gain at 350 MHz is well below one. At tt, 10 mA, 0 pF
the model gives a gain of 0.29 from vgn to the gate (0.38 with xcg left out of Cp), gmp is
about 69 mS and Zout is about 16 Ohm (25.9 pF beside MP's gds and the load), so the loop gain
there is about ``k * 0.29 * 1.15``, or 0.21 with k of 0.63. The AC run's 0.35 is not used here,
because it carries the VOUT coupling through xcg. A large step moves every current in the stage
at once. In the limit cycle of the failure note cpt-limit-cycle (schematic transient, before
xcvg) M7 ran up to about 100 uA and M9 to five times that, so gm9 and gm6 rise many times over,
and the gate and mirror poles move up with them while Cp grows far less. The stage's gain at
350 MHz then climbs towards its mid-band value (A_E hf of 2.8 to 5.0 in the table), and the
loop gain passes one. The gain grows with the swing, so a small kick decays while a large one
builds up until MP cuts off and M6 or M9 saturates, which is the limit cycle seen near 350 MHz.

The cure works at the loop's gain at hundreds of MHz. xcvg sets k, which scales the whole loop
(0.63 with 2.17 pF). xcg lowers MP's effective transconductance near the crossing, which the
model sees as a larger Cp and a lower gate pole. A smaller pull-path gain or peak current
limits how far the gate and mirror poles move in a swing. More gm6 or less Cp moves the gate
pole up for good.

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
   * - Standing current on VOUT (xms3)
     - MP is in weak inversion at zero load (gm/I of 21 to 36 per volt), so gmp follows the
       current and abs(p2,3) grows as its square root. The sink grows with temperature, and
       MP's zero-load current is 16 uA at tt, 9.6 uA at ss and 40 uA at ff. It also lowers
       the gate at ff, which leaves M6 its headroom.
     - Raises the inner loop's crossover at zero load only, where the gate break gives
       49.4 degrees or more. Costs quiescent current, 49.6 uA at tt of the 50 uA limit
       (extracted core, load-step-extracted).
   * - gm6 (M6/M9 current)
     - Square root of gm6 at best. At ff M6 already carries 27 uA at zero load, and its gds
       rises with its current.
     - Moves the gate pole up at every load. Costs current, and ff already runs M6 and M9 at
       27 and 23 uA against the 10 uA budget. M6 is 6 um wide so that it pulls the gate up
       soon enough after a 10-to-0 mA step.
   * - Gate capacitance Cp
     - Inverse square root. Of the 0.83 pF at tt, 0.45 pF is MP's own gate capacitance with
       its overlaps, 0.21 pF its gate-drain capacitance, 0.16 pF xcg and the rest the drivers'
       drains, so apart from xcg it only moves with a different pass device.
     - Moves the gate pole up. No current, but MP is set by the 10 mA dropout.
   * - Cm
     - The ratio grows with Cm because the gain-bandwidth falls with it. A screening run of
       the loop bench before the standing sink (schematic, failure note zero-load-margin-hot)
       gave 36.8 against 31.2 degrees at ff and 85 C with 5 pF. The loop's crossover at zero
       load into 100 pF is already 0.86 to 2.02 MHz.
     - With xcvg in place a larger Cm raises k and with it the inner loop's gain. No current,
       but it costs supply rejection and wake-up time.
   * - Cm to vgn ratio (xcvg)
     - Little. Earlier runs of this sweep, before the standing sink (schematic), gave 1 to 5
       degrees less with 1.9 pF than without it (ff 32.6 to 31.2, tt 48.1 to 44.3, ss 63.0 to
       57.9). Going from 3.04 to 2.17 pF gained 0.6 to 1.5 degrees on the loop bench.
     - Scales the inner loop by k, 0.63 with 2.17 pF. No current, but a larger xcvg slows the
       fast path of a load step. The extracted core missed 150 mV with 3.75 pF at ff, 85 C,
       1.08 V (151.4 mV under, 160.5 mV over) and with 3.04 pF at ss, 85 C, 1.08 V (157.3 mV
       under, 155.6 mV over, load-step-extracted).
   * - VOUT to gate (xcg)
     - Lowers it, since xcg adds 0.15 to 0.18 pF to Cp at zero load, about a tenth off the
       ratio (4.17 against 4.65 at tt with xcg left out of Cp). The wider sink wins it back
       (kick ring at tt, zero load into 100 pF, 0.229 with 0.22 pF and 0.212 with 0.15 pF
       and the 11 um sink, extracted trials in load-step-extracted).
     - Lowers MP's effective transconductance near the inner crossover, which let xcvg come
       down from 3.75 to 2.17 pF. No current.
   * - Pull path gain (M9/M8, M7)
     - Almost none, because vgp follows vgn by only 8 to 18 % at zero load at 100 kHz.
     - Makes about a fifth of A_E at hundreds of MHz (A_E hf 4.74 against 3.77 at tt, zero
       load), and sets the peak sink current in a swing. Costs nothing, but the push-pull peak
       must stay at 50 uA or more.

The standing sink buys the most zero-load margin for each microampere, but only 0.4 uA of
the quiescent budget is left at tt (extracted core). The Cm to vgn ratio, xcg and the pull
path's gain act on the inner loop at no cost in current. xcvg trades against the load step
and xcg against the zero-load margin into 100 pF.

Zero-load stability and quiescent current
-----------------------------------------

The sections above describe the design of a0bb6f8, and the composite table at the end is still
that design's sweep. This section covers the mend that followed it: the error amplifier runs at
3 uA of tail at zero load, a copy of MP's current raises its bias with the load, and the hot
sink is 6 um wide. Figures are from the extracted core unless a sentence says schematic.

What sets the margin at zero load
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At zero load MP carries only the ladder's 10 uA and the standing sink, in weak inversion, so
gmp is close to I_MP / (n * U_T). Into 100 pF the regulator is a two-stage amplifier whose
second stage is the composite transistor. The margin follows the ratio of abs(p2,3) of eq. 4.7,
which goes as the square root of ``gmp * A_E * gm6 / (Cp * CL)``, to the gain-bandwidth
``beta * gm1 / (2*pi*Cm)``. Each term moves with the corner and the temperature:

- gm1 follows the constant-gm bias, whose current goes as the inverse of its rppd resistor. It is
  highest at ff (bcs rppd, and Cm is at its bcs value as well) and lowest at ss, so the
  gain-bandwidth at zero load into 100 pF is 1.07 to 1.24 MHz at ff, 0.81 to 0.99 MHz at tt and
  0.59 to 0.76 MHz at ss (loop bench, nominal).
- gmp falls with temperature at a fixed current, because U_T grows, while the sink grows steeply
  with temperature. MP's zero-load current is 9.3 to 12.3 uA when cold and 12.0 (ss), 16.8 (tt)
  and 23.9 uA (ff) at 85 C (composite_iq, nominal, schematic).
- A_E falls with temperature and at bcs, with Rz in rhigh (3.3 to 3.6 at ff, 85 C against 5.9 to 6.7
  at ff, -40 C, loop bench).
- gm6 is set by M7 through the translinear loop and the M8/M9 mirror. M6 carries 12.9 uA at
  tt, 27 C, from 3.6 uA at ss, -40 C to 27 uA at ff, 85 C, because the bias current, and with it
  the class-AB diodes' current, rises with temperature and at ff.

Into 0 pF the load is the 25 pF under MP, the pair lies about twice as high and the margin is
76 degrees or more at zero load at every corner and temperature. Into 100 pF the thinnest
points were ff at -40 C before the mend (gain-bandwidth highest, sink smallest) and are ff at
85 C after it.

.. list-table::
   :header-rows: 1

   * - Zero load, 100 pF, nominal
     - Schematic, a0bb6f8
     - Schematic, now
     - Extracted, now
     - Extracted, now, 0 pF
   * - ff_1p32V_85C, -40 C, 1.08 V
     - 50.1
     - 58.2
     - 55.0
     - 79.6
   * - ff_1p32V_85C, -40 C, 1.32 V
     - 49.9
     - 57.4
     - 54.1
     - 78.6
   * - ff_1p32V_85C, 85 C, 1.08 V
     - 53.5
     - 54.0
     - 51.1
     - 76.8
   * - ff_1p32V_85C, 85 C, 1.32 V
     - 53.8
     - 53.7
     - 50.6
     - 76.0
   * - tt_1p20V_27C, -40 C, 1.08 V
     - 54.4
     - 64.3
     - 61.6
     - 84.5
   * - tt_1p20V_27C, -40 C, 1.32 V
     - 54.4
     - 63.9
     - 61.1
     - 84.0
   * - tt_1p20V_27C, 85 C, 1.08 V
     - 54.3
     - 56.3
     - 53.8
     - 79.1
   * - tt_1p20V_27C, 85 C, 1.32 V
     - 55.1
     - 56.4
     - 53.7
     - 78.8
   * - ss_1p08V_m40C, -40 C, 1.08 V
     - 58.7
     - 69.7
     - 67.4
     - 87.3
   * - ss_1p08V_m40C, -40 C, 1.32 V
     - 59.0
     - 69.7
     - 67.5
     - 87.2
   * - ss_1p08V_m40C, 85 C, 1.08 V
     - 53.2
     - 57.6
     - 55.4
     - 80.2
   * - ss_1p08V_m40C, 85 C, 1.32 V
     - 54.2
     - 57.7
     - 55.4
     - 80.0

The schematic columns are ``signoff sim signoff/sigma_rail.toml loop --corner CORNER --at
temp=-40,85 --at vdd=1.08,1.32 --at iload=0 --at cload=1e-10 --schematic`` on each design, the
extracted ones the phase_margin row's points (``signoff sim ... loop --corner CORNER``). The
worst over mismatch is in the failure note zero-load-margin-mismatch: 49.5 degrees at ff,
85 C, 1.32 V, lowest of 8 samples. These columns are the design before the wake kick, the
wake window, the dropout detector and the split class-AB references. On the design as it
stands the same point reads 48.1 degrees nominal and 46.5 degrees on the worst of 8 samples
(``signoff sim signoff/sigma_rail.toml loop --corner ff_1p32V_85C --at iload=0 --at
cload=1e-10 --at vdd=1.32 --at temp=85 --samples 8``, extracted), so the margin over mismatch
is 1.5 degrees.

Levers and their cost in current
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each lever was moved alone on the schematic of the mended design, with the margin read at the
two thin points and the quiescent current at tt from the iq bench.

.. list-table::
   :header-rows: 1

   * - Lever, from the mended design (schematic)
     - iq at tt, uA
     - ff, -40 C, 1.32 V, degrees
     - ff, 85 C, 1.32 V, degrees
     - Degrees per uA, cold / hot
   * - as drawn
     - 43.4
     - 57.4
     - 53.7
     -
   * - sink xms3 from 6 to 11 um
     - 47.0
     - 60.0
     - 63.1
     - +0.7 / +2.6
   * - tail and folding sources back to 5.3 and 3.5 uA (XMDP1 at 4 um, so M7 stays)
     - 46.5
     - 45.8
     - 42.9
     - -3.7 / -3.5
   * - M7, and with it M6 and M9, up by a third (XMDP1 from 6 to 4 um)
     - 48.2
     - 57.8
     - 54.0
     - +0.1 / +0.1
   * - Cm from 3.75 to 4.54 pF (55 um square)
     - 43.4
     - 63.6
     - 59.4
     - no current

Each row is ``signoff sim signoff/sigma_rail.toml loop --corner ff_1p32V_85C --at temp=-40,85
--at vdd=1.32 --at iload=0 --at cload=1e-10 --schematic`` and ``signoff sim
signoff/sigma_rail.toml iq --corner tt_1p20V_27C --schematic`` on a copy of the design with
that one change. The sink buys margin when hot for its current, but only through its growth
with temperature, and its current at 27 C is the price. M6 buys almost nothing at zero load
(gm6 enters as a square root, and more of M6's current raises its gds and lowers A_E), so its
standing current is kept for the load step, where M6 lifts the gate after a release. Cm raises
the margin at no current, but the wake-up's slew of Cm and the supply rejection pay for it, so
it is left at 3.75 pF while the low tail already holds 45 degrees over mismatch (46.5 degrees on
the worst sample of the design as it stands).

The gain-bandwidth is the cheap lever. Lowering gm1 raises the ratio in proportion, and the
current it costs goes down rather than up. It was not used before because the load step, the
wake-up and the supply rejection need the gain-bandwidth at load. The load-following bias gives
them that back: xma1 is a 0.5 by 0.13 um copy of MP (1/1000), xma2 and xma3 mirror its
current 3:1 onto ib_ea in parallel with the bias block's 1 uA sink, so every current of the
amplifier scales with MP's. At zero load the copy carries about 12 nA and does nothing. At tt,
27 C, 1.2 V into 100 pF the gain-bandwidth is 0.89 MHz at zero load, 2.1 MHz at 1 mA and
4.3 MHz at 10 mA (schematic). The 100 kHz supply rejection, taken at 10 mA, rests on the high
end. The margin at 10 mA stays at 75 degrees or more because the pair moves up with gmp far
faster than the gain-bandwidth. The copy scales the class-AB diodes' current too, though, and
with it M6, M7 and M9 at load, which raises the inner loop's gain: the load kick rings at 0.438
at ff, 10 mA, 100 pF against the bound of 0.23 (failure note kick-load-following). The copy
must move to the tail and the folding sources alone.

The copy sees VIN minus the gate, so in dropout, where MP is in triode and the gate moves with
VIN, the amplifier's bias follows VIN as well. The supply rejection at 1 kHz at ss, 85 C,
1.08 V, 10 mA fell from -58 to -46.5 dB with the 3:1 mirror and to -39.5 dB with 2:1
(schematic, psrr bench's psrr_1k_db), which is why the mirror is 3:1 and not stronger.

Quiescent current and its spread
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The quiescent current is the sum of the branches of the table below, taken from a transient
through enable (benches/blocks/composite_iq.sp, schematic). Before the mend the spread over 20
samples at tt (sigma 3.2 uA on the schematic) came from M6 (sigma 1.76 uA), the sink (1.42 uA)
and the amplifier's tail and folding sources (0.45 uA for the folding sources, the tail inside
them), each correlated with the total by 0.65 to 0.75 (failure note quiescent-current-mismatch).
M6 follows M7 through the mirror, and M7 is set in weak inversion by the translinear loop of
XMDP1, XMDP2, XMFP and M7, so its current is exponential in the loop's threshold mismatch. The
M9 to M7 ratio itself runs from 6.5 to 9.3 over the samples because M8 is one device of 1 by
0.5 um. The sink is a 0.13 um device driven from a long-channel diode, whose threshold mismatch
it turns into current.

After the mend the total at tt over the samples is 43.4 uA nominal with a sigma of 2.58 uA
(schematic, 19 samples; sample 1's transient stopped at the enable edge in this deck, while the
iq bench runs it). The sink fell to 2.4 uA with a sigma of 0.57 uA, and the amplifier's folding
sources to 4.1 uA from 7.2 uA. M6 is now the one branch that carries the spread (sigma 1.84 uA, correlation 0.84),
so the next step is to match the translinear loop and the mirror: an M8 of two fingers of M9's
size, and XMFP, the smallest device of the loop, drawn at four times its area. On the extracted
core the iq bench gives 43.35 uA nominal and 38.3 to 48.8 uA over 20 samples.

.. include:: composite_iq_table.rst


The class-AB references at load
-------------------------------

With every current of the amplifier following ib_ea, the class-AB diodes follow the load too,
and at 10 mA M5 runs at several times its zero-load current. gm5 times Rz is the larger term of
A_E, so the inner loop's gain rises with it, and a 20 uA load kick at ff, 10 mA rang at 0.44
extracted. The VSS loop (XMPAB, which sets M5) now takes its 1 uA from cpt's fixed diode on
ib_cpt, while the VIN loop (XMNAB, which sets M7 and through the mirror M9 and M6) still follows
ib_ea, so the pull and push currents at the gate grow with the load and release the gate fast
after a step. On the schematic at ff, 10 mA, 100 pF the ring is 0.78 with both loops following
ib_ea, 0.77 with only the VSS loop following and 0 with only the VIN loop following. The
extracted core reads 0.187 at worst over the kick row's 24 points, and the worst of 8 mismatch
samples at the zero-load points is 46.5 degrees (ff, 85 C, 1.32 V). The cost is a systematic
offset at load, because M5 no longer scales with the output branch: VOUT falls by 7.4 mV from
zero load to 10 mA at ff, 85 C, 1.32 V, and the undershoot of the load step at ss, 85 C grows
(failure note load-step-low-tail).

DC loop gain and headroom at full load
--------------------------------------

The figures of this section and the next two are from ``make loop-gain``, which extracts the
drawn core (``signoff extract signoff/sigma_rail.toml core``) and runs
``scripts/loop_gain.py`` on it. The script takes the extracted core for the core and the
schematic for the other blocks, as sign-off does, and runs three decks on it:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Deck
     - What it gives
   * - benches/blocks/loop_gain.sp
     - The loop bench's probes, tolerance and Tian's combination, from 0.01 Hz, with the gain of
       each stage around the loop read from the voltage injection and the operating-point
       values of the devices that the tables name.
   * - benches/blocks/a_e_drive.sp
     - The gate over vgn at 100 kHz with the loop closed, driven once from the load (the
       composite sweep's drive) and once from VIN.
   * - benches/blocks/supply_path.sp
     - The closed loop's operating point (VOUT, the input error, the same device values) and
       VOUT over VIN at 100 kHz and 3 MHz.

It runs them at each corner's own process and passives at -40 and 85 C and at 1.08 and
1.32 V, and at the corner's own temperature and supply, at zero load and 10 mA into 100 pF.
The deck for the supply path also runs on copies of the core in which one path from a VIN-level
net is moved to an AC ground, and the operating-point deck on a copy in which every device that
senses fa or fb at its gate has that gate on VIN ("detector off"). The script finds the devices
of the extracted core by their model and nets, so the device names in the tables are the
schematic's. It writes doc/loop_gain_table.rst, included at the end. The figures quoted below
are from the run on the design of this branch (845a5a0, xcvg on en, the dropout detector
conducting in regulation), 174 ngspice runs in 14 minutes on two cores, 28 minutes of CPU time.

The loop gain at INP is the product of the amplifier's gain to vgn (a_amp, gm1 times the
resistance at vgn, which the composite stage loads), A_E, MP's gain onto VOUT with the load
(a_mp) and the ladder's beta of 2/3. The tables give each stage at 0.01 Hz and their product
beside Tian's combination, and the two agree to 0.1 dB at every point, because the input pair
draws no current at DC. The loop bench reads dc_gain_db at 1 kHz. At zero load the dominant
pole lies below that, so dc_gain_db (55 to 65 dB) is not the DC gain (79 to 96 dB). At 10 mA
the DC gain is lower and its pole higher, and the two columns match within 0.6 dB except at
-40 C and 1.32 V, where the DC gain is highest (3.7 to 22 dB apart).

At 10 mA every stage but beta moves with the corner:

- a_mp is MP's gm over the load and MP's own gds. At 1.08 V MP runs with 0.18 V across it, at
  the edge of triode, and a_mp is 1.8 to 3.0. At 1.32 V it is 10.5 to 12.
- A_E is 1.3 to 3.0 (section A_E and the loop bench).
- a_amp falls from 415 to 1570 at zero load to 12 to 3300 at 10 mA. The load-following bias
  raises gm1 by a factor of 2.7 to 6.2, but the resistance at vgn falls from 7 to 45 MOhm to
  0.07 to 14.5 MOhm, since every current of the amplifier grows and the cascodes leave
  saturation.

The DC loop gain at 10 mA is lowest where both ends are against it: 32.2 dB at ff, 85 C,
1.08 V and 34.9 dB at tt, 85 C, 1.08 V, with a_mp near 2 and R_vgn under 0.15 MOhm.

The headroom table gives Vds minus Vdsat from the PSP values. vgn is M5's gate drop, set by
the class-AB loop from VSS, which takes its current from cpt's fixed diode. At zero load vgn
is 378 to 484 mV, and XMNM2 and XMNC2 below it keep 42 to 75 mV and 105 to 215 mV. At 10 mA
M5 carries less (down to 0.08 uA at ss, -40 C, 1.08 V), vgn falls to 248 to 361 mV, and the
load-following bias raises vcn, the cascode's gate, through XMPB. XMNM2 then gains headroom
(59 to 138 mV) while XMNC2 is pushed into triode at every point at 10 mA except at ss and tt
at -40 C and 1.32 V (down to -188 mV at ff, 85 C, 1.08 V). Over vgp, XMPT2 keeps 15 to 122 mV
everywhere. XMPC2 is in triode at ff, 85 C at both loads (-37 mV at zero load, -80 to -89 mV at
10 mA) and at tt, 85 C at 10 mA (-32 to -38 mV). So at full load the cascodes no longer
isolate vgn and vgp from the folding nodes, which is where most of the fall of R_vgn comes
from.

What sets VOUT's fall from 0 to 10 mA
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

VOUT is VREF plus the input error the loop keeps (vfb minus VREF), divided by beta. The error's
change with the load is in the table of VOUT from 0 to 10 mA, beside the fall of VOUT with the
detector's gates on VIN. The detector sets the fall when it is hot. The load-following bias
raises the folding current through XMPT1 with the load, so fa sits about 0.1 V further below
VIN at 10 mA (from 213 to 314 mV at ff, 85 C, 1.32 V). XMSA1 and XMGA have their gates on fa
and a low threshold at ff and 85 C, so at 10 mA they conduct 1.14 and 1.34 uA there. XMGA
pulls the pass gate towards VIN and XMSA1 feeds vgp through the follower XMSA2, both against
the loop. The loop cancels them with an input error of 5 mV, and the DC loop gain at 10 mA
drops from 64.6 to 46.0 dB, because fa's swing reaches vgp and the gate through them as well
(A_E table, ff, detector off). At ff, 85 C, 1.32 V VOUT falls by 7.43 mV, and by 0.25 mV with
the detector's gates on VIN. At 1.08 V the figures are 7.57 and 1.53 mV, the rest being the
finite loop gain of 32 dB. At tt, 85 C the detector carries 0.5 to 0.6 uA and the fall is
2.76 to 3.40 mV (0.16 to 1.34 mV without it). At -40 C the detector carries nA and the fall is
under 0.33 mV at every corner.

So the fall over the specification's range is the detector's, and without it the fall is set
by the loop gain at 10 mA, lowest at 85 C and 1.08 V. The figure for a design whose detector is
off in regulation is the "fall, detector off" column and the "detector's share" column shows
what is left of the detector. If no device of a new design senses fa or fb at its gate, the
script says so, and both columns show the base run.

Supply path
-----------

The supply rejection table drives VIN with the loop closed, EN quiet at its pin as in the psrr
bench, and moves one path at a time to a copy of its VIN-level net held at the same DC voltage
and at AC ground. Moving xcvg's plate from en, for example, leaves its load on vgn in place and
removes only the ripple that en brings. In a linear circuit the share of each path is the base
run minus that run, and the shares of separate paths add as phasors. MP's own gate-source path
cannot be separated from its transconductance in the device model, so it stays in every run.

At zero load into 100 pF, VOUT over VIN at 100 kHz is -26.7 dB at tt, -22.0 dB at ss and
-30.7 dB at ff. xcvg's path dominates. With its plate on an AC ground the rejection is -44.6,
-39.1 and -45.8 dB, and its share alone is about as large as the whole. M6's path (its source,
through which the gate follows VIN) carries a share of the same size. Moving M6's source alone
also improves the rejection, to -46.3, -37.6 and -42.5 dB, so MP's own path and the rest of the
circuit cancel one of the two, and the excess that reaches VOUT is xcvg's. This is the
small-signal side of the line step of the design review (RV27). xcgp, xsd3 and the extracted
wire capacitance carry shares of -53 dB and less there. The detector carries -57 dB at tt but
-21.6 dB at ff, 85 C, where fa sits 0.21 V below VIN even at zero load and the detector
conducts. At 3 MHz the loop has little gain left, every large path carries -11 to -16 dB and
VOUT over VIN is -14 to -17 dB.

At 10 mA (0 pF or 100 pF give the same figures at these frequencies) VOUT over VIN at 100 kHz is
-38.4 to -41.5 dB against the specification's -25 dB. xcvg's and M6's shares are again of the
same order (-33 to -39 dB), but now partly cancel each other: moving xcvg alone helps by 3 to
4 dB at tt and ff and costs 7 dB at ss. At ff, 85 C the detector, which conducts 2.5 uA from VIN
there, carries the largest share (-15.3 dB) and is balanced by the rest, so moving it alone
makes the rejection worse (-15.7 dB). At 3 MHz the rejection at 10 mA is -9.7 to -13.6 dB.

A_E and the loop bench
----------------------

The composite table at the end gives A_E at 10 mA of 5.5, 12.9 and 21.5 (ff, tt, ss), the loop
bench 1.29 to 2.89 on the extracted core. The A_E table of the loop-gain run sets the two
benches' conditions side by side at the same points, each corner at its own supply and
temperature with 100 pF: the loop bench's drive (voltage injection at INP) at 0.01 Hz and
100 kHz, the composite sweep's drive (AC current in the load) and the supply as drive, on the
schematic and on the extracted core. Each possible difference was checked:

- Schematic against extracted core. A_E agrees within 2 % at every point (tt, 10 mA: 2.38 on
  both). The extraction lowers the margin by 3.0 to 4.3 degrees at zero load and by up to
  3.3 degrees at 10 mA, and the gain-bandwidth at 10 mA by 7 to 10 %.
- The node read. The extraction has no resistance, so the labelled net gate is MP's gate.
- The drive. At 10 mA both drives give A_E within 3 % of each other and of DC (2.35 and 2.38
  at tt, 1.29 at ss, 2.09 and 2.14 at ff at 100 kHz). At zero load they differ at 100 kHz:
  5.31 with INP driven and 3.84 with the load driven at tt (6.91 and 4.20 at ss, 3.51 and 2.71
  at ff). The gate over vgn is a ratio of two responses of a stage with two inputs, vgn and vgp
  (and fa through the detector). With INP driven the amplifier's own output currents drive vgp
  and vgn together, and vgp moves 1.1 to 3.2 times as far as vgn. With the load driven, VOUT
  reaches vgn straight through Cm and vgp follows only through xcgp and the floating pair
  (0.13 to 0.30 of vgn). At DC the two agree (3.82 at tt).
- The operating point, and with it the design. The composite table is still the sweep of
  a0bb6f8, before the load-following bias, the split class-AB references, the wake kick and
  the dropout detector. In that design vgp moved 9.6 times as far as vgn at 10 mA (tt). In the
  design as it stands the amplifier's currents at 10 mA are several times their zero-load value
  (gm1 2.7 to 6.2 times), XMNC2 and XMPC2 are out of saturation, and vgp moves 0.6 to 0.84
  times as far as vgn under either drive. M5 carries 0.08 to 2.9 uA, so gm5 times Rz is small.

So the loop bench is right for this design, and the composite table's A_E at 10 mA belongs to
a0bb6f8 alone. The loop bench at tt, 10 mA, 100 pF (``signoff sim signoff/sigma_rail.toml loop
--corner tt_1p20V_27C --at iload=1e-2 --at cload=1e-10``, extracted) prints a_e_mag of 2.353
and dc_gain_db of 59.58, the figures of the table's row. The specification's A_E of 4 or more
at 10 mA, 1.08 V and the slow corner is missed by this design (1.29 at ss, -40 C, failure note
a-e-at-load). The composite sweep itself was not rerun on this design.

A_E under 4 does not cost margin or supply rejection at 10 mA. Above the dominant pole the loop
gain is ``beta * gm1 / (2*pi*f*Cm)``, which A_E does not enter, so the gain-bandwidth (4.9 to
6.7 MHz) and the loop gain at 100 kHz (28.7 to 33.8 dB) follow gm1, which the load-following
bias raises. A_E enters the output pair of eq. 4.7 only as a square root, and gmp at 10 mA is
about a hundred times its zero-load value, so the pair stays far above the crossover and the
margin at 10 mA is 86 to 103 degrees. The supply rejection at 100 kHz rests on that loop gain
and on the gate following VIN (supply path above). What A_E does set is the DC loop gain, and
with it the fall of VOUT with the load where the detector is off.

Regenerating the table
----------------------

``make composite`` or ``python3 scripts/composite_sweep.py`` runs the 72 decks in
/tmp/composite/sweep, one ngspice thread each and up to eight at a time (``--jobs``, at most
the machine's cores), and writes doc/composite_table.rst. The run for this table took about
two minutes on eight cores. ``python3 scripts/composite_table.py FILE...`` rebuilds the
table from saved runs. Each run's log must follow a line of the form
``run CORNER BENCH iload=I cload=C``. The script fails on a missing file, a missing figure or
a figure line that does not parse.

``make loop-gain`` extracts the core into build/loop_gain/extract and runs
``scripts/loop_gain.py``, 174 decks in /tmp/loop_gain/sweep, two at a time by default
(``--jobs``), and writes doc/loop_gain_table.rst. ``python3 scripts/loop_gain.py --table FILE``
rebuilds the table from the combined log of a run (figures.txt in the run folder), each run
under a line of the form ``run KIND NETLIST CORNER temp=T vdd=V iload=I cload=C variant=NAME
sections=S``. It fails on a missing file, block or figure, on a figure line that does not
parse, on AC points off their frequencies and on a run whose operating point needed a
transient or whose analysis failed.

``python3 scripts/composite_sweep.py --iq-samples 20`` runs benches/blocks/composite_iq.sp at
each corner at -40, 27 and 85 C and over 20 mismatch samples at tt (29 decks, about three
minutes on three cores) and writes doc/composite_iq_table.rst, which the section on zero-load
stability includes. ``python3 scripts/composite_table.py --iq FILE...`` rebuilds it from saved
runs, each log under a line of the form ``iq CORNER temp=T sample=N``. It fails on a run whose
analysis failed unless ``--allow-failed`` is given, which the sweep passes and which lists such
runs in the table.

.. include:: composite_table.rst

.. include:: loop_gain_table.rst
