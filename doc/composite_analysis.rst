Composite power transistor: poles, zero and the inner loop
==========================================================

The composite stage in cpt turns the error amplifier's outputs vgn and vgp into the pass
gate voltage. M5 (gate vgn) pulls node 2 down against the 3 uA load Ib1, M6 (gate node 2)
pushes the pass gate up, and Rz closes a shunt loop from the gate back to node 2. Rz is three
rppd segments of 0.5 by 35 um at the gate end in series with one rhigh segment of 0.5 by 18 um
at node 2, 112 kOhm at typical, and the 18 fF MIM xcz lies across it. M7 (gate vgp) feeds the
M8/M9 mirror, which pulls the gate down. Seen from the error amplifier, the stage and MP
together form one transistor of transconductance ``G_mp = A_E * gmp`` (Chong, Design of High
Performance Low-Dropout Regulators for On-Chip Applications, PhD thesis, 2014, Section 4.3), so
the regulator behaves as a two-stage amplifier with Miller compensation Cm from VOUT to vgn.
Two more MIM capacitors act on the loop inside the stage: xcvg (2.17 pF) from vgn to VSS and
xcg (0.43 pF) from VOUT to MP's gate.

Rz is split because rhigh falls by 40 % from wcs to bcs and by about 2300 ppm/K, while Ib1
follows the rppd of the bias core. At 10 mA M5 starves and node 2 sits Ib1 times Rz above the
gate, which is what holds M6 off, so a low Rz lets M6 fight M9 through a load step. rppd moves
much less, and the rhigh part is kept short so that node 2's own capacitance stays small
(failure note load-step-passives).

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
       need (gm, gds, currents, node capacitances from the PSP operating-point values, Rz as
       the sum of its four segments from the resistor model, xcz and the other MIM capacitors
       as drawn). An AC run driven from the load then gives A_E as the gate over vgn at
       100 kHz, vgp over vgn at 100 kHz, vgn over VOUT at 350 MHz and the gate over vgn at
       350 MHz.
   * - benches/blocks/gate_break.sp
     - Tian's method at the pass gate, with a 0 V probe between cpt's gate output and MP's gate
       in the deck's own copy of the top-level wiring. Both loops are cut there. It prints the
       first and the last 0 dB crossing and the margin at each.
   * - benches/loop.sp
     - The loop bench, Tian's method at INP.

``scripts/composite_table.py`` reads the printed figures and writes the table included at the
end. In its node equations xcz is an admittance ``s*Cz`` in parallel with ``1/Rz``, and node 2's
pole is taken with C2 + Cz. The run was made on the design as it now stands: Rz split as above
with xcz (3.5 um square) across it, xcvg at 2.17 pF (38 um square), xcg at 0.43 pF (17 um
square), Cm at 3.75 pF (50 um square), M6 at 6 um, the standing sink xms3 at 6 um, two pmos
diodes in the error amplifier's vcp bias, and the changes that followed a0bb6f8 (the amplifier's
3 uA tail at zero load, the load-following amplifier bias, the split class-AB references, the
wake kick and the dropout detector). composite_op reads Rz as 112 kOhm at tt, 143 kOhm at ss
(wcs, -40 C) and 86.7 kOhm at ff (bcs, 85 C), xcz as 18.9, 20.8 and 17.1 fF and Cm as 3.76, 4.13
and 3.38 pF. It does not print xcvg or xcg on their own. A few figures in the text (gm, gds, Rz,
Cm, R1, MP's current and gate capacitance, the gate voltage and the vgp ratio) are printed by
composite_op in the same run but not carried into the table. In this run the gate break crosses
0 dB once at every point, so its first and last crossings are the same.

xcg lies in parallel with MP's own gate-drain capacitance, so composite_op counts it as part of
that term (cgd_mp), with its value from the MIM model at each corner. Cp with its Miller term,
p2,3, the gate pole and the inner-loop model all include it. Like MP's own gate-drain
capacitance, it enters the equations as a load on the gate, multiplied by the magnitude of MP's
gain onto VOUT. The AC figures and the gate break come from the whole circuit. A few figures of
the sweep before Rz was split are quoted "with xcg left out of Cp". They are that run evaluated
again with xcg's capacitance taken out of cgd_mp, to show what xcg does to the equations. This
run was not evaluated that way.

Some paragraphs compare with earlier versions of doc/composite_table.rst in the project's
history, all schematic runs of the same sweep. The sweep before Rz was split is the one just
before this. It was made on the design of a0bb6f8, with Rz all rhigh (0.5 by 28 um), xcg at
0.15 pF, no xcz, the sink at 11 um, the amplifier's tail at 5.3 uA and none of the later
changes listed above, so it differs
from this run in more than Rz. The 3.04 pF sweep came before it, on the same design with xcvg
at 3.04 pF (45 um square). The 1.9 pF sweep came before that, with xcvg at 1.9 pF, no xcg, M6
at 4 um, an 8 um sink and four diodes in the vcp bias. Figures from other runs (an earlier
sweep without xcvg, screening runs, the extracted core) are named where they appear.

A_E and the composite transconductance
--------------------------------------

The thesis gives ``A_E = gm5*Rz + gm7/gm6`` below eq. 4.3. In our stage the pull current is the
M9/M8 mirror's multiple of M7's, so the second term is ``(M9/M8)*gm7/gm6``. The mirror runs at
5.3 to 6.6 up to 1 mA rather than the drawn 1:5, because M9's drain is the pass gate and sits
far above M8's. At 10 mA the gate comes down to 0.28 to 0.75 V and the ratio to 4.6 to 5.5.

The thesis's form assumes that vgp moves with vgn. In the schematic vgp follows vgn through
the floating pair of the class-AB control only above that pair's pole. At 100 kHz vgp moves
by 17 to 31 % of vgn at zero load, so the pull path adds only a small part at the loop's
frequencies. Solving the two node equations (node 2 and the gate, with R2, Rz, xcz and the
gate's gds6 + gds9) with the simulated vgp ratio gives the AC result to within 4 % at every
point, whereas the thesis's form is 1.17 to 1.55 times too high from 0 to 1 mA.

.. list-table::
   :header-rows: 1

   * - A_E at 0 mA (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - thesis form, vgp = vgn
     - 6.13
     - 6.16
     - 5.63
   * - node equations, vgp as simulated
     - 4.59
     - 4.76
     - 3.65
   * - AC run, gate over vgn at 100 kHz
     - 4.54
     - 4.67
     - 3.63

The fast, hot corner is the lowest. Rz is 86.7 kOhm there (bcs and 85 C) against
112 kOhm at tt and 143 kOhm at ss, so gm5*Rz is 4.4 against 5.0 and 5.1, and M6's gds (50 uS)
is 18 % of its gm (284 uS). In the sweep before Rz was split, Rz spread from 59 to 132 kOhm over
the same corners and the node equations gave 2.74 at ff. MP's zero-load current is 22.7 uA at
ff, so the gate sits 0.15 V below VIN (1.17 V at 1.32 V). Up to 1 mA the node equations give
3.65 or more at every corner.

At 10 mA M5 starves (0.14 to 3.3 uA) and vgp moves only 0.53 to 0.87 times as far as vgn at
100 kHz, so A_E falls to 3.3 at ff, 3.1 at tt and 1.2 at ss (AC run), the lowest of each
corner. It misses the planned 4 or more at every corner (failure note a-e-at-load). The sweep
before Rz was split read 5.5 to 21.5 there, because in the design of a0bb6f8 vgp moved several
times as far as vgn at 10 mA (9.6 times at tt). Section A_E and the loop bench gives the cause.

Dominant pole, gain-bandwidth, complex pair and zero
----------------------------------------------------

With A_E from the node equations, eq. 4.5 puts the dominant pole between 7.5 Hz (ss, zero
load) and 13 kHz (ff, 10 mA). R1, the resistance at vgn, is 6.1 MOhm at ff, 37 MOhm at tt and
77 MOhm at ss at zero load. The load-following bias brings it down to 0.25 to 2.8 MOhm at
10 mA, where the pole lies at 3.9 to 13 kHz. The gain-bandwidth ``beta*gm1/(2*pi*Cm)`` follows
gm1 with the load. It is 1.26 MHz at tt, 0.80 MHz at ss and 1.85 MHz at ff at zero load and
4.79, 4.65 and 5.37 MHz at 10 mA, with Cm of 3.76, 4.13 and 3.38 pF at those corners. The loop
bench reads 0.59 to 0.73 times that at every point (0.78, 0.52 and 1.10 MHz at zero load into
100 pF, 3.30, 2.84 and 3.75 MHz at 10 mA into 0 pF). In the sweep before Rz was split the two
agreed within 11 % at zero load into 0 pF. This run does not show which term of the formula
the loop bench falls short of.

The complex pair of eq. 4.7 is evaluated with Cp as MP's whole gate capacitance (cgg plus both
overlaps, which the PSP cgg leaves out), the M6 and M9 drains, and MP's gate-drain capacitance
with xcg, multiplied by the gate-to-VOUT gain at the pair's own frequency. Cp is 1.08 to
1.19 pF at zero load with 100 pF, where that gain is small. It grows with that gain to 2.56 pF
(tt, 10 mA, 0 pF) and is over the architecture's 1.5 pF at most points of 1 and 10 mA and at
ss, 0.1 mA, 0 pF. At each of those points the pair lies 9.1 times or more above the
gain-bandwidth. At zero load with 100 pF the ratio of abs(p2,3) to the gain-bandwidth, and the
loop bench's margin beside it, are:

.. list-table::
   :header-rows: 1

   * - 0 mA, 100 pF (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - abs(p2,3), MHz
     - 7.11
     - 5.19
     - 9.25
   * - abs(p2,3) / gain-bandwidth
     - 5.65
     - 6.45
     - 5.01
   * - loop bench margin at INP, degrees
     - 58.4
     - 68.1
     - 54.9
   * - gate break, last crossing, degrees
     - 56.8
     - 64.1
     - 54.3

The ratios (5.01 to 6.45) all lie well above the 2.8 that the architecture asks for, and the
margins are 54.9 to 68.1 degrees, with the lowest of each at ff. Here the outer loop sets the
gate break's crossing, and the gate break reads 0.6 to 4.0 degrees below the loop bench. At
every load of 0.1 mA or more the ratio is 9.1 or more and the loop bench shows 77.3 degrees or
more, so zero load with 100 pF is the case that sets Cm, as the thesis says. The zero of
eq. 4.3 is a right-half-plane zero at 70 to 103 MHz at zero load (Cm over gmp*A_E dominates)
and a left-half-plane zero at 99 to 628 MHz from 1 mA on, as in the thesis's two cases. At
0.1 mA it lies above 1 GHz, on either side. It lies well above the crossover at every point.

The inner loop
--------------

Above a few kHz Cm ties vgn to VOUT, so the composite stage sees its own output. The loop
VOUT, Cm, vgn, composite stage, MP, VOUT has a gain of ``k * A_E(s) * gmp * Zout(s)``, with
``k = Cm / (Cm + C_vgn)`` and Zout the load, Cout and MP's gds in parallel. Below the output
pole its gain A_in0 is 2.1 to 51. Above it the loop falls as ``k * A_E * gmp / (2*pi*CL)`` and
crosses 0 dB where the pass-gate pole (gm6 over Cp, 8.5 to 42 MHz) and the mirror pole of M8
(133 to 431 MHz) take their phase. Node 2's pole, with xcz added to node 2's own capacitance,
lies at 36 to 70 MHz, near the inner crossover at 1 mA (111 to 245 MHz in the sweep before Rz
was split). Above it xcz carries node 2 with the gate, so M6 loads the gate much as a diode
would, and that damps the inner loop at 1 mA. The crossover rises with gmp. The gate break's
lowest margins are at 1 mA with 0 pF at ff and tt (15.0 degrees at 83.7 MHz and 17.6 degrees
at 68.1 MHz) and at 0.1 mA with 0 pF at ss (23.6 degrees at 25.1 MHz).

The table's model solves node 2 and the gate at each frequency with vgp following vgn, xcz
across Rz and the pull current lagging by the mirror pole. From 0.1 mA on with 0 pF it puts
the crossover below the gate break's last crossing at all nine points, by 1 to 20 % up to 1 mA
and at ff, 10 mA, and by 26 and 46 % at 10 mA at tt and ss. Its margins are only a guide. At
1 mA with 0 pF its phase has passed -180 degrees at every corner (the script adds 180 degrees
to a phase wrapped into -180 to 180, so the table shows 348 to 356 degrees), where the gate
break reads 15.0 to 33.9 degrees. The model misses the floating pair and takes MP's gate-drain
capacitance and xcg only as a load on the gate, with the magnitude of MP's gain onto VOUT but
not its phase. Its gain from vgn to the gate at 350 MHz is 0.036 to 0.21, below the AC run's
0.60 to 1.02 by up to a factor of 27 (ss, 0.1 mA, 0 pF: 0.036 against 0.98). The AC figure is
the gate over vgn in the closed loop, so it also carries the part of VOUT's swing that reaches
the gate through MP's gate-drain capacitance and through xcg. That part is taken per volt on
vgn, so it goes as 1/k, and it grows with xcg. The AC figure was 0.30 to 0.81 in the sweep
before Rz was split (xcg 0.15 pF) and is 0.60 to 1.02 in this one (0.43 pF). The model's
figure went the other way, from 0.05 to 0.45 then to 0.036 to 0.21 now, because in the model
the larger xcg only loads the gate and xcz's admittance adds to node 2's.

.. list-table::
   :header-rows: 1

   * - Gate break, last 0 dB crossing (schematic, composite sweep)
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - 0.1 mA, 0 pF
     - 32.2 MHz, 29.6 deg
     - 25.1 MHz, 23.6 deg
     - 35.6 MHz, 40.5 deg
   * - 1 mA, 0 pF
     - 68.1 MHz, 17.6 deg
     - 48.0 MHz, 33.9 deg
     - 83.7 MHz, 15.0 deg
   * - 10 mA, 0 pF
     - 109 MHz, 58.2 deg
     - 57.3 MHz, 104.5 deg
     - 141 MHz, 40.7 deg
   * - 10 mA, 100 pF
     - 69.4 MHz, 34.2 deg
     - 41.3 MHz, 81.7 deg
     - 85.4 MHz, 25.2 deg

Earlier runs of this sweep show what k does. On cpt without xcvg (schematic) vgn followed VOUT
with k of 0.97 to 0.99 (C_vgn of 64 to 89 fF), and the last crossings had negative margins (-3.7
degrees at tt, 1 mA, 0 pF and -8.9 degrees at tt, 10 mA, 0 pF). The 1.9 pF sweep had k of 0.65
and a lowest gate-break margin of 7.3 degrees (ff, 10 mA, 0 pF), the 3.04 pF sweep k of 0.545 to
0.548 and 28.3 degrees, and the sweep before Rz was split k of 0.624 to 0.628 and 21.2 degrees
(ff, 10 mA, 0 pF), with 22.3 degrees at tt, 1 mA, 0 pF. In this run k is 0.648 to 0.655 (C_vgn
of 1.80 to 2.19 pF) and the lowest gate-break margin is 15.0 degrees (ff, 1 mA, 0 pF), with 17.6
degrees at tt, 1 mA, 0 pF. The margin at 1 mA with 0 pF is thus lower than in the sweep before
Rz was split, but that sweep was made on the design of a0bb6f8, so the difference carries the
lower amplifier tail, the load-following bias, the split class-AB references and the narrower
sink as well as Rz, xcz and xcg. A margin read from the last crossing of a loop cut at the gate
is best confirmed by a kick in the time domain. xcz and xcg were sized on the kick bench's ring
at 1 mA with no load capacitor (failure note load-step-passives).

xcg acts on MP alone. A VOUT swing reaches MP's gate straight through it and moves the gate in
the direction that turns MP's current against the swing, so it is a local shunt feedback from
MP's drain to its gate. Seen from the composite stage, xcg sits on the gate multiplied by MP's
gain onto VOUT, and the current that the stage must deliver for a given MP current grows with
frequency. MP's effective transconductance therefore falls at high frequency, and with it the
inner loop's gain where it crosses. In the table this is the Miller term of Cp, which brings
Cp to 1.69 to 2.56 pF at 1 and 10 mA with 0 pF. At low frequency xcg's admittance is small
against the gate node's and it does nothing. In the sweep before Rz was split, with 0.15 pF,
xcg lowered the gate pole by a fifth to a third at 1 and 10 mA with 0 pF (tt, 1 mA, 0 pF:
22.5 MHz against 31 MHz with xcg left out of Cp). The trials of the failure note
load-step-extracted separated xcg on the extracted netlist of an earlier design (M6 at 6 um,
xcvg at 3.04 pF). The kick ring at tt, 1 mA, 0 pF was 0.30 without it and 0 with 0.22 pF from
VOUT to the gate, and so it was with 0.15 pF and the 11 um sink. With xcg in place, xcvg could
then come down to 2.17 pF. With Rz split, xcg went to 0.43 pF and xcz was added to hold the
same ring (failure note load-step-passives).

The cost is at zero load into 100 pF. There MP's gain onto VOUT is small, so xcg adds its plain
capacitance to Cp and pulls abs(p2,3) down. In the sweep before Rz was split, with 0.15 pF,
that was 10 to 11 % (tt 8.63 MHz against 9.62 MHz with xcg left out of Cp). In this run Cp at
zero load into 100 pF is 1.08 to 1.19 pF against 0.82 to 0.86 pF then, yet the ratio is 5.01
to 6.45 against 4.17 to 4.31, because the gain-bandwidth at zero load is lower in the design as
it stands (section Zero-load stability and quiescent current).

On the design of a0bb6f8, drawn and extracted, xcvg at 3.04 pF missed the load step at ss,
85 C, 1.08 V (157.3 mV under, 155.6 mV over), and 2.17 pF gave 136.7 mV of undershoot and
143.4 mV of overshoot at worst over -40 to 85 C into 100 pF (ss, 85 C, 1.08 V) and a kick ring
of 0.189 at worst (tt, zero load into 100 pF, failure note load-step-extracted). In this run
the loop bench at zero load into 100 pF reads 58.4, 68.1 and 54.9 degrees at tt, ss and ff,
against 52.0, 58.7 and 53.8 in the sweep before Rz was split.

Why a large step locks into a limit cycle
-----------------------------------------

At the standing currents the inner loop's gain at 350 MHz is well below one. At tt, 10 mA, 0 pF
the model gives a gain of 0.106 from vgn to the gate, gmp is 69 mS and Zout is about 17 Ohm
(27.5 pF beside MP's gds and the load), so the loop gain there is about ``k * 0.106 * 1.15``,
or 0.08 with k of 0.65. The AC run's 0.70 is not used here, because it carries the VOUT
coupling through xcg. A large step moves every current in the stage at once. In the limit
cycle of the failure note cpt-limit-cycle (schematic transient, before xcvg) M7 ran up to
about 100 uA and M9 to five times that, so gm9 and gm6 rise many times over, and the gate and
mirror poles move up with them while Cp grows far less. The stage's gain at 350 MHz then climbs
towards its mid-band value (A_E hf of 1.8 to 5.5 in the table), and the loop gain passes one.
The gain grows with the swing, so a small kick decays while a large one builds up until MP cuts
off and M6 or M9 saturates, which is the limit cycle seen near 350 MHz.

The cure works at the loop's gain at hundreds of MHz. xcvg sets k, which scales the whole loop
(0.65 with 2.17 pF). xcg lowers MP's effective transconductance near the crossing, which the
model sees as a larger Cp and a lower gate pole. xcz ties node 2 to the gate above node 2's
pole, so M6 acts on the gate as a diode there. A smaller pull-path gain or peak current limits
how far the gate and mirror poles move in a swing. More gm6 or less Cp moves the gate pole up
for good.

Levers and their cost
---------------------

For the zero-load margin into 100 pF, abs(p2,3) goes as the square root of ``gmp * gm6 * A_E``
over ``Cp * CL``, and the gain-bandwidth must stay as it is.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Lever
     - Effect on the zero-load, 100 pF margin
     - Effect on the inner loop and cost
   * - Standing current on VOUT (xms3)
     - MP is in weak inversion at zero load (gm/I of 22 to 36 per volt), so gmp follows the
       current and abs(p2,3) grows as its square root. The sink grows with temperature, and
       MP's zero-load current is 12.3 uA at tt, 9.3 uA at ss and 22.7 uA at ff. It also
       lowers the gate at ff, which leaves M6 its headroom.
     - Raises the inner loop's crossover at zero load only, where the gate break gives
       54.3 degrees or more. Costs quiescent current, 43.1 uA at tt nominal and 47.3 uA on the
       worst of 20 samples against the 50 uA limit (schematic, iq table below).
   * - gm6 (M6/M9 current)
     - Square root of gm6 at best. At ff M6 already carries 24.7 uA at zero load, and its gds
       rises with its current.
     - Moves the gate pole up at every load. Costs current, and ff already runs M6 and M9 at
       24.7 and 21.7 uA against the 10 uA budget. M6 is 6 um wide so that it pulls the gate up
       soon enough after a 10-to-0 mA step.
   * - Gate capacitance Cp
     - Inverse square root. Of the 1.13 pF at tt, 0.45 pF is MP's own gate capacitance with
       its overlaps, 0.01 pF the drivers' drains and the rest MP's gate-drain capacitance
       together with xcg (0.63 pF before the Miller term), so apart from xcg it only moves
       with a different pass device.
     - Moves the gate pole up. No current, but MP is set by the 10 mA dropout.
   * - Cm
     - The ratio grows with Cm because the gain-bandwidth falls with it. A screening run of
       the loop bench before the standing sink (schematic, failure note zero-load-margin-hot)
       gave 36.8 against 31.2 degrees at ff and 85 C with 5 pF. The loop's crossover at zero
       load into 100 pF is already 0.52 to 1.10 MHz.
     - With xcvg in place a larger Cm raises k and with it the inner loop's gain. No current,
       but it costs supply rejection and wake-up time.
   * - Cm to vgn ratio (xcvg)
     - Little. Earlier runs of this sweep, before the standing sink (schematic), gave 1 to 5
       degrees less with 1.9 pF than without it (ff 32.6 to 31.2, tt 48.1 to 44.3, ss 63.0 to
       57.9). Going from 3.04 to 2.17 pF gained 0.6 to 1.5 degrees on the loop bench (design
       of a0bb6f8).
     - Scales the inner loop by k, 0.65 with 2.17 pF. No current, but a larger xcvg slows the
       fast path of a load step. The extracted core of earlier designs missed 150 mV with
       3.75 pF at ff, 85 C, 1.08 V (151.4 mV under, 160.5 mV over) and with 3.04 pF at ss,
       85 C, 1.08 V (157.3 mV under, 155.6 mV over, load-step-extracted).
   * - VOUT to gate (xcg)
     - Lowers it, since xcg adds its plain capacitance to Cp at zero load. With 0.15 pF, in
       the sweep before Rz was split, that took about a tenth off the ratio (4.17 against
       4.65 at tt with xcg left out of Cp).
     - Lowers MP's effective transconductance near the inner crossover, which let xcvg come
       down from 3.75 to 2.17 pF, and at 0.43 pF it damps the inner loop at 1 mA with the
       split Rz (load-step-passives). No current.
   * - Capacitance across Rz (xcz)
     - Small, since node 2's pole (36 to 70 MHz) lies well above the pair (5.2 to 9.3 MHz
       at zero load into 100 pF).
     - Ties node 2 to the gate above node 2's pole and damps the inner loop at 1 mA. No
       current, but more of it slows the stage's answer to a load step (load-step-passives).
   * - Pull path gain (M9/M8, M7)
     - Almost none, because vgp follows vgn by only 17 to 31 % at zero load at 100 kHz.
     - Makes about a sixth of A_E at hundreds of MHz (A_E hf 5.48 against 4.59 at tt, zero
       load), and sets the peak sink current in a swing. Costs nothing, but the push-pull peak
       must stay at 50 uA or more.

The standing sink buys the most zero-load margin for each microampere when hot, and the
quiescent current at tt is within 2.7 uA of the 50 uA limit on the worst of 20 samples
(schematic). The Cm to vgn ratio, xcg, xcz and the pull path's gain act on the inner loop at no
cost in current. xcvg and xcz trade against the load step, and xcg against the zero-load margin
into 100 pF.

Zero-load stability and quiescent current
-----------------------------------------

This section covers the mend that followed a0bb6f8: the error amplifier runs at 3 uA of tail
at zero load, a copy of MP's current raises its bias with the load, and the hot sink is 6 um
wide. The composite sweep of the sections above is made on the design as it stands, which
contains the mend. Figures here are from the extracted core unless a sentence says schematic
or names the composite sweep.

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
  0.59 to 0.76 MHz at ss (loop bench, nominal, mended design before Rz was split). The
  composite sweep's loop bench reads 1.10, 0.78 and 0.52 MHz at each corner's own temperature
  and supply.
- gmp falls with temperature at a fixed current, because U_T grows, while the sink grows steeply
  with temperature. MP's zero-load current is 9.3 to 12.2 uA when cold and 11.9 (ss), 16.4 (tt)
  and 22.7 uA (ff) at 85 C (composite_iq, nominal, schematic, design as it stands).
- A_E falls with temperature and at bcs. With Rz all in rhigh the loop bench read 3.3 to 3.6 at
  ff, 85 C against 5.9 to 6.7 at ff, -40 C. The composite sweep gives 3.63 at ff, 85 C against
  4.54 at tt, 27 C and 4.67 at ss, -40 C (AC run, zero load), where the sweep before Rz was
  split gave 2.71, 3.72 and 4.08.
- gm6 is set by M7 through the translinear loop and the M8/M9 mirror. M6 carries 13.0 uA at
  tt, 27 C, from 4.3 uA at ss, -40 C to 24.7 uA at ff, 85 C (composite_iq, nominal), because
  the bias current, and with it the class-AB diodes' current, rises with temperature and at
  ff.

Into 0 pF the load is xcout under MP (24.3 to 29.6 pF over the corners in the composite
sweep), the pair lies about twice as high and the margin is 76 degrees or more at zero load at
every corner and temperature. Into 100 pF the thinnest
points were ff at -40 C before the mend (gain-bandwidth highest, sink smallest) and are ff at
85 C after it.

.. list-table::
   :header-rows: 1

   * - Zero load, 100 pF, nominal
     - Schematic, a0bb6f8
     - Schematic, mended
     - Extracted, mended
     - Extracted, mended, 0 pF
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
wake window, the dropout detector and the split class-AB references. With those and before Rz
was split, the same point read 48.1 degrees nominal and 46.5 degrees on the worst of 8 samples
(``signoff sim signoff/sigma_rail.toml loop --corner ff_1p32V_85C --at iload=0 --at
cload=1e-10 --at vdd=1.32 --at temp=85 --samples 8``, extracted), so the margin over mismatch
was 1.5 degrees. The composite sweep of the design as it stands reads 54.9 degrees there on the
schematic, nominal. The extracted core and the mismatch samples were not run for this note.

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
the worst sample of the design before Rz was split).

The gain-bandwidth is the cheap lever. Lowering gm1 raises the ratio in proportion, and the
current it costs goes down rather than up. It was not used before because the load step, the
wake-up and the supply rejection need the gain-bandwidth at load. The load-following bias gives
them that back: xma1 is a 0.5 by 0.13 um copy of MP (1/1000), xma2 and xma3 mirror its
current 3:1 onto ib_ea in parallel with the bias block's 1 uA sink, so every current of the
amplifier scales with MP's. At zero load the copy carries about 12 nA and does nothing. In the
composite sweep the loop bench at tt, 27 C, 1.2 V into 100 pF reads a gain-bandwidth of
0.78 MHz at zero load, 1.39 MHz at 1 mA and 3.30 MHz at 10 mA. The 100 kHz supply rejection,
taken at 10 mA, rests on the high end. The margin at 10 mA stays at 80 degrees or more in that
run because the pair moves up with gmp far faster than the gain-bandwidth. The copy scaled the
class-AB diodes' current too, though, and with it M6, M7 and M9 at load, which raised the inner
loop's gain: the load kick rang at 0.438 at ff, 10 mA, 100 pF against the bound of 0.23 (failure
note kick-load-following). The class-AB references were split for it (section The class-AB
references at load).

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

The table below is from the composite sweep of the design as it stands, which also draws the
bias core and the amplifier's reference mirrors XMNR and XMPN at four times their area (failure
note quiescent-current-mismatch). The total at tt is 43.1 uA nominal and 38.0 to 47.3 uA over
20 samples, with a sigma of 2.23 uA (schematic). The sink carries 2.26 uA with a sigma of
0.51 uA, and the amplifier's folding sources 4.03 uA against 7.2 uA before the mend. M6 carries
most of the spread (sigma 1.65 uA, correlation 0.91). Matching the translinear loop and the
mirror (XMFP at four times its area, M8 drawn from M9's fingers) made the inner loop ring at tt,
1 mA, 0 pF, so both are drawn as before (same failure note). On the extracted core of the
mended design, before the detector and the kick, the iq bench gave 43.35 uA nominal and 38.3 to
48.8 uA over 20 samples.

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
ib_ea, 0.77 with only the VSS loop following and 0 with only the VIN loop following. On that
design, before Rz was split, the extracted core read 0.187 at worst over the kick row's 24
points, and the worst of 8 mismatch samples at the zero-load points was 46.5 degrees (ff, 85 C,
1.32 V). The cost is a systematic offset at load, because M5 no longer scales with the output
branch. VOUT falls by 7.4 mV from zero load to 10 mA at ff, 85 C, 1.32 V in the loop-gain run
below, and the undershoot of the load step at ss, 85 C grows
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
are from the run on the design of 845a5a0 (xcvg on en, the dropout detector conducting in
regulation, Rz all rhigh, xcg at 0.15 pF and no xcz), 174 ngspice runs in 14 minutes on two
cores, 28 minutes of CPU time. The loop-gain run was not repeated on the design as it stands.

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

The sweep before Rz was split, on the design of a0bb6f8, gave A_E at 10 mA of 5.5, 12.9 and
21.5 (ff, tt, ss), while the loop bench gave 1.29 to 2.89 on the extracted core of 845a5a0. The
A_E table of the loop-gain run (845a5a0) sets the two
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
- The operating point, and with it the design. The sweep before Rz was split was made on
  a0bb6f8, before the load-following bias, the split class-AB references, the wake kick and
  the dropout detector. In that design vgp moved 9.6 times as far as vgn at 10 mA (tt). In
  845a5a0 the amplifier's currents at 10 mA are several times their zero-load value
  (gm1 2.7 to 6.2 times), XMNC2 and XMPC2 are out of saturation, and vgp moves 0.6 to 0.84
  times as far as vgn under either drive. M5 carries 0.08 to 2.9 uA, so gm5 times Rz is small.

So the loop bench was right, and the A_E at 10 mA of the sweep before Rz was split belonged to
a0bb6f8 alone. The composite sweep of the design as it stands agrees with the loop bench. At
10 mA M5 carries 0.14 to 3.3 uA, vgp moves 0.53 to 0.87 times as far as vgn, and the loop
bench's a_e_mag (3.29 at ff, 3.08 at tt, 1.20 at ss) lies within 2 % of the AC run driven from
the load. At zero load the two drives differ as in the loop-gain run (5.94 with INP driven
against 4.54 with the load driven at tt, 100 pF). The loop bench at tt, 10 mA, 100 pF
(``signoff sim signoff/sigma_rail.toml loop --corner tt_1p20V_27C --at iload=1e-2 --at
cload=1e-10``, extracted, 845a5a0) prints a_e_mag of 2.353 and dc_gain_db of 59.58, the figures
of the loop-gain table's row. The specification's A_E of 4 or more at 10 mA, 1.08 V and the
slow corner is missed (1.29 at ss, -40 C on the extracted core of 845a5a0, 1.20 at
ss_1p08V_m40C in the composite sweep of the design as it stands, failure note a-e-at-load).

A_E under 4 does not cost margin or supply rejection at 10 mA. Above the dominant pole the loop
gain is ``beta * gm1 / (2*pi*f*Cm)``, which A_E does not enter, so the gain-bandwidth (4.9 to
6.7 MHz in the loop-gain run) and the loop gain at 100 kHz (28.7 to 33.8 dB) follow gm1, which
the load-following
bias raises. A_E enters the output pair of eq. 4.7 only as a square root, and gmp at 10 mA is
about a hundred times its zero-load value, so the pair stays far above the crossover and the
margin at 10 mA is 86 to 103 degrees (80.5 to 93.6 degrees in the composite sweep of the
design as it stands). The supply rejection at 100 kHz rests on that loop gain
and on the gate following VIN (supply path above). What A_E does set is the DC loop gain, and
with it the fall of VOUT with the load where the detector is off.

Regenerating the table
----------------------

``make composite`` or ``python3 scripts/composite_sweep.py`` runs the 72 decks in
/tmp/composite/sweep, one ngspice thread each and up to eight at a time (``--jobs``, at most
the machine's cores), and writes doc/composite_table.rst and the combined log figures.txt in
the run folder. The time of the run for this table was not recorded.
``python3 scripts/composite_table.py FILE...`` rebuilds the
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
each corner at -40, 27 and 85 C and over 20 mismatch samples at tt (29 decks, combined log
iq_figures.txt) and writes doc/composite_iq_table.rst, which the section on zero-load
stability includes. ``python3 scripts/composite_table.py --iq FILE...`` rebuilds it from saved
runs, each log under a line of the form ``iq CORNER temp=T sample=N``. It fails on a run whose
analysis failed unless ``--allow-failed`` is given, which the sweep passes and which lists such
runs in the table.

.. include:: composite_table.rst

.. include:: loop_gain_table.rst
